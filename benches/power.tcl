# power: supply power of the transistor channel converting 9 uA on the high range, at typical
#
# VDDA (every analog block, the gate drives' 3.3 V side and the 10 uA bias current, which the
# bench draws from VDDA) and VDDD (the comparators' output stages and swdrv's input inverters),
# averaged over 20 us after 5 us of settling. The controller runs in d_cosim and draws nothing
# in the transient; its share (R17) is computed in this run by flow/logic_power.sh (Yosys onto the
# typical sg13g2_stdcell library, the synthesised netlist run in Icarus with a transfer at every
# decision slot, OpenSTA's power at 10 MHz). p_mw, the row's figure, is the analog part plus the
# logic part.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

cfcbench::main {
    set t0 5e-6
    set t1 25e-6
    set tbl [cfcbench::channel_run power [dict create range h pwl {0 9e-6} tstop $t1 dvstep0 1.0]]
    set vdd [cfcbench::need SIGNOFF_VDD]
    set vddd [cfcbench::need SIGNOFF_VDDD]
    # the loop must be converting: about 45 transfers in 20 us at 9 uA (4 pC each)
    set n [cfc::transfers $tbl h $t0 $t1 $vdd]
    if {$n < 35 || $n > 55} { cfc::fail "power: $n transfers in 20 us at 9 uA; the channel is not converting" }
    set ts [cfc::col $tbl time]
    set ia [cfc::col $tbl ia]
    set id [cfc::col $tbl id]
    set qa 0.0
    set qd 0.0
    set i0 [cfc::index_at $ts $t0]
    for {set i $i0} {$i < [llength $ts] - 1} {incr i} {
        set ta [lindex $ts $i]
        set tb [lindex $ts $i+1]
        if {$ta < $t0} continue
        set qa [expr {$qa + 0.5 * ([lindex $ia $i] + [lindex $ia $i+1]) * ($tb - $ta)}]
        set qd [expr {$qd + 0.5 * ([lindex $id $i] + [lindex $id $i+1]) * ($tb - $ta)}]
    }
    set span [expr {[lindex $ts end] - [lindex $ts $i0]}]
    set pa [expr {$vdd * $qa / $span * 1e3}]
    set pd [expr {$vddd * $qd / $span * 1e3}]
    # the logic's share, from this run alone (benches share no results)
    set dir [file join [cfcbench::need SIGNOFF_DIR] logic_power]
    if {[catch {exec bash [file join $root flow logic_power.sh] $dir 2>@1} out]} {
        cfc::fail "power: flow/logic_power.sh failed: [string range $out end-600 end]"
    }
    if {![regexp -line {^logic_p_mw = ([-+0-9.eE]+)$} $out -> pl] || ![string is double -strict $pl]} {
        cfc::fail "power: flow/logic_power.sh printed no logic_p_mw: [string range $out end-300 end]"
    }
    cfcbench::emit p_mw [expr {$pa + $pd + $pl}]
    cfcbench::emit p_analog_mw [expr {$pa + $pd}]
    cfcbench::emit p_logic_mw $pl
    cfcbench::emit p_vdda_mw $pa
    cfcbench::emit p_vddd_mw $pd
    cfcbench::emit i_vdda_ua [expr {$qa / $span * 1e6}]
    cfcbench::emit transfers $n
    cfcbench::runtime
}
