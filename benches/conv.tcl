# conv: conversion error of the whole channel after a one-point calibration in the same run
# Usage: tclsh benches/conv.tcl low|high
# Method, windows, the reading through the pins and the model's comparison: doc/design-notes.md,
# "The conversion runs".
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

# agreement RUN PLAN TWS: the model on the transistors' plan, on parameters fitted in this run
# (the high range's charge at 2 and 6 uA, currents that the comparison does not read)
proc agreement {run plan tws} {
    if {[catch {package require cfcfit} msg] || [catch {package require cfcmodel} msg]} {
        cfc::fail "the model's fits or runner (tcl/cfcfit.tcl, tcl/cfcmodel.tcl) cannot be loaded: $msg"
    }
    set p [cfcfit::fit_all [dict create currents_h {2e-6 6e-6}]]
    cfcfit::emit_params $p fit_
    if {[catch {cfcmodel::run_plan conv_high_model h $plan $p [dict create tws $tws]} model]} {
        cfc::fail "the model's run: $model"
    }
    set kcal [lsearch -index 0 $plan cal]
    set ct [cfcbench::calibrate $run h $kcal]
    set cm [cfcbench::calibrate $model h $kcal]
    for {set k 1} {$k < [llength $plan]} {incr k} {
        lassign [lindex $plan $k] kind i tag
        if {$kind ne "m"} continue
        set rt [cfcbench::window_reading $run $k [dict get $ct qref] [dict get $ct dvstep]]
        set rm [cfcbench::window_reading $model $k [dict get $cm qref] [dict get $cm dvstep]]
        if {[dict get $rm ovf]} { cfc::fail "the model's $tag window has OVF set" }
        cfcbench::emit agree_err_model_${tag}_pct [dict get $rm err_pct]
        cfcbench::emit agree_diff_${tag}_pct [expr {[dict get $rm err_pct] - [dict get $rt err_pct]}]
    }
    # what the calibration takes out: each side's own Q_ref and dV_step
    cfcbench::emit agree_qref_ratio_pct [expr {([dict get $cm qref] / [dict get $ct qref] - 1.0) * 100.0}]
    cfcbench::emit agree_dvstep_ratio_pct [expr {([dict get $cm dvstep] / [dict get $ct dvstep] - 1.0) * 100.0}]
    cfcbench::emit agree_dvstep_model_mv [expr {[dict get $cm dvstep] * 1e3}]
    cfcbench::emit agree_qref_model_fc [expr {[dict get $cm qref] * 1e15}]
}

cfcbench::main {
    # window lengths in clocks (R29): read and calibration windows 200, settling 40, unread
    # transitions 70. conv_high keeps 200 throughout: its short settling moved model_agreement by
    # up to 0.0085% and its short transition the calibrated Q_ref by 22 ppm, more than a fiftieth
    # of those rows' limits (design notes, "Fifth round")
    switch -- [lindex $argv 0] {
        low {
            set range l
            # the calibration window is followed by ten of 8 clocks at 100 nA: the monitor's dV_step
            set plan [concat {{settle 20e-9} {m 20e-9 20n} {t 100e-9} {cal 100e-9}} [lrepeat 10 {x 100e-9}] \
                {{t 250e-9} {m 250e-9 250n} {m 300e-9 300n}}]
            set tws  [concat {40 200 70 200} [lrepeat 10 8] {70 200 200}]
        }
        high {
            set range h
            set plan {{settle 1e-6} {m 1e-6 1u} {t 9e-6} {m 9e-6 9u} {t 3e-6} {cal 3e-6}}
            set tws  {200 200 200 200 200 200}
        }
        default { cfc::fail "usage: conv.tcl low|high" }
    }
    # conv_low runs at trtol 3 from the start: at 7 its deck stalled at the same instants in every
    # run (doc/design-notes.md, "Simulation cost")
    set opts [dict create tws $tws]
    if {$range eq "l"} {
        dict set opts trtol 3
        # the monitor's track-and-hold on VINT (R20): holds 20 ns after WIN rises, until 150 ns
        dict set opts reader {delay 20e-9 release 150e-9}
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
        # comparator rises beyond the transfers: a false trip from a VTH dip (R2)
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
        # windows alone (doc/interfaces.md, "The VINT pin"): the 20 us window and the ten of 8
        # clocks after it, at 100 nA
        set held [cfcbench::held_windows $run]
        set kshort {}
        for {set k [expr {$kcal + 1}]} {[lindex $tws $k] == 8} {incr k} { lappend kshort $k }
        set cw [cfcbench::pins_windows $held [concat [list $kcal] $kshort]]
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
        # the reader's hold instants after WIN, and its pedestal (the held sample over VINT at the
        # hold instant), over every edge of the run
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
    if {$range eq "h"} {
        # the step (R8): N + dV_INT/dV_step from the edge before the 1 -> 9 uA window to the end
        # of the 9 uA window, against the true charge over the same interval over Q_ref
        set ks [lsearch -index 0 $plan t]
        set w0 [lindex $wins $ks-1]
        set w2 [lindex $wins $ks+1]
        set n [expr {[dict get [lindex $wins $ks] count] + [dict get $w2 count]}]
        set counted [expr {$n + ([dict get $w2 vint] - [dict get $w0 vint]) / $dv}]
        set expected [expr {[cfc::charge_pwl [dict get $run pwl] [dict get $w0 t] [dict get $w2 t]] / $qref}]
        cfcbench::emit step_count_err_pct [expr {($counted / $expected - 1.0) * 100.0}]
        cfcbench::emit step_counted $counted
        cfcbench::emit step_expected $expected
        cfcbench::emit ovf_step [dict get [lindex $wins $ks] ovf]
        # the model on the same plan (R19); a fit or model run that fails fails the bench
        agreement $run $plan $tws
    }
    cfcbench::runtime
}
