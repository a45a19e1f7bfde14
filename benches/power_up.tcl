# power_up: a range from a board powered up from nothing, typical. Usage: tclsh
# benches/power_up.tcl ?high|low? (high by default; low is run outside CI, with signoff sim)
#
# No .ic: the rails, the reference and the bias current ramp from 0 V over 5 us, and RST_N is
# released at 10.29 us. IN starts near ground, so the loop first puts about 100 pF x 1 V back on
# the chamber's capacitance with back-to-back transfers (some 20 on the high range, some 600 on
# the low range).
#   high, 1 uA:   0 reset to the first edge   1, 2 at 1 uA   3 transition to 3 uA   4 calibration
#   low, 100 nA:  0 reset to the first edge   1 to 18 at 100 nA   19 calibration (100 nA)
# Balance: the first decision slot after RST_N with no transfer, i.e. the first gap between
# transfers longer than one 7-tick cycle. The first clean window is the first that opens after
# balance; it is read against its true charge with this run's calibration.
# Prints the time from RST_N to balance, the transfers until then, the first clean window, its
# error, IN against VREF at its opening edge, how long a range's phi1 and phi2 switches were both
# on before RST_N, IN at RST_N, OVF of the first two windows, and the run time. The high range
# then runs the case with VDDD late (vddd_late below).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

# vddd_late: VDDD comes late (design review R22), high range, 1 uA. VDDA, VREF and IBIAS ramp
# over 5 us as above; VDDD stays at 0 V until 8 us, then ramps over 5 us; RST_N is released at
# 13.29 us and the run ends 3 us later, with the loop recharging IN.
proc vddd_late {} {
    set tdd 8e-6
    set trst 13.29e-6
    set t0 [clock milliseconds]
    # VREFB's current is read across the buffer's isolation resistor; a copy of it (as in
    # spice/vrefb_iso.spice) carrying 100 uA gives its resistance at the run's corner
    set extra "* the isolation resistor's copy, for its resistance
xrcal ncal 0 0 rppd w=2e-6 l=3.6e-6 m=1 b=0
ical 0 ncal 100u"
    set tbl [cfcbench::channel_run power_up_vddd_late [dict create range h start ramp trst $trst tdd $tdd \
        pwl {0 1e-6} tstop [expr {$trst + 3e-6}] extra $extra \
        save {vrefbo v(xcfc.vrefbo) hold v(xcfc.xdrv.hold) vcal v(ncal) vddd_pin v(vddd)}]]
    set run_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set vdd [cfcbench::need SIGNOFF_VDD]
    set th [expr {$vdd / 2.0}]
    set riso [expr {[cfc::at $tbl vcal $tdd] / 100e-6}]
    # VDDD absent: from the start to its ramp; VDDA up: from the end of VDDA's ramp on
    set tup 5.5e-6
    set gmax -Inf
    set gmax_up -Inf
    foreach g {g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h} {
        lassign [cfc::min_max $tbl $g 0 $tdd] lo hi
        set gmax [expr {max($gmax, $hi)}]
        lassign [cfc::min_max $tbl $g $tup $tdd] lo hi
        set gmax_up [expr {max($gmax_up, $hi)}]
    }
    set imax 0.0
    set isum 0.0
    set tprev ""
    set overlap 0.0
    foreach t [cfc::col $tbl time] bo [cfc::col $tbl vrefbo] b [cfc::col $tbl vrefb] \
            a1l [cfc::col $tbl g1a_l] b1l [cfc::col $tbl g1b_l] a2l [cfc::col $tbl g2a_l] b2l [cfc::col $tbl g2b_l] \
            a1h [cfc::col $tbl g1a_h] b1h [cfc::col $tbl g1b_h] a2h [cfc::col $tbl g2a_h] b2h [cfc::col $tbl g2b_h] {
        if {$t >= $trst} break
        set i [expr {($bo - $b) / $riso}]
        if {$t <= $tdd} { set imax [expr {max($imax, abs($i))}] }
        if {$tprev ne ""} {
            if {$tprev >= $tup && $t <= $tdd} { set isum [expr {$isum + $i * ($t - $tprev)}] }
            foreach p1 [list [expr {max($a1l, $b1l)}] [expr {max($a1h, $b1h)}]] \
                    p2 [list [expr {max($a2l, $b2l)}] [expr {max($a2h, $b2h)}]] {
                if {$p1 > $th && $p2 > $th} { set overlap [expr {$overlap + $t - $tprev}] }
            }
        }
        set tprev $t
    }
    # HOLD lets go of the drives as VDDD rises
    set rel [lmap t [cfc::crossings $tbl hold $th fall] {expr {$t > $tdd ? $t : [continue]}}]
    if {![llength $rel]} { cfc::fail "power_up: VDDD late: swdrv's hold never let go of the drives" }
    set vrel [cfc::at $tbl vddd_pin [lindex $rel 0]]
    # the loop starts: transfers after RST_N, in the phase order
    set rises [lmap t [cfc::crossings $tbl g2b_h $th rise] {expr {$t > $trst ? $t : [continue]}}]
    if {[llength $rises] < 3} { cfc::fail "power_up: VDDD late: [llength $rises] transfers after RST_N: the loop did not start" }
    set bad [cfc::check_phases $tbl $vdd {l h} $trst]
    if {[llength $bad]} { cfc::fail "power_up: VDDD late: phase order: [lindex $bad 0] ([llength $bad] in all)" }
    cfcbench::emit vddd_late_gate_max_v $gmax
    cfcbench::emit vddd_late_gate_max_vdda_up_v $gmax_up
    cfcbench::emit vddd_late_ivrefb_ua [expr {$isum / ($tdd - $tup) * 1e6}]
    cfcbench::emit vddd_late_ivrefb_max_ua [expr {$imax * 1e6}]
    cfcbench::emit vddd_late_overlap_ns [expr {$overlap * 1e9}]
    cfcbench::emit vddd_late_release_v $vrel
    cfcbench::emit vddd_late_transfers [llength $rises]
    cfcbench::emit vddd_late_run_s $run_s
}

cfcbench::main {
    set trst 10.29e-6
    cfcbench::set_reset $trst
    switch -- [lindex $argv 0] {
        "" - high {
            set range h
            set plan {{settle 1e-6} {x 1e-6} {x 1e-6} {t 3e-6} {cal 3e-6}}
            set opts {}
        }
        low {
            set range l
            set plan [concat {{settle 100e-9}} [lrepeat 18 {x 100e-9}] {{cal 100e-9}}]
            # trtol 3 from the start, as every low-range channel run
            set opts {trtol 3}
        }
        default { cfc::fail "usage: power_up.tcl ?high|low?" }
    }
    set kcal [expr {[llength $plan] - 1}]
    # the transition to the calibration current short (R29); window 0 holds the power-up itself
    set tws [cfcbench::plan_tws $plan]
    if {$range eq "h"} { set tws {200 200 200 70 200} }
    set run [cfcbench::run_plan power_up $range $plan [dict merge $opts [dict create start ramp tws $tws]]]
    set tbl [dict get $run tbl]
    set wins [dict get $run wins]
    set vdd [cfcbench::need SIGNOFF_VDD]
    # before RST_N's release the rails are rising and the gate drives follow no phase order: how
    # long a range's phi1 and phi2 switches are both on then (charge the loop later takes back)
    set th [expr {$vdd / 2.0}]
    set overlap 0.0
    foreach r {l h} {
        set tprev ""
        foreach t [cfc::col $tbl time] a1 [cfc::col $tbl g1a_$r] b1 [cfc::col $tbl g1b_$r] \
                a2 [cfc::col $tbl g2a_$r] b2 [cfc::col $tbl g2b_$r] {
            if {$t >= $trst} break
            if {$tprev ne "" && ($a1 > $th || $b1 > $th) && ($a2 > $th || $b2 > $th)} {
                set overlap [expr {$overlap + $t - $tprev}]
            }
            set tprev $t
        }
    }
    # the transfers after RST_N: balance at the first gap longer than 1.5 cycles (525 ns)
    set rises [cfc::crossings $tbl g2b_$range [expr {$vdd / 2.0}] rise]
    set rises [lmap t $rises {expr {$t > $trst ? $t : [continue]}}]
    if {[llength $rises] < 2} { cfc::fail "power_up: [llength $rises] transfers after RST_N: the loop did not start" }
    set tbal ""
    for {set i 1} {$i < [llength $rises]} {incr i} {
        if {[lindex $rises $i] - [lindex $rises $i-1] > 525e-9} {
            set tbal [expr {[lindex $rises $i-1] + 350e-9}]
            break
        }
    }
    if {$tbal eq ""} { cfc::fail "power_up: the transfers never paused: the loop did not balance in the run" }
    # the first window that opens after balance (window k opens at element k-1 of wins)
    set first ""
    for {set k 1} {$k < $kcal} {incr k} {
        if {[lindex $plan $k 0] ne "x"} break
        if {[dict get [lindex $wins $k-1] t] >= $tbal} { set first $k; break }
    }
    if {$first eq ""} { cfc::fail "power_up: balance at [expr {$tbal * 1e6}] us, after the last window read at the start's current opened" }
    set cal [cfcbench::calibrate $run $range $kcal]
    set r [cfcbench::window_reading $run $first [dict get $cal qref] [dict get $cal dvstep]]
    cfcbench::emit t_balance_us [expr {($tbal - $trst) * 1e6}]
    cfcbench::emit transfers_to_balance [llength [lmap t $rises {expr {$t < $tbal ? $t : [continue]}}]]
    cfcbench::emit first_clean_window $first
    cfcbench::emit err_first_clean_pct [dict get $r err_pct]
    cfcbench::emit vin_first_clean_mv [expr {([dict get [lindex $wins $first-1] vin] - 1.0) * 1e3}]
    cfcbench::emit overlap_before_reset_ns [expr {$overlap * 1e9}]
    cfcbench::emit vin_at_reset_v [cfc::at $tbl vin $trst]
    cfcbench::emit ovf_w1 [dict get [lindex $wins 1] ovf]
    cfcbench::emit ovf_w2 [dict get [lindex $wins 2] ovf]
    if {$range eq "h"} { vddd_late }
    cfcbench::runtime
}
