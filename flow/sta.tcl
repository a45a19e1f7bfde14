# flow/sta.tcl: the routed controller at one corner, in one OpenROAD session (flow/bench.sh).
# Parasitics are extracted afresh from the routed layout (OpenRCX, the platform's rules, scaled
# by STA_RC: 1.11 at the slow corner, 0.89 at the fast one, 1 at typical); the SDC is read, clocks
# propagated, 5% derates early and late on cells and nets. Prints "NAME = number" lines:
#   every corner:  setup_CORNER_ns, hold_CORNER_ns (worst setup-type and hold-type slack:
#                  setup, recovery, clock gating; hold, removal, clock gating), slack_CORNER_ns,
#                  unclocked_pins_CORNER, unconstrained_endpoints_CORNER (check_setup's counts)
#   typical only:  power_mw (10 MHz, activity from STA_VCD), power_vectorless_mw, cells,
#                  area_um2, icg_count, clock_latches, clock_logic_gates, latches
# Environment: STA_ODB, STA_LIB, STA_SDC, STA_RCX, STA_CORNER (slow fast typ), STA_RC; at typical
# STA_VCD and STA_VCD_SCOPE (the VCD of the netlist's simulation and the DUT's scope in it).
# Exits non-zero on any error (OpenROAD is run with -exit and this script 'error's).
foreach v {STA_ODB STA_LIB STA_SDC STA_RCX STA_CORNER STA_RC} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { error "flow/sta.tcl: $v is not set" }
}
set corner $::env(STA_CORNER)

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
set block [ord::get_db_block]

define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $::env(STA_RC) -cc_factor $::env(STA_RC) -gndc_factor $::env(STA_RC)
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $corner.spef

set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $corner.spef
report_parasitic_annotation -report_unannotated > $corner.annotation.rpt
# Drivers left unannotated may only be ones that drive nothing (the tree's dummy loads).
set fh [open $corner.annotation.rpt]
foreach line [split [read $fh] "\n"] {
    if {[regexp {^ (\S+)$} $line -> pin]} {
        set p [get_pins -quiet $pin]
        if {$p eq ""} { set p [get_ports -quiet $pin] }
        set n [get_nets -quiet -of_objects $p]
        if {$n ne "" && [llength [get_pins -quiet -of_objects $n]] > 1} {
            error "flow/sta.tcl: the driver $pin has loads but no parasitics"
        }
    }
}
close $fh

# Every net that carries a load must be annotated: count the nets extraction left out.
set unannotated 0
foreach net [$block getNets] {
    set st [$net getSigType]
    if {$st eq "POWER" || $st eq "GROUND"} { continue }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
    if {[$net getWire] eq "NULL"} { incr unannotated }
}
if {$unannotated > 0} { error "flow/sta.tcl: $unannotated signal nets have no routed wire to extract" }

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach {what v} [list setup $setup hold $hold] {
    if {![string is double -strict $v] || abs($v) > 1e6} {
        error "flow/sta.tcl: no $what slack at $corner (the timer found no constrained path: '$v')"
    }
}
# worst_slack_cmd gives seconds.
set setup_ns [expr {$setup / 1e-9}]
set hold_ns  [expr {$hold / 1e-9}]
puts [format "setup_%s_ns = %.4f" $corner $setup_ns]
puts [format "hold_%s_ns = %.4f" $corner $hold_ns]
puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup_ns, $hold_ns)}]]
# What the constraints leave untimed (check_setup): COUNT's latches open on WIN, a register's
# output and no clock, so they and the COUNT outputs are unclocked and unconstrained.
check_setup -verbose > $corner.check_setup.rpt
set fh [open $corner.check_setup.rpt]; set ctxt [read $fh]; close $fh
foreach {key pat} {unclocked_pins {There are (\d+) unclocked register/latch pins}
                   unconstrained_endpoints {There are (\d+) unconstrained endpoints}} {
    set n 0
    regexp $pat $ctxt -> n
    puts "${key}_$corner = $n"
}
report_checks -path_delay max -format full_clock_expanded -digits 3 > $corner.setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $corner.hold.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout > $corner.drv.rpt

if {$corner ne "typ"} { exit 0 }

# ---- typical: power, cells, clock network -------------------------------------------------
# Power at 10 MHz: with the activity of the netlist's own simulation (STA_VCD, from
# flow/activity_tb.sv: a transfer at every decision slot), and vectorless (inputs toggling 0.1
# a clock, tw and rst_n held) for comparison.
proc total_power {rpt} {
    report_power > $rpt
    set fh [open $rpt]; set txt [read $fh]; close $fh
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $txt -> p_int p_sw p_leak p_tot]} {
        error "flow/sta.tcl: report_power gave no Total line ($rpt)"
    }
    return $p_tot
}
set_power_activity -input -activity 0.1
set_power_activity -input_ports [get_ports {tw[*] rst_n}] -activity 0.0
set p_vectorless [total_power typ.power_vectorless.rpt]
if {![info exists ::env(STA_VCD)] || ![file readable $::env(STA_VCD)]} {
    error "flow/sta.tcl: STA_VCD names no readable VCD of the netlist's activity"
}
read_vcd -scope $::env(STA_VCD_SCOPE) $::env(STA_VCD)
report_activity_annotation > typ.activity.rpt
set fh [open typ.activity.rpt]; set atxt [read $fh]; close $fh
if {![regexp -line {^unannotated\s+(\d+)} $atxt -> n_unann] || ![regexp -line {^vcd\s+(\d+)} $atxt -> n_vcd]} {
    error "flow/sta.tcl: report_activity_annotation gave no vcd or unannotated count"
}
if {$n_vcd == 0 || $n_unann > 0} { error "flow/sta.tcl: the VCD annotated $n_vcd pins and left $n_unann out" }
set p_sim [total_power typ.power.rpt]
puts [format "power_mw = %.5f" [expr {$p_sim * 1e3}]]
puts [format "power_vectorless_mw = %.5f" [expr {$p_vectorless * 1e3}]]

# Cells: every instance but the physical-only ones (fillers, taps); each must have Liberty.
set dbu [$block getDbUnitsPerMicron]
set ncell 0; set area 0.0; set nlatch 0; set icg_total 0; set no_lib {}
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m isFiller] || [$m getType] in {CORE_WELLTAP CORE_SPACER CORE_ANTENNACELL ENDCAP}} { continue }
    incr ncell
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    set name [$m getName]
    if {[get_lib_cells -quiet */$name] eq ""} { lappend no_lib $name }
    if {[string match sg13g2_dl*q_* $name]} { incr nlatch }
    if {[string match sg13g2_*lgcp_* $name]} { incr icg_total }
}
if {[llength $no_lib]} { error "flow/sta.tcl: cells with no Liberty view: [lsort -unique $no_lib]" }
puts "cells = $ncell"
puts [format "area_um2 = %.1f" $area]
puts "latches = $nlatch"

# The clock network, walked from the clk port through buffers, inverters and the ICGs' CLK
# pins: ICGs reached, latches with a pin on it, other logic gates with an input on it.
set clk_net [[$block findBTerm clk] getNet]
set todo [list $clk_net]; set seen [dict create [$clk_net getName] 1]
set icg 0; set clock_latches {}; set clock_gates {}
while {[llength $todo]} {
    set net [lindex $todo 0]; set todo [lrange $todo 1 end]
    foreach it [$net getITerms] {
        if {[$it getIoType] ne "INPUT"} { continue }
        set inst [$it getInst]; set m [[$inst getMaster] getName]; set pin [[$it getMTerm] getName]
        set through 0
        if {[string match sg13g2_*lgcp_* $m]} {
            if {$pin eq "CLK"} { incr icg; set through 1 } else { lappend clock_gates "[$inst getName]/$pin" }
        } elseif {[string match sg13g2_dl*q_* $m]} {
            lappend clock_latches "[$inst getName]/$pin"
        } elseif {[regexp {^sg13g2_(s?df|sdf)} $m]} {
            if {$pin ne "CLK"} { lappend clock_gates "[$inst getName]/$pin" }
        } elseif {[regexp {^sg13g2_(buf|inv|dlygate|dly|antennanp)} $m]} {
            set through 1
        } else {
            lappend clock_gates "[$inst getName]/$pin ($m)"; set through 1
        }
        if {!$through} { continue }
        foreach o [$inst getITerms] {
            if {[$o getIoType] ne "OUTPUT"} { continue }
            set on [$o getNet]
            if {$on eq "NULL" || [dict exists $seen [$on getName]]} { continue }
            dict set seen [$on getName] 1; lappend todo $on
        }
    }
}
puts "icg_count = $icg"
puts "icg_cells = $icg_total"
puts "clock_latches = [llength $clock_latches]"
puts "clock_logic_gates = [llength $clock_gates]"
set fh [open typ.clock_net.rpt w]
puts $fh "clock nets walked from clk: [dict size $seen]"
puts $fh "latches on clock nets: $clock_latches"
puts $fh "logic gates on clock nets: $clock_gates"
close $fh
