* ctrl_cosim: the controller run through d_cosim; COUNT at the second WIN against the phi2 pulses
*
* Proves the d_cosim vector order of doc/interfaces.md in ngspice: the compiled controller
* (build/rtl/addcfc_cosim.vvp, from 'make rtl') reads {clk, rst_n, range, cmp, ovr} and drives
* {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count[23:0], ticks[25:0]}, each list MSB
* first (the output list spans the top's two output ports, 31 + 26 bits: ivlng takes at
* most 32 bits a port). A behavioural integrator closes the loop: C_f = 4 pF, 1 uA in, and
* each high-range transfer takes Q_H = 4 pC out while phi2_h is high (a 1 V step; full
* scale 11.4 uA), so the 20 us window holds about 5 transfers. No kit models.
*
* Run after 'make rtl', from any directory:
*     make rtl && ngspice -b benches/blocks/ctrl_cosim.sp
* Prints name = number lines; cosim_ok = 1 when COUNT equals the phi2 pulses of its window,
* TICKS the WIN spacing, RANGE_Q the high range and OVF is clear.
* Its sources stay ideal: the deck holds no transistor and runs with plain ngspice (no signoff,
* so no $ROOT include); the board's logic drive (spice/bench_sources.spice) is in every channel run.

.param vddd = 1.2        $ logic supply, tt
.param vth  = 1.77       $ VTH at 3.3 V
.param vovr = 2.56       $ VOVR at 3.3 V
.param cf   = 4p         $ integrating capacitor
.param qh   = 4p         $ high-range charge per transfer, 4 pC
.param iin  = 1u         $ input: about 9% of the high range's full scale

Vddd  vddd  0 {vddd}
Vclk  clk   0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)      $ 10 MHz, 1 ns edges, rising at 50n + k*100n
Vrst  rst_n 0 PWL(0 0 1.025u 0 1.026u {vddd})          $ release between clock edges
Vrng  range 0 {vddd}                                   $ high range

* Integrator: the input charges C_f; phi2_h takes Q_H out at a constant current over its
* 150 ns (the dac_bridge's 1 ns ramps are equal, so the trapezoid holds exactly Q_H).
Cf    vint 0 {cf}
Iin   0 vint {iin}
Bxfer vint 0 I = {qh / 150n} * v(phi2_h) / {vddd}

* Logic inputs. The bridges' delays are set explicitly (XSPICE defaults to 1 ns): 0.1 ns for
* the pins; 20 ns for cmp and ovr, the comparator's delay budget. in_low = in_high: a single
* threshold, no unknown band.
Ain   [clk rst_n range] [clk_d rst_d range_d] pin_in
.model pin_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=0.1n fall_delay=0.1n
Acmp  [vint] [cmp_d] cmp_in
.model cmp_in adc_bridge in_low={vth} in_high={vth} rise_delay=20n fall_delay=20n
Aovr  [vint] [ovr_d] ovr_in
.model ovr_in adc_bridge in_low={vovr} in_high={vovr} rise_delay=20n fall_delay=20n

* The controller: the input list is vin, the output list vout, each MSB first.
Actrl [clk_d rst_d range_d cmp_d ovr_d]
+ [phi1_l_d phi2_l_d phi1_h_d phi2_h_d win_d ovf_d rq_d
+ c23_d c22_d c21_d c20_d c19_d c18_d c17_d c16_d c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d
+ c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+ t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d
+ t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d ] ctrl
* The model line comes from 'make rtl' (the image's absolute path); from the repository root
* it is the same as: .model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/addcfc_cosim.vvp"]
.include ../../build/rtl/addcfc_cosim.inc

* Outputs back to analog, 1 ns edges.
Aout  [phi1_l_d phi2_l_d phi1_h_d phi2_h_d win_d ovf_d rq_d
+ c23_d c22_d c21_d c20_d c19_d c18_d c17_d c16_d c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d
+ c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+ t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d
+ t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d ]
+ [phi1_l phi2_l phi1_h phi2_h win ovf rq
+ c23 c22 c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 ] out_br
.model out_br dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=1n t_fall=1n

* COUNT and TICKS as numbers (the bits at 0 or VDDD, weighted).
Bcount count 0 V = (1*v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) +
+   256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12) + 8192*v(c13) + 16384*v(c14) +
+   32768*v(c15) + 65536*v(c16) + 131072*v(c17) + 262144*v(c18) + 524288*v(c19) + 1048576*v(c20) +
+   2097152*v(c21) + 4194304*v(c22) + 8388608*v(c23)) / {vddd}
Bticks ticks 0 V = (1*v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5) + 64*v(t6) + 128*v(t7) +
+   256*v(t8) + 512*v(t9) + 1024*v(t10) + 2048*v(t11) + 4096*v(t12) + 8192*v(t13) + 16384*v(t14) +
+   32768*v(t15) + 65536*v(t16) + 131072*v(t17) + 262144*v(t18) + 524288*v(t19) + 1048576*v(t20) +
+   2097152*v(t21) + 4194304*v(t22) + 8388608*v(t23) + 16777216*v(t24) + 33554432*v(t25)) / {vddd}

.ic v(vint) = 1.27                                      $ half a step below VTH

.control
set num_threads = 1
save vddd vint win phi2_h phi2_l phi1_h phi1_l ovf rq count ticks
tran 1n 43u
* A failed measure keeps its old value: start each at -1 and check it.
let t_win1 = -1
let t_win2 = -1
meas tran t_win1 when v(win) = 0.6 rise = 1
meas tran t_win2 when v(win) = 0.6 rise = 2
let t_rd = t_win2 + 25n
let count_win2 = -1
let ticks_win2 = -1
let rq_win2 = -1
let ovf_win2 = -1
let q_phi2h = -1
let q_phi2l = -1
meas tran count_win2 find v(count) at = $&t_rd
meas tran ticks_win2 find v(ticks) at = $&t_rd
meas tran rq_win2 find v(rq) at = $&t_rd
meas tran ovf_win2 find v(ovf) at = $&t_rd
meas tran q_phi2h integ v(phi2_h) from = $&t_win1 to = $&t_win2
meas tran q_phi2l integ v(phi2_l) from = $&t_win1 to = $&t_win2
let phi1l_min = -1
meas tran phi1l_min min v(phi1_l) from = 2u to = 43u
let vdd_d = -1
meas tran vdd_d find v(vddd) at = 1u
let pulses_h = q_phi2h / (vdd_d * 150n)
let pulses_l = q_phi2l / (vdd_d * 150n)
let win_ticks = (t_win2 - t_win1) / 50n
let vint_max = maximum(v(vint))
let vint_min = minimum(v(vint))
let t_win1_us = t_win1 * 1e6
let t_win2_us = t_win2 * 1e6
* ngspice reads '>' as a redirection: comparisons are written gt, lt.
let ok = (t_win1 gt 0) and (t_win2 gt t_win1) and (count_win2 gt 0.5)
let ok = ok and (abs(count_win2 - pulses_h) lt 0.05) and (abs(pulses_l) lt 0.05)
let ok = ok and (abs(ticks_win2 - win_ticks) lt 0.05) and (rq_win2 gt 0.6) and (ovf_win2 lt 0.6)
let ok = ok and (phi1l_min gt 0.6)
echo "t_win1_us = $&t_win1_us"
echo "t_win2_us = $&t_win2_us"
echo "phi2h_pulses_window2 = $&pulses_h"
echo "phi2l_pulses_window2 = $&pulses_l"
echo "count_win2 = $&count_win2"
echo "ticks_win2 = $&ticks_win2"
echo "win_spacing_ticks = $&win_ticks"
echo "range_q_win2_v = $&rq_win2"
echo "ovf_win2_v = $&ovf_win2"
echo "phi1l_min_v = $&phi1l_min"
echo "vint_max_v = $&vint_max"
echo "vint_min_v = $&vint_min"
echo "cosim_ok = $&ok"
.endc
.end
