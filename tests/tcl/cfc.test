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

# ---- the monitor's reader and dV_step through the pins (R20) -----------------------------------

# pins_run Q CF I LENS V0 GAIN OFF: windows of LENS ticks at a constant current I on an ideal
# integrator C_f = CF whose transfers of Q fall at the first tick with VINT at VTH (1.77 V),
# read through a reader of gain 1 + GAIN and offset OFF; one dict a window (n, t_w, dv)
proc pins_run {q cf i lens v0 gain off} {
    set s [expr {$q / $cf}]
    set v $v0
    set prev [expr {$v + $off + $gain * ($v - 1.77)}]
    set out {}
    foreach len $lens {
        set n 0
        for {set j 0} {$j < $len} {incr j} {
            set v [expr {$v + $i * 50e-9 / $cf}]
            if {$v >= 1.77} { set v [expr {$v - $s}]; incr n }
        }
        set held [expr {$v + $off + $gain * ($v - 1.77)}]
        lappend out [dict create n $n t_w [expr {$len * 50e-9}] dv [expr {$held - $prev}]]
        set prev $held
    }
    return $out
}

test pins-1 {Q_ref and dV_step from a 20 us window and eight of 8 clocks, the reader's gain in dV_step} -body {
    set w [pins_run 127e-15 4.01e-12 100e-9 {400 16 16 16 16 16 16 16 16} 1.76 0.004 0.0012]
    set p [cfc::step_by_pins $w 100e-9 50e-6 0.003]
    set s [expr {127e-15 / 4.01e-12 * 1.004}]
    list [expr {abs([dict get $p qref] / 127e-15 - 1) < 1e-9}] [expr {abs([dict get $p dvstep] / $s - 1) < 1e-9}] \
        [expr {[dict get $p rel_sigma] < 0.003}] [expr {[dict get $p rms_units] < 1e-9}] [dict get $p m]
} -result {1 1 1 1 9}

test pins-2 {a 20 nA window read through the same reader with dV_step by pins is exact; with the true dV_step it carries the reader's gain} -body {
    set cal [pins_run 127e-15 4.01e-12 100e-9 {400 16 16 16 16 16 16 16 16} 1.76 0.02 0.0012]
    set p [cfc::step_by_pins $cal 100e-9 50e-6 0.003]
    set w [lindex [pins_run 127e-15 4.01e-12 20e-9 {400} 1.769 0.02 0.0012] 0]
    set units [expr {[dict get $w n] + [dict get $w dv] / [dict get $p dvstep]}]
    set err [expr {[dict get $p qref] * $units / [dict get $w t_w] / 20e-9 - 1}]
    set true [expr {[dict get $w n] + [dict get $w dv] / (127e-15 / 4.01e-12)}]
    set err_true [expr {127e-15 * $true / [dict get $w t_w] / 20e-9 - 1}]
    list [expr {abs($err) < 1e-9}] [expr {abs($err_true) > 1e-3}]
} -result {1 1}

test pins-3 {one calibration window is too few} -body {
    cfc::step_by_pins [pins_run 127e-15 4e-12 100e-9 {400} 1.76 0 0] 100e-9 50e-6 0.003
} -returnCodes error -match glob -result {cfc: step_by_pins: 1 calibration window: too few windows*}

test pins-4 {two equal windows holding a whole number of transfers are a degenerate system} -body {
    cfc::step_by_pins [pins_run 125e-15 4e-12 100e-9 {400 400} 1.76 0 0] 100e-9 50e-6 0.003
} -returnCodes error -match glob -result {cfc: step_by_pins: degenerate system: the 2 windows hold the same fraction of a transfer*}

test pins-5 {20 us windows a tick apart in length, holding the same COUNT, are refused} -body {
    cfc::step_by_pins [pins_run 124.6e-15 4e-12 100e-9 {400 401 399} 1.76 0 0] 100e-9 50e-6 0.003
} -returnCodes error -match glob -result {cfc: step_by_pins: degenerate system: the 3 windows' residues differ too little; 0.05 mV of reader error in a sample would move dV_step by *%, more than 0.3%; use windows of different lengths}

test pins-6 {a calibration current that is not a positive number is refused} -body {
    cfc::step_by_pins [pins_run 127e-15 4e-12 100e-9 {400 16 16} 1.76 0 0] -1e-7 50e-6 0.003
} -returnCodes error -result {cfc: step_by_pins: the calibration current '-1e-7' is not a positive number}

test pins-7 {a window with no residue is refused} -body {
    cfc::step_by_pins [list {n 16 t_w 2e-5} {n 0 t_w 8e-7 dv 0.02}] 1e-7 50e-6 0.003
} -returnCodes error -result {cfc: step_by_pins: a window has no dv}

# hold_table NAME HOLDS: a synthetic table of the reader: WIN edges at 1, 2 and 3 us, the NMOS
# switch's gate (trk) falling and the PMOS's (trkn) rising at each hold time of HOLDS (one a
# WIN, "" for none), released 150 ns after WIN; vh at 1.8 V plus 1 mV a window
proc hold_table {name holds} {
    global data
    set f [open [file join $data $name] w]
    puts $f "time trk trkn vh"
    for {set j 0} {$j <= 4000} {incr j} {
        set t [expr {$j * 1e-9}]
        set held 0
        set k 0
        foreach w {1e-6 2e-6 3e-6} h $holds {
            incr k
            if {$h ne "" && $t >= $w + $h - 0.5e-9 && $t < $w + 150e-9} { set held $k }
        }
        set trk [expr {$held ? 0.0 : 3.3}]
        set vh [expr {1.8 + 1e-3 * int($t / 1e-6)}]
        puts $f [format "%.9g %g %g %.9g" $t $trk [expr {3.3 - $trk}] $vh]
    }
    close $f
    return [cfc::read_table [file join $data $name]]
}
set hold_wins [list {t 1e-6} {t 2e-6} {t 3e-6}]

test hold-1 {the reader holds 20 ns after each WIN; the sample is the held node before the release} -body {
    set h [cfc::held_samples [hold_table hold_ok.txt {20e-9 20e-9 20e-9}] $hold_wins 3.3]
    lmap x $h { format "%.4g %.4g" [expr {([dict get $x t_hold] - 1e-6 * (1 + [lsearch $h $x])) * 1e9}] [dict get $x vh] }
} -result {{19.5 1.801} {19.5 1.802} {19.5 1.803}}

test hold-2 {a hold before WIN's rise is named} -body {
    cfc::held_samples [hold_table hold_early.txt {20e-9 -10e-9 20e-9}] $hold_wins 3.3
} -returnCodes error -match glob -result {cfc: the reader holds -10.5 ns after WIN's rise at 2e-06 s: the hold instant must fall after WIN's rise*}

test hold-3 {a hold after phi2 can rise is named} -body {
    cfc::held_samples [hold_table hold_late.txt {20e-9 20e-9 60e-9}] $hold_wins 3.3
} -returnCodes error -match glob -result {cfc: the reader holds 59.5 ns after WIN's rise at 3e-06 s: the hold instant must fall before phi2 can rise 50 ns after WIN*}

test hold-4 {a WIN edge with no hold is named} -body {
    cfc::held_samples [hold_table hold_none.txt {20e-9 "" 20e-9}] $hold_wins 3.3
} -returnCodes error -match glob -result {cfc: the reader does not hold at the WIN edge at 2e-06 s*}

test hold-5 {a hold strobe outside the window edge is refused before any simulation} -body {
    list [catch {cfc::reader_delay_check 0 150e-9} a] $a [catch {cfc::reader_delay_check 45e-9 150e-9} b] $b
} -match glob -result {1 {cfc: the reader's hold strobe comes 0 ns after WIN rises: the hold instant must fall after WIN's rise*} 1 {cfc: the reader's hold strobe comes 45 ns after WIN rises: *before phi2 can rise, 50 ns after WIN*}}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
