# range_change: the range changes low to high and high to low at window edges, typical (R5)
#
# One channel run. The RANGE pin moves in the middle of a window; the controller latches it at
# the next window edge, so the range changes at an edge. The chamber current is 100 nA while a
# range changes, so each change is seen alone:
#   0 settle low, 100 nA        1 calibration, low (100 nA)    2 low; RANGE goes high mid-window
#   3, 4 high, read             5 transition to 3 uA           6 calibration, high (3 uA)
#   7 transition to 100 nA      8 high; RANGE goes low mid-window
#   9, 10 low, read
# Each read window is read against its true charge with its range's calibration from this run.
# Prints each read window's error, the windows from a change to the first reading within 1%
# (1 = the first window on the new range), the windows whose latched RANGE_Q is not the range
# they ran on, and the transfers on the idle array (a false transfer), and the run time.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

cfcbench::main {
    set plan {{settle 100e-9} {cal 100e-9} {x 100e-9} {x 100e-9} {x 100e-9} {t 3e-6} {cal 3e-6}
              {t 100e-9} {x 100e-9} {x 100e-9} {x 100e-9}}
    # the range each window runs on, and the windows read after each change
    set ranges {l l l h h h h h h l l}
    set changes {{lh 3 {3 4}} {hl 9 {9 10}}}
    # read and calibration windows 20 us; settling, the current's transitions and the windows in
    # which the RANGE pin moves short (R29)
    set tws {40 200 70 200 200 70 200 70 70 200 200}
    set trng {}
    foreach k {2 8} { lappend trng [expr {[cfcbench::edge_nominal $k $tws] + [cfcbench::window_nominal $k $tws] / 2.0}] }
    # trtol 3 from the start, as conv_low: at 7 this deck stopped at tt ("Timestep too small ...
    # cause unrecorded" at 16.2 us, in the low range's first window) and ran through on its rerun
    set run [cfcbench::run_plan range_change l $plan [dict create trng $trng trtol 3 tws $tws]]
    set tbl [dict get $run tbl]
    set wins [dict get $run wins]
    set vdd [cfcbench::need SIGNOFF_VDD]
    set cal(l) [cfcbench::calibrate $run l 1]
    set cal(h) [cfcbench::calibrate $run h 6]
    # RANGE_Q latched at the edge that closes each window: the range that window ran on
    set wrong 0
    set false 0
    for {set k 1} {$k < [llength $plan]} {incr k} {
        set r [lindex $ranges $k]
        set w1 [lindex $wins $k]
        if {[dict get $w1 range_q] != ($r eq "h")} { incr wrong }
        # transfers on the array that is not selected in this window
        set idle [expr {$r eq "h" ? "l" : "h"}]
        incr false [cfc::transfers $tbl $idle [dict get [lindex $wins $k-1] t] [dict get $w1 t] $vdd]
    }
    foreach c $changes {
        lassign $c tag first read
        set r [lindex $ranges $first]
        set settled 0
        foreach k $read {
            set x [cfcbench::window_reading $run $k [dict get $cal($r) qref] [dict get $cal($r) dvstep]]
            set n [expr {$k - $first + 1}]
            cfcbench::emit err_${tag}_w${n}_pct [dict get $x err_pct]
            if {!$settled && abs([dict get $x err_pct]) <= 1.0} { set settled $n }
        }
        # no reading within 1% in the read windows: printed as one more than were read
        if {!$settled} { set settled [expr {[llength $read] + 1}] }
        cfcbench::emit windows_to_1pct_$tag $settled
    }
    cfcbench::emit range_q_wrong $wrong
    cfcbench::emit false_transfers $false
    cfcbench::emit dvstep_l_mv [expr {[dict get $cal(l) dvstep] * 1e3}]
    cfcbench::emit dvstep_h_mv [expr {[dict get $cal(h) dvstep] * 1e3}]
    cfcbench::runtime
}
