# overload: OVF when an overload fills only part of a window (second review, case 1), typical,
# high range
#
# Window 1 holds 1 uA for 2 us, then 20 uA for 18 us (beyond the 11.4 uA the loop can balance),
# then 1 uA again; windows 2 and 3 are at 1 uA; a transition and a calibration at 3 uA follow.
# Each of windows 1 to 3 is read against its true charge. A window whose reading is off by
# more than 1% must have OVF set (missed_ovf counts those that do not); window 3, once the
# channel has recovered, must read right with OVF clear. Also prints IN's lowest and highest
# values from the first edge on.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

cfcbench::main {
    set plan {{settle 1e-6} {x 1e-6} {x 1e-6} {x 1e-6} {t 3e-6} {cal 3e-6}}
    # read windows 20 us; settling and the unread transition short (R29)
    set tws {40 200 200 200 70 200}
    set e1 [cfcbench::edge_nominal 1 $tws]
    set e2 [cfcbench::edge_nominal 2 $tws]
    set tc [expr {[cfcbench::edge_nominal 4 $tws] + [cfcbench::window_nominal 4 $tws] / 2.0}]
    set pwl [list 0 1e-6 [expr {$e1 + 2e-6}] 1e-6 [expr {$e1 + 2.001e-6}] 20e-6 \
        $e2 20e-6 [expr {$e2 + 1e-9}] 1e-6 $tc 1e-6 [expr {$tc + 1e-9}] 3e-6]
    set run [cfcbench::run_plan overload h $plan [dict create pwl $pwl tws $tws]]
    set cal [cfcbench::calibrate $run h 5]
    set missed 0
    foreach k {1 2 3} {
        set r [cfcbench::window_reading $run $k [dict get $cal qref] [dict get $cal dvstep]]
        cfcbench::emit err_w${k}_pct [dict get $r err_pct]
        cfcbench::emit ovf_w$k [dict get $r ovf]
        if {abs([dict get $r err_pct]) > 1.0 && ![dict get $r ovf]} { incr missed }
        if {$k == 3} { set clean_ovf [dict get $r ovf] }
    }
    lassign [cfc::min_max [dict get $run tbl] vint $e1 $e2] lo hi
    cfcbench::emit missed_ovf $missed
    cfcbench::emit ovf_clean $clean_ovf
    cfcbench::emit vint_max_v $hi
    # R21: IN's extremes from the first edge on (the overload takes IN below VREF)
    set tbl [dict get $run tbl]
    lassign [cfc::min_max $tbl vin $e1 [lindex [cfc::col $tbl time] end]] inlo inhi
    cfcbench::emit vin_min_v $inlo
    cfcbench::emit vin_max_v $inhi
    cfcbench::runtime
}
