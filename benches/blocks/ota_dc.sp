* ota_dc: integrator OTA at DC: g_m, lowest DC gain over OUT 0.55 V to VDDA-0.55 V, output swing, supply current, IB pin
*
* Method. Two copies of the OTA, each held in a DC loop while INP = VREF = 1.0 V: a B source
* fb = 1.0 V + V(OUT) - V(set) drives INN through 1 GH, and 1 F holds INN, so the loop sets OUT to
* V(set) at DC while at the 1 Hz of the .ac it is open and INN is an AC ground. A 1 V AC on INP
* then gives the open-loop gain V(OUT) / (V(INP) - V(INN)). 1 Hz lies decades below the output pole.
*   copy 1 (OUT loaded only by 0.4 pF, the VINT pin's 0.3 pF and wire): A0 at OUT from 0.55 V to
*          VDDA - 0.55 V in 0.1 V steps (both ends included); the lowest is printed. Its supply
*          source also feeds the 10 uA IB source, so i_ua is the OTA's total with its reference.
*   copy 2 (OUT held at VDDA/2 by the loop and shorted to AC ground by 1 F): g_m is the AC
*          current into that short per volt between INP and INN, the OTA's transconductance
*          at the input pair's operating point, folding losses included. A second .ac drives INN
*          alone (1 V AC behind its 1 F) and gives the input capacitance at 1 MHz with OUT at AC
*          ground, the load that the OTA adds to IN; its DC gate current is printed in pA.
*   copy 3 (open loop, INN swept about INP, OUT loaded by 0.4 pF): the output swing, OUT at 10 mV
*          of input past the balance point (OUT at VTH) either way, where the model clips VINT
*          (doc/model.md); and OUT at 100 mV, the rails it creeps to.
* Each operating point is checked: the loop must hold OUT within 1 mV of V(set).
* Sources: each copy's VDDA from its own board rail (spice/bench_sources.spice). INP is the
* measurement's input (DC 1.0 V and the 1 V AC) and stays ideal; IB stands for the bias cell's
* output inside the channel (no board pin) and stays an ideal 10 uA.

.include $ROOT/spice/bench_sources.spice
.param vmid = {vdd/2}

* copy 1: gain over the output range
xvdd1 vdda1 0 board_supply vset={vdd}
iib1 vdda1 ib1 10u
vinp1 inp1 0 dc 1.0 ac 1
vset1 set1 0 dc {vmid}
bfb1 fb1 0 v = 1.0 + v(out1) - v(set1)
lfb1 fb1 inn1 1e9
cfb1 inn1 0 1
xdut1 inp1 inn1 out1 ib1 vdda1 0 ota
cl1 out1 0 0.4p

* copy 3: output swing, open loop
xvdd3 vdda3 0 board_supply vset={vdd}
iib3 vdda3 ib3 10u
vinp3 inp3 0 dc 1.0
vd3 inn3 inp3 dc 0
xdut3 inp3 inn3 out3 ib3 vdda3 0 ota
cl3 out3 0 0.4p

* copy 2: transconductance into an AC short at VDDA/2
xvdd2 vdda2 0 board_supply vset={vdd}
iib2 vdda2 ib2 10u
vinp2 inp2 0 dc 1.0 ac 1
vset2 set2 0 dc {vmid}
bfb2 fb2 0 v = 1.0 + v(out2) - v(set2)
lfb2 fb2 inn2 1e9
cfb2 inn2 acn2 1
vacn2 acn2 0 dc 0 ac 0
xdut2 inp2 inn2 out2 ib2 vdda2 0 ota
vsh2 out2 sh2 0
csh2 sh2 0 1

.control
set num_threads=1
* figures are kept in shell variables: each analysis makes a new plot, and vectors stay in theirs
op
if abs(v(out1) - v(set1)) > 1e-3
  echo "Error: the DC loop did not hold OUT of copy 1 at VDDA/2"
end
if abs(v(out2) - v(set2)) > 1e-3
  echo "Error: the DC loop did not hold OUT of copy 2 at VDDA/2"
end
let tmp = -i(v.xvdd1.vsrc) * 1e6
set i_ua = "$&tmp"
let tmp = i(lfb1) * 1e12
set iin_pa = "$&tmp"
let tmp = v(ib1)
set vib_v = "$&tmp"
let tmp = (v(inn1) - v(inp1)) * 1e3
set vos_sys_mv = "$&tmp"
let tmp = v(vdda1) - 0.55
set hi = "$&tmp"
let tmp = 1 + (v(vdda3) - 1) / 3
set vthn = "$&tmp"
* output swing: INN swept 0.2 mV a step; the balance where OUT crosses VTH = 1 + (VDDA - 1)/3
dc vd3 -0.1 0.1 0.2m
meas dc vdbal when v(out3)=$vthn
let vp = vdbal + 0.01
let vn = vdbal - 0.01
meas dc olo find v(out3) at=$&vp
meas dc ohi find v(out3) at=$&vn
let rlo = v(out3)[length(v(out3)) - 1]
let rhi = v(out3)[0]
set swing_lo_v = "$&olo"
set swing_hi_v = "$&ohi"
set rail_lo_v = "$&rlo"
set rail_hi_v = "$&rhi"
let tmp = vdbal * 1e3
set vd_bal_mv = "$&tmp"
ac lin 1 1 1
let tmp = mag(i(vsh2)) / mag(v(inp2) - v(inn2)) * 1e3
set gm_ms = "$&tmp"
* input capacitance: AC on INN only, OUT at AC ground
alter @vinp2[acmag] = 0
alter @vacn2[acmag] = 1
ac lin 1 1meg 1meg
let tmp = abs(imag(i(vacn2))) / (2 * pi * 1e6) * 1e12
set cin_pf = "$&tmp"
* A0 over the output range: 0.55 V, then 0.1 V steps, then VDDA - 0.55 V
set a0_min_db = 1000
set a0_min_at_v = 0
let level = 0.55
set level = "$&level"
set last = 0
while $last = 0
  alter vset1 dc = $level
  op
  if abs(v(out1) - $level) > 1e-3
    echo "Error: the DC loop did not hold OUT of copy 1 at $level V"
  end
  ac lin 1 1 1
  let a0 = db(mag(v(out1)) / mag(v(inp1) - v(inn1)))
  echo "  OUT $level V: A0 $&a0 dB"
  if a0 < $a0_min_db
    set a0_min_db = "$&a0"
    set a0_min_at_v = $level
  end
  if $level >= $hi
    set last = 1
  end
  let next = $level + 0.1
  if next > $hi
    let next = $hi
  end
  set level = "$&next"
end
echo "gm_ms = $gm_ms"
echo "a0_min_db = $a0_min_db"
echo "a0_min_at_v = $a0_min_at_v"
echo "i_ua = $i_ua"
echo "vib_v = $vib_v"
echo "vos_sys_mv = $vos_sys_mv"
echo "cin_pf = $cin_pf"
echo "swing_lo_v = $swing_lo_v"
echo "swing_hi_v = $swing_hi_v"
echo "rail_lo_v = $rail_lo_v"
echo "rail_hi_v = $rail_hi_v"
echo "vd_bal_mv = $vd_bal_mv"
echo "iin_pa = $iin_pa"
.endc
.end
