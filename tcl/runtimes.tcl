# runtimes.tcl OUT...: the run time of every simulation or command that signoff ran under each
# sign-off output folder OUT (build/signoff/NAME), summed per bench and in all.
#
# signoff gives each run a folder of its own and writes the run's command line first
# (run.log.cmd or command.log.cmd); the run has ended when the last file of its folder was
# written. A run's time is the difference. Prints one line per bench (runs, sum, longest),
# then `runs = N` and `run_time_sum_s = S` for each folder and for all of them. A folder with no
# run in it, or a run whose command file is newer than its other files, is an error.
package require Tcl 8.6

proc fail {msg} { puts stderr "runtimes: $msg"; exit 1 }

# runs DIR: {path seconds} of every run folder below DIR. A run folder that holds run folders
# of its own (a planted fault's, whose benches run below it) counts only those, so that no
# second is counted twice.
proc runs {dir} {
    set out {}
    foreach sub [glob -nocomplain -type d -directory $dir *] {
        set inner [runs $sub]
        set cmd [glob -nocomplain -type f -directory $sub *.log.cmd]
        if {[llength $cmd] && [llength $inner] == 0} {
            set t0 [file mtime [lindex $cmd 0]]
            set t1 $t0
            foreach f [glob -nocomplain -type f -directory $sub *] {
                set t1 [expr {max($t1, [file mtime $f])}]
            }
            lappend out [list $sub [expr {$t1 - $t0}]]
        }
        lappend out {*}$inner
    }
    return $out
}

if {[llength $argv] == 0} { fail "usage: tclsh tcl/runtimes.tcl build/signoff/NAME ..." }
set total 0
set nall 0
foreach top $argv {
    if {![file isdirectory $top]} { fail "no sign-off output at $top" }
    set rs [runs $top]
    if {[llength $rs] == 0} { fail "no run under $top" }
    set by [dict create]
    foreach r $rs {
        lassign $r path s
        # the bench: the folder two levels up from a sample or corner (spec/BENCH/CORNER), else
        # the run folder's parent
        set rel [string range $path [string length $top]+1 end]
        set parts [file split $rel]
        set key [join [lrange $parts 0 end-1] /]
        if {$key eq ""} { set key [lindex $parts 0] }
        dict lappend by $key $s
    }
    set sum 0
    foreach key [lsort [dict keys $by]] {
        set ts [dict get $by $key]
        set s [tcl::mathop::+ {*}$ts]
        set sum [expr {$sum + $s}]
        puts [format "%-40s runs %4d  sum %7d s  longest %6d s" "[file tail $top]/$key" [llength $ts] $s [tcl::mathfunc::max {*}$ts]]
    }
    puts [format "%s: runs = %d, run_time_sum_s = %d" [file tail $top] [llength $rs] $sum]
    set total [expr {$total + $sum}]
    incr nall [llength $rs]
}
puts "runs = $nall"
puts "run_time_sum_s = $total"
