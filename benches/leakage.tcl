# leakage: input-node leakage of the idle channel at zero input, the chamber's 1 Tohm left out
# and its 100 pF kept, IN held by the loop, from a transient (low range); and, as a cross-check,
# the same leakage from an operating point.
#
# Slope reading (i_in_pa). 100 nA for the first 8 us, so that the loop has run (VINT crossed
# VTH, transfers counted) and the start check holds at the first window edge (R6); then zero
# input. The leakage is what moves VINT from then on: I_leak = C_f,eff x dVINT/dt, fitted from
# the first window edge to the end. C_f,eff comes from the same run: the 100 nA ramp's slope
# between transfers is (100 nA + I_leak)/C_f,eff. Positive: current out of IN, read as input
# current. Over the ~50 us fitted, 1 pA moves VINT by 12.5 uV.
#
# Operating point (i_in_op_pa). The leaves that hang on IN (the OTA's INN, C_f, the injector
# with both ranges idle in phi1 through swdrv, VREFB from vref_buf, the bias cell and both
# comparators, the wire estimate) with IN held by a voltage source at the level the loop held
# it at in the transient (the mean of V(IN) over the fitted stretch). What that source delivers
# into IN is the DC leakage; it is split into the injector's IN pin and the OTA's INN.
# Positive: out of IN, as above. The controller is left out: it touches IN only through the
# gate drives, which swdrv holds at the idle levels here.
#
# `tclsh benches/leakage.tcl floor` (bench leakage_floor, run with signoff sim, not in CI) reads
# the method's floor: three transients, with 0, 1 pA and 10 pA drawn from IN by an ideal source
# after the 100 nA, and prints each reading and what is read back of the known current (the
# reading less the 0 pA reading, less the known current).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcbench

# read_leak NAME IKNOWN: one transient with IKNOWN (A) drawn from IN after the 100 nA; a dict:
# i (the slope reading, A), cf (C_f,eff), drift (VINT's span over the fitted stretch), rms (VINT's
# rms about the fitted line), vin (mean V(IN) over the stretch), n (samples fitted)
proc read_leak {name iknown} {
    set tend 70e-6
    set pwl [list 0 100e-9 8e-6 100e-9 8.001e-6 $iknown]
    set tbl [cfcbench::channel_run $name [dict create range l pwl $pwl tstop $tend dvstep0 0.03125 rpar 0]]
    set vdd [cfcbench::need SIGNOFF_VDD]
    set wins [cfc::windows $tbl [cfcbench::need SIGNOFF_VDDD]]
    if {[llength $wins] < 1} { cfc::fail "$name: no window edge in the run" }
    cfc::start_check $tbl $wins 0 1.0
    set t0 [dict get [lindex $wins 0] t]
    # slope of the 100 nA ramp, transfers removed
    set ramp [cfc::fit_step $tbl l 0.5e-6 7.9e-6 $vdd]
    set s_on [dict get $ramp slope]
    # no transfer may fall in the measured interval
    set n [cfc::transfers $tbl l $t0 $tend $vdd]
    if {$n > 0} { cfc::fail "$name: $n transfers after the input went to zero: the leakage is too large to read this way" }
    # straight-line fit of VINT from the first edge to the end
    set ts [cfc::col $tbl time]
    set vs [cfc::col $tbl vint]
    set vi [cfc::col $tbl vin]
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0; set sin 0.0
    foreach t $ts v $vs u $vi {
        if {$t < $t0} continue
        set x [expr {$t - $t0}]
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $v}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $v}]
        set sin [expr {$sin + $u}]
    }
    if {$n < 20} { cfc::fail "$name: only $n samples after the first edge" }
    set s_off [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set a [expr {($sy - $s_off * $sx) / $n}]
    set ss 0.0
    foreach t $ts v $vs {
        if {$t < $t0} continue
        set e [expr {$v - $a - $s_off * ($t - $t0)}]
        set ss [expr {$ss + $e * $e}]
    }
    set cf [expr {100e-9 / ($s_on - $s_off)}]
    lassign [cfc::min_max $tbl vint $t0 $tend] lo hi
    return [dict create i [expr {$cf * $s_off}] cf $cf drift [expr {$hi - $lo}] \
        rms [expr {sqrt($ss / $n)}] vin [expr {$sin / $n}] n $n]
}

# op_leak VIN: the operating point with IN held at VIN; a dict: i (into IN's devices, A), inj
# and ota (the injector's and the OTA's share), vrefb
proc op_leak {vin} {
    set vinf [format %.9g $vin]
    set body [subst -nocommands {
* IN held at the loop's level; two 0 V sources split what flows into the injector and the OTA
vin in 0 $vinf
vinj in in_inj 0
vota in in_ota 0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 1.0
ibias vdda ibias 10u
xbias ibias vref ib_ota ib_buf ib_cmp ib_ovr vth vovr vdda 0 bias
xota vref in_ota vint ib_ota vdda 0 ota
xcf in vint cap_cmim w=51.59e-6 l=51.59e-6 m=1
crd vint 0 0.3p
cch in 0 100p
cwin in 0 150f
xcmp vint vth cmp ib_cmp vdda 0 vddd 0 comparator
xovr vint vovr ovr ib_ovr vdda 0 vddd 0 comparator
xbuf vref vrefb ib_buf vdda 0 vref_buf
xinj in_inj vrefb 0 g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h injector
xdrv phi1_l phi2_l phi1_h phi2_h g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vdda 0 vddd 0 swdrv
* both ranges idle: phi1 high, phi2 low
vp1l phi1_l 0 {vddd}
vp2l phi2_l 0 0
vp1h phi1_h 0 {vddd}
vp2h phi2_h 0 0
.control
set num_threads=1
op
let i_all = -i(vin) * 1e12
let i_inj = i(vinj) * 1e12
let i_ota = i(vota) * 1e12
let g1b = v(g1b_h)
let g2b = v(g2b_h)
let vb = v(vrefb)
echo "op_i_pa = \$&i_all"
echo "op_inj_pa = \$&i_inj"
echo "op_ota_pa = \$&i_ota"
echo "op_g1b_v = \$&g1b"
echo "op_g2b_v = \$&g2b"
echo "op_vrefb_v = \$&vb"
.endc
}]
    set d [cfcbench::deck leakage_op "leakage_op: what flows into IN at [cfcbench::need SIGNOFF_CORNER], IN held, injector idle" $body 0]
    set f [cfc::figures [cfcbench::ngspice $d]]
    foreach k {op_i_pa op_inj_pa op_ota_pa op_g1b_v op_g2b_v op_vrefb_v} {
        if {![dict exists $f $k]} { cfc::fail "leakage_op: no $k in its log" }
    }
    # the idle levels: B plates to VREFB (G1B at VDDA), B switches to IN off (G2B at 0)
    set vdd [cfcbench::need SIGNOFF_VDD]
    if {[dict get $f op_g1b_v] < $vdd - 0.05 || [dict get $f op_g2b_v] > 0.05} {
        cfc::fail "leakage_op: the injector is not idle (G1B_H [dict get $f op_g1b_v] V, G2B_H [dict get $f op_g2b_v] V)"
    }
    return [dict create i [expr {[dict get $f op_i_pa] * 1e-12}] inj [expr {[dict get $f op_inj_pa] * 1e-12}] \
        ota [expr {[dict get $f op_ota_pa] * 1e-12}] vrefb [dict get $f op_vrefb_v]]
}

cfcbench::main {
    set mode [lindex $argv 0]
    if {$mode ni {"" floor}} { cfc::fail "leakage: unknown mode '$mode' (none, or floor)" }
    set r0 [read_leak leakage 0]
    set op [op_leak [dict get $r0 vin]]
    cfcbench::emit i_in_pa [expr {[dict get $r0 i] * 1e12}]
    cfcbench::emit i_in_op_pa [expr {[dict get $op i] * 1e12}]
    cfcbench::emit i_in_op_inj_pa [expr {[dict get $op inj] * 1e12}]
    cfcbench::emit i_in_op_ota_pa [expr {[dict get $op ota] * 1e12}]
    cfcbench::emit vin_v [dict get $r0 vin]
    cfcbench::emit vds_b_mv [expr {([dict get $op vrefb] - [dict get $r0 vin]) * 1e3}]
    cfcbench::emit cf_eff_pf [expr {[dict get $r0 cf] * 1e12}]
    cfcbench::emit vint_drift_uv [expr {[dict get $r0 drift] * 1e6}]
    cfcbench::emit vint_fit_rms_uv [expr {[dict get $r0 rms] * 1e6}]
    if {$mode eq "floor"} {
        foreach ik {1e-12 10e-12} tag {1p 10p} {
            set r [read_leak leakage_$tag $ik]
            set rd [expr {[dict get $r i] * 1e12}]
            cfcbench::emit read_${tag}_pa $rd
            cfcbench::emit back_${tag}_err_pa [expr {$rd - [dict get $r0 i] * 1e12 - $ik * 1e12}]
            cfcbench::emit vint_fit_rms_${tag}_uv [expr {[dict get $r rms] * 1e6}]
        }
    }
    cfcbench::runtime
}
