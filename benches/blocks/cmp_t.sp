* cmp_t: comparator trip points, hysteresis, delay at 10 mV overdrive and current, at the loop
* threshold VTH (x1, the loop comparator) and at the overload threshold VOVR (x2, the overload
* detector); both are the same cell, each with its own 5 uA reference.
*
* Method. Two transients of the same sample.
*  1. A slow +-40 mV triangle about the threshold (4 mV/us, 20 us a leg) gives the rising and
*     falling trip points. At 4 mV/us a 16 ns delay reads each trip 0.06 mV late, so the
*     hysteresis is read about 0.13 mV high. +-40 mV holds the trip points of a mismatch sample
*     whose offset is 6 sigma of the input pair's.
*  2. Steps of +-10 mV about the middle of the two trip points (1 ns edges), after the
*     triangle's legs are cut to 0.5 us: up at 1.5 us, down at 2.0 us. The delay is from the
*     middle of the input edge to OUT crossing VDDD/2. For the nominal cell the middle is the threshold, so this is the step of +-10 mV about VTH of the
*     first bench (10 mV less half the hysteresis past each trip point); for a mismatch sample it
*     takes the cell's offset (a shift of its threshold, printed as trip_mv) out of the step and
*     leaves its hysteresis in: a wider window leaves less overdrive and a longer delay.
* Printed, per instance (the _ovr names are x2):
*   hyst_mv       rising trip minus falling trip
*   trip_mv       middle of the two trips minus the threshold (the cell's offset)
*   delay_rise_ns, delay_fall_ns, delay_ns (the larger of the two)
*   i_lo_ua, i_hi_ua  supply current per comparator incl. its 5 uA reference, output low and high
*   i_ua          the larger of the two
* A measure that finds no crossing stops the run (no trip: a dead or railed comparator).
.param vth={1+(vdd-1)/3}
.param vovr={1+0.68*(vdd-1)}
* Sources: VDDA and VDDD from the board (spice/bench_sources.spice). IB stands for the bias
* cell's 5 uA output inside the channel (no board pin) and stays ideal; INN (VTH, VOVR from the
* bias cell) and INP are the measurement's stimulus and stay ideal.
.include $ROOT/spice/bench_sources.spice
* run 1 has 20 us triangle legs; run 2 shortens them to 0.5 us (alterparam) and sets the step
* levels from run 1's trip points
.param ttri=20u
.param lo1={vth-0.01} hi1={vth+0.01}
.param lo2={vovr-0.01} hi2={vovr+0.01}
x1 inp1 inn1 out1 ib1 vdda 0 vddd 0 comparator
x2 inp2 inn2 out2 ib2 vdda 0 vddd 0 comparator
xvdda vdda 0 board_supply vset={vdd}
xvddd vddd 0 board_supply vset={vddd}
ib1 vdda ib1 5u
ib2 vdda ib2 5u
vinn1 inn1 0 {vth}
vinn2 inn2 0 {vovr}
* the triangle (two legs of ttri), then the steps: up at 2 ttri + 0.5 us, down at 2 ttri + 1 us
vinp1 inp1 0 pwl(0 {vth-0.04} {ttri} {vth+0.04} {2*ttri} {vth-0.04} {2*ttri+0.2u} {lo1} {2*ttri+0.5u} {lo1}
+ {2*ttri+0.501u} {hi1} {2*ttri+1u} {hi1} {2*ttri+1.001u} {lo1} {2*ttri+1.5u} {lo1})
vinp2 inp2 0 pwl(0 {vovr-0.04} {ttri} {vovr+0.04} {2*ttri} {vovr-0.04} {2*ttri+0.2u} {lo2} {2*ttri+0.5u} {lo2}
+ {2*ttri+0.501u} {hi2} {2*ttri+1u} {hi2} {2*ttri+1.001u} {lo2} {2*ttri+1.5u} {lo2})
* wire and bridge input
cl1 out1 0 10f
cl2 out2 0 10f
.control
set num_threads=1
save v(out1) v(out2) v(inn1) v(inn2) v(vddd) i(v.xvdda.vsrc)
* ---- run 1: trip points from the triangle (up to 40 us) ----
* (steps of at most 2 ns: with 10 ns the Newton iteration lost a sample's regenerative edge)
tran 2n 40u 0 2n
let dh = v(vddd)[0]/2
meas tran tup1 when v(out1)=$&dh rise=1
meas tran tdn1 when v(out1)=$&dh fall=1
meas tran tup2 when v(out2)=$&dh rise=1
meas tran tdn2 when v(out2)=$&dh fall=1
* input level at a time t of the triangle, relative to the threshold, in V
let up1 = tup1/20u*0.08 - 0.04
let dn1 = 0.04 - (tdn1 - 20u)/20u*0.08
let up2 = tup2/20u*0.08 - 0.04
let dn2 = 0.04 - (tdn2 - 20u)/20u*0.08
let hyst_mv = (up1 - dn1)*1000
let trip_mv = (up1 + dn1)/2*1000
let hyst_ovr_mv = (up2 - dn2)*1000
let trip_ovr_mv = (up2 + dn2)/2*1000
* step levels: +-10 mV about the middle of the trip points
let vlo1 = v(inn1)[0] + (up1 + dn1)/2 - 0.01
let vhi1 = v(inn1)[0] + (up1 + dn1)/2 + 0.01
let vlo2 = v(inn2)[0] + (up2 + dn2)/2 - 0.01
let vhi2 = v(inn2)[0] + (up2 + dn2)/2 + 0.01
set p_lo1 = "$&vlo1"
set p_hi1 = "$&vhi1"
set p_lo2 = "$&vlo2"
set p_hi2 = "$&vhi2"
set s_hyst = "$&hyst_mv"
set s_trip = "$&trip_mv"
set s_hyst2 = "$&hyst_ovr_mv"
set s_trip2 = "$&trip_ovr_mv"
* ---- run 2: +-10 mV steps about the middle of the trip points; up at 1.5 us, down at 2.0 us ----
alterparam ttri = 0.5u
alterparam lo1 = $p_lo1
alterparam hi1 = $p_hi1
alterparam lo2 = $p_lo2
alterparam hi2 = $p_hi2
reset
tran 0.1n 2.5u 0 0.2n
let dh = v(vddd)[0]/2
meas tran tr1 when v(out1)=$&dh rise=1 from=1.4u
meas tran tf1 when v(out1)=$&dh fall=1 from=1.9u
meas tran tr2 when v(out2)=$&dh rise=1 from=1.4u
meas tran tf2 when v(out2)=$&dh fall=1 from=1.9u
* supply current with both outputs low (before the up step) and high (before the down step)
meas tran ilo avg i(v.xvdda.vsrc) from=1.3u to=1.5u
meas tran ihi avg i(v.xvdda.vsrc) from=1.8u to=2.0u
let delay_rise_ns = (tr1 - 1.5005u)*1e9
let delay_fall_ns = (tf1 - 2.0005u)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let delay_ovr_rise_ns = (tr2 - 1.5005u)*1e9
let delay_ovr_fall_ns = (tf2 - 2.0005u)*1e9
let delay_ovr_ns = max(delay_ovr_rise_ns, delay_ovr_fall_ns)
let i_lo_ua = -ilo*1e6/2
let i_hi_ua = -ihi*1e6/2
let i_ua = max(i_lo_ua, i_hi_ua)
echo "hyst_mv = $s_hyst"
echo "trip_mv = $s_trip"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "hyst_ovr_mv = $s_hyst2"
echo "trip_ovr_mv = $s_trip2"
echo "delay_ovr_rise_ns = $&delay_ovr_rise_ns"
echo "delay_ovr_fall_ns = $&delay_ovr_fall_ns"
echo "delay_ovr_ns = $&delay_ovr_ns"
echo "i_lo_ua = $&i_lo_ua"
echo "i_hi_ua = $&i_hi_ua"
echo "i_ua = $&i_ua"
.endc
.end
