# Tests of the real-number model (model/addcfc_model.sv, run by tcl/cfcmodel.tcl): for each
# mechanism a case with a known answer, tight enough to catch a factor of two or a sign; bad
# parameters and a swapped phase order stop the run with a message naming what was wrong.
# Every case runs the model in Icarus (short windows; under 10 s in all on this kind of machine).
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require cfcmodel

set data [file join $root build tests model]
file delete -force $data
file mkdir $data
# outside signoff: typical levels, runs in build/model/run/NAME
unset -nocomplain ::env(SIGNOFF_DIR)
foreach v {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_TEMP} { unset -nocomplain ::env($v) }
cfcmodel::use_corner tt

# an ideal channel around the controller: no dynamic error, no leakage, (nearly) infinite gain
# and transconductance, so that each case turns on one mechanism at a time
set ideal {q_l 125e-15 q_h 4e-12 kdyn_l 0 kdyn_h 0 ileak 0 tcmp 20e-9 vhys 5e-3
           vth 1.766667 gm 1e3 a0 1e12 cf 4e-12 vint_lo 0.1 vint_hi 3.25}
proc with {args} { return [dict merge $::ideal $args] }
proc near {x want tol} { expr {abs($x - $want) <= $tol} }

# units of window K (N + dV_INT/dV_step) with dV_step fitted on the same window
proc units {run range k} {
    set cal [cfcbench::calibrate $run $range $k]
    set w0 [lindex [dict get $run wins] $k-1]
    set w1 [lindex [dict get $run wins] $k]
    set u [cfc::window_units $w0 $w1 [dict get $cal dvstep]]
    return [dict merge $u $cal [dict create q [cfc::charge_pwl [dict get $run pwl] [dict get $w0 t] [dict get $w1 t]]]]
}

# ---- parameters --------------------------------------------------------------------------------

test model-1 {a missing parameter stops the run, naming it} -body {
    cfcmodel::run_plan m1 h {{settle 1e-6} {m 1e-6 a}} [dict remove $ideal gm]
} -returnCodes error -result {cfc: model parameter gm is missing}

test model-2 {a parameter that is not a number stops the run, naming it} -body {
    cfcmodel::run_plan m2 h {{settle 1e-6} {m 1e-6 a}} [with a0 70dB]
} -returnCodes error -result {cfc: model parameter a0 is not a number ('70dB')}

test model-3 {the model itself refuses a run without one of its parameters} -body {
    set args {}
    dict for {k v} [dict remove $ideal tcmp] { lappend args +$k=$v }
    catch {exec vvp -n [cfcmodel::image] {*}$args +vint0=1.2 2>@1} out
    regexp -inline {model: parameter tcmp is missing} $out
} -result {{model: parameter tcmp is missing}}

# ---- injector: Q_ref and its dynamic error ---------------------------------------------------------

test model-4 {charge balance: N + dV_INT/dV_step holds the input's charge in units of q_h} -body {
    set run [cfcmodel::run_plan m4 h {{settle 3e-6} {m 3e-6 a}} $ideal {tw 2000}]
    set u [units $run h 1]
    list [near [expr {[dict get $u units] * 4e-12 / [dict get $u q]}] 1.0 1e-4] [dict get $u n]
} -result {1 150}

test model-5 {doubling Q_ref halves the count} -body {
    set r1 [cfcmodel::run_plan m5a l {{settle 100e-9} {m 100e-9 a}} $ideal {tw 1000}]
    set r2 [cfcmodel::run_plan m5b l {{settle 100e-9} {m 100e-9 a}} [with q_l 250e-15] {tw 1000}]
    set n1 [dict get [lindex [dict get $r1 wins] 1] count]
    set n2 [dict get [lindex [dict get $r2 wins] 1] count]
    set u1 [dict get [units $r1 l 1] units]
    set u2 [dict get [units $r2 l 1] units]
    list $n1 [expr {abs($n2 - $n1 / 2.0) <= 1}] [near [expr {$u2 / $u1}] 0.5 1e-4]
} -result {80 1 1}

test model-6 {the low range injects q_l: 32 times the counts of the high range at the same charge} -body {
    set run [cfcmodel::run_plan m6 l {{settle 100e-9} {m 100e-9 a}} $ideal {tw 1000}]
    set u [units $run l 1]
    list [near [expr {[dict get $u units] * 125e-15 / [dict get $u q]}] 1.0 1e-4] [dict get $u n]
} -result {1 80}

test model-7 {dynamic error: the charge per transfer at 9 uA is q_h (1 + kdyn_h 9 uA), its sign kept} -body {
    set run [cfcmodel::run_plan m7 h {{settle 1e-6} {t 9e-6} {m 9e-6 a}} [with kdyn_h 1000] {tw 400}]
    set u [units $run h 2]
    set rel [expr {[dict get $u qref] / 4e-12 - 1.0}]
    near $rel 0.009 0.0002
} -result 1

# ---- leakage and the chamber's 1 Tohm ---------------------------------------------------------------

test model-8 {a known leakage gives its count at zero input: 100 pA plus the 1 pA of the chamber's 1 Tohm at 1 V} -body {
    # 10 ms windows (100 000 clocks): the start crosses VTH after 0.6 ms
    set run [cfcmodel::run_plan m8 l {{settle 0} {m 0 a}} [with ileak 100e-12] {tw 100000}]
    set w0 [lindex [dict get $run wins] 0]
    set w1 [lindex [dict get $run wins] 1]
    set u [cfc::window_units $w0 $w1 [expr {125e-15 / 4e-12}]]
    set i [expr {[dict get $u units] * 125e-15 / [dict get $u t_w]}]
    list [near $i 101e-12 0.3e-12] [dict get $u n]
} -result {1 8}

# ---- integrator: finite gain, finite g_m -----------------------------------------------------------

test model-9 {finite gain: VINT ramps at I / (C_f + (C_f + C_ch)/a0); a0 = 100 gives 5.04 pF} -body {
    set run [cfcmodel::run_plan m9 l {{settle 100e-9} {m 100e-9 a}} [with a0 100] {tw 400}]
    set w [dict get $run wins]
    set fit [cfc::fit_step [dict get $run tbl] l [dict get [lindex $w 0] t] [dict get [lindex $w 1] t] 3.3]
    set c [expr {100e-9 / [dict get $fit slope]}]
    near $c 5.04e-12 0.005e-12
} -result 1

test model-10 {ramp offset: IN sits I (1 + C_L/C_f)/g_m below VREF (9 uA, 3.5 mS: 2.83 mV)} -body {
    set run [cfcmodel::run_plan m10 h {{settle 1e-6} {t 9e-6} {m 9e-6 a}} [with gm 3.5e-3] {tw 400}]
    set w1 [lindex [dict get $run wins] 1]
    set w2 [lindex [dict get $run wins] 2]
    set t [expr {([dict get $w1 t] + [dict get $w2 t]) / 2.0}]
    set tbl [dict get $run tbl]
    set dv [expr {[cfc::at $tbl vin $t] - 1.0}]
    near $dv [expr {-9e-6 * 1.1 / 3.5e-3}] 0.01e-3
} -result 1

# ---- comparator: trip point, hysteresis, delay ----------------------------------------------------------

test model-11 {the comparator trips at vth + vhys/2 and its output follows tcmp later} -body {
    set res {}
    foreach tc {20e-9 40e-9} {
        set run [cfcmodel::run_plan m11 h {{settle 3e-6} {m 3e-6 a}} [with tcmp $tc vhys 8e-3]]
        set tbl [dict get $run tbl]
        set tx [lindex [cfc::crossings $tbl vint [expr {1.766667 + 4e-3}] rise] 0]
        set tr ""
        foreach t [cfc::crossings $tbl cmp 0.6 rise] { if {$t > $tx} { set tr $t; break } }
        lappend res [near [expr {$tr - $tx}] $tc 0.01e-9]
        # the trip: VINT at the output's edge less the delay, 4 mV above vth
        lappend res [near [expr {[cfc::at $tbl vint [expr {$tr - $tc}]] - 1.766667}] 4e-3 2e-6]
    }
    set res
} -result {1 1 1 1}

# ---- the OTA's output limits ---------------------------------------------------------------------

test model-13 {a parameter set with vint_lo not below vint_hi is refused, naming both} -body {
    cfcmodel::run_plan m13 h {{settle 1e-6} {m 1e-6 a}} [with vint_lo 3.25]
} -returnCodes error -result {cfc: model parameter vint_lo (3.25) must lie below vint_hi (3.25)}

test model-14 {a negative input parks VINT at vint_lo; IN then moves with the charge and comes back before VINT leaves} -body {
    # -100 nA from 1.27 V: VINT reaches 0.1 V after 47 us, then IN rises 0.96 mV/us (C_f + C_ch
    # = 104 pF); at 100 us the input turns to +1 uA, which takes IN's charge back first
    set pwl {0 -100e-9 100e-6 -100e-9 100.001e-6 1e-6 140e-6 1e-6}
    set tbl [cfcmodel::run m14 h $pwl 140e-6 $ideal 2000 1.27]
    set tc [lindex [cfc::crossings $tbl vint 0.1000001 fall] 0]
    set flat [expr {max(abs([cfc::at $tbl vint 60e-6] - 0.1), abs([cfc::at $tbl vint 99e-6] - 0.1))}]
    set rise [expr {([cfc::at $tbl vin 99e-6] - [cfc::at $tbl vin 60e-6]) / 39e-6}]
    set tl [lindex [cfc::crossings $tbl vint 0.1000001 rise] 0]
    set dvin [expr {[cfc::at $tbl vin 100e-6] - 1.0}]
    list [near [expr {$tc * 1e6}] [expr {1.17 * 4e-12 / 100e-9 * 1e6}] 0.1] [expr {$flat < 1e-9}] \
        [near $rise [expr {100e-9 / 104e-12}] 1.0] \
        [near [expr {($tl - 100.001e-6) * 1e6}] [expr {$dvin * 104e-12 / 1e-6 * 1e6}] 0.01] \
        [expr {abs([cfc::at $tbl vin [expr {$tl + 1e-6}]] - 1.0) < 1e-6}]
} -result {1 1 1 1 1}

test model-15 {above full scale VINT stops at vint_hi and IN falls with the charge the transfers leave} -body {
    # 20 uA on the high range (full scale 4 pC / 350 ns = 11.4 uA): IN falls by the excess,
    # (20 uA - 4 pC / 350 ns) / 104 pF = 82.4 mV/us on average, once VINT sits at 3.25 V
    set tbl [cfcmodel::run m15 h {0 20e-6 20e-6 20e-6} 20e-6 $ideal 2000 1.27]
    set top [lindex [lsort -real [cfc::col $tbl vint]] end]
    set fall [expr {([cfc::at $tbl vin 5.025e-6] - [cfc::at $tbl vin 19.025e-6]) / 14e-6}]
    list [near $top 3.25 1e-9] [near [expr {$fall / 1e3}] [expr {(20e-6 - 4e-12 / 350e-9) / 104e-12 / 1e3}] 0.5]
} -result {1 1}

# ---- window lengths (+tws, rtl/addcfc_tws.sv) ---------------------------------------------------------

# the model's bench with a window list of its own: 1 uA on the high range, 20 us
proc tws_run {name tws} {
    set dir [file join $::data $name]
    file mkdir $dir
    set f [open [file join $dir i.pwl] w]; puts $f "0 1e-6\n1e-3 1e-6"; close $f
    set args [cfcmodel::check_params $::ideal]
    set out [file join $dir t.txt]
    catch {exec vvp -n [cfcmodel::image] {*}$args +vint0=1.27 +pwl=[file join $dir i.pwl] +out=$out \
        +tstop=20e-6 +range=1 +tws=$tws +vdda=3.3 +vddd=1.2 2>@1} log
    return [list $log $out]
}

test model-16 {the model's bench follows a +tws list: window k from the k-th WIN's fall, the last length after the list} -body {
    lassign [tws_run m16 20:50:8:30] log out
    set wins [cfc::windows [cfc::read_table $out -tstop 20e-6 -need {win count ticks range_q ovf vint vin}] 1.2]
    # each window's ticks are 2 tw + (this edge's lateness, 0 to 6) - (the last edge's)
    set ok 1
    foreach w [lrange $wins 0 5] want {20 50 8 30 30 30} {
        if {abs([dict get $w ticks] - 2 * $want) > 6} { set ok 0 }
    }
    list $ok [expr {[llength $wins] >= 6}]
} -result {1 1}

test model-17 {a +tws list with commas stops the model's bench, naming the entry and the separator} -body {
    lassign [tws_run m17 200,50] log out
    regexp -inline {addcfc_tws: \+tws=200,50: entry 0 \('200,50'\) holds a comma: separate the entries with ':'} $log
} -result {{addcfc_tws: +tws=200,50: entry 0 ('200,50') holds a comma: separate the entries with ':'}}

test model-18 {a +tws entry under 8 clocks stops the model's bench, naming it} -body {
    lassign [tws_run m18 200:7] log out
    regexp -inline {addcfc_tws: \+tws=200:7: entry 1 \(7\) is under 8 clocks} $log
} -result {{addcfc_tws: +tws=200:7: entry 1 (7) is under 8 clocks}}

# ---- phase order -----------------------------------------------------------------------------------

test model-12 {a controller with its phases swapped is stopped by the model's phase-order check} -setup {
    set sw [file join $data swapped]
    file mkdir [file join $sw rtl]
    foreach f [glob -directory [file join $root rtl] *.sv] { file copy -force $f [file join $sw rtl] }
    exec patch -s -d $sw -p1 < [file join $root tests faults phases_swapped.patch]
    set src [lmap f {addcfc_cg addcfc_detff addcfc_sync addcfc_ctrl addcfc_tws} { file join $sw rtl $f.sv }]
    exec iverilog -g2012 -Wno-timescale -o [file join $sw model.vvp] -s addcfc_model_tb {*}$src \
        [file join $root model addcfc_model.sv] [file join $root model addcfc_model_tb.sv]
} -body {
    cfcmodel::run_plan m12 h {{settle 1e-6} {m 1e-6 a}} $ideal [list vvp [file join $sw model.vvp]]
} -returnCodes error -match glob -result {cfc: m12: the model stopped: *model: phase order: * range, phi2 *}

cleanupTests
