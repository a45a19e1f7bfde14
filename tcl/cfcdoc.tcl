# cfcdoc: what the datasheet's generators read (doc/datasheet.tcl, doc/plots.tcl).
#
#   cfcdoc::config PATH         the sign-off configuration with its include: corners, specs,
#                               benches and cells, from the subset of TOML that signoff/ uses
#   cfcdoc::pending PATH        the keys of the pending list
#   cfcdoc::values PATH         a sign-off run's spec/values.csv (row,where,value,unit,netlist)
#   cfcdoc::where WHERE CORNERS a values.csv 'where' field taken apart
#   cfcdoc::sweep_record PATH   a model sweep record (doc/model_sweep_CORNER.md, tcl/sweep.tcl)
#   cfcdoc::source CONFIG BENCH the source mark of a bench's figures
#   cfcdoc::splice PATH NAME TEXT  a generated block of a document replaced
#
# Every reader refuses what it cannot parse, naming the file and line: a missing file, a line of
# no known form, a value that is not a number. Nothing is guessed.

package require Tcl 8.6
package provide cfcdoc 1.0

namespace eval cfcdoc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc cfcdoc::fail {msg} {
    return -code error -errorcode {CFCDOC} "cfcdoc: $msg"
}

proc cfcdoc::slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# ---- TOML (the subset of signoff/*.toml) ---------------------------------------------------

# toml_value TEXT: {value rest} for the value at the start of TEXT: "string", number, true or
# false, [array] (a Tcl list) or {inline table} (a dict). Fails on anything else.
proc cfcdoc::toml_value {text} {
    set text [string trimleft $text]
    set c [string index $text 0]
    if {$c eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> s rest]} { fail "unterminated string" }
        return [list [string map {\\\" \" \\\\ \\} $s] $rest]
    }
    if {$c eq "\["} {
        set out {}
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\]"} {
            if {$text eq ""} { fail "unterminated array" }
            lassign [toml_value $text] v text
            lappend out $v
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} { set text [string trimleft [string range $text 1 end]] }
        }
        return [list $out [string range $text 1 end]]
    }
    if {$c eq "\{"} {
        set out [dict create]
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\}"} {
            if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $text -> k text]} { fail "bad inline table" }
            lassign [toml_value $text] v text
            dict set out $k $v
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} { set text [string trimleft [string range $text 1 end]] }
        }
        return [list $out [string range $text 1 end]]
    }
    if {[regexp {^(true|false)(.*)$} $text -> b rest]} { return [list [expr {$b eq "true"}] $rest] }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> n rest]} {
        return [list [string map {_ ""} $n] $rest]
    }
    fail "no value at '[string range $text 0 20]'"
}

# toml PATH ?TAG?: a list of {section key value} in file order; a table header [x] or [[x]] gives
# the section "x" (each [[x]] starts a new entry: its items are {x#TAGN key value}). Comments and blank
# lines are skipped; an array may run over several lines.
proc cfcdoc::toml {path {tag ""}} {
    set out {}
    set sect ""
    set count [dict create]
    set lines [split [slurp $path] "\n"]
    set n 0
    set pending ""
    foreach line $lines {
        incr n
        set l [string trim $line]
        if {$pending ne ""} {
            append pending " " $l
            if {[catch {toml_value $pending} r]} {
                if {[string match "*unterminated array*" $r]} continue
                fail "$path line $n: [string map {"cfcdoc: " ""} $r]"
            }
            lassign $r v rest
            lappend out [list $sect $pkey $v]
            set pending ""
            continue
        }
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[regexp {^\[\[([A-Za-z0-9_.]+)\]\]\s*(#.*)?$} $l -> t]} {
            dict incr count $t
            set sect "$t#$tag[dict get $count $t]"
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.]+)\]\s*(#.*)?$} $l -> t]} { set sect $t; continue }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $l -> key vtext]} {
            fail "$path line $n: not a TOML line this reader knows: $l"
        }
        if {[catch {toml_value $vtext} r]} {
            if {[string match "*unterminated array*" $r]} { set pending $vtext; set pkey $key; continue }
            fail "$path line $n: [string map {"cfcdoc: " ""} $r]"
        }
        lassign $r v rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} { fail "$path line $n: text after the value: $rest" }
        lappend out [list $sect $key $v]
    }
    if {$pending ne ""} { fail "$path: an array that never closes" }
    return $out
}

# config PATH: the configuration and the file it includes, as a dict:
#   corners  {name {process vdd temp ...}} in file order
#   specs    list of dicts (name figure min max unit about corners samples statistic at stretch
#            out_of_reach reason file), in file order: the included file's first
#   benches  dict name -> dict (deck command cell no_corners ...)
#   cells    dict name -> dict ([[cell]] entries: layout parasitics ...)
proc cfcdoc::config {path} {
    variable root
    set items [toml [file join $root $path]]
    foreach it $items {
        lassign $it s k v
        if {$s eq "" && $k eq "include"} {
            set items [concat [toml [file join $root $v] i] $items]
        }
    }
    set entries [dict create]
    set order {}
    foreach it $items {
        lassign $it s k v
        if {![dict exists $entries $s]} { lappend order $s }
        dict set entries $s $k $v
    }
    set corners [dict create]
    set specs {}
    set benches [dict create]
    set cells [dict create]
    foreach s $order {
        set e [dict get $entries $s]
        set kind [lindex [split $s #] 0]
        switch -- $kind {
            corner {
                if {![dict exists $e name]} { fail "$path: a corner with no name" }
                dict set corners [dict get $e name] $e
            }
            spec {
                foreach k {name figure} {
                    if {![dict exists $e $k]} { fail "$path: a [[spec]] with no $k" }
                }
                lappend specs $e
            }
            bench {
                if {![dict exists $e name]} { fail "$path: a [[bench]] with no name" }
                dict set benches [dict get $e name] $e
            }
            cell {
                if {![dict exists $e name]} { fail "$path: a [[cell]] with no name" }
                dict set cells [dict get $e name] $e
            }
        }
    }
    # an [[spec]] of the included file and one of the configuration with one name: signoff
    # refuses it, and so does this reader
    set seen {}
    foreach e $specs {
        set nm [dict get $e name]
        if {$nm in $seen} { fail "$path: two rows named $nm" }
        lappend seen $nm
    }
    if {![dict size $corners]} { fail "$path: no [[corner]] in the configuration or its include" }
    return [dict create corners $corners specs $specs benches $benches cells $cells]
}

# pending PATH: the keys of the pending list (first word of each line that is not a comment)
proc cfcdoc::pending {path} {
    set keys {}
    foreach line [split [slurp $path] "\n"] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lappend keys [lindex [regexp -inline {^\S+} $l] 0]
    }
    return $keys
}

# ---- values.csv ------------------------------------------------------------------------------

# csv_fields LINE: the fields of one CSV line (RFC 4180 quotes; no line breaks inside a field)
proc cfcdoc::csv_fields {line} {
    set out {}
    set i 0
    set n [string length $line]
    while 1 {
        if {[string index $line $i] eq "\""} {
            set f ""
            incr i
            while 1 {
                if {$i >= $n} { fail "unterminated quote" }
                set c [string index $line $i]
                if {$c eq "\""} {
                    if {[string index $line $i+1] eq "\""} { append f "\""; incr i 2; continue }
                    incr i
                    break
                }
                append f $c
                incr i
            }
            lappend out $f
            if {$i >= $n} break
            if {[string index $line $i] ne ","} { fail "text after a quoted field" }
            incr i
        } else {
            set j [string first , $line $i]
            if {$j < 0} { lappend out [string range $line $i end]; break }
            lappend out [string range $line $i $j-1]
            set i [expr {$j + 1}]
        }
    }
    return $out
}

# values PATH: a run's values.csv as a list of dicts {row where value unit netlist line}. The
# header must be row,where,value,unit,netlist; each line five fields, value a finite number.
proc cfcdoc::values {path} {
    if {![file exists $path]} { fail "no values.csv at $path" }
    set text [slurp $path]
    if {[string trim $text] eq ""} { fail "$path is empty" }
    if {[string index $text end] ne "\n"} { fail "$path is truncated: its last line has no end" }
    set lines [split [string trimright $text "\n"] "\n"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path: the header is '[lindex $lines 0]', not row,where,value,unit,netlist"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set line [string trimright $line "\r"]
        if {[catch {csv_fields $line} f]} { fail "$path line $n: [string map {"cfcdoc: " ""} $f]" }
        if {[llength $f] != 5} { fail "$path line $n: [llength $f] fields where the header has 5: $line" }
        lassign $f row where value unit netlist
        if {$row eq "" || $where eq ""} { fail "$path line $n: no row or no place: $line" }
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}} {
            fail "$path line $n: '$value' is not a number"
        }
        lappend out [dict create row $row where $where value [expr {double($value)}] unit $unit \
            netlist $netlist line $n]
    }
    if {![llength $out]} { fail "$path holds no value" }
    return $out
}

# where WHERE CORNERS: a values.csv place taken apart, as a dict: corner, sample ("" or N),
# at ("" or "temp=-40 vdd=3.0"), stat ("" or "3sigma of 100 samples"). Fails on any other form.
proc cfcdoc::where {w corners} {
    set re {^([a-z0-9_]+)(?: sample ([0-9]+))?((?: [a-z0-9_]+=[-+0-9.eE]+)*)(?:, ((?:3sigma|sigma|mean|sigma/mean) of [0-9]+ samples))?$}
    if {![regexp $re $w -> c s at st] || $c ni $corners} { fail "a place of no known form: '$w'" }
    return [dict create corner $c sample $s at [string trim $at] stat $st]
}

# ---- the model's sweep records ---------------------------------------------------------------

# si TEXT: "10 pA", "1.00201 nA", "9 uA" in amperes
proc cfcdoc::si {text} {
    if {![regexp {^([-+0-9.eE]+)\s*([pnum]?)A$} [string trim $text] -> v p]} { fail "not a current: '$text'" }
    set m [dict get {"" 1 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $p]
    return [expr {$v * $m}]
}

# si_text I: a current in amperes as "20 nA"
proc cfcdoc::si_text {i} {
    foreach {m p} {1e-6 u 1e-9 n 1e-12 p} {
        if {abs($i) >= $m * 0.9995} { return "[format %.4g [expr {$i / $m}]] ${p}A" }
    }
    return "[format %.4g [expr {$i / 1e-12}]] pA"
}

# sweep_record PATH: a model sweep record as a dict: corner, tree, params (the parameter line),
# design (1 when it says DESIGN VALUES), and low / high: lists of {i reading err_pct}.
proc cfcdoc::sweep_record {path} {
    set text [slurp $path]
    if {![regexp -line {^# Model sweeps at (\S+)$} $text -> corner]} { fail "$path: no title '# Model sweeps at CORNER'" }
    if {![regexp {tree ([0-9a-f]{7,40})} $text -> tree]} { fail "$path: names no tree" }
    if {![regexp -line {^Parameters: (.*)$} $text -> params]} { fail "$path: no 'Parameters:' line" }
    set design [string match "*DESIGN VALUES*" $params]
    set out [dict create corner $corner tree $tree params $params design $design]
    set sect ""
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {[regexp {^## Low range} $line]} { set sect low; dict set out low {}; continue }
        if {[regexp {^## High range} $line]} { set sect high; dict set out high {}; continue }
        if {[regexp {^## } $line]} { set sect ""; continue }
        if {$sect eq "" || ![string match "|*" $line] || [string match "| current*" $line] || [string match "|---*" $line]} continue
        set f [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        if {[llength $f] != 8} { fail "$path line $n: [llength $f] cells where the sweep table has 8" }
        lassign $f cur win nn res rd err ovf miss
        if {[catch {list [si $cur] [si $rd]} ir]} { fail "$path line $n: [string map {"cfcdoc: " ""} $ir]" }
        if {![string is double -strict $err]} { fail "$path line $n: error '$err' is not a number" }
        dict lappend out $sect [list {*}$ir [expr {double($err)}]]
    }
    foreach r {low high} {
        if {![dict exists $out $r] || ![llength [dict get $out $r]]} { fail "$path: no $r-range table" }
    }
    return $out
}

# ---- the source of a bench's figures ---------------------------------------------------------

# drawn CONFIG: the cells that are drawn ([[cell]] with a layout): their rows simulate the
# extracted netlist
proc cfcdoc::drawn {cfg} {
    set out {}
    dict for {n e} [dict get $cfg cells] {
        if {[dict exists $e layout]} { lappend out $n }
    }
    return $out
}

# instances TEXT: the subcircuit names that the instance lines (x...) of a SPICE text call
proc cfcdoc::instances {text} {
    set out {}
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set w [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $w] || ![string match x* [lindex $w 0]]} continue
        set w [lmap x $w {expr {[string first = $x] >= 0 ? [continue] : $x}}]
        lappend out [lindex $w end]
    }
    return $out
}

# subckts: the project's hand-written subcircuits (spice/*.spice): name -> body
proc cfcdoc::subckts {} {
    variable root
    set out [dict create]
    foreach f [lsort [glob -nocomplain -directory [file join $root spice] *.spice]] {
        set name ""
        foreach line [split [slurp $f] "\n"] {
            set w [regexp -all -inline {\S+} [string tolower $line]]
            if {[lindex $w 0] eq ".subckt"} { set name [lindex $w 1]; dict set out $name ""; continue }
            if {[lindex $w 0] eq ".ends"} { set name ""; continue }
            if {$name ne ""} { dict append out $name "$line\n" }
        }
    }
    return $out
}

# holds TEXT CELLS SUBS: 1 when TEXT instantiates one of CELLS, directly or inside the project's
# subcircuits SUBS
proc cfcdoc::holds {text cells subs {depth 0}} {
    if {$depth > 10} { fail "subcircuits nested more than 10 deep" }
    foreach s [instances $text] {
        if {$s in $cells} { return 1 }
        if {[dict exists $subs $s] && [holds [dict get $subs $s] $cells $subs [expr {$depth + 1}]]} { return 1 }
    }
    return 0
}

# the source of figures that their bench's cell list does not tell (R25): the fits of the OTA,
# C_f and the comparators run decks that hold no drawn cell; conv_high's comparison sets the model
# beside the transistors. FIGURE is the figure's name without its bench, with or without conv_high's
# fit_ prefix.
namespace eval cfcdoc {
    variable figure_sources {
        gm_ms schematic a0_db schematic vos_mv schematic cf_pf schematic tcmp_ns schematic
        tcmp_9u_ns schematic tcmp_step_ns schematic vhys_mv schematic vth_v schematic
        vth_node_v schematic agree_err_model_* model agree_dvstep_model_mv model
        agree_qref_model_fc model agree_* "model and extracted"
    }
}

# source CONFIG BENCH ?FIGURE?: how the figures of BENCH (or its one FIGURE) were made:
#   model            the real-number model (benches model_*)
#   model and extracted  the model against the transistors (conv_high's agree_ figures)
#   routed netlist   the controller's flow (bench flow)
#   RTL              the controller's RTL bench (bench rtl)
#   extracted        a transistor bench that holds a drawn cell: its cell list names one, or its
#                    deck instantiates one (directly or through spice/*.spice, e.g. the channel)
#   schematic        any other transistor bench
#   no bench         the configuration has no bench of that name
proc cfcdoc::source {cfg bench {figure ""}} {
    variable root
    variable figure_sources
    if {[string match model* $bench]} { return model }
    if {$figure ne "" && $bench in {fit conv_high}} {
        set f [expr {$bench eq "conv_high" && [string match fit_* $figure] ? [string range $figure 4 end] : $figure}]
        if {$bench eq "fit" || $f ne $figure || [string match agree_* $f]} {
            foreach {pat src} $figure_sources { if {[string match $pat $f]} { return $src } }
        }
    }
    if {$bench eq "flow"} { return "routed netlist" }
    if {![dict exists $cfg benches $bench]} { return "no bench" }
    if {$bench eq "rtl"} { return RTL }
    set b [dict get $cfg benches $bench]
    set cells [drawn $cfg]
    if {[dict exists $b cell]} {
        foreach c [dict get $b cell] { if {$c in $cells} { return extracted } }
    }
    if {[dict exists $b deck]} {
        set text [slurp [file join $root [dict get $b deck]]]
        if {[holds $text $cells [subckts]]} { return extracted }
    }
    if {[dict exists $b command] && [string match "*benches/*.tcl*" [dict get $b command]]} {
        # a command bench that names no drawn cell: it runs what its cell list holds
        return schematic
    }
    return schematic
}

# ---- generated blocks ------------------------------------------------------------------------

# splice PATH NAME TEXT: replaces the block of PATH from its line "<!-- BEGIN GENERATED NAME ..."
# to its line "<!-- END GENERATED NAME -->", markers included, by TEXT (which holds both markers).
# A document without both markers, in order and once each, is refused and left as it was.
proc cfcdoc::splice {path name text} {
    set doc [slurp $path]
    set bm "<!-- BEGIN GENERATED $name"
    set em "<!-- END GENERATED $name -->"
    set b [string first $bm $doc]
    set e [string first $em $doc]
    if {$b < 0 || $e < $b} { fail "$path has no markers '$bm ...' and '$em' in order" }
    if {[string first $bm $doc $b+1] >= 0 || [string first $em $doc $e+1] >= 0} {
        fail "$path has the markers of block '$name' more than once"
    }
    if {![string match "$bm*$em" $text]} { fail "the new block '$name' does not hold its own markers" }
    set e [expr {$e + [string length $em]}]
    set tmp $path.tmp
    set f [open $tmp w]
    puts -nonewline $f "[string range $doc 0 $b-1]$text[string range $doc $e end]"
    close $f
    file rename -force $tmp $path
}
