* ratio: high-range over low-range charge per injection, transistor injector, ota, vref_buf, bias and swdrv with PWL phases (R11)
*
* The controller's fixed phase sequence as PWL sources (one-tick gaps, 150 ns transfer): one
* low-range cycle, then one high-range cycle, from a settled idle channel with no chamber
* current. The charge of each cycle is what the injector puts into IN over the whole 350 ns cycle
* (clock feedthrough and charge injection included), read on a charge meter: the probe's current
* into an ideal 1 pF, integrated by the simulator with the circuit's own method, so that the
* charge between two quiet instants does not depend on the time steps (a .meas integral of the
* sampled current read 0.1 to 0.5% high, depending on reltol and the largest step:
* doc/design-notes.md, "Simulation cost"). epsilon is
* what the transfer's step leaves on IN at the end of phi2 (V(IN) when G2B falls, against V(IN)
* before the cycle).

.include $ROOT/spice/addcfc_wires.spice
.include $ROOT/spice/vrefb_iso.spice
.include $ROOT/spice/cmp_loads.spice
.include $ROOT/spice/bench_sources.spice

* the leaf cells as the channel connects them (spice/addcfc.spice), with a probe in the
* injector's IN lead
xbias ibias vref ib_ota ib_buf ib_cmp ib_ovr vth vovr vdda vssa bias
xota vref in vint ib_ota vdda vssa ota
xcf in vint cap_cmim w=51.59e-6 l=51.59e-6 m=1
xbuf vref vrefbo ib_buf vdda vssa vref_buf
xiso vrefbo vrefb vssa vrefb_iso
vprobe in inj 0
* the charge meter: V(qm) = the charge into IN through vprobe, in pC
fq 0 qm vprobe -1
cq qm 0 1p
rq qm 0 1e18
xinj inj vrefb vssa g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h injector
xdrv phi1_l phi2_l phi1_h phi2_h g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vdda vssa vddd vssd swdrv
xwires in vint vrefb vth cmp ovr g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vssa addcfc_wires
* the comparators as their inputs' loads and bias diodes (spice/cmp_loads.spice says why);
* architecture R11 runs this row without them
xcmpl vint vth vovr ib_cmp ib_ovr vssa cmp_loads

* the chamber with no current (100 pF, 1 Tohm) and the reader's 0.3 pF on VINT
cch in 0 100p
rch in 0 1e12
crd vint 0 0.3p

* the board's supplies, reference and bias current, and the IP's two grounds to the board's
* ground, node 0 (spice/bench_sources.spice)
xvdda vdda 0 board_supply vset={vdd}
xvddd vddd 0 board_supply vset={vddd}
xgnda vssa 0 board_ground
xgndd vssd 0 board_ground
xvref vref 0 board_vref
xibias vdda ibias 0 board_ibias

* phases: ideal PWL sources with 1 ns edges, as the controller's d_cosim bridge drives swdrv
* inside the channel (no board pin). Cycle k starts (phi1 falls) at t_k; phi2 from t_k+50n to
* t_k+200n; phi1 back at t_k+250n. Low range at 0.5 us; high range at 1.0 us. (There were two
* low-range cycles, at 0.5 and 1.0 us: they agreed within 0.024% over the 90 samples of the
* sign-off run of 1d48c79, so the second one moved the ratio by at most 0.004; design notes,
* "Simulation cost".)
vp1l phi1_l 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0 0.75u 0 0.751u {vddd})
vp2l phi2_l 0 pwl(0 0 0.55u 0 0.551u {vddd} 0.7u {vddd} 0.701u 0)
vp1h phi1_h 0 pwl(0 {vddd} 1.0u {vddd} 1.001u 0 1.25u 0 1.251u {vddd})
vp2h phi2_h 0 pwl(0 0 1.05u 0 1.051u {vddd} 1.2u {vddd} 1.201u 0)

* The start. The integrator has no DC path (C_f alone from VINT to IN), so its operating point is
* not defined; an .ic on IN and VINT left some mismatch samples' operating point unsolved, and the
* simulator's fallback settled them with VINT at VDDA and IN at 0.25 V. Here a bench switch closes
* the loop for the operating point (IN to VINT through a source of VDD - 1.8 V: IN at the OTA's own
* balance, VINT 0.8 V below VDDA, so that the high-range step of 1 V down stays in the OTA's range)
* and opens at 0.3 us, 0.15 us before the meter's first reading.
vst vint vst1 {vdd - 1.8}
sst vst1 in stc 0 swstart
vstc stc 0 pwl(0 1 0.3u 1 0.301u 0)
.model swstart sw(vt=0.5 vh=0.1 ron=1k roff=1e16)
* gmin stepping from the outset: Newton from the start point left one sample in 30 unsolved
.option noopiter itl1=300
* the meter starts at zero (its 1e18 Ohm would otherwise hold the probe's DC current times 1e18)
.ic v(qm)=0

.control
* 20 ns steps in the quiet stretches: the meter's reading moved by 0.0004 in the ratio against
* 1 ns (doc/design-notes.md, "Simulation cost")
tran 0.5n 1.6u 0 20n
* the meter between quiet instants: before the first cycle and after each
meas tran m0 find v(qm) at=0.45u
meas tran m1 find v(qm) at=0.95u
meas tran m2 find v(qm) at=1.55u
let ql = (m1 - m0)*1p
let qh = (m2 - m1)*1p
meas tran vin_l0 find v(in) at=0.49u
meas tran vin_lend find v(in) when v(g2b_l)=1.5 fall=1
meas tran vin_h0 find v(in) at=0.99u
meas tran vin_hend find v(in) when v(g2b_h)=1.5 fall=1
let q_low_fc = ql*1e15
let q_high_pc = qh*1e12
let q_high_over_low = qh/ql
let eps_low_mv = (vin_lend - vin_l0)*1e3
let eps_high_mv = (vin_hend - vin_h0)*1e3
echo "q_high_over_low = $&q_high_over_low"
echo "q_low_fc = $&q_low_fc"
echo "q_high_pc = $&q_high_pc"
echo "eps_low_mv = $&eps_low_mv"
echo "eps_high_mv = $&eps_high_mv"
.endc
.end
