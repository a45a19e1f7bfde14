# Tests of the datasheet's readers and generators (tcl/cfcdoc.tcl, doc/datasheet.tcl,
# doc/plots.tcl): good input is read, and a missing or garbled values.csv, an unknown row or a
# datasheet without its markers stops them with a message. The values.csv files here are
# synthetic, written by the tests into build/tests/doc/; no simulation is run.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require cfcdoc

set data [file join $root build tests doc]
file mkdir $data

proc put {name text} {
    set path [file join $::data $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# a synthetic run: conv_low_20n at three corners, one row out of its limit (conv_high_9u at
# ff_hot), a mismatch row with a quoted place, a crossed row
set good "row,where,value,unit,netlist
conv_low_20n,tt,0.01,%,schematic
conv_low_20n,ss_cold,0.02,%,schematic
conv_low_20n,ff_hot,-0.03,%,schematic
conv_high_9u,tt,-0.2,%,schematic
conv_high_9u,ss_cold,-0.1,%,schematic
conv_high_9u,ff_hot,-1.5,%,schematic
integrator_offset,\"tt, 3sigma of 100 samples\",-1.5,mV,schematic
integrator_offset,\"tt, 3sigma of 100 samples\",1.6,mV,schematic
cmp_delay_crossed,ss_cold temp=-40,8.5,ns,schematic
"
set sheet_text "# sheet\n\nabove\n\n<!-- BEGIN GENERATED tables -->\nold\n<!-- END GENERATED tables -->\n\nbelow\n"

# run a generator: {exit-code-is-nonzero output}, without Tcl's note on the exit status
proc run {script args} {
    set rc [catch {exec tclsh [file join $::root doc $script] {*}$args 2>@1} out]
    return [list $rc [string map {"\nchild process exited abnormally" ""} $out]]
}
proc gen {sheet args} { run datasheet.tcl $sheet {*}$args }


test doc-1 {a good values.csv is read, quoted places included} -body {
    set v [cfcdoc::values [put good.csv $good]]
    list [llength $v] [dict get [lindex $v 6] where] [dict get [lindex $v 6] value]
} -result {9 {tt, 3sigma of 100 samples} -1.5}

test doc-2 {a missing values.csv is named} -body {
    cfcdoc::values [file join $data none.csv]
} -returnCodes error -match glob -result {cfcdoc: no values.csv at */none.csv}

test doc-3 {a file of another header is refused} -body {
    cfcdoc::values [put hdr.csv "row,value\nconv_low_20n,1\n"]
} -returnCodes error -match glob -result {cfcdoc: *: the header is 'row,value', not row,where,value,unit,netlist}

test doc-4 {a value that is not a number is refused} -body {
    cfcdoc::values [put nan.csv "row,where,value,unit,netlist\nconv_low_20n,tt,nan,%,schematic\n"]
} -returnCodes error -match glob -result {cfcdoc: *nan.csv line 2: 'nan' is not a number}

test doc-5 {a line with a field missing is refused} -body {
    cfcdoc::values [put short.csv "row,where,value,unit,netlist\nconv_low_20n,tt,0.1,%\n"]
} -returnCodes error -match glob -result {cfcdoc: *short.csv line 2: 4 fields where the header has 5*}

test doc-6 {a truncated file is refused} -body {
    cfcdoc::values [put trunc.csv "row,where,value,unit,netlist\nconv_low_20n,tt,0.1"]
} -returnCodes error -match glob -result {cfcdoc: *trunc.csv is truncated*}

test doc-7 {an unterminated quote is refused} -body {
    cfcdoc::values [put quote.csv "row,where,value,unit,netlist\nx,\"tt, 3sigma,1,mV,schematic\n"]
} -returnCodes error -match glob -result {cfcdoc: *quote.csv line 2: unterminated quote}

test doc-8 {a file with a header alone holds no value} -body {
    cfcdoc::values [put empty.csv "row,where,value,unit,netlist\n"]
} -returnCodes error -match glob -result {cfcdoc: *empty.csv holds no value}

test doc-9 {places are taken apart; an unknown corner or form is refused} -body {
    set c {tt ss_cold ff_hot}
    list [cfcdoc::where "tt sample 3" $c] [cfcdoc::where "tt temp=-40 vdd=3.0" $c] \
        [cfcdoc::where "tt, 3sigma of 100 samples" $c] [catch {cfcdoc::where "hot" $c} m] $m
} -result {{corner tt sample 3 at {} stat {}} {corner tt sample {} at {temp=-40 vdd=3.0} stat {}} {corner tt sample {} at {} stat {3sigma of 100 samples}} 1 {cfcdoc: a place of no known form: 'hot'}}

test doc-10 {source marks: extracted where a bench holds the drawn injector} -body {
    set cfg [cfcdoc::config signoff/addcfc.toml]
    lmap b {conv_low ratio loop dynamic offset swdrv_t cmp_t ota_step model_sweep flow rtl nosuch} {
        cfcdoc::source $cfg $b
    }
} -result {extracted extracted extracted extracted schematic extracted schematic schematic model {routed netlist} RTL {no bench}}

test doc-10a {a figure carries its own source: the fits of blocks that hold no drawn cell, the model's comparison (R25)} -body {
    set cfg [cfcdoc::config signoff/addcfc.toml]
    lmap bf {fit.tcmp_ns fit.gm_ms fit.kdyn_h_ppm_ua fit.q_ratio conv_high.err_1u_pct conv_high.agree_diff_1u_pct
             conv_high.agree_err_model_9u_pct conv_high.fit_vhys_mv conv_high.fit_q_h_pc conv_high.step_count_err_pct} {
        cfcdoc::source $cfg {*}[split $bf .]
    }
} -result {schematic schematic extracted extracted extracted {model and extracted} model schematic extracted extracted}

test doc-11 {the generator prints each row's min, typ, max and status; an unmeasured row as not measured} -body {
    set s [put sheet.md $sheet_text]
    lassign [gen $s [put good.csv $good] "synthetic run"] rc out
    set t [cfcdoc::slurp $s]
    set lines [split $t "\n"]
    list $rc [string match "# sheet\n\nabove\n\n<!-- BEGIN GENERATED tables by*" $t] \
        [string match "*<!-- END GENERATED tables -->\n\nbelow\n" $t] \
        [string match "*- run A: synthetic run (4 rows)*" $t] \
        [lindex [lsearch -inline -glob $lines "| conversion error at 20 nA*"] 0] \
        [string match {*| -0.03 | 0.01 | 0.02 | % | +-1 | conv_low | extracted | met | A |} [lsearch -inline -glob $lines "| conversion error at 20 nA*"]] \
        [string match {*| -1.5 | -0.2 | -0.1 | % | +-1 | conv_high | extracted | \*\*not met\*\* | A |} [lsearch -inline -glob $lines "| conversion error at 9 uA*"]] \
        [string match {*| not measured |  |  | % | +-1 | conv_high | extracted | not measured |  |} [lsearch -inline -glob $lines "| conversion error at 1 uA*"]] \
        [string match {*| -1.5 | 0.05 | 1.6 | mV | +-6 | offset | schematic | met | A |} [lsearch -inline -glob $lines "| integrator input offset*"]] \
        [string match {*| 8.5 |  | 8.5 | ns | <= 20 | cmp_t | schematic | met; not measured at ss_cold temp=85, ff_hot temp=-40, ff_hot temp=85 | A |} [lsearch -inline -glob $lines "| loop comparator delay*"]]
} -result {0 1 1 1 | 1 1 1 1 1}

test doc-12 {a row the configuration does not hold stops the generator; the sheet is left as it was} -body {
    set s [put sheet2.md $sheet_text]
    lassign [gen $s [put unknown.csv "row,where,value,unit,netlist\nnosuch_row,tt,1,%,schematic\n"] "r"] rc out
    list $rc $out [expr {[cfcdoc::slurp $s] eq $sheet_text}]
} -match glob -result {1 {datasheet: cfcdoc: *unknown.csv line 2: row nosuch_row is not in signoff/addcfc.toml or its include} 1}

test doc-13 {a unit other than the row's stops the generator} -body {
    set s [put sheet3.md $sheet_text]
    gen $s [put unit.csv "row,where,value,unit,netlist\nconv_low_20n,tt,1,mV,schematic\n"] "r"
} -match glob -result {1 {datasheet: cfcdoc: *unit.csv line 2: row conv_low_20n in 'mV', where the configuration says '%'}}

test doc-14 {a datasheet without its markers, or a run with no name, stops the generator} -body {
    set s [put sheet4.md "# no markers\n"]
    list [gen $s [put good.csv $good] "r"] [gen $s [put good.csv $good] " "]
} -match glob -result {{1 {datasheet: *sheet4.md has no markers*}} {1 {datasheet: the run of *good.csv has no name (RUN)}}}

test doc-15 {a garbled values.csv stops the generator, naming the line} -body {
    gen [put sheet5.md $sheet_text] [put nan.csv "row,where,value,unit,netlist\nconv_low_20n,tt,abc,%,schematic\n"] "r"
} -match glob -result {1 {datasheet: cfcdoc: *nan.csv line 2: 'abc' is not a number}}

test doc-16 {the model's sweep records are read: both ranges, the tree, design values or fits} -body {
    set r [cfcdoc::sweep_record [file join $root doc model_sweep_tt.md]]
    list [dict get $r corner] [expr {[llength [dict get $r low]] > 5}] [expr {[llength [dict get $r high]] > 5}] \
        [string is integer -strict [dict get $r design]]
} -result {tt 1 1 1}

test doc-17 {a sweep record without its tables is refused} -body {
    cfcdoc::sweep_record [put rec.md "# Model sweeps at tt\n\ntree 0123abc\n\nParameters: x\n\n## Low range\n"]
} -returnCodes error -match glob -result {cfcdoc: *rec.md: no low-range table}

test doc-18 {the plots name their runs: an empty RUN stops doc/plots.tcl before it draws} -body {
    run plots.tcl [put good.csv $good] "" x "w"
} -result {1 {plots: RUN is empty: each plot names the run that made it}}

test doc-19 {the plots need the four conversion rows at every corner (gnuplot must be on PATH: make plot-tool)} -body {
    run plots.tcl [put good.csv $good] "r" $data "w"
} -match glob -result {1 {plots: cfcdoc: *good.csv holds no value of row conv_low_250n at tt}}

test doc-20 {a generated block is replaced between its own markers, others left alone} -body {
    set p [put blocks.md "a\n<!-- BEGIN GENERATED x -->\nold x\n<!-- END GENERATED x -->\nb\n<!-- BEGIN GENERATED y -->\nold y\n<!-- END GENERATED y -->\n"]
    cfcdoc::splice $p y "<!-- BEGIN GENERATED y by t -->\nnew y\n<!-- END GENERATED y -->"
    cfcdoc::slurp $p
} -result "a\n<!-- BEGIN GENERATED x -->\nold x\n<!-- END GENERATED x -->\nb\n<!-- BEGIN GENERATED y by t -->\nnew y\n<!-- END GENERATED y -->\n"

test doc-21 {a document without a block's markers, or with them twice, is refused} -body {
    set p [put twice.md "<!-- BEGIN GENERATED y -->\n<!-- END GENERATED y -->\n<!-- BEGIN GENERATED y -->\n<!-- END GENERATED y -->\n"]
    list [catch {cfcdoc::splice [put none.md "text\n"] y "<!-- BEGIN GENERATED y -->\n<!-- END GENERATED y -->"} m1] $m1 \
        [catch {cfcdoc::splice $p y "<!-- BEGIN GENERATED y -->\n<!-- END GENERATED y -->"} m2] $m2
} -match glob -result {1 {cfcdoc: *none.md has no markers '<!-- BEGIN GENERATED y ...' and '<!-- END GENERATED y -->' in order} 1 {cfcdoc: *twice.md has the markers of block 'y' more than once}}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
