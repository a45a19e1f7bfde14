# Tests of the layout script (layout/injector.tcl) and its make target without the kit: each must
# stop with a message naming what was wrong, and write no layout. `nokit` is a made-up kit name.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root

set out [file join $root build tests layout]
file delete -force $out
file mkdir $out
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# magic ENV ?RCFILE?: run the script in batch with ENV ({NAME VALUE ...}, VALUE - unsets) and the
# output folder under build/tests; returns {exit-status output}
proc magic_run {envs {rc {}}} {
    set unset {}
    set given [list LAYOUT_OUT=$::out]
    foreach {k v} $envs { if {$v eq "-"} { lappend unset -u $k } else { lappend given $k=$v } }
    set cmd [list env {*}$unset {*}$given magic -dnull -noconsole]
    if {$rc ne ""} { lappend cmd -rcfile $rc }
    lappend cmd layout/injector.tcl
    set status [catch {exec {*}$cmd < /dev/null 2>@1} output opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] 2] : 0}]
    return [list $code $output]
}

test layout-1 {without PDK_ROOT the script stops and says so} -body {
    lassign [magic_run {PDK_ROOT -} $magicrc] code output
    list $code [regexp {layout/injector.tcl: PDK_ROOT is not set} $output] [file exists $out/injector.gds]
} -result {1 1 0}

test layout-2 {a kit that is not there is named} -body {
    lassign [magic_run {KITNAME nokit} $magicrc] code output
    list $code [regexp {no kit 'nokit' under PDK_ROOT \(.*\): .*/nokit/libs.tech/magic/ihp-sg13g2.magicrc is missing} $output] \
        [file exists $out/injector.gds]
} -result {1 1 0}

test layout-3 {Magic started without the kit's rcfile is refused} -body {
    lassign [magic_run {}] code output
    list $code [regexp {Magic was not started with the kit's rcfile} $output] [file exists $out/injector.gds]
} -result {1 1 0}

test layout-4 {make layout names a kit that is not there} -body {
    set status [catch {exec make -s -B KITNAME=nokit build/layout/injector.gds < /dev/null 2>@1} output]
    list $status [regexp {layout: no kit 'nokit' under PDK_ROOT} $output]
} -result {1 1}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
