* injector_ratio: high-range over low-range charge per injection of the drawn injector, IN held at VREF
*
* The injector (its extracted netlist under signoff run; the schematic with --schematic) driven as
* the channel drives it: the schematic swdrv from the controller's phase sequence (PWL, one-tick
* gaps, 150 ns transfer), VREFB from the schematic vref_buf on 10 uA of bias through its isolation
* and decoupling (spice/vrefb_iso.spice), and the wire-load
* estimates of the channel outside the injector (spice/addcfc_wires.spice). IN is an ideal 1.0 V
* source, the virtual ground with no OTA: the charge its current carries over each whole 350 ns
* cycle is the charge of one transfer, clock feedthrough and charge injection included, read on a
* charge meter as in benches/ratio.sp (the current into an ideal 1 pF, integrated by the simulator
* itself). Three low-range cycles, then one high-range cycle (benches/ratio.sp, run on 30 mismatch
* samples at each corner, keeps two low-range cycles to save time).

.include $ROOT/build/xschem/swdrv.spice
.include $ROOT/build/xschem/vref_buf.spice
.include $ROOT/spice/addcfc_wires.spice
.include $ROOT/spice/vrefb_iso.spice
.include $ROOT/spice/bench_sources.spice

xinj in vrefb 0 g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h injector
xdrv phi1_l phi2_l phi1_h phi2_h g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vdda 0 vddd 0 swdrv
xbuf vref vrefbo ib_buf vdda 0 vref_buf
xiso vrefbo vrefb 0 vrefb_iso
* the channel's wiring outside the injector (VINT, VTH and the comparator outputs are not here)
xwires in 0 vrefb 0 0 0 g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h 0 addcfc_wires

* IN: the virtual ground, ideal; the injector's charge flows into this source
vin in 0 1.0
* the charge meter: V(qm) = the charge out of the injector into IN, in pC
fq 0 qm vin 1
cq qm 0 1p
rq qm 0 1e18
.ic v(qm)=0
* the board's supplies and VREF (spice/bench_sources.spice, doc/interfaces.md)
xvdda vdda 0 board_supply vset={vdd}
xvddd vddd 0 board_supply vset={vddd}
xvref vref 0 board_vref
* vref_buf's reference current, as the bias cell sources it from VDDA into its IB pin (inside the
* channel, so ideal here)
ibuf vdda ib_buf 10u

* phases: cycle k starts (phi1 falls) at t_k; phi2 from t_k+50n to t_k+200n; phi1 back at
* t_k+250n. Low range at 1.0, 1.5, 2.0 us; high range at 2.5 us. Edges 1 ns.
vp1l phi1_l 0 pwl(0 {vddd} 1.0u {vddd} 1.001u 0 1.25u 0 1.251u {vddd}
+ 1.5u {vddd} 1.501u 0 1.75u 0 1.751u {vddd} 2.0u {vddd} 2.001u 0 2.25u 0 2.251u {vddd})
vp2l phi2_l 0 pwl(0 0 1.05u 0 1.051u {vddd} 1.2u {vddd} 1.201u 0
+ 1.55u 0 1.551u {vddd} 1.7u {vddd} 1.701u 0 2.05u 0 2.051u {vddd} 2.2u {vddd} 2.201u 0)
vp1h phi1_h 0 pwl(0 {vddd} 2.5u {vddd} 2.501u 0 2.75u 0 2.751u {vddd})
vp2h phi2_h 0 pwl(0 0 2.55u 0 2.551u {vddd} 2.7u {vddd} 2.701u 0)

.control
* 20 ns steps in the quiet stretches, as in benches/ratio.sp
tran 0.5n 3.1u 0 20n
meas tran m0 find v(qm) at=0.95u
meas tran m1 find v(qm) at=1.45u
meas tran m2 find v(qm) at=1.95u
meas tran m3 find v(qm) at=2.45u
meas tran m4 find v(qm) at=3.05u
let ql1 = (m1 - m0)*1p
let ql2 = (m2 - m1)*1p
let ql3 = (m3 - m2)*1p
let qh = (m4 - m3)*1p
* VREFB just before the high-range transfer and at its lowest during it
meas tran vrefb0 find v(vrefb) at=2.49u
meas tran vrefb_min min v(vrefb) from=2.5u to=3.05u
let ql = (ql1 + ql2 + ql3)/3
let q_low_fc = ql*1e15
let q_high_pc = qh*1e12
let q_high_over_low = qh/ql
let q_low_spread_pct = (max(max(ql1, ql2), ql3) - min(min(ql1, ql2), ql3))/ql*100
let vrefb_dip_mv = (vrefb0 - vrefb_min)*1e3
echo "q_high_over_low = $&q_high_over_low"
echo "q_low_fc = $&q_low_fc"
echo "q_high_pc = $&q_high_pc"
echo "q_low_spread_pct = $&q_low_spread_pct"
echo "vrefb_dip_mv = $&vrefb_dip_mv"
.endc
.end
