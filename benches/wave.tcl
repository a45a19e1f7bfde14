# wave: the channel's nodes around high-range transfers at 9 uA, for the datasheet's plot
# (doc/plots.tcl draws doc/wave_9u_ss_cold.png from the table this run leaves). No row: run with
# `signoff sim signoff/addcfc.toml wave --corner ss_cold` (about a minute).
#
# One transient of 4 us: the high range starts settled from .ic (RST_N released at 0.29 us) and
# converts a steady 9 uA, a transfer every 0.44 to 0.5 us (Q_ref is 4 pC times the corner's
# capacitor value). The first microseconds hold the start (VINT climbs until the loop's first
# transfers); from 2 us on the loop is in its steady rhythm. The table wave.txt in the run's folder holds VINT, VREFB, VTH and the comparator's
# output (cmp) with the rest of channel_run's columns.
# Prints, over 2 to 4 us: the transfers, VINT's extremes, VREFB's deepest dip below its quiet
# level (10 ns before a phi2), how far it is from that level 100 ns into each phi2 (R2's budget:
# within 0.5 mV) and 10 ns before the end of each phi2 and of the phi1 before it, VTH's ripple, the
# comparator's rising edges beyond the transfers, and the run time. The phase order is checked
# over the whole run.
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
    # VREFB against its quiet level (10 ns before a phi2 rises): its deepest dip in the phi2 and
    # the recharge before it; how far it still is 100 ns into the phi2 (the architecture's budget:
    # within 0.5 mV); and how far it is 10 ns before the B switches start to open, which sets the
    # transfer's charge: before the fall of G2B (the end of that phi2, A plates on VREFB) and of
    # G1B (the end of the phi1 before it, B plates on VREFB). At the fall itself the gate's own
    # edge kicks VREFB by a few mV for a few ns, which these figures leave out.
    set th [expr {$vdd / 2.0}]
    set f2 [cfc::crossings $tbl g2b_h $th fall]
    set f1 [cfc::crossings $tbl g1b_h $th fall]
    set dip 0.0
    set e100 0.0
    set e2 0.0
    set e1 0.0
    set k 0
    foreach tr [cfc::crossings $tbl g2b_h $th rise] {
        if {$tr < $t0} continue
        set tf2 ""
        foreach t $f2 { if {$t > $tr} { set tf2 $t; break } }
        if {$tf2 eq "" || $tf2 > $tstop} continue
        set tf1 ""
        foreach t $f1 { if {$t < $tr} { set tf1 $t } }
        if {$tf1 eq "" || $tf1 < $t0 - 0.5e-6} { cfc::fail "wave: no phi1 before the phi2 at $tr s" }
        set pre [cfc::at $tbl vrefb [expr {$tr - 10e-9}]]
        lassign [cfc::min_max $tbl vrefb [expr {$tf1 - 300e-9}] $tf2] lo hi
        set dip [expr {max($dip, $pre - $lo)}]
        set e100 [expr {max($e100, abs([cfc::at $tbl vrefb [expr {$tr + 100e-9}]] - $pre))}]
        set e2 [expr {max($e2, abs([cfc::at $tbl vrefb [expr {$tf2 - 10e-9}]] - $pre))}]
        set e1 [expr {max($e1, abs([cfc::at $tbl vrefb [expr {$tf1 - 10e-9}]] - $pre))}]
        incr k
    }
    if {!$k} { cfc::fail "wave: no whole phi2 of the high range from 2 us on" }
    lassign [cfc::min_max $tbl vth $t0 $tstop] a b
    set rises 0
    foreach t [cfc::crossings $tbl cmp [expr {$vddd / 2.0}] rise] {
        if {$t >= $t0} { incr rises }
    }
    cfcbench::emit transfers $n
    cfcbench::emit vint_min_v $vlo
    cfcbench::emit vint_max_v $vhi
    cfcbench::emit vrefb_dip_mv [expr {$dip * 1e3}]
    cfcbench::emit vrefb_100ns_mv [expr {$e100 * 1e3}]
    cfcbench::emit vrefb_phi2_end_mv [expr {$e2 * 1e3}]
    cfcbench::emit vrefb_phi1_end_mv [expr {$e1 * 1e3}]
    cfcbench::emit vth_ripple_mv [expr {($b - $a) * 1e3}]
    cfcbench::emit cmp_extra [expr {$rises - $n}]
    cfcbench::runtime
}
