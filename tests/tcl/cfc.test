# Tests of the Tcl measurement library (tcl/cfc.tcl) on synthetic tables made by
# gen_synthetic.tcl (a behavioural channel with known charge, not a circuit simulation).
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require cfc

set data [file join $root build tests tcl]
file mkdir $data
if {[catch {exec [info nameofexecutable] [file join $here gen_synthetic.tcl] $data} msg]} {
    puts stderr "cannot generate the synthetic inputs: $msg"
    exit 1
}
source [file join $data truth.txt]

proc tbl {name} {
    global data tstop
    return [cfc::read_table [file join $data $name] -tstop $tstop]
}

# ---- reading ngspice's printed output --------------------------------------------------------

test read-1 {a whole table reads, with every column} -body {
    set t [tbl ramp.txt]
    list [expr {[dict get $t n] > 20000}] [llength [dict get $t names]]
} -result {1 17}

test read-2 {a table cut inside a line fails} -body {
    cfc::read_table [file join $data truncated.txt]
} -returnCodes error -match glob -result {cfc: *truncated*}

test read-3 {a table that stops before the run's end fails} -body {
    tbl short.txt
} -returnCodes error -match glob -result {cfc: *truncated: it ends at*}

test read-4 {a garbled number fails, naming the line} -body {
    tbl garbled.txt
} -returnCodes error -match glob -result {cfc: *line 5002: '1.7x3e+00' is not a number}

test read-5 {a missing file fails} -body {
    cfc::read_table [file join $data nothing.txt]
} -returnCodes error -match glob -result {cfc: no table at *}

test read-6 {an empty file fails} -setup {
    set f [open [file join $data empty.txt] w]; close $f
} -body {
    cfc::read_table [file join $data empty.txt]
} -returnCodes error -match glob -result {cfc: *is empty}

test read-7 {a missing column fails} -body {
    cfc::read_table [file join $data ramp.txt] -need {vint vout}
} -returnCodes error -result {cfc: *has no column 'vout'} -match glob

test figures-1 {name = number lines are read; a line with no number fails} -setup {
    set f [open [file join $data log1.txt] w]
    puts $f "Circuit: bench\nerr_1u_pct = -0.125\nrunning\nq_pc = 4.01e+00"
    close $f
    set f [open [file join $data log2.txt] w]
    puts $f "err_1u_pct = \nq_pc = 4.01"
    close $f
} -body {
    list [cfc::figures [file join $data log1.txt]] [catch {cfc::figures [file join $data log2.txt]} m] $m
} -result {{err_1u_pct -0.125 q_pc 4.01} 1 {cfc: *figure 'err_1u_pct' has no number*}} -match glob

test figures-2 {an ngspice error in the log fails} -setup {
    set f [open [file join $data log3.txt] w]
    puts $f "x = 1\nError: no such vector vint\n"
    close $f
} -body {
    cfc::figures [file join $data log3.txt]
} -returnCodes error -match glob -result {cfc: *reports an ngspice error*}

test figures-3 {a d_cosim back step of under 1 ns is counted, not taken as an error} -setup {
    set f [open [file join $data log4.txt] w]
    puts $f "Error: time reversal (5.6325748e-05->5.63256763e-05) in Icarus Shim VPI!\nx = 1"
    close $f
    set cfc::backsteps 0
    set cfc::backstep_max 0.0
} -body {
    list [cfc::figures [file join $data log4.txt]] $cfc::backsteps [format %.1f [expr {$cfc::backstep_max * 1e12}]]
} -result {{x 1.0} 1 71.7}

test figures-4 {a d_cosim back step of more than 1 ns fails} -setup {
    set f [open [file join $data log5.txt] w]
    puts $f "Error: time reversal (5.6325748e-05->5.6323e-05) in Icarus Shim VPI!\nx = 1"
    close $f
} -body {
    cfc::figures [file join $data log5.txt]
} -returnCodes error -match glob -result {cfc: *d_cosim went back * ps, more than 1 ns*}

# ---- a ramp of known charge is read correctly ------------------------------------------------

test reading-1 {calibration finds Q_ref; a window with a ramp of known charge reads its mean current} -body {
    set t [tbl ramp.txt]
    set w [cfc::windows $t $vddd]
    cfc::start_check $t $w 0 $vref
    # calibration window: edges 0 -> 1 at a known 2 uA
    set fit [cfc::fit_step $t h [dict get [lindex $w 0] t] [dict get [lindex $w 1] t] $vdda]
    set dv [dict get $fit dv_step]
    set cal [cfc::window_units [lindex $w 0] [lindex $w 1] $dv]
    set qcal [expr {[cfc::charge_pwl $sched [dict get [lindex $w 0] t] [dict get [lindex $w 1] t]] / [dict get $cal units]}]
    # the ramp window: edges 1 -> 2
    set m [cfc::window_units [lindex $w 1] [lindex $w 2] $dv]
    set q [cfc::charge_pwl $sched [dict get [lindex $w 1] t] [dict get [lindex $w 2] t]]
    set i_read [expr {$qcal * [dict get $m units] / [dict get $m t_w]}]
    set i_true [expr {$q / [dict get $m t_w]}]
    list [expr {abs($dv / $dvstep - 1) < 1e-3}] [expr {abs($qcal / $q_ref - 1) < 1e-3}] \
        [expr {abs($i_read / $i_true - 1) < 1e-3}] [expr {$i_true > 2.5e-6 && $i_true < 3.5e-6}]
} -result {1 1 1 1}

test reading-2 {COUNT agrees with the transfers on the gate drives} -body {
    set t [tbl ramp.txt]
    cfc::check_counts $t [cfc::windows $t $vddd] $vdda
} -result 2

test reading-3 {a COUNT that disagrees with the gate drives fails} -body {
    set t [tbl badcount.txt]
    cfc::check_counts $t [cfc::windows $t $vddd] $vdda
} -returnCodes error -match glob -result {cfc: window ending at *COUNT is * the gate drives show * transfers}

test reading-4 {TICKS is each window's length} -body {
    set t [tbl ramp.txt]
    set w [cfc::windows $t $vddd]
    set ok 1
    for {set k 1} {$k < [llength $w]} {incr k} {
        set len [expr {([dict get [lindex $w $k] t] - [dict get [lindex $w $k-1] t]) / 50e-9}]
        if {abs($len - [dict get [lindex $w $k] ticks]) > 0.01} { set ok 0 }
    }
    set ok
} -result 1

# ---- phase order -----------------------------------------------------------------------------------

test phases-1 {the right phase order passes} -body {
    cfc::check_phases [tbl ramp.txt] $vdda
} -result {}

test phases-2 {A opening before B at the end of phi2 is caught} -body {
    set v [cfc::check_phases [tbl swap_ab.txt] $vdda]
    list [expr {[llength $v] > 0}] [string match {*phi2: B falls*B must open first*} [lindex $v 0]]
} -result {1 1}

test phases-3 {phi1 and phi2 exchanged on the B side is caught} -body {
    set v [cfc::check_phases [tbl swap_phase.txt] $vdda]
    list [expr {[llength $v] > 0}] [string match {*phi1 and phi2 on together*} [lindex $v 0]]
} -result {1 1}

# ---- the start of a run (R6) -------------------------------------------------------------------------

test start-1 {a run that never settles is refused} -body {
    set t [tbl nosettle.txt]
    cfc::start_check $t [cfc::windows $t $vddd] 0 $vref
} -returnCodes error -match glob -result {cfc: the run has not settled: V(IN) - VREF = -1400 mV*}

test start-2 {a run whose VINT never crossed VTH is refused even with IN in place} -setup {
    set t [tbl nosettle.txt]
    set vin [lrepeat [dict get $t n] $vref]
    dict set t col.vin $vin
} -body {
    cfc::start_check $t [cfc::windows $t $vddd] 0 $vref
} -returnCodes error -match glob -result {cfc: the run has not settled: VINT never crossed VTH*}

test charge-1 {the charge of a piecewise-linear current} -body {
    format %.6g [cfc::charge_pwl {0 1e-6 10e-6 1e-6 20e-6 3e-6} 5e-6 20e-6]
} -result 2.5e-11

cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
