* swdrv_hold: swdrv's gate drives with VDDD absent, VDDD's rise and fall, and the hold's current
xdrv phi1_l phi2_l phi1_h phi2_h g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vdda 0 vddd 0 swdrv
xinj in vrefb 0 g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h injector
cw1 g1a_h 0 20f
cw2 g1b_h 0 20f
cw3 g2a_h 0 20f
cw4 g2b_h 0 20f
* IN and VREFB stand for nodes inside the channel and ramp with the reference; VDDA and VDDD come
* from the board (spice/bench_sources.spice): VDDA ramps over 5 us, VDDD stays at 0 V until 10 us,
* ramps over 2 us, and its regulator turns off at 25 us (2 us down)
vin in 0 pwl(0 0 5u 1.0)
vrefb vrefb 0 pwl(0 0 5u 1.0)
.include $ROOT/spice/bench_sources.spice
xvdda vdda 0 board_supply_ramp vset={vdd} tr=5u
vddd srcd 0 pwl(0 0 10u 0 12u {vddd} 25u {vddd} 27u 0)
xvddd srcd vddd 0 board_rail
* the controller's phases, at its own VDDD: 0 in reset; from 15 us both ranges idle in phi1, the
* high range runs three transfers from 18 us (one-tick gaps, 150 ns transfer), and phi1 falls with
* VDDD from 25 us
vp1l phi1_l 0 pwl(0 0 15u 0 15.001u {vddd} 25u {vddd} 27u 0)
vp2l phi2_l 0 0
vp1h phi1_h 0 pwl(0 0 15u 0 15.001u {vddd} 18u {vddd} 18.001u 0 18.25u 0 18.251u {vddd} 18.35u {vddd}
+ 18.351u 0 18.6u 0 18.601u {vddd} 18.7u {vddd} 18.701u 0 18.95u 0 18.951u {vddd} 25u {vddd} 27u 0)
vp2h phi2_h 0 pwl(0 0 18.05u 0 18.051u {vddd} 18.2u {vddd} 18.201u 0 18.4u 0 18.401u {vddd} 18.55u {vddd}
+ 18.551u 0 18.75u 0 18.751u {vddd} 18.9u {vddd} 18.901u 0)
.control
tran 2n 32u 0 20n
meas tran vdda_end find v(vdda) at=31u
let vh = vdda_end/2
let gmax = max(max(max(v(g1a_l), v(g1b_l)), max(v(g2a_l), v(g2b_l))), max(max(v(g1a_h), v(g1b_h)), max(v(g2a_h), v(g2b_h))))
* VDDD absent: during VDDA's ramp and with VDDA up
meas tran gate_max_absent_v max gmax from=0 to=10u
meas tran gate_max_vdda_up_v max gmax from=5.5u to=10u
* the hold lets go as VDDD rises, and takes the drives again as it falls
meas tran t_rel when v(xdrv.hold)=$&vh fall=1
meas tran release_vddd_v find v(vddd) at=t_rel
meas tran t_hold when v(xdrv.hold)=$&vh rise=1 from=20u
let rehold_us = (t_hold - 27u)*1e6
meas tran gate_max_lost_v max gmax from=27u to=32u
* the transfers run with the hold let go: phi2's B drive reaches VDDA
meas tran g2b_h_max_v max v(g2b_h) from=18u to=19u
* VDDA's current with VDDD up and the phases static (the hold's own current and leakage)
meas tran iavg avg i(v.xvdda.vsrc) from=13u to=15u
let i_static_na = -iavg*1e9
echo "rehold_us = $&rehold_us"
echo "i_static_na = $&i_static_na"
.endc
.end
