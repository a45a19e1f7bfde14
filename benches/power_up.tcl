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
# on before RST_N, IN at RST_N, OVF of the first two windows, and the run time.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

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
    cfcbench::runtime
}
