# sweep: the model's decade sweeps of both ranges at the run's corner, on parameters fitted in
# this run from block runs of the leaves (cfcfit::fit_all); `make sweep` (tt) and `make
# sweep-corners` (ss_cold, ff_hot) run it with signoff sim and copy its record into doc/. No row.
# Writes model_sweep_CORNER.md and .png into the run's folder (tcl/sweep.tcl) and prints the
# number of points read more than 1% wrong in each range and the run time.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

cfcbench::main {
    set corner [cfcbench::need SIGNOFF_CORNER]
    set out [file join [cfcbench::need SIGNOFF_DIR] model_sweep_$corner.md]
    if {[catch {exec tclsh [file join $root tcl sweep.tcl] $corner fit $out 2>@1} msg]} {
        cfc::fail "sweep: tcl/sweep.tcl stopped: [string range $msg end-800 end]"
    }
    if {![file exists $out]} { cfc::fail "sweep: tcl/sweep.tcl wrote no $out" }
    # the record's misses, counted from its two tables: a row per point, **miss** in its last column
    set md [cfcbench::slurp $out]
    foreach r {low high} { set miss($r) 0 }
    set cur ""
    foreach line [split $md "\n"] {
        if {[regexp {^## (Low|High) range} $line -> r]} { set cur [string tolower $r] }
        if {[regexp {^## Misses} $line]} { set cur "" }
        if {$cur ne "" && [regexp {^\|.*\|\s*\*\*miss\*\*\s*\|\s*$} $line]} { incr miss($cur) }
    }
    cfcbench::emit misses_low $miss(low)
    cfcbench::emit misses_high $miss(high)
    cfcbench::runtime
}
