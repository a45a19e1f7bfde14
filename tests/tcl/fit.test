# Tests of the fits (tcl/cfcfit.tcl) on bad input and on the arithmetic of the charge fit and its
# schedule. No simulation is run here: the logs are written by the tests.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require cfcfit

set data [file join $root build tests fit]
file mkdir $data

proc write {name text} {
    global data
    set path [file join $data $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc with_env {pairs body} {
    set saved {}
    foreach {k v} $pairs {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 {}]}]
        if {$v eq "-"} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set rc [catch {uplevel 1 $body} msg]
    foreach {k s} $saved {
        if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset -nocomplain ::env($k) }
    }
    return -code $rc $msg
}

test fit-1 {the fits outside signoff say so, before any run} -body {
    with_env {SIGNOFF_CORNER -} { cfcfit::fit_all }
} -returnCodes error -match glob -result {cfc: SIGNOFF_CORNER is not set: a command bench runs under signoff*}

test fit-2 {a block run whose log lacks a figure stops the fit, naming the run and the figure} -body {
    cfcfit::figures_of fit_cmp_trip [write a.log "v_up = 1.77\nv_dn = 1.76\n"] {v_up v_dn vth_node}
} -returnCodes error -result {cfc: fit run fit_cmp_trip: its log has no figure vth_node}

test fit-3 {a block run that did not converge stops the fit, naming the run} -body {
    cfcfit::figures_of fit_q_h [write b.log "Warning: source stepping failed\ndq_2_ppm = 18000\n"] {dq_2_ppm}
} -returnCodes error -match glob -result {cfc: fit run fit_q_h failed: cfc: *source stepping failed}

test fit-4 {a figure that is not a number stops the fit, naming the run} -body {
    cfcfit::figures_of fit_ota [write c.log "gm_s = nan\n"] {gm_s}
} -returnCodes error -match glob -result {cfc: fit run fit_ota failed: *figure 'gm_s' has no number ('nan')*}

test fit-5 {a parameter dict without one of the contract's keys is refused, naming it} -body {
    cfcfit::check_params {q_l 1.27e-13 q_h 4.07e-12 kdyn_l 200 kdyn_h 300 ileak 0 tcmp 1.3e-8 vhys 5.8e-3 vth 1.77 gm 3.65e-3 a0 16000}
} -returnCodes error -result {cfc: model parameter cf is missing}

test fit-6 {a parameter that is not a number is refused, naming it} -body {
    cfcfit::check_params {q_l 1.27e-13 q_h 4.07e-12 kdyn_l 200 kdyn_h 300 ileak 0 tcmp 1.3e-8 vhys 5.8e-3 vth 1.77 gm nan a0 16000 cf 4e-12}
} -returnCodes error -result {cfc: model parameter gm is not a number ('nan')}

test fit-7 {the charge fit recovers q and kdyn from two points of Q(I) = q (1 + kdyn I)} -body {
    set q 4.0711e-12
    set k 303.8
    lassign [cfcfit::solve_q 1e-6 [expr {$q * (1 + $k * 1e-6)}] 9e-6 [expr {$q * (1 + $k * 9e-6)}]] qf kf
    list [expr {abs($qf / $q - 1) < 1e-12}] [expr {abs($kf / $k - 1) < 1e-9}]
} -result {1 1}

test fit-8 {the charge fit refuses points out of order} -body {
    cfcfit::solve_q 9e-6 4.08e-12 1e-6 4.07e-12
} -returnCodes error -match glob -result {cfc: solve_q: bad points*}

test fit-9 {the high range's schedule: one settling transfer, the step 150 ns before the first transfer at 9 uA, the first two there unmeasured} -body {
    with_env {SIGNOFF_VDD 3.3} {
        set s [cfcfit::schedule h 4e-12]
    }
    set t [dict get $s times]
    set gaps {}
    for {set k 1} {$k < [llength $t]} {incr k} { lappend gaps [format %.0f [expr {([lindex $t $k] - [lindex $t $k-1]) * 1e9}]] }
    list $gaps [format %.0f [expr {([lindex $t 2] - [dict get $s ts]) * 1e9}]] [dict get $s m1] [dict get $s m2] \
        [format %.4f [dict get $s v0]]
} -result {{4000 4000 444 444 444 444} 150 2 {5 6 7} 1.7467}

test fit-10 {the start puts VINT 20 mV below VTH, and the first phi2 at 200 ns of ramp above it} -body {
    with_env {SIGNOFF_VDD 3.3} {
        set s [cfcfit::schedule l 4e-12]
    }
    # VINT at the first phi2: v0 + I1 (t1 + 50 ns - 0.3 us) / C_f, against VTH + I1 x 200 ns / C_f
    set v [expr {[dict get $s v0] + 100e-9 * ([lindex [dict get $s times] 0] + 50e-9 - 0.3e-6) / 4e-12}]
    expr {abs($v - (1.0 + 2.3 / 3.0) - 100e-9 * 200e-9 / 4e-12) < 1e-9}
} -result 1

cleanupTests
