# cfc: post-processing of addcfc's ngspice runs.
#
# Reads what ngspice printed (wrdata tables and `name = number` lines) and refuses anything it
# cannot parse: a missing or empty file, a truncated or garbled line, a run that stopped early.
# On top of that it reads the channel's windows (WIN, COUNT, TICKS, RANGE_Q, OVF, VINT), counts
# transfers on the gate drives, checks the phase order, measures the VINT step of one transfer,
# and reads the input current as
#
#     I = Q_ref * (N + dV_INT/dV_step) / T_w                      (design review R1)
#
# Every failure is an error whose message starts with "cfc:"; nothing is ever reported as
# measured when a check could not be made.

package require Tcl 8.6
package provide cfc 1.0

namespace eval cfc {
    variable tick 50e-9          ;# one tick: half a 10 MHz clock period
    namespace export *
}

proc cfc::fail {msg} {
    return -code error -errorcode {CFC} "cfc: $msg"
}

# ---- reading ngspice's printed output -------------------------------------------------------

# read_table PATH ?-tstop T? ?-need NAMES?
# A wrdata file written with wr_singlescale and wr_vecnames: one header line of names, the
# first being "time", then rows of numbers. Returns a dict: names, n (rows), and one list per
# name under col.NAME. Fails on a missing or empty file, a header without "time", a row with
# the wrong number of fields or a field that is not a number, a time that does not increase,
# a last time short of -tstop (a run that stopped early), or a missing -need name.
proc cfc::read_table {path args} {
    set opts [dict merge {-tstop {} -need {}} $args]
    if {![file exists $path]} { fail "no table at $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { fail "$path is empty" }
    if {[string index $text end] ne "\n"} { fail "$path is truncated: its last line has no end" }
    set lines [split [string trimright $text "\n"] "\n"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} { fail "$path has no header line starting with 'time'" }
    set nc [llength $names]
    set cols [lrepeat $nc {}]
    set prev -Inf
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $nc} {
            fail "$path line [expr {$row + 1}]: [llength $fields] fields where the header has $nc"
        }
        set i 0
        foreach v $fields {
            if {![string is double -strict $v] || [string tolower $v] in {nan inf -inf +inf}} {
                fail "$path line [expr {$row + 1}]: '$v' is not a number"
            }
            lset cols $i end+1 [expr {double($v)}]
            incr i
        }
        set t [lindex $fields 0]
        if {$t <= $prev} { fail "$path line [expr {$row + 1}]: time $t does not increase" }
        set prev $t
    }
    if {$row == 0} { fail "$path has a header and no data" }
    set tstop [dict get $opts -tstop]
    if {$tstop ne "" && $prev < $tstop * (1.0 - 1e-9)} {
        fail "$path is truncated: it ends at $prev s, the run was to reach $tstop s"
    }
    set tbl [dict create names $names n $row]
    foreach name $names c $cols { dict set tbl col.$name $c }
    foreach name [dict get $opts -need] {
        if {![dict exists $tbl col.$name]} { fail "$path has no column '$name'" }
    }
    return $tbl
}

# cosim_backstep LINE: d_cosim's Icarus shim prints "Error: time reversal (A->B) in Icarus Shim
# VPI!" when ngspice rejects a time step after the logic has been run to A and goes back to B.
# The logic then stays A - B ahead until the analog side catches up, and the run goes on. Returns
# A - B in seconds for such a line, else "". A back step of up to 1 ns (a fiftieth of a tick) is
# accepted by the callers; the COUNT and phase-order checks of every channel run would show a
# logic event lost to it. A longer one fails the run.
proc cfc::cosim_backstep {line} {
    if {[regexp {^\s*Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!} $line -> a b]} {
        return [expr {$a - $b}]
    }
    return ""
}

namespace eval cfc {
    variable backsteps 0        ;# d_cosim back steps seen in the logs read so far
    variable backstep_max 0.0   ;# and the longest, in seconds
}

# note_backstep LINE SOURCE ?COUNT?: 1 when LINE is a d_cosim back step of at most 1 ns (counted
# unless COUNT is 0), an error when longer, 0 when LINE is no back step
proc cfc::note_backstep {line source {count 1}} {
    variable backsteps
    variable backstep_max
    set d [cosim_backstep $line]
    if {$d eq ""} { return 0 }
    if {$d > 1e-9} { fail "$source: d_cosim went back [expr {$d * 1e12}] ps, more than 1 ns: [string trim $line]" }
    if {$count} {
        incr backsteps
        set backstep_max [expr {max($backstep_max, $d)}]
    }
    return 1
}

# ngspice_error LINE: 1 when LINE is an error that ngspice reports without failing its exit
# status: an Error line, a FATAL line of the co-simulated controller (its simulation stops and
# ngspice runs on with its outputs frozen), a step too small, aborted analyses, a missing model or
# subcircuit, or a
# failed operating point that ngspice replaced by a transient one (it leaves latches and
# integrators wherever its ramp left them: known traps). One list, for every reader of a log.
proc cfc::ngspice_error {line} {
    return [regexp {^\s*(Error|ERROR|FATAL)\y|[Tt]imestep too small|simulation\(s\) aborted|doAnalyses: |[Cc]ould not find|[Uu]nknown (model|subckt)|source stepping failed} $line]
}

# figures PATH: the `name = number` lines of an ngspice log, as a dict. A line that starts
# like a figure (a name, then '=') but whose value is not a number is an error, as is a log
# that reports an ngspice error or holds no figure at all.
proc cfc::figures {path} {
    if {![file exists $path]} { fail "no log at $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set out [dict create]
    foreach line [split $text "\n"] {
        if {[note_backstep $line $path]} continue
        if {[ngspice_error $line]} {
            fail "$path reports an ngspice error: [string trim $line]"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name val]} {
            # a .meas result carries its window or instant after the value: "q = 1.2e-13 from= ..."
            regexp {^(\S+)\s+(at|from|targ|trig)\s*=} $val -> val
            if {![string is double -strict $val] || [regexp -nocase {nan|inf} $val]} {
                fail "$path: figure '$name' has no number ('$val'): a measure that did not run?"
            }
            dict set out $name [expr {double($val)}]
        }
    }
    if {[dict size $out] == 0} { fail "$path holds no figure" }
    return $out
}

# ---- waveform access ---------------------------------------------------------------------------

proc cfc::col {tbl name} {
    if {![dict exists $tbl col.$name]} { fail "no column '$name'" }
    return [dict get $tbl col.$name]
}

# index of the last sample at or before t (binary search)
proc cfc::index_at {ts t} {
    set lo 0
    set hi [expr {[llength $ts] - 1}]
    if {$t <= [lindex $ts 0]} { return 0 }
    if {$t >= [lindex $ts $hi]} { return $hi }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# value of column NAME at time T, linearly interpolated; T must lie inside the table
proc cfc::at {tbl name t} {
    set ts [col $tbl time]
    set vs [col $tbl $name]
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} {
        fail "time $t lies outside the table ([lindex $ts 0] to [lindex $ts end])"
    }
    set i [index_at $ts $t]
    if {$i >= [llength $ts] - 1} { return [lindex $vs end] }
    set t0 [lindex $ts $i]
    set t1 [lindex $ts $i+1]
    set v0 [lindex $vs $i]
    set v1 [lindex $vs $i+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# crossings TBL NAME LEVEL DIR: times at which NAME crosses LEVEL going DIR (rise or fall)
proc cfc::crossings {tbl name level dir} {
    set ts [col $tbl time]
    set vs [col $tbl $name]
    set out {}
    set pv [lindex $vs 0]
    set pt [lindex $ts 0]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        if {($dir eq "rise" && $pv < $level && $v >= $level) ||
            ($dir eq "fall" && $pv > $level && $v <= $level)} {
            lappend out [expr {$pt + ($level - $pv) * ($t - $pt) / ($v - $pv)}]
        }
        set pv $v
        set pt $t
    }
    return $out
}

proc cfc::min_max {tbl name t0 t1} {
    set ts [col $tbl time]
    set vs [col $tbl $name]
    set lo Inf
    set hi -Inf
    set i [index_at $ts $t0]
    set n [llength $ts]
    for {} {$i < $n} {incr i} {
        set t [lindex $ts $i]
        if {$t > $t1} break
        if {$t < $t0} continue
        set v [lindex $vs $i]
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
    }
    if {$lo == Inf} { fail "no sample of '$name' between $t0 and $t1" }
    return [list $lo $hi]
}

# ---- the controller's windows -----------------------------------------------------------------

# windows TBL VDDD: one dict per WIN edge, in time order: t (the edge), count, ticks, range_q,
# ovf (the latched values, read half a tick after the edge), vint and vin (at the edge).
# Columns: win, ovf, range_q (logic levels), count and ticks (decoded integers), vint, vin.
proc cfc::windows {tbl vddd} {
    variable tick
    set half [expr {$vddd / 2.0}]
    set out {}
    set tend [lindex [col $tbl time] end]
    foreach t [crossings $tbl win $half rise] {
        set tr [expr {$t + $tick / 2.0}]
        if {$tr > $tend} break
        set c [at $tbl count $tr]
        set k [at $tbl ticks $tr]
        if {abs($c - round($c)) > 0.01 || abs($k - round($k)) > 0.01} {
            fail "COUNT or TICKS is not an integer at the WIN edge at $t s ($c, $k)"
        }
        lappend out [dict create t $t count [expr {round($c)}] ticks [expr {round($k)}] \
            range_q [expr {[at $tbl range_q $tr] > $half}] ovf [expr {[at $tbl ovf $tr] > $half}] \
            vint [at $tbl vint $t] vin [at $tbl vin $t]]
    }
    return $out
}

# transfers TBL RANGE T0 T1 VDDA: phi2 pulses (rises of G2B of RANGE, l or h) in [T0, T1)
proc cfc::transfers {tbl range t0 t1 vdda} {
    set n 0
    foreach t [crossings $tbl g2b_$range [expr {$vdda / 2.0}] rise] {
        if {$t >= $t0 && $t < $t1} { incr n }
    }
    return $n
}

# check_counts TBL WINS VDDA: COUNT latched at each WIN against the phi2 pulses counted on the
# gate drives between that WIN and the one before (on the range that RANGE_Q names). Returns
# the number of windows checked; a difference is an error.
proc cfc::check_counts {tbl wins vdda} {
    set checked 0
    for {set k 1} {$k < [llength $wins]} {incr k} {
        set w0 [lindex $wins $k-1]
        set w1 [lindex $wins $k]
        set r [expr {[dict get $w1 range_q] ? "h" : "l"}]
        set n [transfers $tbl $r [dict get $w0 t] [dict get $w1 t] $vdda]
        if {$n != [dict get $w1 count]} {
            fail "window ending at [dict get $w1 t] s: COUNT is [dict get $w1 count], the gate drives show $n transfers"
        }
        incr checked
    }
    return $checked
}

# ---- phase order on the gate drives -------------------------------------------------------------

# check_phases TBL VDDA ?RANGES?: the gate drives g1a_R g1b_R g2a_R g2b_R of each range obey
# the phase rules: phi1 and phi2 never on together; at each falling phase the switch on the stiff
# node opens first, by 1 to 10 ns: in phi2 B (to IN, the virtual ground) before A, in phi1 A (to
# VSSA) before B; at least 40 ns between a phase falling and the other rising. Only from T0 on
# (a power-up run checks from RST_N's release: before it the rails are still rising and the gate
# drives follow no phase order). Returns a list of violations (empty when all hold).
proc cfc::check_phases {tbl vdda {ranges {l h}} {t0 -Inf}} {
    set th [expr {$vdda / 2.0}]
    set bad {}
    set ts [col $tbl time]
    foreach r $ranges {
        set g1a [col $tbl g1a_$r]
        set g1b [col $tbl g1b_$r]
        set g2a [col $tbl g2a_$r]
        set g2b [col $tbl g2b_$r]
        foreach t $ts a1 $g1a b1 $g1b a2 $g2a b2 $g2b {
            if {$t < $t0} continue
            if {($a1 > $th || $b1 > $th) && ($a2 > $th || $b2 > $th)} {
                lappend bad "range $r: phi1 and phi2 on together at $t s"
                break
            }
        }
        foreach {ph first second} {2 b a 1 a b} {
            set ff [crossings $tbl g${ph}${first}_$r $th fall]
            set sf [crossings $tbl g${ph}${second}_$r $th fall]
            set F [string toupper $first]
            set S [string toupper $second]
            foreach t1 $ff {
                if {$t1 < $t0} continue
                set t2 ""
                foreach x $sf { if {$x > $t1 - 20e-9} { set t2 $x; break } }
                if {$t2 eq ""} { continue }
                set d [expr {$t2 - $t1}]
                if {$d < 1e-9 || $d > 10e-9} {
                    lappend bad [format "range %s phi%s: %s falls at %.4g s, %s %.3g ns after it (%s must open first, by 1 to 10 ns)" $r $ph $F $t1 $S [expr {$d * 1e9}] $F]
                }
            }
        }
        # non-overlap gaps: phi1 off (its B drive, the last to fall) to phi2 on, and phi2 off (its
        # A drive, the last to fall) to phi1 on, at least 40 ns
        set fall1 [crossings $tbl g1b_$r $th fall]
        set rise2 [crossings $tbl g2b_$r $th rise]
        set fall2 [crossings $tbl g2a_$r $th fall]
        set rise1 [crossings $tbl g1b_$r $th rise]
        foreach {offs ons what} [list $fall1 $rise2 "phi1 off to phi2 on" $fall2 $rise1 "phi2 off to phi1 on"] {
            foreach ton $ons {
                if {$ton < $t0} continue
                set last ""
                foreach x $offs { if {$x <= $ton} { set last $x } else break }
                if {$last ne "" && $ton - $last < 40e-9} {
                    lappend bad [format "range %s: %s gap %.3g ns at %.4g s" $r $what [expr {($ton - $last) * 1e9}] $ton]
                }
            }
        }
    }
    return $bad
}

# ---- the VINT step of one transfer (R1) -----------------------------------------------------------

# fit_step TBL RANGE T0 T1 VDDA: least-squares fit of VINT over [T0, T1] to
#     VINT(t) = a + s*t - dV_step * n(t)
# with n(t) the transfers (phi2 rises on RANGE) completed by t, using only quiet samples:
# those outside every transfer, from its phi2 rise to 60 ns after its phi2 fall. Returns a dict
# dv_step (V), slope (V/s), rms (V, the fit's residual), n (transfers in the interval).
proc cfc::fit_step {tbl range t0 t1 vdda} {
    set th [expr {$vdda / 2.0}]
    set rises [crossings $tbl g2b_$range $th rise]
    set falls [crossings $tbl g2b_$range $th fall]
    set busy {}
    foreach tr $rises {
        set tf ""
        foreach x $falls { if {$x > $tr} { set tf $x; break } }
        if {$tf eq ""} { set tf [expr {$tr + 200e-9}] }
        if {$tf >= $t0 - 300e-9 && $tr <= $t1} { lappend busy [list $tr [expr {$tf + 60e-9}]] }
    }
    set ts [col $tbl time]
    set vs [col $tbl vint]
    # the quiet samples, each with the number of transfers completed since T0
    set first 0
    while {$first < [llength $busy] && [lindex $busy $first 0] < $t0} { incr first }
    set quiet {}
    set bi 0
    set nt [llength $ts]
    for {set i [index_at $ts $t0]} {$i < $nt} {incr i} {
        set t [lindex $ts $i]
        if {$t < $t0} continue
        if {$t > $t1} break
        while {$bi < [llength $busy] && [lindex $busy $bi 1] < $t} { incr bi }
        if {$bi < [llength $busy] && [lindex $busy $bi 0] <= $t} continue
        set n [expr {max(0, $bi - $first)}]
        lappend quiet $t $n [lindex $vs $i]
    }
    set ncount 0
    foreach b $busy { if {[lindex $b 0] >= $t0 && [lindex $b 1] < $t1} { incr ncount } }
    set used [expr {[llength $quiet] / 3}]
    if {$ncount < 2} { fail "fit_step: only $ncount transfers between $t0 and $t1 s: too few to measure dV_step" }
    if {$used < 20} { fail "fit_step: only $used quiet samples between $t0 and $t1 s" }
    # normal equations of VINT = a + s*x - d*n, x = (t - tm)/scale
    set tm [expr {($t0 + $t1) / 2.0}]
    set scale [expr {$t1 - $t0}]
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} s11 s12 s13 s22 s23 s33 b1 b2 b3
    foreach {t n y} $quiet {
        set x [expr {($t - $tm) / $scale}]
        set m [expr {-double($n)}]
        set s11 [expr {$s11 + 1.0}]
        set s12 [expr {$s12 + $x}]
        set s13 [expr {$s13 + $m}]
        set s22 [expr {$s22 + $x * $x}]
        set s23 [expr {$s23 + $x * $m}]
        set s33 [expr {$s33 + $m * $m}]
        set b1 [expr {$b1 + $y}]
        set b2 [expr {$b2 + $x * $y}]
        set b3 [expr {$b3 + $m * $y}]
    }
    lassign [solve3 [list $s11 $s12 $s13 $s12 $s22 $s23 $s13 $s23 $s33] [list $b1 $b2 $b3]] a s d
    set ss 0.0
    foreach {t n y} $quiet {
        set e [expr {$y - ($a + $s * ($t - $tm) / $scale - $d * $n)}]
        set ss [expr {$ss + $e * $e}]
    }
    set m $used
    set s [expr {$s}]
    return [dict create dv_step $d slope [expr {$s / $scale}] rms [expr {sqrt($ss / $m)}] n $ncount]
}

# solve3 S B: the 3x3 system S x = B (S row-major), by Gaussian elimination with pivoting
proc cfc::solve3 {S B} {
    set A {}
    for {set r 0} {$r < 3} {incr r} {
        lappend A [concat [lrange $S [expr {3*$r}] [expr {3*$r + 2}]] [lindex $B $r]]
    }
    for {set c 0} {$c < 3} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $A $r $c]) > abs([lindex $A $p $c])} { set p $r }
        }
        if {abs([lindex $A $p $c]) < 1e-300} { fail "fit_step: singular fit (no transfers or no ramp?)" }
        set tmp [lindex $A $c]
        lset A $c [lindex $A $p]
        lset A $p $tmp
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $A $r $c] / [lindex $A $c $c]}]
            for {set k $c} {$k < 4} {incr k} {
                lset A $r $k [expr {[lindex $A $r $k] - $f * [lindex $A $c $k]}]
            }
        }
    }
    return [list [expr {[lindex $A 0 3] / [lindex $A 0 0]}] [expr {[lindex $A 1 3] / [lindex $A 1 1]}] [expr {[lindex $A 2 3] / [lindex $A 2 2]}]]
}

# ---- the start of a run (R6) ---------------------------------------------------------------

# start_check TBL WINS K VREF: refuse a run unless, at the WIN edge that opens the first
# measured window K, |V(IN) - VREF| < 1 mV, VINT has crossed VTH before it, and the OVF latched
# there is clear.
proc cfc::start_check {tbl wins k vref} {
    if {$k < 0 || $k >= [llength $wins]} { fail "start_check: there is no window edge $k" }
    set w [lindex $wins $k]
    set t [dict get $w t]
    set din [expr {[dict get $w vin] - $vref}]
    if {abs($din) >= 1e-3} {
        fail [format "the run has not settled: V(IN) - VREF = %.4g mV at the first measured window (%.4g s); it must be within 1 mV" [expr {$din * 1e3}] $t]
    }
    set crossed 0
    set ts [col $tbl time]
    set vi [col $tbl vint]
    set vt [col $tbl vth]
    foreach tt $ts a $vi b $vt {
        if {$tt > $t} break
        if {$a > $b} { set crossed 1; break }
    }
    if {!$crossed} { fail "the run has not settled: VINT never crossed VTH before the first measured window ($t s)" }
    if {[dict get $w ovf]} { fail "the run has not settled: OVF is set at the first measured window ($t s)" }
    return 1
}

# ---- the reading ---------------------------------------------------------------------------------

# window_charge W0 W1 DVSTEP: N + dV_INT/dV_step for the window from edge W0 to edge W1,
# in units of Q_ref, and its residue share
proc cfc::window_units {w0 w1 dvstep} {
    set dv [expr {[dict get $w1 vint] - [dict get $w0 vint]}]
    set n [dict get $w1 count]
    set units [expr {$n + $dv / $dvstep}]
    return [dict create units $units n $n residue [expr {$dv / $dvstep}] \
        t_w [expr {[dict get $w1 t] - [dict get $w0 t]}]]
}

# charge_pwl PTS T0 T1: the integral of a piecewise-linear current {t0 i0 t1 i1 ...} over
# [T0, T1] (held constant beyond its ends)
proc cfc::charge_pwl {pts t0 t1} {
    if {[llength $pts] < 2 || [llength $pts] % 2} { fail "charge_pwl: bad point list" }
    set q 0.0
    set xs {}
    set ys {}
    foreach {x y} $pts { lappend xs $x; lappend ys $y }
    # value at t
    set val {apply {{xs ys t} {
        if {$t <= [lindex $xs 0]} { return [lindex $ys 0] }
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set xa [lindex $xs $i-1]; set xb [lindex $xs $i]
            if {$t <= $xb} {
                set ya [lindex $ys $i-1]; set yb [lindex $ys $i]
                if {$xb == $xa} { return $yb }
                return [expr {$ya + ($yb - $ya) * ($t - $xa) / ($xb - $xa)}]
            }
        }
        return [lindex $ys end]
    }}}
    set cuts [list $t0]
    foreach x $xs { if {$x > $t0 && $x < $t1} { lappend cuts $x } }
    lappend cuts $t1
    for {set i 1} {$i < [llength $cuts]} {incr i} {
        set a [lindex $cuts $i-1]
        set b [lindex $cuts $i]
        # trapezoid is exact on a linear piece
        set q [expr {$q + 0.5 * ([{*}$val $xs $ys [expr {$a + 1e-18}]] + [{*}$val $xs $ys [expr {$b - 1e-18}]]) * ($b - $a)}]
    }
    return $q
}

# ---- the monitor's reader on VINT (design review R20) ------------------------------------------

namespace eval cfc {
    # the reader's hold instant, from WIN's rise: after WIN's own edge and its phi1 edge have
    # passed, and before phi2 can rise one tick (50 ns) after WIN
    variable hold_after 5e-9
    variable hold_before 45e-9
    variable track_min 0.3e-6   ;# tracking before each hold: the loop's recovery from the
                                ;# reader's own reconnection, 7.5 of its 40 ns time constants
}

# reader_delay_check DELAY RELEASE: refuse a hold strobe whose delay from WIN's rise (DELAY) would
# put the hold instant outside the window edge, or that holds past RELEASE from WIN's rise with
# no time to convert. The sampler's own gates add up to 5 ns to DELAY.
proc cfc::reader_delay_check {delay release} {
    variable hold_after
    variable hold_before
    foreach {name v} [list delay $delay release $release] {
        if {![string is double -strict $v] || [string tolower $v] in {nan inf -inf}} {
            fail "the reader's $name '$v' is not a time"
        }
    }
    if {$delay < $hold_after} {
        fail [format "the reader's hold strobe comes %.3g ns after WIN rises: the hold instant must fall after WIN's rise (%.3g ns at the earliest)" [expr {$delay * 1e9}] [expr {$hold_after * 1e9}]]
    }
    if {$delay > $hold_before - 5e-9} {
        fail [format "the reader's hold strobe comes %.3g ns after WIN rises: with the sampler's own 5 ns the hold instant must fall before phi2 can rise, 50 ns after WIN (%.3g ns at the latest)" [expr {$delay * 1e9}] [expr {($hold_before - 5e-9) * 1e9}]]
    }
    if {$release < $delay + 100e-9} {
        fail [format "the reader's hold ends %.3g ns after WIN rises, under 100 ns after its hold instant" [expr {$release * 1e9}]]
    }
    return 1
}

# held_samples TBL WINS VDDA: the monitor's sample at each WIN edge, read off the reader. Columns
# trk and trkn (the NMOS and PMOS switch gates) and vh (the held node). The hold instant of an
# edge is where the later of the two switches opens (its gate crossing VDDA/2); it must fall
# hold_after to hold_before after WIN's rise, and the reader must have tracked for track_min
# before it. The sample is vh 10 ns before the reader returns to tracking (the end of the
# monitor's conversion). Returns one dict per edge: t_hold, t_release, vh.
proc cfc::held_samples {tbl wins vdda} {
    variable hold_after
    variable hold_before
    variable track_min
    set th [expr {$vdda / 2.0}]
    set offn [crossings $tbl trk $th fall]
    set offp [crossings $tbl trkn $th rise]
    set onn [crossings $tbl trk $th rise]
    set tend [lindex [col $tbl time] end]
    set out {}
    set prev_release -Inf
    foreach w $wins {
        set t [dict get $w t]
        # the first opening of each switch from one tick before WIN on
        set a ""
        foreach x $offn { if {$x >= $t - 50e-9} { set a $x; break } }
        set b ""
        foreach x $offp { if {$x >= $t - 50e-9} { set b $x; break } }
        if {$a eq "" || $b eq "" || $a > $t + 200e-9 || $b > $t + 200e-9} {
            fail [format "the reader does not hold at the WIN edge at %.9g s: no switch opens within 200 ns of it" $t]
        }
        set th_k [expr {max($a, $b)}]
        set d [expr {$th_k - $t}]
        if {$d < $hold_after} {
            fail [format "the reader holds %.3g ns after WIN's rise at %.9g s: the hold instant must fall after WIN's rise, %.3g ns at the earliest" [expr {$d * 1e9}] $t [expr {$hold_after * 1e9}]]
        }
        if {$d > $hold_before} {
            fail [format "the reader holds %.3g ns after WIN's rise at %.9g s: the hold instant must fall before phi2 can rise 50 ns after WIN, %.3g ns at the latest" [expr {$d * 1e9}] $t [expr {$hold_before * 1e9}]]
        }
        if {$th_k - $prev_release < $track_min} {
            fail [format "the reader tracked only %.3g us before its hold at %.9g s, under %.3g us" [expr {($th_k - $prev_release) * 1e6}] $th_k [expr {$track_min * 1e6}]]
        }
        set r ""
        foreach x $onn { if {$x > $th_k} { set r $x; break } }
        if {$r eq ""} {
            fail [format "the reader's hold from %.9g s does not end before the run does (%.9g s)" $th_k $tend]
        }
        if {$r - $th_k < 50e-9} {
            fail [format "the reader's hold at %.9g s lasts %.3g ns, too short to read" $th_k [expr {($r - $th_k) * 1e9}]]
        }
        lappend out [dict create t_hold $th_k t_release $r vh [at $tbl vh [expr {$r - 10e-9}]]]
        set prev_release $r
    }
    return $out
}

# step_by_pins WINDOWS I_CAL SIGMA_V LIMIT: Q_ref and dV_step from calibration windows alone, as
# the monitor obtains them: each window, a dict of n (COUNT), t_w (TICKS x 50 ns) and dv (the
# change of the held VINT samples over it), ran at the known current I_CAL, so that
#     Q_ref N + C dV = I_CAL T_w,      C = Q_ref / dV_step,
# solved for Q_ref and C by least squares. The windows must hold different fractions of a
# transfer, else the system is degenerate: SIGMA_V (the reader's error in one sample, V) must
# move dV_step by no more than LIMIT (relative, one sigma; each window's dv taken to carry
# sqrt 2 SIGMA_V). Returns a dict: qref, dvstep, c, rel_sigma (dV_step's), rms_units (the fit's
# residual in transfers), m (windows).
proc cfc::step_by_pins {windows i_cal sigma_v limit} {
    foreach {name v} [list "calibration current" $i_cal "reader error" $sigma_v limit $limit] {
        if {![string is double -strict $v] || [string tolower $v] in {nan inf -inf} || $v <= 0} {
            fail "step_by_pins: the $name '$v' is not a positive number"
        }
    }
    set m [llength $windows]
    if {$m < 2} { fail "step_by_pins: $m calibration window: too few windows, it takes two or more of different fractions of a transfer" }
    set rows {}
    foreach w $windows {
        foreach k {n t_w dv} {
            if {![dict exists $w $k]} { fail "step_by_pins: a window has no $k" }
            set v [dict get $w $k]
            if {![string is double -strict $v] || [string tolower $v] in {nan inf -inf}} {
                fail "step_by_pins: a window's $k is '$v', not a number"
            }
        }
        if {[dict get $w t_w] <= 0 || [dict get $w n] < 0} {
            fail "step_by_pins: a window of [dict get $w t_w] s with COUNT [dict get $w n]"
        }
        lappend rows [list [expr {double([dict get $w n])}] [dict get $w dv] [expr {$i_cal * [dict get $w t_w]}]]
    }
    set sol [pins_solve $rows]
    if {$sol eq ""} {
        fail "step_by_pins: degenerate system: the $m windows hold the same fraction of a transfer (same COUNT and residue), so dV_step is not determined; use windows of different lengths"
    }
    lassign $sol a c
    if {$a <= 0 || $c <= 0} {
        fail [format "step_by_pins: the windows give Q_ref %.4g C and C %.4g F: not a calibration at the current given" $a $c]
    }
    set s [expr {$a / $c}]
    # dV_step's sensitivity to each window's dv
    set h [expr {1e-4 * $s}]
    set var 0.0
    for {set k 0} {$k < $m} {incr k} {
        set r2 $rows
        lset r2 $k 1 [expr {[lindex $rows $k 1] + $h}]
        set sol2 [pins_solve $r2]
        if {$sol2 eq ""} { set var Inf; break }
        lassign $sol2 a2 c2
        set var [expr {$var + (($a2 / $c2 - $s) / $h) ** 2}]
    }
    set rel [expr {sqrt($var) * sqrt(2.0) * $sigma_v / $s}]
    if {$rel > $limit} {
        fail [format "step_by_pins: degenerate system: the %d windows' residues differ too little; %.3g mV of reader error in a sample would move dV_step by %.3g%%, more than %.3g%%; use windows of different lengths" $m [expr {$sigma_v * 1e3}] [expr {$rel * 100}] [expr {$limit * 100}]]
    }
    set ss 0.0
    foreach r $rows {
        lassign $r n dv q
        set ss [expr {$ss + (($a * $n + $c * $dv - $q) / $a) ** 2}]
    }
    return [dict create qref $a dvstep $s c $c rel_sigma $rel rms_units [expr {sqrt($ss / $m)}] m $m]
}

# pins_solve ROWS: the least-squares {a c} of a n + c dv = q over ROWS ({n dv q} each), or ""
# when the two columns are parallel to within rounding
proc cfc::pins_solve {rows} {
    lassign {0.0 0.0 0.0 0.0 0.0} snn sndv sdvdv snq sdvq
    foreach r $rows {
        lassign $r n dv q
        set snn [expr {$snn + $n * $n}]
        set sndv [expr {$sndv + $n * $dv}]
        set sdvdv [expr {$sdvdv + $dv * $dv}]
        set snq [expr {$snq + $n * $q}]
        set sdvq [expr {$sdvq + $dv * $q}]
    }
    set det [expr {$snn * $sdvdv - $sndv * $sndv}]
    if {$snn == 0 || $sdvdv == 0 || $det <= 1e-9 * $snn * $sdvdv} { return "" }
    return [list [expr {($snq * $sdvdv - $sdvq * $sndv) / $det}] [expr {($sdvq * $snn - $snq * $sndv) / $det}]]
}
