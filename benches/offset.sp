* offset: integrator input offset V(INN) - V(INP), OTA as the integrator with a DC path, OUT at VDDA/2
*
* The integrator as in the channel: INP = VREF = 1.0 V, C_f = 4 pF cap_cmim from OUT to INN, the chamber's
* 100 pF at INN, 0.4 pF on OUT. A 10 Mohm resistor across C_f gives the loop a DC path, and a DC current
* (VDDA/2 - 1.0 V)/10 Mohm drawn out of INN, as the chamber draws its current, holds OUT at VDDA/2, the
* middle of its range. INN then stands at VREF + V_os (the finite gain adds V(OUT)/A0, under 0.2 mV).
* The operating point is checked twice: OUT must be within 50 mV of VDDA/2 (so the loop holds and no node
* is railed), and a 2 us transient started from it must not move INN by more than 50 uV (so it is a true
* equilibrium and not a half-settled transient fallback).
* One run is one mismatch sample; the row integrator_offset draws 100 of them at tt.

.param rdc = 10meg
.param idc = {(vdd/2 - 1.0)/rdc}

* the board's VDDA and VREF (spice/bench_sources.spice); IB stands for the bias cell's output
* inside the channel (no board pin) and stays an ideal 10 uA
.include $ROOT/spice/bench_sources.spice
xvdd vdda 0 board_supply vset={vdd}
xvref inp 0 board_vref
iib vdda ib 10u
xdut inp inn out ib vdda 0 ota
cl out 0 0.4p
xcf out inn cap_cmim w=51.6u l=51.6u
rdc out inn {rdc}
cdet inn 0 100p
idc inn 0 {idc}

.control
set num_threads=1
op
let vos = (v(inn) - v(inp)) * 1e3
set vos_mv = "$&vos"
let tmp = v(out)
set vout_v = "$&tmp"
let dout = abs(v(out) - v(vdda)/2)
if dout > 0.05
  echo "Error: OUT is not held at VDDA/2, so V(INN) is no offset"
end
let vinn0 = v(inn)
set vinn0 = "$&vinn0"
save v(inn) v(out)
tran 10n 2u
let drift = abs(v(inn)[length(v(inn)) - 1] - $vinn0)
let tmp = drift * 1e6
set drift_uv = "$&tmp"
if drift > 50e-6
  echo "Error: INN moved in the transient from the operating point: no true equilibrium"
end
echo "vos_mv = $vos_mv"
echo "vout_v = $vout_v"
echo "drift_uv = $drift_uv"
.endc
.end
