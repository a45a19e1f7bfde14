# wave: the channel's nodes around high-range transfers at 9 uA, for the datasheet's plot
# (doc/plots.tcl draws doc/wave_9u_ss_cold.png from the table this run leaves). No row: run with
# `signoff sim signoff/addcfc.toml wave --corner ss_cold` (about a minute).
#
# One transient of 4 us: the high range starts settled from .ic (RST_N released at 0.29 us) and
# converts a steady 9 uA, a transfer about every 0.44 us (4 pC at 9 uA). The first microseconds
# hold the start (VINT climbs until the loop's first transfers); from 2 us on the loop is in its
# steady rhythm. The table wave.txt in the run's folder holds VINT, VREFB, VTH and the comparator's
# output (cmp) with the rest of channel_run's columns.
# Prints, over 2 to 4 us: the transfers, VINT's extremes, the dip of VREFB below its level just
# before a transfer's phi2 and VTH's ripple (R2), the comparator's rising edges beyond the
# transfers, and the run time. The phase order is checked over the whole run.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

cfcbench::main {
    set tstop 4e-6
    set t0 2e-6
    set tbl [cfcbench::channel_run wave [dict create range h pwl [list 0 9e-6 $tstop 9e-6] \
        tstop $tstop dvstep0 1.0]]
    set vdd [cfcbench::need SIGNOFF_VDD]
    set vddd [cfcbench::need SIGNOFF_VDDD]
    set bad [cfc::check_phases $tbl $vdd {l h}]
    if {[llength $bad]} { cfc::fail "wave: phase order: [lindex $bad 0] ([llength $bad] in all)" }
    set n [cfc::transfers $tbl h $t0 $tstop $vdd]
    # 2 us at 9 uA is 18 pC, four to five transfers of 4 pC
    if {$n < 3 || $n > 6} { cfc::fail "wave: $n high-range transfers from 2 to 4 us, where 9 uA needs 4 or 5" }
    if {[cfc::transfers $tbl l 0 $tstop $vdd]} { cfc::fail "wave: the idle low-range array transferred" }
    lassign [cfc::min_max $tbl vint $t0 $tstop] vlo vhi
    # VREFB's dip: its lowest value in each phi2 against its value 10 ns before that phi2 rises
    set dip 0.0
    set k 0
    foreach tr [cfc::crossings $tbl g2b_h [expr {$vdd / 2.0}] rise] {
        if {$tr < $t0} continue
        set pre [cfc::at $tbl vrefb [expr {$tr - 10e-9}]]
        lassign [cfc::min_max $tbl vrefb $tr [expr {min($tr + 100e-9, $tstop)}]] lo hi
        set dip [expr {max($dip, $pre - $lo)}]
        incr k
    }
    if {!$k} { cfc::fail "wave: no phi2 of the high range from 2 us on" }
    lassign [cfc::min_max $tbl vth $t0 $tstop] a b
    set rises 0
    foreach t [cfc::crossings $tbl cmp [expr {$vddd / 2.0}] rise] {
        if {$t >= $t0} { incr rises }
    }
    cfcbench::emit transfers $n
    cfcbench::emit vint_min_v $vlo
    cfcbench::emit vint_max_v $vhi
    cfcbench::emit vrefb_dip_mv [expr {$dip * 1e3}]
    cfcbench::emit vth_ripple_mv [expr {($b - $a) * 1e3}]
    cfcbench::emit cmp_extra [expr {$rises - $n}]
    cfcbench::runtime
}
