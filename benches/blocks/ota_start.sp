* ota_start: OTA power-up, VDDA and the IB current ramped from 0 in 5 us, bias source with the bias cell's compliance
*
* VDDA ramps from 0 V to {vdd} in 5 us; IB comes from a source that ramps to 10 uA with the supply and, like the
* bias cell's cascoded PMOS output, complies only up to VDDA - 0.8 V. INP and INN both sit at VREF = 1.0 V,
* OUT carries 0.4 pF and goes where the offset sends it. The bias loop inside the OTA (MPB1, MNB2, MN3C, MPR)
* has a dead state with no current; the start-up device MNST must take it out of it.
* A second copy (xlive) runs from a steady supply and a steady 10 uA from its operating point: the live OTA.
* Printed at 20 us: startup_ratio, the ramped OTA's supply current (with its 10 uA reference) over the live
* copy's (1 when it started; about 0.02 when dead: 10 uA with IB at the compliance limit), both currents and
* the ramped copy's IB pin voltage. The row ota_startup judges the ratio; a live copy that is not live voids
* the run.

* Sources: VDDA from the board's rail with its regulator ramped (board_supply_ramp), VREF from
* the board's reference, already up (spice/bench_sources.spice). The IB sources stand for the
* bias cell inside the channel (no board pin).
.include $ROOT/spice/bench_sources.spice
xvdd vdda 0 board_supply_ramp vset={vdd} tr=5u
xvref vref 0 board_vref
bib vdda ib i = 10u * min(time/5u, 1) * (1 - exp(-max(v(vdda) - 0.8 - v(ib), 0) / 0.05))
xdut vref vref out ib vdda 0 ota
cl out 0 0.4p

* the live copy
xvlive vddl 0 board_supply vset={vdd}
ilive vddl ibl 10u
xlive vref vref outl ibl vddl 0 ota
cll outl 0 0.4p

.control
set num_threads=1
save v(ib) i(v.xvdd.vsrc) i(v.xvlive.vsrc)
tran 10n 20u
meas tran i_end find i(v.xvdd.vsrc) at=19.9u
meas tran il_end find i(v.xvlive.vsrc) at=19.9u
meas tran vib_end find v(ib) at=19.9u
let tmp = -i_end * 1e6
let tmpl = -il_end * 1e6
let ratio = i_end / il_end
echo "startup_ratio = $&ratio"
echo "startup_i_ua = $&tmp"
echo "live_i_ua = $&tmpl"
echo "startup_vib_v = $&vib_end"
if tmpl < 300
  echo "Error: the live copy is not live: $&tmpl uA from its supply"
end
.endc
.end
