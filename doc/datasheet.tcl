# datasheet.tcl: writes the electrical-characteristics tables of doc/datasheet.md from the
# values.csv of sign-off runs (make datasheet). The tables go between the datasheet's markers
# "<!-- BEGIN GENERATED tables" and "<!-- END GENERATED tables -->"; everything around them is
# written by hand but for the wave plot's figures, which doc/plots.tcl writes.
#
# Usage: tclsh doc/datasheet.tcl DATASHEET VALUES RUN ?VALUES RUN ...?
#   VALUES  a run's build/signoff/addcfc/spec/values.csv (signoff run or signoff sim)
#   RUN     the words that name that run in the datasheet, e.g. "sign-off run of 056525e"
# With several runs, a row's values all come from the last run that holds the row.
#
# Rows, limits, units and corners come from signoff/addcfc.toml and the locked file it includes;
# open items from signoff/pending. Each row prints min / typ / max over its corners (typ: the tt
# value; the mean of the tt samples for a mismatch row; none for a row not run at plain tt), its
# unit, limit, bench, the source of its figures (cfcdoc::source: model, schematic, extracted,
# routed netlist, RTL), its status and its run. A row with no value is printed as not measured,
# never as a number. A missing or garbled values.csv, a value of a row that the configuration
# does not hold, a unit that is not the row's, or a datasheet without its markers stops the
# generator with a message and leaves the datasheet as it was.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcdoc

proc fail {msg} { puts stderr "datasheet: $msg"; exit 1 }

# The sections of the tables, in the datasheet's order, each with its rows. A row of the
# configuration in no section is printed under "Other rows" (none is dropped).
set sections {
    {Normal operation: conversion} {conv_low_20n conv_low_250n converts_low_250n_tt conv_high_1u
        converts_tt conv_high_9u step_1u_9u dynamic_error charge_ratio ovf_clear_300n inl_low_model
        model_agreement}
    {Normal operation: integrator, loop and input} {integrator_offset phase_margin_low
        phase_margin_high phase_margin_low_tt_ends phase_margin_high_tt_ends vint_reader_settling
        input_leakage_hot input_leakage_room}
    {Normal operation: supply} {power}
    {Normal operation: blocks in the channel} {vref_buf_phase_margin vref_buf_phase_margin_channel
        cmp_hysteresis_mismatch ovr_hysteresis_mismatch cmp_delay_crossed ovr_delay_crossed
        swdrv_gap_min_crossed swdrv_gap_max_crossed}
    {Overload} {overload_flagged overload_clears}
    {Negative input} {negative_no_false_count negative_recovers}
    {Range change} {range_change_lh_first range_change_hl_first range_change_range_q
        range_change_false}
    {Start-up} {power_up_first_clean ota_startup}
    {Controller} {logic_bench logic_routed logic_slack_slow logic_slack_fast}
}

# num V UNIT: a figure as printed: an integer for a count, else four significant digits
proc num {v unit} {
    if {$unit in {"" windows} && $v == round($v)} { return [format %d [expr {round($v)}]] }
    set s [format %.4g $v]
    if {[string match *e* $s]} { return $s }
    return $s
}

proc limit_text {spec} {
    set u [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    set lo [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set hi [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$lo ne "" && $hi ne ""} {
        if {$lo == -$hi} { return "+-[num $hi x]" }
        return "[num $lo x] to [num $hi x]"
    }
    if {$lo ne ""} { return ">= [num $lo x]" }
    if {$hi ne ""} { return "<= [num $hi x]" }
    return "none"
}

# the places a row must hold: {corner at} for each corner and combination of its 'at'
proc combos {at} {
    set out {{}}
    dict for {k vs} $at {
        set next {}
        foreach o $out { foreach v $vs { lappend next [concat $o [list "$k=$v"]] } }
        set out $next
    }
    return [lmap o $out {join $o " "}]
}

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    fail "usage: tclsh doc/datasheet.tcl DATASHEET VALUES RUN ?VALUES RUN ...?"
}
set sheet [lindex $argv 0]
set runs {}
foreach {vpath rname} [lrange $argv 1 end] {
    if {[string trim $rname] eq ""} { fail "the run of $vpath has no name (RUN)" }
    lappend runs [list $vpath $rname]
}

if {[catch {
    set cfg [cfcdoc::config signoff/addcfc.toml]
    set pend [cfcdoc::pending [file join $root signoff pending]]
    set corners [dict keys [dict get $cfg corners]]
    set specs [dict create]
    foreach s [dict get $cfg specs] { dict set specs [dict get $s name] $s }
    # each row's values: from the last run that holds the row
    set vals [dict create]
    set rowrun [dict create]
    set k 0
    set runkeys {}
    foreach r $runs {
        lassign $r vpath rname
        set key [string index ABCDEFGHIJ $k]
        incr k
        lappend runkeys $key
        set these [dict create]
        foreach v [cfcdoc::values $vpath] {
            set row [dict get $v row]
            if {![dict exists $specs $row]} {
                cfcdoc::fail "$vpath line [dict get $v line]: row $row is not in signoff/addcfc.toml or its include"
            }
            set s [dict get $specs $row]
            set u [expr {[dict exists $s unit] ? [dict get $s unit] : ""}]
            if {[dict get $v unit] ne $u} {
                cfcdoc::fail "$vpath line [dict get $v line]: row $row in '[dict get $v unit]', where the configuration says '$u'"
            }
            dict set v parsed [cfcdoc::where [dict get $v where] $corners]
            dict lappend these $row $v
        }
        dict for {row vs} $these {
            dict set vals $row $vs
            dict set rowrun $row $key
        }
    }
} msg]} { fail $msg }

# ---- one row ---------------------------------------------------------------------------------
proc row_line {name} {
    global specs vals rowrun corners pend cfg
    set s [dict get $specs $name]
    set unit [expr {[dict exists $s unit] ? [dict get $s unit] : ""}]
    set about [expr {[dict exists $s about] ? [dict get $s about] : $name}]
    lassign [split [dict get $s figure] .] bench fig
    set src [cfcdoc::source $cfg $bench $fig]
    set at [expr {[dict exists $s at] ? [dict get $s at] : {}}]
    set ns [expr {[dict exists $s samples] ? [dict get $s samples] : 0}]
    # a row runs at its corners, else at every corner; a mismatch row at typical alone
    set rc [expr {[dict exists $s corners] ? [dict get $s corners] : ($ns ? {tt} : $corners)}]
    set stat [expr {[dict exists $s statistic] ? [dict get $s statistic] : ""}]
    # conditions
    set cond [join $rc ", "]
    if {[dict size $at]} {
        set words {}
        dict for {k v} $at {
            set unitw [expr {$k eq "temp" ? "C" : ($k eq "vdd" ? "V" : "")}]
            lappend words "[join $v /] $unitw"
        }
        append cond ", each at [join $words { and }]"
    }
    if {$ns} {
        append cond "; $ns mismatch samples"
        if {$stat ne ""} { append cond " (min, max: mean -+ 3 sigma; typ: mean)" }
    }
    set lo ""; set ty ""; set hi ""; set status ""; set run ""
    set missing {}
    if {![dict exists $vals $name]} {
        set status "not measured"
    } else {
        set vs [dict get $vals $name]
        set run [dict get $rowrun $name]
        set all [lmap v $vs {dict get $v value}]
        set lo [tcl::mathfunc::min {*}$all]
        set hi [tcl::mathfunc::max {*}$all]
        # typ: the plain tt value; the mean of the tt samples; the mean of a statistic's pair
        set tt {}
        foreach v $vs {
            set p [dict get $v parsed]
            if {[dict get $p corner] eq "tt" && [dict get $p at] eq ""} { lappend tt [dict get $v value] }
        }
        if {[llength $tt]} { set ty [expr {[tcl::mathop::+ {*}$tt] / double([llength $tt])}] }
        # what the row must hold and does not
        foreach c $rc {
            foreach a [combos $at] {
                set got 0
                foreach v $vs {
                    set p [dict get $v parsed]
                    if {[dict get $p corner] eq $c && [dict get $p at] eq $a} { incr got }
                }
                set want [expr {$ns && $stat eq "" ? $ns : 1}]
                if {$got < $want} { lappend missing [string trim "$c $a"] }
            }
        }
        set bad 0
        foreach v $all {
            if {[dict exists $s min] && $v < [dict get $s min]} { set bad 1 }
            if {[dict exists $s max] && $v > [dict get $s max]} { set bad 1 }
        }
        set status [expr {$bad ? "**not met**" : "met"}]
        if {[llength $missing]} { append status "; not measured at [join $missing {, }]" }
    }
    if {"addcfc:spec:$name" in $pend} { append status " (open: pending)" }
    if {[dict exists $s out_of_reach]} { append status " (out of reach)" }
    if {[dict exists $s stretch] && [dict get $s stretch]} { append status " (stretch)" }
    set f [lmap x [list $lo $ty $hi] {expr {$x eq "" ? "" : [num $x $unit]}}]
    if {![dict exists $vals $name]} { set f {"not measured" "" ""} ; set src [expr {$src eq "no bench" ? "no bench yet" : $src}] }
    return "| [string map {| \\|} $about] | $cond | [join $f { | }] | $unit | [limit_text $s] | $bench | $src | $status | $run |"
}

# ---- the block -------------------------------------------------------------------------------
# the tree that generated the block: the checkout's commit, and whether it had local changes
# (other than the datasheet itself, which this run rewrites)
if {[catch {exec git -C $root rev-parse --short HEAD} head]} { fail "not a git checkout: $head" }
set dirty [lmap l [split [exec git -C $root status --porcelain --untracked-files=no] "\n"] {
    expr {[string match "*doc/datasheet.md" $l] || [string trim $l] eq "" ? [continue] : $l}
}]
if {[llength $dirty]} { append head " with uncommitted changes" }
set out {}
lappend out "<!-- BEGIN GENERATED tables by doc/datasheet.tcl (make datasheet): do not edit by hand, rerun the target -->"
lappend out ""
lappend out "Generated by `make datasheet` (doc/datasheet.tcl, tree $head) from the values of:"
lappend out ""
foreach r $runs key $runkeys {
    lassign $r vpath rname
    set n 0
    dict for {row k} $rowrun { if {$k eq $key} { incr n } }
    lappend out "- run $key: $rname ($n row[expr {$n == 1 ? "" : "s"}])"
}
lappend out ""
lappend out "Rows, limits and corners: signoff/addcfc.toml and signoff/addcfc.limits.toml; open items:"
lappend out "signoff/pending. min and max span every corner, sample and condition the row is run at; typ is"
lappend out "the value at tt (the mean of the tt samples for a mismatch row), blank where the row does not run"
lappend out "at plain tt. Source: what the figure simulated (section \"Sources of the figures\")."
set used {}
foreach {title rows} $sections {
    lappend out "" "### $title" ""
    lappend out "| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach r $rows {
        if {![dict exists $specs $r]} { fail "the section '$title' names row $r, which the configuration does not hold" }
        lappend out [row_line $r]
        lappend used $r
    }
}
set other [lmap r [dict keys $specs] {expr {$r in $used ? [continue] : $r}}]
if {[llength $other]} {
    lappend out "" "### Other rows" ""
    lappend out "| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach r $other { lappend out [row_line $r] }
}
lappend out "" "<!-- END GENERATED tables -->"

# ---- into the datasheet ------------------------------------------------------------------------
if {[catch {cfcdoc::splice $sheet tables [join $out \n]} msg]} { fail $msg }
puts "datasheet: wrote the tables of $sheet from [llength $runs] run(s)"
