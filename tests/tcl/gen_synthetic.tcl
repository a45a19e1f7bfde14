# gen_synthetic.tcl: generates the SYNTHETIC inputs of tests/tcl/cfc.test. Nothing here is a
# simulation of the circuit: a behavioural channel (an ideal integrator, a transfer that settles
# with one time constant, and the controller's tick rules) is written out in the form of
# ngspice's wrdata tables, with known charge, so that the Tcl library can be tested on inputs
# whose right answer is known. Usage: tclsh gen_synthetic.tcl OUTDIR
#
# Files written (all with 10 us windows, tw = 100 clocks):
#   ramp.txt       high range: 2 uA, 2 uA, then a ramp from 2 to 4 uA (known charge)
#   swap_ab.txt    as ramp, but A falls 3 ns before B at the end of phi2 (bottom-plate order swapped)
#   swap_phase.txt as ramp, but the phi1 and phi2 B drives are exchanged (phases out of order)
#   truncated.txt  ramp cut off inside a line
#   short.txt      ramp cut off at a line end, halfway through the run
#   garbled.txt    ramp with one number garbled
#   nosettle.txt   a run whose integrator never left the bottom rail: IN at -0.4 V, no transfer
#   badcount.txt   ramp with COUNT one short in the second window
#   truth.txt      the true values, as Tcl `set` lines: tstop, q_ref, c_f, the current schedule

set outdir [lindex $argv 0]
if {$outdir eq ""} { puts stderr "usage: tclsh gen_synthetic.tcl OUTDIR"; exit 2 }
file mkdir $outdir

# the behavioural channel's constants
set tick   50e-9      ;# half a 10 MHz clock
set dt     1e-9       ;# the table's time step
set tw     200        ;# window, ticks (100 clocks)
set nwin   3
set tstop  [expr {$nwin * $tw * $tick + 20 * $tick}]
set c_f    3.9e-12    ;# not the nominal 4 pF: the reading must not need C_f
set q_ref  4.1e-12    ;# not the nominal 4 pC: the calibration must find it
set tau    20e-9      ;# the transfer settles with this time constant
set vref   1.0
set vth    1.7667
set vdda   3.3
set vddd   1.2
set dvstep [expr {$q_ref / $c_f}]
# current schedule, piecewise linear {t i ...}: 2 uA, then a ramp 2 -> 4 uA over window 3
set t3 [expr {2 * $tw * $tick}]
set sched [list 0 2e-6 $t3 2e-6 [expr {$t3 + $tw * $tick}] 4e-6]

proc cur {t} {
    global sched
    set xs {}; set ys {}
    foreach {x y} $sched { lappend xs $x; lappend ys $y }
    if {$t <= [lindex $xs 0]} { return [lindex $ys 0] }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set xa [lindex $xs $i-1]; set xb [lindex $xs $i]
        if {$t <= $xb} {
            set ya [lindex $ys $i-1]; set yb [lindex $ys $i]
            return [expr {$ya + ($yb - $ya) * ($t - $xa) / ($xb - $xa)}]
        }
    }
    return [lindex $ys end]
}

# one run of the behavioural channel; returns a list of rows (each a list of columns)
proc run {mode} {
    global tick dt tw tstop c_f q_ref tau vref vth vdda vddd dvstep
    set nticks [expr {int(round($tstop / $tick))}]
    # controller at tick resolution
    set vint [expr {$vth - $dvstep / 2.0}]
    set p1 1; set p2 0           ;# phi1, phi2 levels per tick
    set phase idle; set k 0      ;# cycle position
    set lastp2fall -100
    set count 0; set idle_seen 0
    set l_count 0; set l_ticks 0; set l_ovf 0; set wstart 0
    set nominal $tw
    set edges {}                 ;# ticks of WIN
    set ph {}                    ;# per tick: p1 p2 win l_count l_ticks l_ovf
    set p2rises {}
    # VINT is integrated on the dt grid below; the controller needs VINT at each tick, so the
    # two are stepped together: first the controller decides at tick j from VINT at j - 2 ticks
    set vhist {}
    set rows {}
    set trans {}                 ;# times of phi2 rises
    set nsub [expr {int(round($tick / $dt))}]
    set v $vint
    set win 0
    for {set j 0} {$j <= $nticks} {incr j} {
        set tj [expr {$j * $tick}]
        lappend vhist $v
        set cmp [expr {$j >= 2 && [lindex $vhist [expr {$j - 2}]] > $vth}]
        if {$mode eq "nosettle"} { set cmp 0 }
        # cycle state machine: decision at tick d, phi1 falls; d+1 phi2 rises; d+4 phi2 falls;
        # d+5 phi1 rises; d+7 next decision
        set win 0
        if {$phase eq "idle"} {
            if {$cmp} {
                set phase run; set k 0; set p1 0
            } else { set idle_seen 1 }
        } else {
            incr k
            if {$k == 1} { set p2 1; incr count; lappend trans [expr {$tj}] }
            if {$k == 4} { set p2 0; set lastp2fall $j }
            if {$k == 5} { set p1 1 }
            if {$k == 7} {
                set phase idle
                if {$cmp} { set phase run; set k 0; set p1 0 } else { set idle_seen 1 }
            }
        }
        # window edge: first tick at or after nominal with phi2 low for 3 ticks, no phi2 rise
        if {$j >= $nominal && $p2 == 0 && ($j - $lastp2fall) >= 3 && !($phase eq "run" && $k == 1)} {
            # the transfer that starts at this tick (phi1 fell) counts in the new window
            set started [expr {$phase eq "run" && $k == 0}]
            set l_count [expr {$count}]
            set l_ticks [expr {$j - $wstart}]
            set l_ovf [expr {!$idle_seen}]
            set count 0; set idle_seen 0; set wstart $j
            set nominal [expr {$nominal + $tw}]
            set win 1
            lappend edges $j
        }
        # the dt grid inside this tick
        for {set s 0} {$s < $nsub} {incr s} {
            set t [expr {$tj + $s * $dt}]
            if {$t > $tstop + 1e-15} break
            set v [expr {$v + [cur $t] * $dt / $c_f}]
            foreach tr $trans {
                if {$t > $tr} {
                    set x0 [expr {$t - $dt - $tr}]
                    if {$x0 < 0} { set x0 0.0 }
                    set x1 [expr {$t - $tr}]
                    set v [expr {$v - $dvstep * (exp(-$x0 / $tau) - exp(-$x1 / $tau))}]
                }
            }
            # drop transfers that have settled to nothing
            set keep {}
            foreach tr $trans { if {$t - $tr < 40 * $tau} { lappend keep $tr } }
            set trans $keep
            # gate drives: B rises with the tick, A with it; at the end of phi2 B falls at the tick
            # and A 3 ns later (swap_ab: A first), at the end of phi1 A falls at the tick and B 3 ns
            # later
            set g2b [expr {$p2 ? $vdda : 0.0}]
            set g2a $g2b
            set g1b [expr {$p1 ? $vdda : 0.0}]
            set g1a $g1b
            if {!$p2 && $lastp2fall == $j && $s < 3} {
                if {$mode eq "swap_ab"} { set g2b $vdda } else { set g2a $vdda }
            }
            if {!$p1 && $phase eq "run" && $k == 0 && $s < 3} { set g1b $vdda }
            if {$mode eq "swap_phase"} { lassign [list $g1b $g2b] g2b g1b }
            set vin [expr {$mode eq "nosettle" ? -0.4 : $vref + 0.1e-3}]
            set vv [expr {$mode eq "nosettle" ? 0.35 : $v}]
            lappend rows [list $t $vin $vv $vth [expr {$win && $s < 50 ? $vddd : 0.0}] \
                [expr {$l_ovf ? $vddd : 0.0}] $vddd $l_count $l_ticks \
                0.0 $vdda 0.0 0.0 $g1a $g1b $g2a $g2b]
        }
    }
    return $rows
}

proc write_table {path rows {cut {}}} {
    set f [open $path w]
    set text "time vin vint vth win ovf range_q count ticks g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h\n"
    foreach r $rows {
        append text [join [lmap x $r {format %.12e $x}] " "] "\n"
    }
    if {$cut ne ""} { set text [string range $text 0 $cut] }
    puts -nonewline $f $text
    close $f
}

set ramp [run ramp]
write_table [file join $outdir ramp.txt] $ramp
write_table [file join $outdir swap_ab.txt] [run swap_ab]
write_table [file join $outdir swap_phase.txt] [run swap_phase]
write_table [file join $outdir nosettle.txt] [run nosettle]
# truncated inside a line, and a clean cut halfway
set full [file size [file join $outdir ramp.txt]]
write_table [file join $outdir truncated.txt] $ramp [expr {$full - 40}]
write_table [file join $outdir short.txt] [lrange $ramp 0 [expr {[llength $ramp] / 2}]]
# one number garbled
set g $ramp
lset g 5000 2 "1.7x3e+00"
set f [open [file join $outdir garbled.txt] w]
puts $f "time vin vint vth win ovf range_q count ticks g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h"
foreach r $g { puts $f [join [lmap x $r {expr {[string is double -strict $x] ? [format %.12e $x] : $x}}] " "] }
close $f
# COUNT one short in the second window: find the rows where count holds its second latched value
set b $ramp
set seen 0; set prevc -1; set target -1
for {set i 0} {$i < [llength $b]} {incr i} {
    set c [lindex $b $i 7]
    set w [lindex $b $i 4]
    if {$w > 0 && $prevc >= 0 && $c != $prevc} { incr seen }
    set prevc $c
    if {$seen == 2} { lset b $i 7 [expr {$c - 1}] }
}
write_table [file join $outdir badcount.txt] $b
set f [open [file join $outdir truth.txt] w]
puts $f "set tstop $tstop"
puts $f "set q_ref $q_ref"
puts $f "set c_f $c_f"
puts $f "set dvstep $dvstep"
puts $f "set vref $vref"
puts $f "set vdda $vdda"
puts $f "set vddd $vddd"
puts $f [list set sched $sched]
close $f
puts "gen_synthetic: wrote [llength $ramp] rows per run into $outdir"
