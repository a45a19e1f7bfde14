# negative: a net current into IN (a reversed chamber) at typical, low range (R12)
#
# 100 nA, calibrated; then -100 nA for 60 us, from the middle of window 2 to the middle of
# window 5, which takes VINT down 1.5 V to the bottom rail (the injector only adds charge), after
# which IN leaves the virtual ground; then 250 nA. Prints the transfers counted while the input
# was negative (false counts), the time from the input's return to the first transfer, VINT's
# lowest level, how far IN rose, and the reading of window 7 (250 nA, after the recovery)
# against its true charge. Then IN's lowest and highest values, and each window's reading, COUNT
# and VINT at its closing edge from the first whole window at -100 nA to the one before window 7.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

cfcbench::main {
    set plan {{settle 100e-9} {cal 100e-9} {t -100e-9} {x -100e-9} {x -100e-9} {t 250e-9} {x 250e-9} {m 250e-9 250n}}
    # the reversed input's windows stay 20 us (VINT reaches its floor and IN leaves the virtual
    # ground); the settling window is short (R29)
    set tws {40 200 200 200 200 200 200 200}
    set run [cfcbench::run_plan negative l $plan [dict create tws $tws]]
    set tbl [dict get $run tbl]
    set vdd [cfcbench::need SIGNOFF_VDD]
    set cal [cfcbench::calibrate $run l 1]
    set tneg [expr {[cfcbench::edge_nominal 2 $tws] + [cfcbench::window_nominal 2 $tws] / 2.0}]
    set tpos [expr {[cfcbench::edge_nominal 5 $tws] + [cfcbench::window_nominal 5 $tws] / 2.0}]
    # a transfer already decided when the input turned may still run: allow 1 us
    set false [cfc::transfers $tbl l [expr {$tneg + 1e-6}] $tpos $vdd]
    set first ""
    foreach t [cfc::crossings $tbl g2b_l [expr {$vdd / 2.0}] rise] {
        if {$t > $tpos} { set first $t; break }
    }
    if {$first eq ""} { cfc::fail "negative: no transfer after the input returned: the channel did not recover" }
    lassign [cfc::min_max $tbl vin $tneg $tpos] lo hi
    lassign [cfc::min_max $tbl vint $tneg $tpos] vlo vhi
    set r [cfcbench::window_reading $run 7 [dict get $cal qref] [dict get $cal dvstep]]
    cfcbench::emit false_counts $false
    cfcbench::emit recovery_us [expr {($first - $tpos) * 1e6}]
    cfcbench::emit vin_rise_mv [expr {($hi - 1.0) * 1e3}]
    cfcbench::emit vint_min_v $vlo
    cfcbench::emit err_after_pct [dict get $r err_pct]
    # R21: IN's extremes from the first edge on, and what the monitor reads while the input is
    # reversed and the channel recovers: each window from the one the input turns in to the one
    # before the last (its reading, COUNT, OVF and VINT at its closing edge)
    set wins [dict get $run wins]
    lassign [cfc::min_max $tbl vin [dict get [lindex $wins 0] t] [lindex [cfc::col $tbl time] end]] inlo inhi
    cfcbench::emit vin_min_v $inlo
    cfcbench::emit vin_max_v $inhi
    set ovfmax 0
    for {set k 3} {$k < [llength $plan] - 1} {incr k} {
        set rk [cfcbench::window_reading $run $k [dict get $cal qref] [dict get $cal dvstep]]
        cfcbench::emit i_read_w${k}_na [expr {[dict get $rk i_read] * 1e9}]
        cfcbench::emit count_w$k [dict get $rk n]
        cfcbench::emit vint_edge_w${k}_v [dict get [lindex $wins $k] vint]
        set ovfmax [expr {max($ovfmax, [dict get $rk ovf])}]
    }
    cfcbench::emit ovf_reversed_max $ovfmax
    cfcbench::runtime
}
