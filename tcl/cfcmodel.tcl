# cfcmodel: runs the real-number model of the channel (model/addcfc_model.sv around the product
# controller, in Icarus) on a plan of windows, and returns what cfcbench::run_plan returns for the
# transistors, so that cfcbench::calibrate and cfcbench::window_reading read the model as they
# read the channel (doc/model.md).
#
#   cfcmodel::run_plan NAME RANGE PLAN PARAMS ?OPTS?
#
# PARAMS is the parameter dict of the contract (doc/model.md, cfcmodel::keys), SI units, each
# required and numeric. PLAN is cfcbench's plan ({settle I},
# {m I TAG}, {cal I}, {t I}, {x I}). OPTS: tws (the windows' lengths in clocks, one per window, as
# cfcbench::plan_tws takes them) or tw (one length for every window; default 200), pwl (a current
# of the bench's own on the plan's windows), vvp (another compiled image, for the tests).
# The run's folder is $SIGNOFF_DIR when set, else build/model/run/NAME. Levels come from
# SIGNOFF_VDD and SIGNOFF_VDDD (cfcmodel::use_corner sets them outside signoff). Every failure
# is an error whose message starts with "cfc:"; nothing is returned from a run that failed.

package require Tcl 8.6
package require cfc
package require cfcbench
package provide cfcmodel 1.0

namespace eval cfcmodel {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the parameters of the contract, in its order
    variable keys {q_l q_h kdyn_l kdyn_h ileak tcmp vhys vth gm a0 cf vint_lo vint_hi}
    # the corners' supplies (doc/interfaces.md), for runs outside signoff
    variable corners {
        tt      {vdd 3.3 vddd 1.2  temp 27}
        ss_cold {vdd 3.0 vddd 1.08 temp -40}
        ff_hot  {vdd 3.6 vddd 1.32 temp 85}
    }
    variable clock 100e-9   ;# one clock: 10 MHz
}

# use_corner CORNER: outside signoff, set SIGNOFF_CORNER, _VDD, _VDDD and _TEMP for CORNER, so
# that the readers that take the levels from the environment (cfcbench::calibrate) work. Under
# signoff (SIGNOFF_CORNER set) the corner must be the one signoff runs.
proc cfcmodel::use_corner {corner} {
    variable corners
    if {![dict exists $corners $corner]} { cfc::fail "no corner '$corner' (tt, ss_cold, ff_hot)" }
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
        if {$::env(SIGNOFF_CORNER) ne $corner} {
            cfc::fail "signoff runs corner $::env(SIGNOFF_CORNER), not $corner"
        }
        return
    }
    set c [dict get $corners $corner]
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_VDD) [dict get $c vdd]
    set ::env(SIGNOFF_VDDD) [dict get $c vddd]
    set ::env(SIGNOFF_TEMP) [dict get $c temp]
}

# check_params PARAMS: every key of the contract present and a finite number; returns the
# plusargs. Keys beyond the contract are not passed to the model.
proc cfcmodel::check_params {params} {
    variable keys
    if {[catch {dict size $params}]} { cfc::fail "the model's parameters are not a dict" }
    set args {}
    foreach k $keys {
        if {![dict exists $params $k]} { cfc::fail "model parameter $k is missing" }
        set v [dict get $params $k]
        if {![string is double -strict $v] || [string tolower $v] in {nan inf -inf +inf}} {
            cfc::fail "model parameter $k is not a number ('$v')"
        }
        lappend args [format "+%s=%.17g" $k $v]
    }
    foreach k {q_l q_h cf gm a0} {
        if {[dict get $params $k] <= 0} { cfc::fail "model parameter $k must be positive ([dict get $params $k])" }
    }
    foreach k {tcmp vhys} {
        if {[dict get $params $k] < 0} { cfc::fail "model parameter $k must not be negative ([dict get $params $k])" }
    }
    if {[dict get $params vint_lo] >= [dict get $params vint_hi]} {
        cfc::fail "model parameter vint_lo ([dict get $params vint_lo]) must lie below vint_hi ([dict get $params vint_hi])"
    }
    return $args
}

# image: the compiled model (make model), rebuilt when a source is newer; returns its path
proc cfcmodel::image {} {
    variable root
    set vvp [file join $root build model addcfc_model.vvp]
    set srcs [concat [glob -directory [file join $root rtl] *.sv] [glob -directory [file join $root model] *.sv]]
    set stale [expr {![file exists $vvp]}]
    if {!$stale} {
        set t [file mtime $vvp]
        foreach f $srcs { if {[file mtime $f] > $t} { set stale 1 } }
    }
    if {$stale} {
        if {[catch {exec make -s -C $root model 2>@1} msg]} { cfc::fail "the model did not compile (make model): $msg" }
        if {![file exists $vvp]} { cfc::fail "make model left no $vvp" }
    }
    return $vvp
}

# folder NAME: the run's folder
proc cfcmodel::folder {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
        if {![file isdirectory $dir]} { cfc::fail "the run's folder is missing: $dir" }
        return $dir
    }
    set dir [file join $root build model run $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# run NAME RANGE PWL TSTOP PARAMS TWS VINT0 ?VVP?: one run of the model on windows of TWS clocks
# (one per window, as the d_cosim top takes them); returns the table
proc cfcmodel::run {name range pwl tstop params tws vint0 {vvp ""}} {
    set pargs [check_params $params]
    if {$vvp eq ""} { set vvp [image] }
    if {![file exists $vvp]} { cfc::fail "no compiled model at $vvp" }
    set dir [folder $name]
    set vdd [cfcbench::need SIGNOFF_VDD]
    set vddd [cfcbench::need SIGNOFF_VDDD]
    set pf [file join $dir $name.pwl]
    set f [open $pf w]
    foreach {t i} $pwl { puts $f [format "%.15g %.15g" $t $i] }
    close $f
    set out [file join $dir $name.txt]
    file delete -force $out
    set log [file join $dir $name.log]
    set rc [catch {exec vvp -n $vvp {*}$pargs +vint0=[format %.17g $vint0] +pwl=$pf +out=$out \
        +tstop=[format %.17g $tstop] +range=[expr {$range eq "h"}] [expr {[llength $tws] > 1 ? "+tws=[join $tws :]" : "+tw=$tws"}] +vdda=$vdd +vddd=$vddd \
        > $log 2>@1} msg]
    set text [cfcbench::slurp $log]
    foreach line [split $text "\n"] {
        if {[regexp {^(FATAL|ERROR|Error|model: |model bench: )} $line] || [string match "*: error:*" $line]} {
            cfc::fail "$name: the model stopped: [string trim $line]"
        }
    }
    if {$rc} { cfc::fail "$name: the model failed: $msg\n[join [lrange [split $text "\n"] end-8 end] "\n"]" }
    if {![regexp {(?n)^model_done = 1$} $text]} { cfc::fail "$name: the model did not run to its end ($log)" }
    return [cfc::read_table $out -tstop $tstop \
        -need {vin vint vth cmp win ovf range_q count ticks g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h}]
}

# run_plan NAME RANGE PLAN PARAMS ?OPTS?: the plan on the model, checked as cfcbench::run_plan
# checks the channel: the plan's changes against the edges, the start (R6), COUNT against the
# gate drives, TICKS against the edges, the phase order. Returns a dict: tbl, wins, pwl.
proc cfcmodel::run_plan {name range plan params {opts {}}} {
    if {$range ni {l h}} { cfc::fail "run_plan: range must be l or h, not '$range'" }
    # the windows' lengths: a list (tws, one per window), or one length for all (tw), or 200
    if {[dict exists $opts tws] && [dict exists $opts tw]} { cfc::fail "run_plan: give tws or tw, not both" }
    set tws {}
    if {[dict exists $opts tw]} { set tws [lrepeat [llength $plan] [dict get $opts tw]] }
    if {[dict exists $opts tws]} { set tws [dict get $opts tws] }
    set tws [cfcbench::plan_tws $plan $tws]
    lassign [cfcbench::plan_pwl $plan $tws] pwl changes
    set tstop [cfcbench::plan_tstop $plan $tws]
    if {[dict exists $opts pwl]} { set pwl [dict get $opts pwl] }
    # start (R6): VINT half a step below VTH on the range in use
    set dv0 [expr {$range eq "h" ? 1.0 : 0.03125}]
    check_params $params
    set vint0 [expr {[dict get $params vth] - $dv0 / 2.0}]
    set vvp [expr {[dict exists $opts vvp] ? [dict get $opts vvp] : ""}]
    set tbl [run $name $range $pwl $tstop $params $tws $vint0 $vvp]
    set vdd [cfcbench::need SIGNOFF_VDD]
    set vddd [cfcbench::need SIGNOFF_VDDD]
    set wins [cfc::windows $tbl $vddd]
    if {[llength $wins] < [llength $plan]} {
        cfc::fail "$name: [llength $wins] window edges where the plan needs [llength $plan]"
    }
    cfcbench::plan_check $wins $changes $tws
    # the start (R6), at the edge that opens the first window the plan reads (for cfcbench's
    # plans, the edge that closes the settling window; a long settling may take x windows)
    set kfirst 1
    while {$kfirst < [llength $plan] - 1 && [lindex $plan $kfirst 0] eq "x"} { incr kfirst }
    cfc::start_check $tbl $wins [expr {$kfirst - 1}] 1.0
    cfc::check_counts $tbl $wins $vdd
    for {set k 1} {$k < [llength $wins]} {incr k} {
        set d [expr {[dict get [lindex $wins $k] t] - [dict get [lindex $wins $k-1] t]}]
        if {abs($d - [dict get [lindex $wins $k] ticks] * 50e-9) > 2e-9} {
            cfc::fail "$name: window $k lasts $d s but TICKS is [dict get [lindex $wins $k] ticks]"
        }
    }
    set bad [cfc::check_phases $tbl $vdd]
    if {[llength $bad]} { cfc::fail "$name: phase order: [lindex $bad 0] ([llength $bad] in all)" }
    return [dict create tbl $tbl wins $wins pwl $pwl tws $tws]
}

# load_params FILE CORNER: the parameter dict of CORNER from a parameter file (a Tcl file that
# sets `params` to a dict of corners, each a dict of the contract's keys), checked
proc cfcmodel::load_params {file corner} {
    if {![file readable $file]} { cfc::fail "cannot read the parameter file $file" }
    set params [apply {{file} { source $file; return $params }} $file]
    if {![dict exists $params $corner]} { cfc::fail "the parameter file $file has no corner $corner" }
    set p [dict get $params $corner]
    check_params $p
    return $p
}

# ---- sweeps on the model (make sweep, the model_sweep bench) -------------------------------------

# window_clocks RANGE I PARAMS NTARGET CAP: a window (clocks) long enough for about NTARGET
# transfers at I, at least the channel's 200 clocks and at most CAP
proc cfcmodel::window_clocks {range i params ntarget cap} {
    variable clock
    set q [dict get $params [expr {$range eq "h" ? "q_h" : "q_l"}]]
    set n [expr {int(ceil($ntarget * $q / $i / $clock))}]
    return [expr {max(200, min($cap, $n))}]
}

# calibration NAME RANGE PARAMS: the one-point gain calibration of the specification (100 nA on
# the low range, 3 uA on the high), on 20 us windows; a dict: dvstep, qref, fit_rms, i_cal
proc cfcmodel::calibration {name range params} {
    if {$range eq "l"} {
        set ic 100e-9
        set plan {{settle 100e-9} {cal 100e-9}}
    } else {
        set ic 3e-6
        set plan {{settle 1e-6} {t 3e-6} {cal 3e-6}}
    }
    set run [run_plan $name $range $plan $params]
    set cal [cfcbench::calibrate $run $range [lsearch -index 0 $plan cal]]
    dict set cal i_cal $ic
    return $cal
}

# point NAME RANGE I PARAMS CAL TW: the reading of one window at I (after a settling window, and
# on the high range above 1 uA a transition from 1 uA, so that the start check holds), against
# the calibration CAL; a dict: i, tw (clocks), and window_reading's keys
proc cfcmodel::point {name range i params cal tw} {
    variable clock
    if {$range eq "h" && $i > 1e-6} {
        set plan [list {settle 1e-6} [list t $i] [list m $i p]]
    } else {
        # VINT starts half a step below VTH: the settling window must hold its first crossing
        # (at the input alone, leakage aside); where one window is too short, more stand before
        # the measured one
        set dv0 [expr {$range eq "h" ? 1.0 : 0.03125}]
        set tx [expr {($dv0 / 2.0 + [dict get $params vhys]) * [dict get $params cf] / $i}]
        set nx [expr {max(0, int(ceil(1.2 * $tx / ($tw * $clock))) - 1)}]
        set plan [concat [list [list settle $i]] [lrepeat $nx [list x $i]] [list [list m $i p]]]
    }
    set run [run_plan $name $range $plan $params [dict create tw $tw]]
    set k [lsearch -index 0 $plan m]
    set r [cfcbench::window_reading $run $k [dict get $cal qref] [dict get $cal dvstep]]
    return [dict merge $r [dict create i $i tw $tw]]
}

# inl POINTS: the integral nonlinearity of readings POINTS ({i_true i_read} pairs, the end points
# first and last by current): each reading's deviation from the straight line through the two
# end points, in % of that reading; returns {largest |deviation| {deviation of each point}}
proc cfcmodel::inl {points} {
    set pts [lsort -real -index 0 $points]
    if {[llength $pts] < 3} { cfc::fail "inl: needs at least three points" }
    lassign [lindex $pts 0] i1 r1
    lassign [lindex $pts end] i2 r2
    if {$i2 <= $i1} { cfc::fail "inl: the end points have the same current" }
    set worst 0.0
    set devs {}
    foreach p $pts {
        lassign $p i r
        set line [expr {$r1 + ($r2 - $r1) * ($i - $i1) / ($i2 - $i1)}]
        set d [expr {($r - $line) / $r * 100.0}]
        lappend devs $d
        set worst [expr {max($worst, abs($d))}]
    }
    return [list $worst $devs]
}
