# cfcbench: what a command bench of addcfc needs to run the channel under signoff.
#
# signoff runs a command bench once per corner and sample, from the project's root, with
# SIGNOFF_DIR (the run's own folder), SIGNOFF_HEADER (models, corner, seed, .param vdd vddd),
# SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_CORNER, _VDD, _VDDD, _TEMP set. A bench writes
# its decks from those, runs ngspice in SIGNOFF_DIR, and prints `name = number` lines. Every
# failure stops the bench with a message and a non-zero exit; nothing is printed as measured.

package require Tcl 8.6
package require cfc
package provide cfcbench 1.0

namespace eval cfcbench {
    variable root [pwd]
    variable t_start [clock milliseconds]
    variable reruns 0   ;# runs rerun after a stall of the step control (cfcbench::ngspice)
}

proc cfcbench::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        cfc::fail "$name is not set: a command bench runs under signoff (signoff sim CONFIG BENCH --corner C)"
    }
    return $::env($name)
}

proc cfcbench::slurp {path} {
    if {![file readable $path]} { cfc::fail "cannot read $path" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# inline PATH: the file's text with each `.include` of a project file replaced by that file's
# text (searched beside the including file, then from the project's root), recursively, and
# $ROOT made the project's root. Includes of absolute paths (the kit's) are left as they are.
proc cfcbench::inline {path} {
    variable root
    set out ""
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^\.include\s+(\S+)} $line -> inc] && [file pathtype $inc] eq "relative"} {
            set here [file join [file dirname $path] $inc]
            set there [file join $root $inc]
            if {[file readable $here]} { append out [inline $here] "\n"
            } elseif {[file readable $there]} { append out [inline $there] "\n"
            } else { cfc::fail "$path includes $inc, which is not in the project" }
        } else {
            append out $line "\n"
        }
    }
    return [string map [list {$ROOT} $root] $out]
}

# channel ?TWS?: the channel (spice/addcfc.spice with its includes inlined); the controller must
# be compiled. TWS, a list of window lengths in clocks, goes to the controller's d_cosim top as
# its +tws plusarg, separated by ':' (ngspice cuts a sim_args string at a comma); without it the
# top runs 200-clock windows.
proc cfcbench::channel {{tws {}}} {
    variable root
    need_controller
    set text [inline [file join $root spice addcfc.spice]]
    if {[llength $tws]} {
        set vvp [file join $root build rtl addcfc_cosim.vvp]
        set old "sim_args=\[\"$vvp\"\]"
        if {[string first $old $text] < 0} {
            cfc::fail "spice/addcfc.spice has no d_cosim line $old to take the window list"
        }
        set text [string map [list $old "sim_args=\[\"$vvp\" \"+tws=[join $tws :]\"\]"] $text]
    }
    return $text
}

# need_controller: the controller must be compiled for d_cosim before a deck names it
proc cfcbench::need_controller {} {
    variable root
    # ngspice lowers the case of the netlist's text, d_cosim's path to the controller included: a
    # project folder with capitals leaves the controller unloaded ("Unable to open input file")
    # and the channel silent, so it is refused here with its reason
    if {[string tolower $root] ne $root} {
        cfc::fail "the project's path has capitals ($root): ngspice lowers the case of d_cosim's path to the controller; clone it into a lower-case path"
    }
    if {![file exists [file join $root build rtl addcfc_cosim.vvp]]} {
        cfc::fail "the controller is not compiled: build/rtl/addcfc_cosim.vvp is missing (make rtl)"
    }
}

# spiceinit: ngspice must read signoff's .spiceinit for the run (the kit's compiled models, one
# thread and the configuration's [spice] init lines), which signoff puts in SPICE_USERINIT_DIR.
# ngspice prefers a .spiceinit in its working folder, so none may stand in the run's folder.
proc cfcbench::spiceinit {dir} {
    set init [file join [need SPICE_USERINIT_DIR] .spiceinit]
    if {![file readable $init]} { cfc::fail "signoff's .spiceinit is missing: $init" }
    if {[file exists [file join $dir .spiceinit]]} {
        cfc::fail "[file join $dir .spiceinit] would replace signoff's .spiceinit for this run"
    }
}

# deck NAME TITLE BODY ?WITH_CHANNEL? ?TWS?: write SIGNOFF_DIR/NAME.sp from the header, the
# cells, the channel (unless 0; its windows' lengths TWS) and BODY; returns its path
proc cfcbench::deck {name title body {with_channel 1} {tws {}}} {
    set dir [need SIGNOFF_DIR]
    set hdr [need SIGNOFF_HEADER]
    set net [need SIGNOFF_NETLIST]
    foreach f [list $hdr $net] what {"the models' header" "the cells' netlist"} {
        if {![file readable $f]} { cfc::fail "$what is missing: $f" }
    }
    if {![file isdirectory $dir]} { cfc::fail "the run's folder is missing: $dir" }
    set text "* $title\n.include $hdr\n.include $net\n"
    if {$with_channel} { append text [channel $tws] }
    append text $body "\n.end\n"
    set path [file join $dir $name.sp]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# ngspice DECK: run it in SIGNOFF_DIR; returns the log's path. A non-zero exit, a log with an
# ngspice error or no log at all stops the bench.
#
# One exception, for the channel's co-simulated runs only: ngspice's step control can stall at a
# comparator edge ("Timestep too small ... cause unrecorded": a NaN solution at the smallest
# step, and no node is named), at an isolated instant that moves with any change of the steps
# (doc/design-notes.md, "Simulation cost"). Such a run is rerun once from the start with a
# tighter truncation-error tolerance (a tighter step control, set for that run by `set xtrtol=N`
# at the top of its .control section): trtol 3 after a run at the configuration's 7, trtol 1
# after a run that already had 3 (rerun_deck); its first log stays beside it as NAME.stall.log,
# the rerun is counted (sim_reruns) and a second stall stops the bench.
proc cfcbench::ngspice {deck} {
    variable reruns
    set log [run_ngspice $deck]
    set stall [stalled $log]
    if {$stall ne ""} {
        set text [slurp $deck]
        if {![string match *d_cosim* $text]} {
            cfc::fail "ngspice reported an error in $deck: $stall"
        }
        lassign [rerun_deck $text] text2 tr1 tr2
        file rename -force $log [file rootname $deck].stall.log
        set deck2 [file rootname $deck].rerun.sp
        set f [open $deck2 w]
        puts -nonewline $f $text2
        close $f
        incr reruns
        set log [run_ngspice $deck2]
        set again [stalled $log]
        if {$again ne ""} {
            cfc::fail "ngspice stalled twice on $deck (trtol $tr1, then $tr2): $stall; then: $again"
        }
    }
    # errors ngspice reports without failing its exit status
    foreach line [split [slurp $log] "\n"] {
        # (d_cosim's back steps are counted where the log's figures are read)
        if {[cfc::note_backstep $line $deck 0]} continue
        if {[cfc::ngspice_error $line]} {
            cfc::fail "ngspice reported an error in $deck: [string trim $line]"
        }
    }
    return $log
}

# run_ngspice DECK: one ngspice run in SIGNOFF_DIR; returns the log's path. A non-zero exit
# or no log stops the bench (a stalled transient exits 0 with its message in the log).
proc cfcbench::run_ngspice {deck} {
    set dir [need SIGNOFF_DIR]
    spiceinit $dir
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] > $log 2>@1} msg]
    cd $here
    if {![file exists $log]} { cfc::fail "ngspice left no log for $deck" }
    if {$rc && [stalled $log] eq ""} {
        set tail [join [lrange [split [slurp $log] "\n"] end-15 end] "\n"]
        cfc::fail "ngspice failed on $deck: $msg\n$tail"
    }
    return $log
}

# rerun_deck TEXT: {the deck's text for its rerun, its trtol, the rerun's trtol}. The deck's own
# `set xtrtol=N` lines (the run's trtol; 7, the `init` of signoff/addcfc.toml, where it has none)
# give way to one line at the top of its .control section: 3, or 1 where the run already had 3 or
# less.
proc cfcbench::rerun_deck {text} {
    if {[string first "\n.control\n" $text] < 0} { cfc::fail "the deck has no .control section to rerun" }
    set tr1 7
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^set xtrtol=(\S+)$} [string trim $line] -> v]} {
            if {![string is double -strict $v]} { cfc::fail "the deck sets xtrtol to '$v'" }
            set tr1 $v
            continue
        }
        lappend lines $line
    }
    if {$tr1 <= 1} { cfc::fail "the deck already runs at trtol $tr1: there is no tighter rerun" }
    set tr2 [expr {$tr1 > 3 ? 3 : 1}]
    set text2 [string map [list "\n.control\n" \
        "\n.control\n* rerun after a stall of the step control (trtol $tr2 in place of $tr1)\nset xtrtol=$tr2\n"] \
        [join $lines "\n"]]
    return [list $text2 $tr1 $tr2]
}

# stalled LOG: the line of a step-control stall (the transient stopped with its step cut below
# the minimum and no node or device named), or ""
proc cfcbench::stalled {log} {
    foreach line [split [slurp $log] "\n"] {
        if {[regexp {Timestep too small;.*cause unrecorded} $line]} { return [string trim $line] }
    }
    return ""
}

# emit NAME VALUE: print one figure, refusing anything that is not a finite number
proc cfcbench::emit {name value} {
    if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
        cfc::fail "figure $name is not a number ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}

proc cfcbench::runtime {} {
    variable t_start
    variable reruns
    # runs rerun after a stall of the step control (cfcbench::ngspice)
    emit sim_reruns $reruns
    # d_cosim's back steps (cfc::note_backstep): how many, and the longest
    emit cosim_backsteps $cfc::backsteps
    emit cosim_backstep_max_ps [expr {$cfc::backstep_max * 1e12}]
    emit runtime_s [expr {([clock milliseconds] - $t_start) / 1000.0}]
}

# run BODY as a bench: any error stops it with the message and exit 1
proc cfcbench::main {body} {
    if {[catch {uplevel #0 $body} msg opts]} {
        puts stderr "bench failed: $msg"
        exit 1
    }
}

# ---- the injector's plates ---------------------------------------------------------------------

# subckt_nodes NETLIST CELL: the names that the lines of subcircuit CELL in NETLIST use (its name
# and ports, its elements, their nodes and models), lower case; a missing file or subcircuit
# stops the bench
proc cfcbench::subckt_nodes {netlist cell} {
    if {![file readable $netlist]} { cfc::fail "the cells' netlist is missing: $netlist" }
    set names {}
    set inside 0
    foreach line [split [string map {"\n+" " "} [slurp $netlist]] "\n"] {
        set words [split [string tolower [string trim $line]]]
        set words [lsearch -all -inline -not $words {}]
        if {![llength $words]} continue
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} { set inside 1 }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} { return $names }
        foreach w $words { if {[string first = $w] < 0} { dict set names $w 1 } }
    }
    cfc::fail "the cells' netlist $netlist has no subcircuit $cell"
}

# plate_ics NETLIST: the .ic lines that start each unit's plates as the idle phase (phi1) leaves
# them, A at 0 and B at VREFB, by the names of the injector in NETLIST: the schematic's units
# (xcfc.xinj.xh[k].a) where it has them, else the drawn injector's flat nodes (xh[k]_a, labelled
# by layout/injector.tcl). A plate that the netlist does not hold stops the bench.
proc cfcbench::plate_ics {netlist} {
    set nodes [subckt_nodes $netlist injector]
    set sep [expr {[dict exists $nodes injector_unit] ? "." : "_"}]
    set lines {}
    set units xl
    for {set k 1} {$k <= 32} {incr k} { lappend units "xh\[$k\]" }
    foreach unit $units {
        foreach plate {a b} v {0 1.0} {
            set have [dict exists $nodes [expr {$sep eq "_" ? "${unit}_$plate" : $unit}]]
            if {!$have} {
                cfc::fail "the injector in $netlist has no node $unit$sep$plate, a plate that the bench sets: the netlist's names have changed"
            }
            lappend lines ".ic v(xcfc.xinj.$unit$sep$plate)=$v"
        }
    }
    return [join $lines "\n"]
}

# hold_ics NETLIST: the .ic line that starts swdrv's hold (swdrv_hold) released, its node N1 low,
# as VDDD being up leaves it. N1 closes the hold's loop (MD2 holds N1 high while HOLD is high).
# With N1 free, the channel's start at ss_cold failed gmin and source stepping, and d_cosim's
# alternation of analog and event solutions then stopped the run ("Too many iterations without
# convergence", sign-off run of 718017b; design notes, "Fifth round"). Held at its settled value
# for the operating point, N1 opens that loop; the run releases it at t = 0. A netlist whose swdrv
# has no hold XH with a node N1 stops the bench.
proc cfcbench::hold_ics {netlist} {
    set drv [subckt_nodes $netlist swdrv]
    set hold [subckt_nodes $netlist swdrv_hold]
    if {![dict exists $drv xh] || ![dict exists $hold n1]} {
        cfc::fail "the swdrv in $netlist has no hold XH with a node N1, which the bench starts low: the netlist's names have changed"
    }
    return ".ic v(xcfc.xdrv.xh.n1)=0"
}

# ---- the whole channel under a chamber current -------------------------------------------------

# channel_run NAME OPTS: one transient of the channel with the chamber model, returns the table.
# OPTS: range (l or h), pwl (the chamber current, {t i ...}), tstop, dvstep0 (the expected VINT
# step, for the start of VINT half a step below VTH), rpar (1 to keep the chamber's 1 Tohm),
# extra (deck lines), save (extra columns for the table, as {name vector ...}: each vector, a
# node's voltage or a source's current, is saved and written as name), trtol (the run's
# truncation-error tolerance, 1 to 7, where it is not the configuration's 7), trng (one or two
# times at which the RANGE pin goes to the other range and back), start (ic: the run starts
# settled from .ic; ramp: the board powers up from nothing over 5 us with no .ic), trst (RST_N's
# release, the bench's set_reset time by default), tdd (ramp only: VDDD's regulator held at 0 V
# for that long before its ramp), tws (the windows' lengths in clocks, for the controller; 200
# each where empty), reader (the monitor's track-and-hold on VINT in place of the 0.3 pF:
# reader_lines).
proc cfcbench::channel_run {name opts} {
    variable t_rst
    set o [dict merge [dict create range h rpar 1 extra {} save {} dvstep0 1.0 tmax 20e-9 trtol {} \
        trng {} start ic trst $t_rst tdd 0 tws {} reader {}] $opts]
    # what reads VINT: the interface's 0.3 pF, or the monitor's track-and-hold
    lassign [reader_lines [dict get $o reader]] rddeck rdsave rdlet rdcols
    foreach k {pwl tstop} { if {![dict exists $o $k]} { cfc::fail "channel_run: no $k" } }
    set trng [dict get $o trng]
    if {[llength $trng] > 2 || ([llength $trng] == 2 && [lindex $trng 1] <= [lindex $trng 0])} {
        cfc::fail "channel_run: trng must be one time or two rising times, not '$trng'"
    }
    foreach t $trng {
        if {![string is double -strict $t] || $t <= 0} { cfc::fail "channel_run: trng holds '$t', not a time" }
    }
    set rngp {}
    set k 0
    foreach t $trng { lappend rngp [format "trng%d=%.9g" [incr k] $t] }
    set rngp [join $rngp " "]
    set start [dict get $o start]
    if {$start ni {ic ramp}} { cfc::fail "channel_run: start must be ic or ramp, not '$start'" }
    if {$start eq "ramp" && [llength $trng]} { cfc::fail "channel_run: a power-up run holds its range (no trng)" }
    set trst [dict get $o trst]
    if {![string is double -strict $trst] || $trst <= 0} { cfc::fail "channel_run: trst '$trst' is not a time" }
    set tdd [dict get $o tdd]
    if {![string is double -strict $tdd] || $tdd < 0} { cfc::fail "channel_run: tdd '$tdd' is not a time" }
    if {$tdd > 0 && $start ne "ramp"} { cfc::fail "channel_run: tdd (VDDD late) needs a power-up run (start ramp)" }
    set hi [expr {[dict get $o range] eq "h"}]
    set pwl [join [lmap x [dict get $o pwl] {format %.9g $x}] " "]
    set rpar [expr {[dict get $o rpar] ? "rch in 0 1e12" : "* the chamber's 1 Tohm is left out"}]
    set rangev [expr {$hi ? 1 : 0}]
    set dv0 [dict get $o dvstep0]
    set extra [dict get $o extra]
    set tstop [dict get $o tstop]
    set tmax [dict get $o tmax]
    set save [dict get $o save]
    if {[llength $save] % 2} { cfc::fail "channel_run: save must be pairs of a name and a vector, not '$save'" }
    set savev [expr {[llength $save] ? "+ [join [dict values $save] { }]" : ""}]
    set savelet [join [lmap {n v} $save {format "let %s = %s" $n $v}] "\n"]
    set save [join [dict keys $save] " "]
    # trtol: the run's truncation-error tolerance where it is not the configuration's 7
    set trtol [dict get $o trtol]
    set trline ""
    if {$trtol ne ""} {
        if {![string is double -strict $trtol] || $trtol < 1 || $trtol > 7} {
            cfc::fail "channel_run: trtol must be a number from 1 to 7, not '$trtol'"
        }
        set trline "set xtrtol=$trtol"
    }
    # the start: settled from .ic (R6), or powered up from nothing with no .ic at all
    if {$start eq "ic"} {
        set plates [plate_ics [need SIGNOFF_NETLIST]]
        set hold [hold_ics [need SIGNOFF_NETLIST]]
        set vint0 "{1 + (vdd - 1)/3 - $dv0/2}"
        # the monitor's reader tracks VINT at the start: its hold node starts where VINT does
        # (with it free, conv_low's start at ss_cold left gmin and source stepping for the
        # transient fallback, with a singular matrix at the switch's device: sign-off run of
        # d4b36ac; design notes, "Fifth round")
        set rdic [expr {[dict get $o reader] eq "" ? "" : "\n.ic v(rd_vh)=$vint0"}]
        set xboard [format "xboard vdda vssa vddd vssd vref ibias clk rst_n range 0 addcfc_board va={vdd} vd={vddd} rng=%d trst=%.9g tclk=25n %s" $rangev $trst $rngp]
        set ics [subst -nocommands {* start (R6): IN at VREF, VINT half a step below VTH
.ic v(in)=1.0 v(vint)=$vint0$rdic
* the injector's plates as the idle phase (phi1) leaves them: the controller holds every switch
* open until its reset is released, so the operating point would otherwise see them floating
$plates
* swdrv's hold released, as VDDD being up leaves it (its loop open for the operating point)
$hold}]
    } else {
        set xboard [format "xboard vdda vssa vddd vssd vref ibias clk rst_n range 0 addcfc_board_pu va={vdd} vd={vddd} rng=%d trst=%.9g tclk=25n tr=5u tdd=%.9g" $rangev $trst $tdd]
        set ics "* power-up: no .ic; every node starts from the operating point with the board unpowered"
    }
    # COUNT and TICKS are read off the bridges' outputs, whose high level is the corner's VDDD
    # (a power-up run starts with the rail at 0 V, so the rail's first value cannot scale them)
    set vdddv [format %.9g [need SIGNOFF_VDDD]]
    # the board's sources (supplies, VREF, IBIAS, logic drive), inlined like the channel
    variable root
    set board [inline [file join $root spice bench_sources.spice]]
    set body [subst -nocommands {
* the chamber: current flowing out of IN, 100 pF and (unless left out) 1 Tohm in parallel
ich in 0 pwl($pwl)
cch in 0 100p
$rpar
$rddeck
* the board: supplies, VREF, IBIAS and the logic drive as doc/interfaces.md states them
* (spice/bench_sources.spice): the clock's first rising edge at 25 ns, RST_N released at $trst s
$board
$xboard
xcfc in vref ibias vint clk rst_n range
+ c23 c22 c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ range_q win ovf vdda vssa vddd vssd addcfc
$ics
$extra
.control
$trline
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(in) v(vint) v(xcfc.vth) v(xcfc.cmp) v(xcfc.vrefb) v(win) v(ovf) v(range_q) v(vdda) v(vddd) i(v.xboard.xva.vsrc) i(v.xboard.xvd.vsrc) $rdsave
+ v(xcfc.g1a_l) v(xcfc.g1b_l) v(xcfc.g2a_l) v(xcfc.g2b_l)
+ v(xcfc.g1a_h) v(xcfc.g1b_h) v(xcfc.g2a_h) v(xcfc.g2b_h)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
+ v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25)
$savev
tran 20n $tstop 0 $tmax
let vd = $vdddv
let count = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12) + 8192*v(c13) + 16384*v(c14) + 32768*v(c15) + 65536*v(c16) + 131072*v(c17) + 262144*v(c18) + 524288*v(c19) + 1048576*v(c20) + 2097152*v(c21) + 4194304*v(c22) + 8388608*v(c23))/vd
let ticks = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5) + 64*v(t6) + 128*v(t7) + 256*v(t8) + 512*v(t9) + 1024*v(t10) + 2048*v(t11) + 4096*v(t12) + 8192*v(t13) + 16384*v(t14) + 32768*v(t15) + 65536*v(t16) + 131072*v(t17) + 262144*v(t18) + 524288*v(t19) + 1048576*v(t20) + 2097152*v(t21) + 4194304*v(t22) + 8388608*v(t23) + 16777216*v(t24) + 33554432*v(t25))/vd
let vin = v(in)
let vint = v(vint)
let vth = v(xcfc.vth)
let cmp = v(xcfc.cmp)
let vrefb = v(xcfc.vrefb)
let win = v(win)
let ovf = v(ovf)
let range_q = v(range_q)
let ia = -i(v.xboard.xva.vsrc)
let id = -i(v.xboard.xvd.vsrc)
let g1a_l = v(xcfc.g1a_l)
let g1b_l = v(xcfc.g1b_l)
let g2a_l = v(xcfc.g2a_l)
let g2b_l = v(xcfc.g2b_l)
let g1a_h = v(xcfc.g1a_h)
let g1b_h = v(xcfc.g1b_h)
let g2a_h = v(xcfc.g2a_h)
let g2b_h = v(xcfc.g2b_h)
$rdlet
$savelet
wrdata $name.txt vin vint vth cmp vrefb win ovf range_q count ticks ia id g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h $save $rdcols
echo "tran_done = 1"
.endc
}]
    set d [deck $name "$name: the channel at [need SIGNOFF_CORNER] under a chamber current" $body 1 [dict get $o tws]]
    set log [ngspice $d]
    if {![dict exists [cfc::figures $log] tran_done]} { cfc::fail "the transient of $name did not finish" }
    return [cfc::read_table [file join [need SIGNOFF_DIR] $name.txt] -tstop [dict get $o tstop] \
        -need [concat {vin vint vth win ovf range_q count ticks ia id g2b_l g2b_h} $rdcols]]
}

# ---- a plan of windows ---------------------------------------------------------------------------

namespace eval cfcbench {
    variable clock 100e-9    ;# one clock: 10 MHz
    variable t_rst 0.29e-6   ;# RST_N released (its 1 ns edge starts here)
    variable t_grid 0.45e-6  ;# where the window grid starts: reset released at 0.29 us,
                             ;# synchronised on the second rising clock edge after it (0.425 us),
                             ;# plus half a tick
}

# set_reset T: RST_N is released at T (from 0.29 us on, on the same 100 ns clock phase) for
# every run and plan of this bench; the window grid moves with it
proc cfcbench::set_reset {t} {
    variable t_rst
    variable t_grid
    if {![string is double -strict $t] || $t < 0.29e-6} { cfc::fail "set_reset: '$t' is not a time from 0.29 us on" }
    set k [expr {($t - 0.29e-6) / 100e-9}]
    if {abs($k - round($k)) > 1e-6} { cfc::fail "set_reset: $t s is not 0.29 us plus whole clock periods" }
    set t_rst $t
    set t_grid [expr {$t + 0.16e-6}]
}

# plan_tws PLAN ?TWS?: the run's list of window lengths in clocks, one per window of PLAN (window 0
# is the settling window, from reset to the first edge); 200 clocks (20 us) each where TWS is
# empty. A list that does not match the plan, or a length that is not a whole number of clocks
# from 8 to 2^24 - 1 (doc/interfaces.md), stops the bench.
proc cfcbench::plan_tws {plan {tws {}}} {
    if {![llength $tws]} { return [lrepeat [llength $plan] 200] }
    if {[llength $tws] != [llength $plan]} {
        cfc::fail "the window-length list has [llength $tws] entries where the plan has [llength $plan] windows"
    }
    set k 0
    foreach n $tws {
        if {![string is integer -strict $n] || $n < 8 || $n > 16777215} {
            cfc::fail "window $k's length '$n' is not a whole number of clocks from 8 to 2^24-1"
        }
        incr k
    }
    return $tws
}

# edge_nominal K TWS: the nominal time of window edge K (the edge that opens window K)
proc cfcbench::edge_nominal {k tws} {
    variable clock
    variable t_grid
    if {$k < 0 || $k > [llength $tws]} { cfc::fail "edge_nominal: the list of [llength $tws] windows has no edge $k" }
    set n 0
    foreach l [lrange $tws 0 $k-1] { incr n $l }
    return [expr {$t_grid + $n * $clock}]
}

# window_nominal K TWS: the nominal length of window K in seconds
proc cfcbench::window_nominal {k tws} {
    variable clock
    return [expr {[lindex $tws $k] * $clock}]
}

# plan_pwl PLAN TWS: the chamber current for a plan, {t i ...}. PLAN is a list of one item per
# window, from window 0 (reset to the first edge): {settle I}, {m I TAG} (measured at I),
# {cal I} (the calibration window), {t I} (a transition: the current moves to I at the
# window's middle, so that the windows either side are steady), {x I} (a window at I that is
# not measured). TWS: the windows' lengths (plan_tws). A window whose current differs from the
# last one with no transition before it gets its current 1 us before its nominal start. Returns
# {pwl changes}, changes being {k t kind} for each change, to be checked against the real edges.
proc cfcbench::plan_pwl {plan tws} {
    set tws [plan_tws $plan $tws]
    lassign [lindex $plan 0] kind i
    if {$kind ne "settle"} { cfc::fail "a plan starts with its settling window" }
    set pwl [list 0 $i]
    set changes {}
    for {set k 1} {$k < [llength $plan]} {incr k} {
        lassign [lindex $plan $k] kind inext
        if {$inext == $i} continue
        set e [edge_nominal $k $tws]
        if {$kind eq "t"} {
            set tc [expr {$e + [window_nominal $k $tws] / 2.0}]
            lappend changes [list $k $tc mid]
        } else {
            set tc [expr {$e - 1e-6}]
            lappend changes [list $k $tc edge]
        }
        lappend pwl [expr {$tc - 1e-9}] $i $tc $inext
        set i $inext
    }
    return [list $pwl $changes]
}

# plan_check WINS CHANGES TWS: each current change lies where the plan put it: a mid-window
# change at least 3 us from both edges of its window (window k runs from edge k to edge k+1; edge
# k is element k-1 of WINS), an edge change within 2 us before the edge that opens window k; and
# each window's TICKS is its list entry with the edges' lateness (check_ticks).
proc cfcbench::plan_check {wins changes tws} {
    foreach c $changes {
        lassign $c k tc kind
        if {$k >= [llength $wins]} { cfc::fail "the run ended before window $k (only [llength $wins] WIN edges)" }
        set e0 [dict get [lindex $wins $k-1] t]
        if {$kind eq "mid"} {
            set e1 [dict get [lindex $wins $k] t]
            if {$tc < $e0 + 3e-6 || $tc > $e1 - 3e-6} {
                cfc::fail "the current change at $tc s is not inside window $k ($e0 to $e1 s)"
            }
        } elseif {$tc > $e0 || $tc < $e0 - 2e-6} {
            cfc::fail "the current change at $tc s is not just before the edge of window $k ($e0 s)"
        }
    }
    check_ticks $wins $tws
}

# lateness W K TWS: how many ticks edge W (the edge that closes window K) came after its nominal
# time, 0 to 6; an edge off the tick grid or outside that range stops the bench. The real
# nominal edge is half a tick before edge_nominal's (see t_grid).
proc cfcbench::lateness {w k tws} {
    set x [expr {([dict get $w t] - [edge_nominal [expr {$k + 1}] $tws]) / $cfc::tick + 0.5}]
    set n [expr {round($x)}]
    if {abs($x - $n) > 0.2 || $n < 0 || $n > 6} {
        cfc::fail "the edge that closes window $k lies [format %.3f [expr {$x - 0.5}]] ticks from its nominal time: the controller's windows are not those of the list"
    }
    return $n
}

# check_ticks WINS TWS: the TICKS latched at each edge is its window's list entry, 2 L ticks, plus
# that edge's lateness less the previous one's (doc/interfaces.md); the first window counts from
# release. A TICKS that disagrees stops the bench.
proc cfcbench::check_ticks {wins tws} {
    set prev 0
    set n [expr {min([llength $wins], [llength $tws])}]
    for {set k 0} {$k < $n} {incr k} {
        set w [lindex $wins $k]
        set late [lateness $w $k $tws]
        set want [expr {2 * [lindex $tws $k] + $late - $prev}]
        if {[dict get $w ticks] != $want} {
            cfc::fail "window $k: TICKS is [dict get $w ticks] where its length of [lindex $tws $k] clocks and the edges' lateness give $want"
        }
        set prev $late
    }
}

# plan_tstop PLAN TWS: a run long enough for the last window's closing edge (7 ticks late at most)
proc cfcbench::plan_tstop {plan tws} {
    set tws [plan_tws $plan $tws]
    return [expr {[edge_nominal [llength $tws] $tws] + 1.0e-6}]
}

# run_plan NAME RANGE PLAN ?OPTS?: runs the channel under the plan's current and checks the run:
# the plan's changes against the edges, TICKS against the list, COUNT against the gate drives,
# the phase order, and the start (R6) at the edge that closes the settling window. OPTS: tws (the
# windows' lengths in clocks, one per window: plan_tws), pwl (a current of the bench's own on the
# plan's windows), and channel_run's options. Returns a dict: tbl, wins (one per edge; window k
# is wins k-1 to k), pwl, tws.
proc cfcbench::run_plan {name range plan {opts {}}} {
    set tws [plan_tws $plan [expr {[dict exists $opts tws] ? [dict get $opts tws] : {}}]]
    lassign [plan_pwl $plan $tws] pwl changes
    # a bench may bring its own current (opts pwl) on the plan's windows
    if {[dict exists $opts pwl]} { set pwl [dict get $opts pwl] }
    set dv0 [expr {$range eq "h" ? 1.0 : 0.03125}]
    set tbl [channel_run $name [dict merge [dict create range $range pwl $pwl \
        tstop [plan_tstop $plan $tws] dvstep0 $dv0] $opts [dict create tws $tws]]]
    set vdd [need SIGNOFF_VDD]
    set vddd [need SIGNOFF_VDDD]
    set wins [cfc::windows $tbl $vddd]
    if {[llength $wins] < [llength $plan]} {
        cfc::fail "$name: [llength $wins] window edges where the plan needs [llength $plan]"
    }
    plan_check $wins $changes $tws
    # a run that starts settled from .ic is checked at the edge that closes its settling window
    # (R6); a power-up run (start ramp) has no such start, and its bench reads the start itself
    if {![dict exists $opts start] || [dict get $opts start] eq "ic"} {
        cfc::start_check $tbl $wins 0 1.0
    }
    cfc::check_counts $tbl $wins $vdd
    # TICKS is each window's true length (R3): the WIN edges are 50 ns ticks apart
    for {set k 1} {$k < [llength $wins]} {incr k} {
        set tw [expr {[dict get [lindex $wins $k] t] - [dict get [lindex $wins $k-1] t]}]
        if {abs($tw - [dict get [lindex $wins $k] ticks] * 50e-9) > 2e-9} {
            cfc::fail "$name: window $k lasts $tw s but TICKS is [dict get [lindex $wins $k] ticks]"
        }
    }
    # a power-up run's gate drives follow the phase order from RST_N's release on
    variable t_rst
    set t0 -Inf
    if {[dict exists $opts start] && [dict get $opts start] eq "ramp"} {
        set t0 [expr {[dict exists $opts trst] ? [dict get $opts trst] : $t_rst}]
    }
    set bad [cfc::check_phases $tbl $vdd {l h} $t0]
    if {[llength $bad]} { cfc::fail "$name: phase order: [lindex $bad 0] ([llength $bad] in all)" }
    return [dict create tbl $tbl wins $wins pwl $pwl tws $tws]
}

# window_reading RUN K QREF DVSTEP: the reading of window K (edges K-1 and K of wins) against the
# true charge of the chamber current over the same interval; a dict: i_read, i_true, err_pct,
# residue_pct (the residue's share of the reading), units, n, ovf
proc cfcbench::window_reading {run k qref dvstep} {
    set w0 [lindex [dict get $run wins] $k-1]
    set w1 [lindex [dict get $run wins] $k]
    set u [cfc::window_units $w0 $w1 $dvstep]
    set tw [dict get $u t_w]
    set q [cfc::charge_pwl [dict get $run pwl] [dict get $w0 t] [dict get $w1 t]]
    set iread [expr {$qref * [dict get $u units] / $tw}]
    set itrue [expr {$q / $tw}]
    return [dict create i_read $iread i_true $itrue err_pct [expr {($iread / $itrue - 1.0) * 100.0}] \
        residue_pct [expr {[dict get $u residue] / [dict get $u units] * 100.0}] \
        units [dict get $u units] n [dict get $u n] ovf [dict get $w1 ovf]]
}

# calibrate RUN RANGE K: dV_step from the fit of window K, and Q_ref = (true charge of window K)
# / (N + dV_INT/dV_step); a dict: dvstep, qref, fit_rms
proc cfcbench::calibrate {run range k} {
    set wins [dict get $run wins]
    set t0 [dict get [lindex $wins $k-1] t]
    set t1 [dict get [lindex $wins $k] t]
    set fit [cfc::fit_step [dict get $run tbl] $range $t0 $t1 [need SIGNOFF_VDD]]
    set dv [dict get $fit dv_step]
    set u [cfc::window_units [lindex $wins $k-1] [lindex $wins $k] $dv]
    set q [cfc::charge_pwl [dict get $run pwl] $t0 $t1]
    return [dict create dvstep $dv qref [expr {$q / [dict get $u units]}] fit_rms [dict get $fit rms]]
}

# ---- the monitor's reader on VINT (design review R20) ------------------------------------------

# reader_lines READER: {deck save let cols} for what reads VINT. READER empty: the interface's
# 0.3 pF. Else a dict of delay (WIN's rise to the hold strobe) and release (WIN's rise to the
# strobe's end), in seconds: the monitor's track-and-hold (spice/vint_reader.spice) on a strobe
# derived from WIN, its held node rd_vh and its switch gates in the table as vh, trk and trkn.
proc cfcbench::reader_lines {reader} {
    variable root
    if {$reader eq ""} {
        return [list "* what reads VINT: at most 0.3 pF (doc/interfaces.md)\ncrd vint 0 0.3p" "" "" ""]
    }
    if {[catch {dict size $reader}] || [lsort [dict keys $reader]] ne {delay release}} {
        cfc::fail "channel_run: reader must be a dict of delay and release, not '$reader'"
    }
    set delay [dict get $reader delay]
    set release [dict get $reader release]
    cfc::reader_delay_check $delay $release
    set sampler [inline [file join $root spice vint_reader.spice]]
    set fall [format %.9g [expr {$release - 50e-9}]]
    set deck [string map [list @DELAY@ [format %.9g $delay] @FALL@ $fall @RELEASE@ [format %.9g $release] @SAMPLER@ $sampler] {* what reads VINT: the monitor's track-and-hold (doc/interfaces.md, "The VINT pin")
@SAMPLER@
xrd vint rd_vh rd_hold vdda 0 vint_reader
* the monitor's strobe HOLD: WIN (one tick) delayed by @DELAY@ s and held until @RELEASE@ s after
* WIN's rise, at VDDA level with 1 ns edges
ardi [win] [drd_win] rd_in
ardd drd_win drd_hold rd_delay
ardo [drd_hold] [rd_hold] rd_out
.model rd_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12)
.model rd_delay d_buffer(rise_delay=@DELAY@ fall_delay=@FALL@)
.model rd_out dac_bridge(out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9)}]
    set save "v(rd_vh) v(xrd.trk) v(xrd.trkn)"
    set let "let vh = v(rd_vh)\nlet trk = v(xrd.trk)\nlet trkn = v(xrd.trkn)"
    return [list $deck $save $let "vh trk trkn"]
}

# held_windows RUN: the run's windows with VINT at each edge replaced by the monitor's held
# sample (cfc::held_samples, which checks each hold instant)
proc cfcbench::held_windows {run} {
    set held [cfc::held_samples [dict get $run tbl] [dict get $run wins] [need SIGNOFF_VDD]]
    set out {}
    foreach w [dict get $run wins] h $held {
        lappend out [dict replace $w vint [dict get $h vh] t_hold [dict get $h t_hold]]
    }
    return $out
}

# pins_windows WINS KS: the calibration windows KS of WINS (edges K-1 to K, held samples) as
# step_by_pins takes them
proc cfcbench::pins_windows {wins ks} {
    set out {}
    foreach k $ks {
        set w0 [lindex $wins $k-1]
        set w1 [lindex $wins $k]
        lappend out [dict create n [dict get $w1 count] t_w [expr {[dict get $w1 ticks] * 50e-9}] \
            dv [expr {[dict get $w1 vint] - [dict get $w0 vint]}]]
    }
    return $out
}

# pins_reading RUN HELD K QREF DVSTEP: the monitor's reading of window K from what it has (held
# samples in HELD, COUNT, TICKS) against the true charge between the two hold instants that bound
# its residue; a dict as window_reading's: i_read, i_true, err_pct, residue_pct, n
proc cfcbench::pins_reading {run held k qref dvstep} {
    set w0 [lindex $held $k-1]
    set w1 [lindex $held $k]
    set n [dict get $w1 count]
    set tw [expr {[dict get $w1 ticks] * 50e-9}]
    set res [expr {([dict get $w1 vint] - [dict get $w0 vint]) / $dvstep}]
    set iread [expr {$qref * ($n + $res) / $tw}]
    set t0 [dict get $w0 t_hold]
    set t1 [dict get $w1 t_hold]
    set itrue [expr {[cfc::charge_pwl [dict get $run pwl] $t0 $t1] / ($t1 - $t0)}]
    return [dict create i_read $iread i_true $itrue err_pct [expr {($iread / $itrue - 1.0) * 100.0}] \
        residue_pct [expr {$res / ($n + $res) * 100.0}] n $n]
}
