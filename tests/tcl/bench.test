# Tests of the bench runner (tcl/cfcbench.tcl) on bad input: each must stop with a message
# naming what was wrong. No simulation is run here.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require cfcbench

set data [file join $root build tests bench]
file mkdir $data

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

test bench-1 {a bench run outside signoff says so} -body {
    with_env {SIGNOFF_DIR -} { cfcbench::need SIGNOFF_DIR }
} -returnCodes error -match glob -result {cfc: SIGNOFF_DIR is not set: a command bench runs under signoff*}

test bench-2 {a run without signoff's .spiceinit (the kit's models) is refused before ngspice runs} -setup {
    file mkdir [file join $data noinit]
} -body {
    with_env [list SPICE_USERINIT_DIR [file join $data noinit]] { cfcbench::spiceinit $data }
} -returnCodes error -match glob -result {cfc: signoff's .spiceinit is missing: *noinit/.spiceinit}

test bench-3 {a missing netlist is named} -setup {
    set f [open [file join $data header.spice] w]; puts $f "* header"; close $f
} -body {
    with_env [list SIGNOFF_DIR $data SIGNOFF_HEADER [file join $data header.spice] \
            SIGNOFF_NETLIST [file join $data cells_missing.spice]] {
        cfcbench::deck x "x" "" 0
    }
} -returnCodes error -match glob -result {cfc: the cells' netlist is missing: *cells_missing.spice}

test bench-4 {an include that is not in the project is named} -setup {
    set f [open [file join $data deck.sp] w]; puts $f "* deck\n.include nowhere.spice"; close $f
} -body {
    cfcbench::inline [file join $data deck.sp]
} -returnCodes error -match glob -result {cfc: *deck.sp includes nowhere.spice, which is not in the project}

test bench-5 {a figure that is not a number is not printed} -body {
    cfcbench::emit err_pct nan
} -returnCodes error -result {cfc: figure err_pct is not a number (nan)}

test bench-6 {a plate of the injector that the netlist no longer names stops the channel bench before ngspice} -body {
    with_env [list SIGNOFF_NETLIST [file join $root tests cases injector_unlabelled.spice]] {
        cfcbench::channel_run x {pwl {0 0} tstop 1e-6}
    }
} -returnCodes error -match glob -result {cfc: the injector in *injector_unlabelled.spice has no node xh\[5\]_a, a plate that the bench sets: the netlist's names have changed}

test bench-7 {a missing extracted netlist is named before the channel bench composes its deck} -body {
    with_env [list SIGNOFF_NETLIST [file join $data extracted_missing.spice]] {
        cfcbench::channel_run x {pwl {0 0} tstop 1e-6}
    }
} -returnCodes error -match glob -result {cfc: the cells' netlist is missing: *extracted_missing.spice}

test bench-8 {a project path with capitals, which ngspice would lower for d_cosim, is refused} -setup {
    set saved $cfcbench::root
    set cfcbench::root [file join $data Upper]
} -body {
    cfcbench::need_controller
} -cleanup {
    set cfcbench::root $saved
} -returnCodes error -match glob -result {cfc: the project's path has capitals*}

test bench-9 {a stall of the step control (no node or device named) is told apart, for one rerun} -setup {
    set f [open [file join $data stall.log] w]
    puts $f "tran_done = 1\ndoAnalyses: TRAN:  Timestep too small; time = 0.000101856, timestep = 2.5e-20: cause unrecorded.\n"
    close $f
} -body {
    cfcbench::stalled [file join $data stall.log]
} -result {doAnalyses: TRAN:  Timestep too small; time = 0.000101856, timestep = 2.5e-20: cause unrecorded.}

test bench-10 {a step cut for a node that does not converge is not a stall: no rerun, the run fails} -setup {
    set f [open [file join $data trouble.log] w]
    puts $f "doAnalyses: TRAN:  Timestep too small; time = 2.58e-06, timestep = 1.25e-16: trouble with node \"ibias\""
    close $f
} -body {
    list [cfcbench::stalled [file join $data trouble.log]] [cfc::ngspice_error [string trim [cfcbench::slurp [file join $data trouble.log]]]]
} -result {{} 1}

test bench-11 {a rerun after a stall tightens trtol from the configuration's 7 to 3} -body {
    lassign [cfcbench::rerun_deck "* d\nx 1 0 d_cosim\n.control\ntran 1n 1u\n.endc"] text tr1 tr2
    list $tr1 $tr2 [regexp -all -line {^set xtrtol=3$} $text] [string match "*.control\n* rerun*\nset xtrtol=3\ntran 1n 1u*" $text]
} -result {7 3 1 1}

test bench-12 {a run that already had trtol 3 is rerun at 1, its own trtol line dropped} -body {
    lassign [cfcbench::rerun_deck "* d\n.control\nset xtrtol=3\ntran 1n 1u\n.endc"] text tr1 tr2
    list $tr1 $tr2 [regexp -all -line {^set xtrtol=} $text] [regexp -line {^set xtrtol=1$} $text]
} -result {3 1 1 1}

test bench-13 {a run at trtol 1 has no tighter rerun} -body {
    cfcbench::rerun_deck "* d\n.control\nset xtrtol=1\ntran 1n 1u\n.endc"
} -returnCodes error -result {cfc: the deck already runs at trtol 1: there is no tighter rerun}

test bench-14 {a channel run's trtol outside 1 to 7 is refused before ngspice} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 trtol 10}
} -returnCodes error -result {cfc: channel_run: trtol must be a number from 1 to 7, not '10'}

test bench-15 {a range change's times must be one time or two rising ones} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 trng {3e-5 2e-5}}
} -returnCodes error -result {cfc: channel_run: trng must be one time or two rising times, not '3e-5 2e-5'}

test bench-16 {a channel run starts from .ic or powers up, nothing else} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 start cold}
} -returnCodes error -result {cfc: channel_run: start must be ic or ramp, not 'cold'}

test bench-17 {a power-up run holds its range} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 start ramp trng 2e-5}
} -returnCodes error -result {cfc: channel_run: a power-up run holds its range (no trng)}

test bench-18 {RST_N is released on the clock phase the window grid assumes} -body {
    cfcbench::set_reset 10.3e-6
} -returnCodes error -result {cfc: set_reset: 10.3e-6 s is not 0.29 us plus whole clock periods}

test bench-19 {the window grid moves with the reset} -body {
    cfcbench::set_reset 10.29e-6
    set e [cfcbench::edge_nominal 1 {200 200}]
    cfcbench::set_reset 0.29e-6
    list [format %.4g $e] [format %.4g [cfcbench::edge_nominal 1 {200 200}]]
} -result {3.045e-05 2.045e-05}

# ---- the windows' lengths (R28, R29) ----

test bench-20 {a window-length list that does not match the plan is refused} -body {
    cfcbench::plan_pwl {{settle 1e-6} {m 1e-6 a} {cal 3e-6}} {40 200}
} -returnCodes error -result {cfc: the window-length list has 2 entries where the plan has 3 windows}

test bench-21 {a window shorter than 8 clocks is refused} -body {
    cfcbench::plan_tstop {{settle 1e-6} {t 3e-6} {cal 3e-6}} {40 7 200}
} -returnCodes error -result {cfc: window 1's length '7' is not a whole number of clocks from 8 to 2^24-1}

test bench-22 {a length that is not a whole number of clocks is refused} -body {
    cfcbench::plan_tws {{settle 1e-6} {m 1e-6 a}} {40 200.5}
} -returnCodes error -result {cfc: window 1's length '200.5' is not a whole number of clocks from 8 to 2^24-1}

test bench-23 {edges and mid-window changes follow the list} -body {
    set plan {{settle 1e-6} {m 1e-6 a} {t 9e-6} {cal 9e-6}}
    set tws {40 200 70 200}
    lassign [cfcbench::plan_pwl $plan $tws] pwl changes
    list [format %.4g [cfcbench::edge_nominal 3 $tws]] [format %.4g [cfcbench::plan_tstop $plan $tws]] \
        [lmap c $changes {format "%d %.4g %s" {*}$c}]
} -result {3.145e-05 5.245e-05 {{2 2.795e-05 mid}}}

test bench-23a {the controller's own stop in an ngspice log is an error: its outputs freeze and ngspice runs on} -body {
    cfc::ngspice_error "FATAL: rtl/addcfc_tws.sv:44: addcfc_tws: +tws=200:7: entry 1 (7) is under 8 clocks"
} -result 1

test bench-23b {the channel's d_cosim line takes the list with ':' between its entries} -body {
    with_env [list SIGNOFF_DIR $data] {
        set t [cfcbench::channel {40 200 70}]
    }
    regexp -inline {sim_args=\[[^]]*\]} $t
} -match glob -result {{sim_args=\["*/build/rtl/addcfc_cosim.vvp" "+tws=40:200:70"\]}}

test bench-24 {an empty list is 200 clocks a window} -body {
    cfcbench::plan_tws {{settle 1e-6} {m 1e-6 a} {cal 3e-6}}
} -result {200 200 200}

# wins_of TWS LATE: the edges a controller gives for windows TWS with each edge LATE ticks late,
# TICKS as doc/interfaces.md states it (or TICKS0 where given)
proc wins_of {tws late {ticks0 {}}} {
    set out {}
    set prev 0
    set k 0
    foreach l $tws d $late {
        set t [expr {[cfcbench::edge_nominal [expr {$k + 1}] $tws] - 25e-9 + $d * 50e-9 + 0.6e-9}]
        set tk [expr {2 * $l + $d - $prev}]
        if {$k == 1 && $ticks0 ne ""} { set tk $ticks0 }
        lappend out [dict create t $t ticks $tk]
        set prev $d
        incr k
    }
    return $out
}

test bench-25 {TICKS that follows the list and the lateness passes} -body {
    cfcbench::check_ticks [wins_of {40 200 70 200} {3 0 6 1}] {40 200 70 200}
} -result {}

test bench-26 {a TICKS that is not its window's list entry stops the bench} -body {
    cfcbench::check_ticks [wins_of {40 200 70 200} {3 0 6 1} 398] {40 200 70 200}
} -returnCodes error -result {cfc: window 1: TICKS is 398 where its length of 200 clocks and the edges' lateness give 397}

test bench-27 {an edge that the list does not place stops the bench} -body {
    cfcbench::check_ticks [wins_of {40 200 70 200} {3 0 6 1}] {40 200 80 200}
} -returnCodes error -match glob -result {cfc: the edge that closes window 2 lies -14.* ticks from its nominal time: the controller's windows are not those of the list}

# ---- the reader on VINT (R20) ----

test bench-28 {a reader whose hold strobe comes too late for the window edge stops the channel bench before ngspice} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 reader {delay 48e-9 release 150e-9}}
} -returnCodes error -match glob -result {cfc: the reader's hold strobe comes 48 ns after WIN rises: with the sampler's own 5 ns the hold instant must fall before phi2 can rise, 50 ns after WIN*}

test bench-29 {a reader strobe at WIN's rise itself is refused} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 reader {delay 0 release 150e-9}}
} -returnCodes error -match glob -result {cfc: the reader's hold strobe comes 0 ns after WIN rises: the hold instant must fall after WIN's rise*}

test bench-30 {a reader option that is not a delay and a release is refused} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 reader {hold 20e-9}}
} -returnCodes error -result {cfc: channel_run: reader must be a dict of delay and release, not 'hold 20e-9'}

test bench-31 {the monitor's reading takes T from TICKS and is judged on the charge between its hold instants} -body {
    set s 0.0318
    set q 127e-15
    set dv [expr {(400e-15 / $q - 3) * $s}]
    set held [list [dict create t 1e-6 t_hold 1.02e-6 vint 1.76 count 0 ticks 0] \
        [dict create t 21e-6 t_hold 21.02e-6 vint [expr {1.76 + $dv}] count 3 ticks 400]]
    set a [cfcbench::pins_reading [dict create pwl {0 20e-9}] $held 1 $q $s]
    # a current that moves between WIN and the hold instant counts with the window it is read in
    set b [cfcbench::pins_reading [dict create pwl {0 20e-9 1.005e-6 20e-9 1.006e-6 40e-9}] $held 1 $q $s]
    list [expr {abs([dict get $a err_pct]) < 1e-9}] [format %.6g [dict get $b i_true]]
} -result {1 4e-08}

# ---- the VDDD-late power-up and the table's extra columns (R22) ----

test bench-32 {VDDD late is refused in a run that starts settled from .ic} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 tdd 8e-6}
} -returnCodes error -result {cfc: channel_run: tdd (VDDD late) needs a power-up run (start ramp)}

test bench-33 {a VDDD delay that is not a time is refused} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 start ramp tdd soon}
} -returnCodes error -result {cfc: channel_run: tdd 'soon' is not a time}

test bench-34 {extra columns come as pairs of a name and a vector} -body {
    cfcbench::channel_run x {pwl {0 0} tstop 1e-6 save {vrefbo}}
} -returnCodes error -result {cfc: channel_run: save must be pairs of a name and a vector, not 'vrefbo'}

test bench-35 {the channel's start holds swdrv's hold released, its loop node N1 low} -body {
    cfcbench::hold_ics [file join $root tests cases swdrv_hold_n1.spice]
} -result {.ic v(xcfc.xdrv.xh.n1)=0}

test bench-36 {a hold whose loop node the netlist no longer names stops the channel bench} -body {
    cfcbench::hold_ics [file join $root tests cases swdrv_hold_renamed.spice]
} -returnCodes error -match glob -result {cfc: the swdrv in *swdrv_hold_renamed.spice has no hold XH with a node N1, which the bench starts low: the netlist's names have changed}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
