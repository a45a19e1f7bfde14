# conv: conversion error of the whole channel, 20 us windows, after a one-point gain calibration
# in the same run (conv_low: 100 nA; conv_high: 3 uA). Usage: tclsh benches/conv.tcl low|high
#
# One transient of the channel (transistor leaves, d_cosim controller) with the chamber model.
# Window 0 settles and is checked (R6); a transition window, where the current moves at the
# window's middle, stands between two windows at different currents, so that each measured
# window starts and ends with IN at its settled level. Calibration (R1): dV_step is fitted on
# the calibration window's VINT, and Q_ref = (true charge)/(N + dV_INT/dV_step) there. Each
# measured window then reads I = Q_ref (N + dV_INT/dV_step)/T_w against its true mean current.
# Prints the error of each point, dV_step, each point's residue share, VINT's extremes over the
# measured windows (R9, R13), OVF of each measured window (R4), the comparator's rising edges
# beyond the transfers and VTH's ripple in each (R2), and the run time. conv_low reads VINT
# through the monitor's track-and-hold (R20) and also prints each point's error as the monitor
# reads it: held samples, with Q_ref and dV_step from its calibration windows alone.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

cfcbench::main {
    switch -- [lindex $argv 0] {
        low {
            set range l
            # 20 nA first, right after the start check; 300 nA (R4: 84% to 93% of full scale)
            # follows 250 nA at an edge: the 50 nA difference moves IN by ~16 uV (1.6 fC).
            set plan {{settle 20e-9} {m 20e-9 20n} {t 100e-9} {cal 100e-9} {t 250e-9} {m 250e-9 250n} {m 300e-9 300n}}
        }
        high {
            set range h
            set plan {{settle 1e-6} {m 1e-6 1u} {t 9e-6} {m 9e-6 9u} {t 3e-6} {cal 3e-6}}
        }
        default { cfc::fail "usage: conv.tcl low|high" }
    }
    # conv_low runs at trtol 3 from the start: at the configuration's 7 its deck stalled ("Timestep
    # too small ... cause unrecorded") at tt and ss_cold in every run, at the same instants (94.2
    # and 92.5 us in the runs of 3234843 and 1d48c79), and ran through on its rerun at 3; the
    # stalled first run cost 60 to 70% of a run each time (doc/design-notes.md, "Simulation cost")
    set opts {}
    if {$range eq "l"} {
        # the monitor's track-and-hold on VINT (R20): holds 20 ns after WIN rises, until 150 ns
        set opts {trtol 3 reader {delay 20e-9 release 150e-9}}
    }
    set run [cfcbench::run_plan conv_$range $range $plan $opts]
    set kcal [lsearch -index 0 $plan cal]
    set cal [cfcbench::calibrate $run $range $kcal]
    set dv [dict get $cal dvstep]
    set qref [dict get $cal qref]
    set tbl [dict get $run tbl]
    set wins [dict get $run wins]
    set vmin Inf
    set vmax -Inf
    for {set k 1} {$k < [llength $plan]} {incr k} {
        lassign [lindex $plan $k] kind i tag
        if {$kind ne "m"} continue
        set r [cfcbench::window_reading $run $k $qref $dv]
        cfcbench::emit err_${tag}_pct [dict get $r err_pct]
        cfcbench::emit residue_${tag}_pct [dict get $r residue_pct]
        cfcbench::emit ovf_${tag} [dict get $r ovf]
        set t0 [dict get [lindex $wins $k-1] t]
        set t1 [dict get [lindex $wins $k] t]
        lassign [cfc::min_max $tbl vint $t0 $t1] lo hi
        cfcbench::emit vint_max_${tag}_v $hi
        # R2: comparator rising edges beyond the transfers (a false trip from a VTH dip)
        set rises 0
        foreach t [cfc::crossings $tbl cmp [expr {[cfcbench::need SIGNOFF_VDDD] / 2.0}] rise] {
            if {$t >= $t0 && $t < $t1} { incr rises }
        }
        cfcbench::emit cmp_extra_${tag} [expr {$rises - [dict get $r n]}]
        lassign [cfc::min_max $tbl vth $t0 $t1] a b
        cfcbench::emit vth_ripple_${tag}_mv [expr {($b - $a) * 1e3}]
        set vmin [expr {min($vmin, $lo)}]
        set vmax [expr {max($vmax, $hi)}]
    }
    cfcbench::emit dvstep_mv [expr {$dv * 1e3}]
    cfcbench::emit qref_fc [expr {$qref * 1e15}]
    cfcbench::emit fit_rms_uv [expr {[dict get $cal fit_rms] * 1e6}]
    cfcbench::emit vint_min_v $vmin
    cfcbench::emit vint_max_v $vmax
    if {$range eq "l"} {
        # through the pins (R20): the held samples, and Q_ref and dV_step from the calibration
        # windows alone (doc/interfaces.md, "The VINT pin"): the 20 us window and ten of 8 clocks
        # at 100 nA, these in a run of their own after five to settle
        set held [cfcbench::held_windows $run]
        set sess [cfcbench::cal_session conv_lcal l 100e-9 8 5 10 $opts]
        set cw [concat [cfcbench::pins_windows $held [list $kcal]] \
            [cfcbench::pins_windows [dict get $sess wins] [dict get $sess ks]]]
        # 50 uV: the low range's reader error in a sample; 0.3%: dV_step's share of the budget
        set pins [cfc::step_by_pins $cw 100e-9 50e-6 0.003]
        for {set k 1} {$k < [llength $plan]} {incr k} {
            lassign [lindex $plan $k] kind i tag
            if {$kind ne "m"} continue
            set r [cfcbench::pins_reading $run $held $k [dict get $pins qref] [dict get $pins dvstep]]
            cfcbench::emit err_${tag}_pins_pct [dict get $r err_pct]
        }
        cfcbench::emit dvstep_pins_mv [expr {[dict get $pins dvstep] * 1e3}]
        cfcbench::emit dvstep_pins_vs_fit_pct [expr {([dict get $pins dvstep] / $dv - 1.0) * 100.0}]
        cfcbench::emit qref_pins_vs_cal_pct [expr {([dict get $pins qref] / $qref - 1.0) * 100.0}]
        cfcbench::emit dvstep_pins_sigma_pct [expr {[dict get $pins rel_sigma] * 100.0}]
        cfcbench::emit pins_fit_rms_units [dict get $pins rms_units]
        set ns {}
        foreach w [lrange $cw 1 end] { lappend ns [dict get $w n] }
        cfcbench::emit pins_short_n_min [tcl::mathfunc::min {*}$ns]
        cfcbench::emit pins_short_n_max [tcl::mathfunc::max {*}$ns]
        # the reader: its hold instants after WIN, and the held sample over VINT at the hold
        # instant (its pedestal), over every edge of the run
        set dmin Inf
        set dmax -Inf
        set pmin Inf
        set pmax -Inf
        foreach w [dict get $run wins] h $held {
            set d [expr {[dict get $h t_hold] - [dict get $w t]}]
            set p [expr {[dict get $h vint] - [cfc::at $tbl vint [dict get $h t_hold]]}]
            set dmin [expr {min($dmin, $d)}]
            set dmax [expr {max($dmax, $d)}]
            set pmin [expr {min($pmin, $p)}]
            set pmax [expr {max($pmax, $p)}]
        }
        cfcbench::emit hold_after_win_min_ns [expr {$dmin * 1e9}]
        cfcbench::emit hold_after_win_max_ns [expr {$dmax * 1e9}]
        cfcbench::emit reader_pedestal_min_uv [expr {$pmin * 1e6}]
        cfcbench::emit reader_pedestal_max_uv [expr {$pmax * 1e6}]
    }
    cfcbench::runtime
}
