* dynamic: charge per injection at 9 uA against that at 1 uA, high range, transistor injector, ota, vref_buf, bias and swdrv with PWL phases (R7)
*
* The integrator as the channel connects it (the leaf cells, C_f, both comparators' inputs and the
* 0.3 pF reader as loads on VINT, the wire-load estimates, the chamber's 100 pF || 1 Tohm), with the
* controller's phase sequence as PWL sources as in the ratio bench: no co-simulated logic.
* High-range transfers (cycle t: phi1 falls at t, phi2 from t+50n to t+200n, phi1 back at t+250n,
* 1 ns edges) stand where the channel's loop puts them, spaced by Q_H / I, Q_H being 4 pC times
* the corner's capacitor scale cp (cap_cpara of the kit's corner: 0.9 / 1 / 1.1):
*   1 uA: t = 1 us + k sp1 (k = 0, 1, 2), sp1 = 4 us x cp, phi2 rising ~50 mV above VTH;
*   9 uA from ts = 1 us + 3 sp1 - 200 ns: 19 transfers sp9 = 444 ns x cp apart, the first when
*         VINT is ~0.5 V above VTH, as in the channel at 9 uA (R9).
* Charge per injection is read as the channel reads it (R1): between two quiet instants A and B
* (10 ns before a phi1 falls or the current steps), Q = I (B - A) / (N + dV_INT/dV_step), N the
* transfers between them and dV_INT = VINT(B) - VINT(A); dV_step is the VINT step of the third
* 1 uA transfer with the ramp removed. The first transfer only settles the start; the 9 uA span
* starts nine transfers after the current step, when the chamber's 100 pF has taken the new ramp
* offset (I/g_m, ~2.5 mV).
*   1 uA: A = 1 us + sp1 - 10 ns, B = ts - 10 ns, N = 2;  9 uA: A = t9 + 9 sp9 - 10 ns,
*   B = t9 + 18 sp9 - 10 ns, N = 9.
* A reduced circuit in place of the whole channel: at tt it gave +0.2448% against the channel
* bench's +0.244% (doc/design-notes.md, "Simulation cost").
* Prints q9u_vs_q1u_pct = (Q(9 uA)/Q(1 uA) - 1) x 100, both charges, dV_step, the residues in
* counts, and V(IN) below VREF in the 9 uA span (the ramp offset).

.include $ROOT/spice/addcfc_wires.spice
.include $ROOT/spice/vrefb_iso.spice
.include $ROOT/spice/cmp_loads.spice
.include $ROOT/spice/bench_sources.spice

* The Sparse solver for this bench: under the configuration's KLU the operating point at ss_cold
* failed (a singular matrix at the plates' first Newton iteration, then failed gmin and source
* stepping; the transient fallback left VOVR at 1.76 V against 2.36 V and the reading undefined:
* sign-off run of 3234843). Sparse finds it by gmin stepping, at the cost of its fill-in at that corner
* (design notes, "Simulation cost", third round).
.option sparse

* the corner's capacitor scale, and the schedule built on it
.param cp = {cap_cpara}
.param sp1 = {4u*cp}
.param sp9 = {4u*cp/9}
.param ts = {1u + 3*sp1 - 200n}
.param t9 = {ts + 0.5/(2.25/cp)*1u - 50n}
.param tstop = {t9 + 18*sp9 + 50n}
.csparam cp = {cp}
.csparam tstop = {tstop}

* the leaf cells as the channel connects them (spice/addcfc.spice)
xbias ibias vref ib_ota ib_buf ib_cmp ib_ovr vth vovr vdda 0 bias
xota vref in vint ib_ota vdda 0 ota
xcf in vint cap_cmim w=51.59e-6 l=51.59e-6 m=1
xbuf vref vrefbo ib_buf vdda 0 vref_buf
xiso vrefbo vrefb 0 vrefb_iso
xinj in vrefb 0 g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h injector
xdrv phi1_l phi2_l phi1_h phi2_h g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vdda 0 vddd 0 swdrv
xwires in vint vrefb vth cmp ovr g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h 0 addcfc_wires
* the comparators as their inputs' loads and bias diodes (spice/cmp_loads.spice says why)
xcmpl vint vth vovr ib_cmp ib_ovr 0 cmp_loads

* the chamber: 1 uA, then 9 uA from ts, out of IN; 100 pF and 1 Tohm; the reader's 0.3 pF on VINT
ich in 0 pwl(0 1u {ts} 1u {ts + 1n} 9u)
cch in 0 100p
rch in 0 1e12
crd vint 0 0.3p

* the board's supplies, VREF and IBIAS (spice/bench_sources.spice, doc/interfaces.md); the phases
* stand for the controller's outputs and stay ideal
xvdda vdda 0 board_supply vset={vdd}
xvddd vddd 0 board_supply vset={vddd}
xvref vref 0 board_vref
xibias vdda ibias 0 board_ibias

* the low range idles in phi1; the high range's phases
vp1l phi1_l 0 {vddd}
vp2l phi2_l 0 0
vp1h phi1_h 0 pwl(0 {vddd}
+ {1u} {vddd} {1u + 1n} 0 {1u + 250n} 0 {1u + 251n} {vddd}
+ {1u + sp1} {vddd} {1u + sp1 + 1n} 0 {1u + sp1 + 250n} 0 {1u + sp1 + 251n} {vddd}
+ {1u + 2*sp1} {vddd} {1u + 2*sp1 + 1n} 0 {1u + 2*sp1 + 250n} 0 {1u + 2*sp1 + 251n} {vddd}
+ {t9 + 0*sp9} {vddd} {t9 + 0*sp9 + 1n} 0 {t9 + 0*sp9 + 250n} 0 {t9 + 0*sp9 + 251n} {vddd}
+ {t9 + 1*sp9} {vddd} {t9 + 1*sp9 + 1n} 0 {t9 + 1*sp9 + 250n} 0 {t9 + 1*sp9 + 251n} {vddd}
+ {t9 + 2*sp9} {vddd} {t9 + 2*sp9 + 1n} 0 {t9 + 2*sp9 + 250n} 0 {t9 + 2*sp9 + 251n} {vddd}
+ {t9 + 3*sp9} {vddd} {t9 + 3*sp9 + 1n} 0 {t9 + 3*sp9 + 250n} 0 {t9 + 3*sp9 + 251n} {vddd}
+ {t9 + 4*sp9} {vddd} {t9 + 4*sp9 + 1n} 0 {t9 + 4*sp9 + 250n} 0 {t9 + 4*sp9 + 251n} {vddd}
+ {t9 + 5*sp9} {vddd} {t9 + 5*sp9 + 1n} 0 {t9 + 5*sp9 + 250n} 0 {t9 + 5*sp9 + 251n} {vddd}
+ {t9 + 6*sp9} {vddd} {t9 + 6*sp9 + 1n} 0 {t9 + 6*sp9 + 250n} 0 {t9 + 6*sp9 + 251n} {vddd}
+ {t9 + 7*sp9} {vddd} {t9 + 7*sp9 + 1n} 0 {t9 + 7*sp9 + 250n} 0 {t9 + 7*sp9 + 251n} {vddd}
+ {t9 + 8*sp9} {vddd} {t9 + 8*sp9 + 1n} 0 {t9 + 8*sp9 + 250n} 0 {t9 + 8*sp9 + 251n} {vddd}
+ {t9 + 9*sp9} {vddd} {t9 + 9*sp9 + 1n} 0 {t9 + 9*sp9 + 250n} 0 {t9 + 9*sp9 + 251n} {vddd}
+ {t9 + 10*sp9} {vddd} {t9 + 10*sp9 + 1n} 0 {t9 + 10*sp9 + 250n} 0 {t9 + 10*sp9 + 251n} {vddd}
+ {t9 + 11*sp9} {vddd} {t9 + 11*sp9 + 1n} 0 {t9 + 11*sp9 + 250n} 0 {t9 + 11*sp9 + 251n} {vddd}
+ {t9 + 12*sp9} {vddd} {t9 + 12*sp9 + 1n} 0 {t9 + 12*sp9 + 250n} 0 {t9 + 12*sp9 + 251n} {vddd}
+ {t9 + 13*sp9} {vddd} {t9 + 13*sp9 + 1n} 0 {t9 + 13*sp9 + 250n} 0 {t9 + 13*sp9 + 251n} {vddd}
+ {t9 + 14*sp9} {vddd} {t9 + 14*sp9 + 1n} 0 {t9 + 14*sp9 + 250n} 0 {t9 + 14*sp9 + 251n} {vddd}
+ {t9 + 15*sp9} {vddd} {t9 + 15*sp9 + 1n} 0 {t9 + 15*sp9 + 250n} 0 {t9 + 15*sp9 + 251n} {vddd}
+ {t9 + 16*sp9} {vddd} {t9 + 16*sp9 + 1n} 0 {t9 + 16*sp9 + 250n} 0 {t9 + 16*sp9 + 251n} {vddd}
+ {t9 + 17*sp9} {vddd} {t9 + 17*sp9 + 1n} 0 {t9 + 17*sp9 + 250n} 0 {t9 + 17*sp9 + 251n} {vddd}
+ {t9 + 18*sp9} {vddd} {t9 + 18*sp9 + 1n} 0 {t9 + 18*sp9 + 250n} 0 {t9 + 18*sp9 + 251n} {vddd})
vp2h phi2_h 0 pwl(0 0
+ {1u + 50n} 0 {1u + 51n} {vddd} {1u + 200n} {vddd} {1u + 201n} 0
+ {1u + sp1 + 50n} 0 {1u + sp1 + 51n} {vddd} {1u + sp1 + 200n} {vddd} {1u + sp1 + 201n} 0
+ {1u + 2*sp1 + 50n} 0 {1u + 2*sp1 + 51n} {vddd} {1u + 2*sp1 + 200n} {vddd} {1u + 2*sp1 + 201n} 0
+ {t9 + 0*sp9 + 50n} 0 {t9 + 0*sp9 + 51n} {vddd} {t9 + 0*sp9 + 200n} {vddd} {t9 + 0*sp9 + 201n} 0
+ {t9 + 1*sp9 + 50n} 0 {t9 + 1*sp9 + 51n} {vddd} {t9 + 1*sp9 + 200n} {vddd} {t9 + 1*sp9 + 201n} 0
+ {t9 + 2*sp9 + 50n} 0 {t9 + 2*sp9 + 51n} {vddd} {t9 + 2*sp9 + 200n} {vddd} {t9 + 2*sp9 + 201n} 0
+ {t9 + 3*sp9 + 50n} 0 {t9 + 3*sp9 + 51n} {vddd} {t9 + 3*sp9 + 200n} {vddd} {t9 + 3*sp9 + 201n} 0
+ {t9 + 4*sp9 + 50n} 0 {t9 + 4*sp9 + 51n} {vddd} {t9 + 4*sp9 + 200n} {vddd} {t9 + 4*sp9 + 201n} 0
+ {t9 + 5*sp9 + 50n} 0 {t9 + 5*sp9 + 51n} {vddd} {t9 + 5*sp9 + 200n} {vddd} {t9 + 5*sp9 + 201n} 0
+ {t9 + 6*sp9 + 50n} 0 {t9 + 6*sp9 + 51n} {vddd} {t9 + 6*sp9 + 200n} {vddd} {t9 + 6*sp9 + 201n} 0
+ {t9 + 7*sp9 + 50n} 0 {t9 + 7*sp9 + 51n} {vddd} {t9 + 7*sp9 + 200n} {vddd} {t9 + 7*sp9 + 201n} 0
+ {t9 + 8*sp9 + 50n} 0 {t9 + 8*sp9 + 51n} {vddd} {t9 + 8*sp9 + 200n} {vddd} {t9 + 8*sp9 + 201n} 0
+ {t9 + 9*sp9 + 50n} 0 {t9 + 9*sp9 + 51n} {vddd} {t9 + 9*sp9 + 200n} {vddd} {t9 + 9*sp9 + 201n} 0
+ {t9 + 10*sp9 + 50n} 0 {t9 + 10*sp9 + 51n} {vddd} {t9 + 10*sp9 + 200n} {vddd} {t9 + 10*sp9 + 201n} 0
+ {t9 + 11*sp9 + 50n} 0 {t9 + 11*sp9 + 51n} {vddd} {t9 + 11*sp9 + 200n} {vddd} {t9 + 11*sp9 + 201n} 0
+ {t9 + 12*sp9 + 50n} 0 {t9 + 12*sp9 + 51n} {vddd} {t9 + 12*sp9 + 200n} {vddd} {t9 + 12*sp9 + 201n} 0
+ {t9 + 13*sp9 + 50n} 0 {t9 + 13*sp9 + 51n} {vddd} {t9 + 13*sp9 + 200n} {vddd} {t9 + 13*sp9 + 201n} 0
+ {t9 + 14*sp9 + 50n} 0 {t9 + 14*sp9 + 51n} {vddd} {t9 + 14*sp9 + 200n} {vddd} {t9 + 14*sp9 + 201n} 0
+ {t9 + 15*sp9 + 50n} 0 {t9 + 15*sp9 + 51n} {vddd} {t9 + 15*sp9 + 200n} {vddd} {t9 + 15*sp9 + 201n} 0
+ {t9 + 16*sp9 + 50n} 0 {t9 + 16*sp9 + 51n} {vddd} {t9 + 16*sp9 + 200n} {vddd} {t9 + 16*sp9 + 201n} 0
+ {t9 + 17*sp9 + 50n} 0 {t9 + 17*sp9 + 51n} {vddd} {t9 + 17*sp9 + 200n} {vddd} {t9 + 17*sp9 + 201n} 0
+ {t9 + 18*sp9 + 50n} 0 {t9 + 18*sp9 + 51n} {vddd} {t9 + 18*sp9 + 200n} {vddd} {t9 + 18*sp9 + 201n} 0)

* start: IN at VREF, VINT so that the first phi2 rises ~50 mV above VTH
.ic v(in)=1.0 v(vint)={1 + (vdd - 1)/3 + 0.05 - 1.05*0.25/cp}

.control
save v(in) v(vint)
tran 0.5n $&tstop 0 5n
let sp1 = 4u*cp
let sp9 = 4u*cp/9
let ts = 1u + 3*sp1 - 200n
let t9 = ts + 0.5/(2.25/cp)*1u - 50n
let ta1 = 1u + sp1 - 10n
let tb1 = ts - 10n
let ta9 = t9 + 9*sp9 - 10n
let tb9 = t9 + 18*sp9 - 10n
let tx = 1u + 2*sp1
let ts0 = tx - 1u
let ts1 = tx - 10n
let ts2 = tx + 440n
meas tran va1 find v(vint) at=$&ta1
meas tran vb1 find v(vint) at=$&tb1
meas tran va9 find v(vint) at=$&ta9
meas tran vb9 find v(vint) at=$&tb9
meas tran vin9 find v(in) at=$&ta9
* dV_step: the third 1 uA transfer, ramp removed (slope over the microsecond before it)
meas tran vs0 find v(vint) at=$&ts0
meas tran vs1 find v(vint) at=$&ts1
meas tran vs2 find v(vint) at=$&ts2
let slope = (vs1 - vs0)/(ts1 - ts0)
let dvstep = (vs1 - vs2) + slope*(ts2 - ts1)
let u1 = 2 + (vb1 - va1)/dvstep
let u9 = 9 + (vb9 - va9)/dvstep
let q1 = 1u*(tb1 - ta1)/u1
let q9 = 9u*(tb9 - ta9)/u9
let q9u_vs_q1u_pct = (q9/q1 - 1)*100
let q1u_pc = q1*1e12
let q9u_pc = q9*1e12
let res1 = u1 - 2
let res9 = u9 - 9
let ramp_offset_9u_mv = (1.0 - vin9)*1e3
echo "q9u_vs_q1u_pct = $&q9u_vs_q1u_pct"
echo "q1u_pc = $&q1u_pc"
echo "q9u_pc = $&q9u_pc"
echo "dvstep_v = $&dvstep"
echo "residue_1u_counts = $&res1"
echo "residue_9u_counts = $&res9"
echo "ramp_offset_9u_mv = $&ramp_offset_9u_mv"
.endc
.end
