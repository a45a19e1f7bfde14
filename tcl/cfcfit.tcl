# cfcfit: the real-number model's parameters, fitted from block runs at the sign-off corner.
#
#     cfcfit::fit_all ?OPTS? -> the dict of the contract's parameters (cfcmodel::keys, SI units)
#
# Each fit is a small ngspice deck of its own, written from $SIGNOFF_HEADER and $SIGNOFF_NETLIST
# (the corner's models and the leaf cells, the injector extracted once drawn) into $SIGNOFF_DIR
# and run there by cfcbench::ngspice; nothing is read from another bench or from an earlier run.
# The blocks are those of the channel (spice/addcfc.spice), on the board's sources
# (spice/bench_sources.spice); none runs the co-simulated controller, whose phases stand as PWL
# sources where a run needs them (as in benches/ratio.sp and benches/dynamic.sp).
#
#   fit_ota     bias + ota, the OTA held by a DC loop (as benches/blocks/ota_dc.sp):
#               gm (AC current into a short at OUT), a0 (large-signal: OUT moved over VINT's span,
#               IN's move read from the loop), IN's level with VINT at VTH
#   fit_swing   bias + ota open loop (as ota_dc's third copy): vint_lo, vint_hi
#   fit_cf      C_f alone (cap_cmim 51.59 um square) at 1 MHz: cf
#   fit_cmp     bias + both comparators on VINT (ideal VINT source): the trip points from a slow
#               triangle give vth (their middle) and vhys (their difference); then a ramp of VINT
#               at the slope of 1 uA on C_f gives tcmp, from the rising trip point to CMP at VDDD/2
#   fit_leak    the leaves that hang on IN with IN held at the OTA's own level and VINT mid-span,
#               both ranges idle (as the operating-point part of benches/leakage.tcl): ileak
#   fit_q_h     the integrator as the channel connects it (the comparators as their inputs' load),
#   fit_q_l     the controller's phases as PWL sources and a charge meter in the injector's IN
#               lead (as benches/ratio.sp), under two chamber currents per range (high: 1 and
#               9 uA; low: 100 and 300 nA), each
#               transfer placed where the loop places it (phi2 rising when VINT is 200 ns of ramp
#               above VTH): the charge per injection at each current, Q(I) = q (1 + kdyn I), solved
#               for q and kdyn.
#
# Any run that fails, does not converge or prints a figure that cannot be read stops the fit with
# a message naming the run; nothing is returned as fitted.

package require Tcl 8.6
package require cfc
package require cfcbench
package require cfcmodel
package provide cfcfit 1.0

namespace eval cfcfit {
    # what the last fit_all saw beside the parameters (name -> value, in the units of the name):
    # the benches print it with the parameters
    variable side {}
    # the loop's latency from VINT crossing VTH to phi2 rising (architecture: <= 235 ns; 200 ns
    # as benches/dynamic.sp takes it): where the charge runs put each transfer
    variable latency 200e-9
}

# ---- running one block deck ---------------------------------------------------------------------

# run NAME TITLE BODY NEED: writes the deck NAME.sp (header, cells, BODY), runs it, and returns
# its `name = number` figures; a failed run, an ngspice error in its log, a figure that is not a
# number or a figure of NEED that is missing stops the fit, naming the run
proc cfcfit::run {name title body need} {
    if {[catch {
        set d [cfcbench::deck $name "$name: $title, at [cfcbench::need SIGNOFF_CORNER]" $body 0]
        set log [cfcbench::ngspice $d]
    } msg]} {
        cfc::fail "fit run $name failed: $msg"
    }
    return [figures_of $name $log $need]
}

# figures_of NAME LOG NEED: the figures of run NAME's LOG; an ngspice error in it, a figure that is
# not a number or a missing figure of NEED stops the fit, naming the run
proc cfcfit::figures_of {name log need} {
    if {[catch {cfc::figures $log} f]} { cfc::fail "fit run $name failed: $f" }
    foreach k $need {
        if {![dict exists $f $k]} { cfc::fail "fit run $name: its log has no figure $k" }
    }
    return $f
}

# check_params P: P holds the contract's parameters (cfcmodel::check_params, the model's own
# list and checks), else an error naming the first that is missing or wrong; returns P
proc cfcfit::check_params {p} {
    cfcmodel::check_params $p
    return $p
}

# solve_q I1 Q1 I2 Q2: {q kdyn} of Q(I) = q (1 + kdyn I) through two charges per injection
proc cfcfit::solve_q {i1 q1 i2 q2} {
    if {$i2 <= $i1 || $q1 <= 0 || $q2 <= 0} { cfc::fail "solve_q: bad points ($i1 A, $q1 C; $i2 A, $q2 C)" }
    set r [expr {double($q2) / $q1}]
    set kdyn [expr {($r - 1.0) / ($i2 - $r * $i1)}]
    return [list [expr {$q1 / (1.0 + $kdyn * $i1)}] $kdyn]
}

# board: the board's sources, inlined (spice/bench_sources.spice)
proc cfcfit::board {} {
    return [cfcbench::inline [file join $cfcbench::root spice bench_sources.spice]]
}

# inc FILE: a project file of spice/, inlined
proc cfcfit::inc {file} {
    return [cfcbench::inline [file join $cfcbench::root spice $file]]
}

# num X: X for a deck (refuses anything that is not a finite number)
proc cfcfit::num {x} {
    if {![string is double -strict $x] || [string tolower $x] in {nan inf -inf}} {
        cfc::fail "fit: '$x' is not a number"
    }
    return [format %.9g $x]
}


# the corner's nominal VTH (architecture: VREF + (VDDA - VREF)/3), where the runs put VINT
proc cfcfit::vth_nominal {} {
    return [expr {1.0 + ([cfcbench::need SIGNOFF_VDD] - 1.0) / 3.0}]
}

# the board's rails, VREF and IBIAS, and the bias cell; the outputs that a run leaves without
# their block go into sources at a diode's level (their blocks' input diodes), which leaves the
# other outputs as they are. KEEP: the outputs the run connects to its blocks. VSSA: the node
# the bias cell's ground is on (0, the board's ground, or the IP's VSSA pin behind its network).
proc cfcfit::bias_block {keep {vssa 0}} {
    set text "xvdda vdda 0 board_supply vset={vdd}\nxvddd vddd 0 board_supply vset={vddd}\n"
    append text "xvref vref 0 board_vref\nxibias vdda ibias 0 board_ibias\n"
    append text "xbias ibias vref ib_ota ib_buf ib_cmp ib_ovr vth vovr vdda $vssa bias\n"
    foreach ib {ib_ota ib_buf ib_cmp ib_ovr} {
        if {$ib ni $keep} { append text "vl$ib $ib $vssa 0.8\n" }
    }
    return $text
}

# ---- OTA: gm, a0, IN's level with VINT at VTH ---------------------------------------------------

proc cfcfit::fit_ota {} {
    set brd [board]
    set blk [bias_block ib_ota]
    set vth [vth_nominal]
    set vset [num $vth]
    set vlo [num [expr {$vth - 1.0}]]
    set vhi [num [expr {$vth + 0.6}]]
    set body [subst -nocommands {
$brd
$blk
* the OTA as the integrator connects it: INP at VREF (through vac, the AC input), INN = IN.
* A DC loop (INN driven through 1 GH from VREF + V(OUT) - V(set), held by 1 F) sets OUT to
* V(set) at DC; at 1 Hz the loop is open and INN is an AC ground. OUT goes to an AC short
* (1 F behind a 0 V source): gm is the AC current into it per volt between INP and INN.
vac vref inp dc 0 ac 1
vset set 0 dc $vset
bfb fb 0 v = v(inp) + v(out) - v(set)
lfb fb in 1e9
cfb in 0 1
xota inp in out ib_ota vdda 0 ota
vsh out sh 0
csh sh 0 1
.control
set num_threads=1
op
if abs(v(out) - v(set)) > 1e-3
  echo "Error: the DC loop did not hold OUT at VTH"
end
let tmp = v(in)
echo "in_at_vth_v = \$&tmp"
let tmp = v(in) - v(inp)
echo "vos_at_vth_v = \$&tmp"
ac lin 1 1 1
let tmp = mag(i(vsh)) / mag(v(inp) - v(in))
echo "gm_s = \$&tmp"
* the DC gain over VINT's span (architecture: VTH - 1.0 V - hysteresis to VTH + 0.63 V): OUT's
* move over IN's, large-signal
alter vset dc = $vlo
op
if abs(v(out) - v(set)) > 1e-3
  echo "Error: the DC loop did not hold OUT at VTH - 1.0 V"
end
* (each op makes a new plot: the first point is kept in shell variables)
let tmp = v(in)
set in_lo = "\$&tmp"
let tmp = v(out)
set out_lo = "\$&tmp"
alter vset dc = $vhi
op
if abs(v(out) - v(set)) > 1e-3
  echo "Error: the DC loop did not hold OUT at VTH + 0.6 V"
end
let tmp = -(v(out) - \$out_lo) / (v(in) - \$in_lo)
echo "a0 = \$&tmp"
.endc
}]
    set f [run fit_ota "the OTA's transconductance and DC gain, biased by the bias cell" $body \
        {in_at_vth_v vos_at_vth_v gm_s a0}]
    if {[dict get $f gm_s] <= 0} { cfc::fail "fit run fit_ota: gm reads [dict get $f gm_s] S" }
    if {[dict get $f a0] <= 1} {
        cfc::fail "fit run fit_ota: the DC gain reads [dict get $f a0]: IN does not follow VINT inverted"
    }
    return $f
}

# ---- OTA: the output swing, vint_lo and vint_hi -----------------------------------------------------

# fit_swing: the OTA open loop (as benches/blocks/ota_dc.sp, copy 3), biased by the bias cell,
# INN swept about INP = VREF: OUT at 10 mV of input past the balance point (OUT at VTH), either
# way. The model clips VINT there (doc/model.md): up to it the OTA holds IN within 10 mV, past it
# OUT creeps some 40 mV further to its rails. Returns a dict: vint_lo, vint_hi, vd_bal (the
# balance point's input, V).
proc cfcfit::fit_swing {} {
    set brd [board]
    set blk [bias_block ib_ota]
    set vth [vth_nominal]
    set vthf [num $vth]
    set body [subst -nocommands {
$brd
$blk
* the OTA open loop: INP at VREF, INN = VREF + vd; VINT's 0.4 pF on OUT
vd inn vref dc 0
xota vref inn out ib_ota vdda 0 ota
cl out 0 0.4p
.control
set num_threads=1
dc vd -0.1 0.1 0.2m
meas dc vdbal when v(out)=$vthf
let vp = vdbal + 0.01
let vn = vdbal - 0.01
meas dc olo find v(out) at=\$&vp
meas dc ohi find v(out) at=\$&vn
echo "swing_lo_v = \$&olo"
echo "swing_hi_v = \$&ohi"
echo "vd_bal_v = \$&vdbal"
.endc
}]
    set f [run fit_swing "the OTA's output swing, open loop, biased by the bias cell" $body \
        {swing_lo_v swing_hi_v vd_bal_v}]
    set lo [dict get $f swing_lo_v]
    set hi [dict get $f swing_hi_v]
    if {!($lo < $vth - 0.5 && $hi > $vth + 0.5)} {
        cfc::fail "fit run fit_swing: the swing reads $lo to $hi V, not about VTH ($vth V)"
    }
    return [dict create vint_lo $lo vint_hi $hi vd_bal [dict get $f vd_bal_v]]
}

# ---- C_f at the corner ---------------------------------------------------------------------------

proc cfcfit::fit_cf {} {
    set body {
* C_f as the channel draws it (spice/addcfc.spice: cap_cmim 51.59 um square, top plate on IN),
* driven at 1 MHz on IN with VINT at AC ground: the current into VINT's source is C_f's alone
xcf in vint cap_cmim w=51.59e-6 l=51.59e-6 m=1
vin in 0 dc 1.0 ac 1
vint vint 0 dc 1.8 ac 0
.control
set num_threads=1
ac lin 1 1meg 1meg
let tmp = abs(imag(i(vint))) / (2 * pi * 1e6)
echo "cf_f = $&tmp"
.endc
}
    set f [run fit_cf "the integrating capacitor C_f" $body cf_f]
    set cf [dict get $f cf_f]
    if {$cf < 3e-12 || $cf > 5e-12} { cfc::fail "fit run fit_cf: C_f reads $cf F, not near its 4 pF" }
    return $cf
}

# ---- the loop comparator: vth, vhys, tcmp ---------------------------------------------------------

# fit_cmp CF: two runs of the bias cell and both comparators (the loop comparator at VTH, the
# overload detector at VOVR, each a load on VINT as in the channel) with VINT an ideal source.
#   fit_cmp_trip   a +-40 mV triangle about VTH, 4 mV/us (20 us a leg): VINT at each output edge
#                  gives the rising and falling trip points (at 4 mV/us a 10 ns delay reads them
#                  0.04 mV late)
#   fit_cmp_delay  VINT from 40 mV below VTH up through the trip points at the ramp of 1 uA on C_f
#                  (I/C_f): tcmp from the instant VINT passes the rising trip point to CMP at
#                  VDDD/2; the same at the ramp of 9 uA, and the delay of a +-10 mV step about the
#                  trip points' middle (the architecture's budget: <= 20 ns), both printed only
proc cfcfit::fit_cmp {cf} {
    set brd [board]
    set blk [bias_block {ib_cmp ib_ovr}]
    set vth [vth_nominal]
    set vl [num [expr {$vth - 0.04}]]
    set vh [num [expr {$vth + 0.04}]]
    set loads {
* both comparators on VINT, as in the channel; their outputs into the wires to the logic
xcmp vint vth cmp ib_cmp vdda 0 vddd 0 comparator
xovr vint vovr ovr ib_ovr vdda 0 vddd 0 comparator
ccmp cmp 0 20f
covr ovr 0 20f
}
    set body [subst -nocommands {
$brd
$blk
$loads
vvint vint 0 pwl(0 $vl 20u $vh 40u $vl)
.control
set num_threads=1
save v(vint) v(cmp) v(vth) v(vddd)
tran 2n 40u 0 2n
let dh = v(vddd)[0]/2
meas tran vup find v(vint) when v(cmp)=\$&dh rise=1
meas tran vdn find v(vint) when v(cmp)=\$&dh fall=1
meas tran vthn avg v(vth) from=1u to=39u
echo "v_up = \$&vup"
echo "v_dn = \$&vdn"
echo "vth_node = \$&vthn"
.endc
}]
    set f [run fit_cmp_trip "the loop comparator's trip points on a slow triangle of VINT" $body \
        {v_up v_dn vth_node}]
    set vup [dict get $f v_up]
    set vdn [dict get $f v_dn]
    set hys [expr {$vup - $vdn}]
    if {$hys <= 0} { cfc::fail "fit run fit_cmp_trip: the hysteresis reads [expr {$hys * 1e3}] mV" }
    set mid [expr {($vup + $vdn) / 2.0}]
    # the ramps: VINT's slope at 1 uA and at 9 uA on C_f
    set s1 [expr {1e-6 / $cf}]
    set s9 [expr {9e-6 / $cf}]
    set t1 0.5e-6
    set t9 1.6e-6
    set tst 2.5e-6
    set r1 [num [expr {$t1 + 0.08 / $s1}]]
    set r9 [num [expr {$t9 + 0.08 / $s9}]]
    set lo [num [expr {$mid - 0.01}]]
    set hi [num [expr {$mid + 0.01}]]
    set body [subst -nocommands {
$brd
$blk
$loads
* VINT: a ramp at 1 uA's slope from 0.5 us, at 9 uA's from 1.6 us, +-10 mV steps about the trip
* points' middle at 2.5 us; each preceded by VINT 40 mV (10 mV) below
vvint vint 0 pwl(0 $vl $t1 $vl $r1 $vh 1.2u $vh 1.201u $vl $t9 $vl $r9 $vh 2.0u $vh 2.001u $lo
+ $tst $lo 2.501u $hi 3.0u $hi)
.control
set num_threads=1
save v(vint) v(cmp) v(vddd)
tran 0.1n 3.0u 0 0.2n
let dh = v(vddd)[0]/2
meas tran tr1 when v(cmp)=\$&dh rise=1 from=$t1
meas tran tr9 when v(cmp)=\$&dh rise=1 from=$t9
meas tran trs when v(cmp)=\$&dh rise=1 from=$tst
echo "t_r1 = \$&tr1"
echo "t_r9 = \$&tr9"
echo "t_rs = \$&trs"
.endc
}]
    set g [run fit_cmp_delay "the loop comparator's delay on ramps of VINT" $body {t_r1 t_r9 t_rs}]
    # the instants VINT passes the rising trip point on each ramp
    set c1 [expr {$t1 + ($vup - $vl) / $s1}]
    set c9 [expr {$t9 + ($vup - $vl) / $s9}]
    set d1 [expr {[dict get $g t_r1] - $c1}]
    set d9 [expr {[dict get $g t_r9] - $c9}]
    set ds [expr {[dict get $g t_rs] - ($tst + 0.5e-9)}]
    foreach d [list $d1 $d9 $ds] what {"1 uA ramp" "9 uA ramp" "10 mV step"} {
        if {$d <= 0 || $d > 1e-6} {
            cfc::fail "fit run fit_cmp_delay: the delay on the $what reads [expr {$d * 1e9}] ns"
        }
    }
    return [dict create vth $mid vhys $hys tcmp $d1 tcmp_9u $d9 tcmp_step $ds vth_node [dict get $f vth_node]]
}

# ---- leakage at IN --------------------------------------------------------------------------------

# fit_leak VIN: the leaves that hang on IN (the OTA's INN, C_f, the injector with both ranges idle
# in phi1 through swdrv, VREFB from vref_buf, the bias cell and both comparators, the wire
# estimates) at their operating point with IN held at VIN by a source: what the source delivers
# into IN is the leakage at zero input (positive: out of IN, read as input, as benches/leakage.tcl
# reads it). VINT is held too, 0.5 V below VTH, in the middle of its span: with IN held the OTA is
# open-loop, and its output left free sat on the loop comparator's balance (VIN is IN's level with
# VINT at VTH), where the operating point failed. The controller is left out: it touches IN only
# through swdrv, held here at the idle levels.
proc cfcfit::fit_leak {vin} {
    set brd [board]
    set blk [bias_block {ib_ota ib_buf ib_cmp ib_ovr}]
    set wires [inc addcfc_wires.spice]
    set iso [inc vrefb_iso.spice]
    set vinf [num $vin]
    set vintf [num [expr {[vth_nominal] - 0.5}]]
    set vddd [num [cfcbench::need SIGNOFF_VDDD]]
    set body [subst -nocommands {
$brd
$wires
$iso
$blk
* IN held at the level the OTA holds it at with VINT at VTH; a 0 V source splits off the injector;
* VINT held in the middle of its span
vin in 0 $vinf
vinj in in_inj 0
vvint vint 0 $vintf
xota vref in vint ib_ota vdda 0 ota
xcf in vint cap_cmim w=51.59e-6 l=51.59e-6 m=1
crd vint 0 0.3p
xcmp vint vth cmp ib_cmp vdda 0 vddd 0 comparator
xovr vint vovr ovr ib_ovr vdda 0 vddd 0 comparator
xbuf vref vrefbo ib_buf vdda 0 vref_buf
xiso vrefbo vrefb 0 vrefb_iso
xinj in_inj vrefb 0 g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h injector
xdrv phi1_l phi2_l phi1_h phi2_h g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vdda 0 vddd 0 swdrv
xwires in vint vrefb vth cmp ovr g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h 0 addcfc_wires
* both ranges idle: phi1 high, phi2 low
vp1l phi1_l 0 $vddd
vp2l phi2_l 0 0
vp1h phi1_h 0 $vddd
vp2h phi2_h 0 0
* The Sparse solver for this operating point: under the configuration's KLU it failed at tt (a
* singular matrix at an injector switch's inner node, then failed gmin and source stepping), as
* the dynamic and loop benches' did (signoff/addcfc.toml, [spice])
.option sparse
.control
set num_threads=1
op
let tmp = -i(vin)
echo "ileak_a = \$&tmp"
let tmp = i(vinj)
echo "ileak_inj_a = \$&tmp"
let tmp = v(g1b_h)
echo "g1b_h_v = \$&tmp"
let tmp = v(g2b_h)
echo "g2b_h_v = \$&tmp"
.endc
}]
    set f [run fit_leak "what flows out of IN at zero input, IN held, both ranges idle" $body \
        {ileak_a ileak_inj_a g1b_h_v g2b_h_v}]
    # the idle levels: B plates to VREFB (G1B at VDDA), B switches to IN off (G2B at 0)
    set vdd [cfcbench::need SIGNOFF_VDD]
    if {[dict get $f g1b_h_v] < $vdd - 0.05 || [dict get $f g2b_h_v] > 0.05} {
        cfc::fail "fit run fit_leak: the injector is not idle (G1B_H [dict get $f g1b_h_v] V, G2B_H [dict get $f g2b_h_v] V)"
    }
    return $f
}

# ---- charge per injection: q and kdyn of a range ---------------------------------------------------

# schedule RANGE CF ?CURRENTS?: the charge run's plan: a dict of i1 i2 (the two chamber currents:
# CURRENTS, or the range's own two), times
# (phi1's falling edge of each transfer), ts (the current's step), m1 m2 (the transfers measured
# at each current, 1-based), qnom (the range's nominal charge at the corner's C_f), v0 (VINT when
# the start switch opens at 0.3 us: 20 mV below VTH), tstop.
#
# Transfer 1 settles the start and is not measured. Each transfer stands where the loop puts it:
# phi2 rises (50 ns after phi1 falls) when VINT is `latency` of ramp above VTH; the next follows
# qnom/I later. The current steps `latency` before the next transfer's phi2 would rise, when VINT
# is back at VTH, so that the first transfer at the second current rises `latency` of its ramp
# above VTH, as in the channel. The first two transfers at the second current are not measured:
# VREFB's recovery between transfers reaches its pattern by the third.
proc cfcfit::schedule {range cf {currents {}}} {
    variable latency
    if {$range eq "h"} {
        # 1 and 9 uA: the ends of the dynamic row (benches/dynamic.sp), about the calibration's 3 uA
        set i1 1e-6; set i2 9e-6; set n1 2; set n2 5; set qn 4e-12
    } else {
        # 100 and 300 nA: the low range's calibration current and 84% of its full scale
        set i1 100e-9; set i2 300e-9; set n1 3; set n2 5; set qn 125e-15
    }
    if {[llength $currents]} {
        set fs [expr {$range eq "h" ? 10e-6 : 300e-9}]
        if {[llength $currents] != 2} { cfc::fail "schedule: the fit takes two currents, not '$currents'" }
        lassign $currents i1 i2
        foreach i [list $i1 $i2] {
            if {![string is double -strict $i] || $i <= 0 || $i > $fs} {
                cfc::fail "schedule: the fit's current '$i' is not a current from 0 to [expr {$fs * 1e6}] uA"
            }
        }
        if {$i2 <= $i1} { cfc::fail "schedule: the fit's second current must exceed its first ($i1, $i2)" }
    }
    set qnom [expr {$qn * $cf / 4e-12}]
    # the start: VINT 20 mV below VTH when the start switch opens at 0.3 us (at VTH itself the
    # loop comparator's operating point is its balance, and the operating point failed at tt
    # under KLU); the first transfer where its ramp puts it
    set v0 [expr {[vth_nominal] - 0.02}]
    set t [expr {0.3e-6 - 50e-9 + (0.02 + $i1 * $latency / $cf) * $cf / $i1}]
    set times {}
    for {set k 1} {$k <= $n1} {incr k} {
        lappend times $t
        set t [expr {$t + $qnom / $i1}]
    }
    set ts [expr {$t + 50e-9 - $latency}]
    for {set k 1} {$k <= $n2} {incr k} {
        lappend times $t
        set t [expr {$t + $qnom / $i2}]
    }
    set m1 {}
    for {set k 2} {$k <= $n1} {incr k} { lappend m1 $k }
    set m2 {}
    for {set k [expr {$n1 + 3}]} {$k <= $n1 + $n2} {incr k} { lappend m2 $k }
    return [dict create i1 $i1 i2 $i2 times $times ts $ts m1 $m1 m2 $m2 qnom $qnom v0 $v0 \
        tstop [expr {[lindex $times end] + 400e-9}]]
}

# phase_pwl TIMES VDDD: the PWL points of phi1 and phi2 of a range for transfers whose phi1 falls
# at TIMES: phi2 from t + 50 ns to t + 200 ns, phi1 back at t + 250 ns, 1 ns edges (one-tick gaps,
# as the controller makes them)
proc cfcfit::phase_pwl {times vddd} {
    set p1 [list 0 $vddd]
    set p2 [list 0 0]
    foreach t $times {
        foreach {dt v} [list 0 $vddd 1e-9 0 250e-9 0 251e-9 $vddd] { lappend p1 [expr {$t + $dt}] $v }
        foreach {dt v} [list 50e-9 0 51e-9 $vddd 200e-9 $vddd 201e-9 0] { lappend p2 [expr {$t + $dt}] $v }
    }
    set fmt {x {join [lmap v $x {format %.9g $v}] " "}}
    return [list [apply $fmt $p1] [apply $fmt $p2]]
}

# fit_q RANGE CF ?CURRENTS?: the charge per injection of RANGE at two chamber currents (CURRENTS,
# or the schedule's own), on the integrator
# as the channel connects it (as benches/ratio.sp: the leaves, C_f, the reader and the two
# comparators' inputs as loads on VINT, the wire estimates, VREFB's isolation and decoupling, the
# chamber's 100 pF and 1 Tohm), the controller's phases as PWL sources. Each transfer's charge is what the
# injector puts into IN over its 350 ns cycle (from 10 ns before phi1 falls to 340 ns after),
# read on a charge meter in the injector's IN lead (the probe's current into an ideal capacitor,
# integrated by the simulator). Returns a dict: q, kdyn, q1, q2 (the mean charge measured at each
# current), spread2 (largest less smallest of the charges at the second current, over their
# mean), dvin (V(IN) at the first current less that at the second, before each measured
# transfer: the ramp offset's change), vint_min, vint_max (VINT over the run after the start).
proc cfcfit::fit_q {range cf {currents {}}} {
    set s [schedule $range $cf $currents]
    set vdd [cfcbench::need SIGNOFF_VDD]
    set vddd [cfcbench::need SIGNOFF_VDDD]
    lassign [phase_pwl [dict get $s times] $vddd] p1 p2
    set vd [num $vddd]
    if {$range eq "h"} {
        set phases "vp1l phi1_l 0 $vd\nvp2l phi2_l 0 0\nvp1h phi1_h 0 pwl($p1)\nvp2h phi2_h 0 pwl($p2)"
        # the meter: 10 pF, 0.4 V a transfer
        set cq 10e-12
    } else {
        set phases "vp1l phi1_l 0 pwl($p1)\nvp2l phi2_l 0 pwl($p2)\nvp1h phi1_h 0 $vd\nvp2h phi2_h 0 0"
        set cq 1e-12
    }
    set i1 [dict get $s i1]
    set i2 [dict get $s i2]
    set ts [dict get $s ts]
    # the chamber current rises from zero over the first 0.2 us, while the start switch still holds
    # the loop: with I1 already flowing at the operating point it failed at ss_cold (gmin and source
    # stepping, a singular matrix at a plate of the injector)
    set ich "ich in 0 pwl(0 0 0.2u [num $i1] [num $ts] [num $i1] [num [expr {$ts + 1e-9}]] [num $i2])"
    # the start switch holds VINT at IN + vst: VINT at v0 with IN near VREF
    set vst [num [expr {[dict get $s v0] - 1.0}]]
    set tstop [num [dict get $s tstop]]
    set meas ""
    set times [dict get $s times]
    foreach k [concat [dict get $s m1] [dict get $s m2]] {
        set t [lindex $times $k-1]
        set ta [num [expr {$t - 10e-9}]]
        set tb [num [expr {$t + 340e-9}]]
        set tp [num [expr {$t + 50e-9}]]
        append meas "meas tran qa$k find v(qm) at=$ta\nmeas tran qb$k find v(qm) at=$tb\n"
        append meas "meas tran vin$k find v(in) at=$ta\nmeas tran vp$k find v(vint) at=$tp\n"
        # (echo prints six digits: the charge goes out as its difference from the nominal, in ppm)
        append meas "let tmp = ((qb$k - qa$k) * [num $cq] / [num [dict get $s qnom]] - 1) * 1e6\n"
        append meas "echo \"dq_${k}_ppm = \$&tmp\"\n"
        append meas "echo \"vin_$k = \$&vin$k\"\necho \"vint_phi2_$k = \$&vp$k\"\n"
    }
    set cqf [num $cq]
    set brd [board]
    set blk [bias_block {ib_ota ib_buf} vssa]
    set wires [inc addcfc_wires.spice]
    set iso [inc vrefb_iso.spice]
    set body [subst -nocommands {
$brd
$wires
$iso
$blk
* the IP's grounds through their pins' networks, as in the channel (spice/bench_sources.spice)
xgnda vssa 0 board_ground
xgndd vssd 0 board_ground
* the leaf cells as the channel connects them, with a probe in the injector's IN lead
xota vref in vint ib_ota vdda vssa ota
xcf in vint cap_cmim w=51.59e-6 l=51.59e-6 m=1
xbuf vref vrefbo ib_buf vdda vssa vref_buf
xiso vrefbo vrefb vssa vrefb_iso
vprobe in inj 0
* the charge meter: V(qm) = the charge into IN through vprobe over its capacitance
fq 0 qm vprobe -1
cq qm 0 $cqf
rq qm 0 1e18
xinj inj vrefb vssa g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h injector
xdrv phi1_l phi2_l phi1_h phi2_h g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vdda vssa vddd vssd swdrv
xwires in vint vrefb vth cmp ovr g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vssa addcfc_wires
* The two comparators stand as their inputs' load on VINT (gates of 4 um x 1 um, about 10 fF
* each): as cells they put two latches into the operating point, which then failed at ff_hot
* (gmin and source stepping), and their trips at each transfer stopped the transient at ff_hot
* ("Timestep too small" at the current's step). Their share of C_L moves kdyn by about 0.05%.
ccmpin vint vssa 20f
* the chamber: the current out of IN steps from i1 to i2; 100 pF and 1 Tohm; the reader on VINT
$ich
cch in 0 100p
rch in 0 1e12
crd vint 0 0.3p
* the controller's phases (the idle range in phi1)
$phases
* The start (as benches/ratio.sp): a switch holds VINT at IN + vst for the operating point (the
* integrator has no DC path) and opens at 0.3 us; gmin stepping from the outset finds the point.
vst vint vst1 $vst
sst vst1 in stc 0 swstart
vstc stc 0 pwl(0 1 0.3u 1 0.301u 0)
.model swstart sw(vt=0.5 vh=0.1 ron=1k roff=1e16)
.option noopiter itl1=300
.ic v(qm)=0
.control
set num_threads=1
save v(qm) v(in) v(vint)
* 5 ns steps at most, as benches/dynamic.sp: with benches/ratio.sp's 20 ns the charge at 9 uA read
* 0.04% high at ff_hot (Q(9 uA)/Q(1 uA) 0.320% against 0.293% at 5 ns and the dynamic bench's 0.294%)
tran 0.5n $tstop 0 5n
$meas
meas tran vmin min v(vint) from=0.35u
meas tran vmax max v(vint) from=0.35u
echo "vint_min = \$&vmin"
echo "vint_max = \$&vmax"
.endc
}]
    set need {vint_min vint_max}
    foreach k [concat [dict get $s m1] [dict get $s m2]] { lappend need dq_${k}_ppm vin_$k vint_phi2_$k }
    set name fit_q_$range
    set f [run $name "charge per injection of the [expr {$range eq "h" ? "high" : "low"}] range at two chamber currents" $body $need]
    # VINT must stay in the OTA's linear range (architecture: 0.55 V to VDDA - 0.55 V)
    if {[dict get $f vint_min] < 0.55 || [dict get $f vint_max] > $vdd - 0.55} {
        cfc::fail "fit run $name: VINT left the OTA's range ([dict get $f vint_min] to [dict get $f vint_max] V)"
    }
    set qnom [dict get $s qnom]
    foreach set {m1 m2} {
        set qs {}
        set vins {}
        foreach k [dict get $s $set] {
            set q [expr {$qnom * (1.0 + [dict get $f dq_${k}_ppm] * 1e-6)}]
            if {abs($q / $qnom - 1.0) > 0.2} {
                cfc::fail "fit run $name: transfer $k put [expr {$q * 1e15}] fC into IN, against a nominal [expr {$qnom * 1e15}] fC"
            }
            lappend qs $q
            lappend vins [dict get $f vin_$k]
        }
        set mean($set) [expr {[tcl::mathop::+ {*}$qs] / [llength $qs]}]
        set vin($set) [expr {[tcl::mathop::+ {*}$vins] / [llength $vins]}]
        set spread($set) [expr {([tcl::mathfunc::max {*}$qs] - [tcl::mathfunc::min {*}$qs]) / $mean($set)}]
    }
    # Q(I) = q (1 + kdyn I) through both points
    lassign [solve_q $i1 $mean(m1) $i2 $mean(m2)] q kdyn
    return [dict create q $q kdyn $kdyn q1 $mean(m1) q2 $mean(m2) i1 $i1 i2 $i2 \
        spread2 $spread(m2) dvin [expr {$vin(m1) - $vin(m2)}] \
        vint_min [dict get $f vint_min] vint_max [dict get $f vint_max]]
}

# ---- all of them -------------------------------------------------------------------------------------

# fit_all ?OPTS?: the parameter dict of the contract (tcl/cfcmodel.tcl), SI units, every key a
# number. OPTS: currents_h, currents_l (the two chamber currents of a range's charge fit, where
# they are not the schedule's own). What the runs saw beside the parameters stands in
# cfcfit::side for the benches to print.
proc cfcfit::fit_all {{opts {}}} {
    variable side
    foreach v {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDD} {
        cfcbench::need $v
    }
    set t0 [clock milliseconds]
    set ota [fit_ota]
    set swing [fit_swing]
    set cf [fit_cf]
    set cmp [fit_cmp $cf]
    set leak [fit_leak [dict get $ota in_at_vth_v]]
    dict for {k v} $opts {
        if {$k ni {currents_h currents_l}} { cfc::fail "fit_all: no option '$k' (currents_h, currents_l)" }
    }
    set qh [fit_q h $cf [expr {[dict exists $opts currents_h] ? [dict get $opts currents_h] : {}}]]
    set ql [fit_q l $cf [expr {[dict exists $opts currents_l] ? [dict get $opts currents_l] : {}}]]
    set p [dict create \
        q_l [dict get $ql q] q_h [dict get $qh q] \
        kdyn_l [dict get $ql kdyn] kdyn_h [dict get $qh kdyn] \
        ileak [dict get $leak ileak_a] \
        tcmp [dict get $cmp tcmp] vhys [dict get $cmp vhys] vth [dict get $cmp vth] \
        gm [dict get $ota gm_s] a0 [dict get $ota a0] cf $cf \
        vint_lo [dict get $swing vint_lo] vint_hi [dict get $swing vint_hi]]
    check_params $p
    # the charge figures are named by their currents (1u, 9u; 100n, 300n by default)
    foreach r {h l} f [list $qh $ql] scale {1e6 1e9} unit {u n} {
        foreach k {1 2} { set tag($r$k) [format %g%s [expr {[dict get $f i$k] * $scale}] $unit] }
    }
    set side [dict create \
        q_ratio [expr {[dict get $qh q] / [dict get $ql q]}] \
        q_h_$tag(h1)_pc [expr {[dict get $qh q1] * 1e12}] q_h_$tag(h2)_pc [expr {[dict get $qh q2] * 1e12}] \
        q$tag(h2)_vs_q$tag(h1)_pct [expr {([dict get $qh q2] / [dict get $qh q1] - 1.0) * 100.0}] \
        q_l_$tag(l1)_fc [expr {[dict get $ql q1] * 1e15}] q_l_$tag(l2)_fc [expr {[dict get $ql q2] * 1e15}] \
        q_h_$tag(h2)_spread_pct [expr {[dict get $qh spread2] * 100.0}] \
        q_l_$tag(l2)_spread_pct [expr {[dict get $ql spread2] * 100.0}] \
        dvin_h_mv [expr {[dict get $qh dvin] * 1e3}] dvin_l_mv [expr {[dict get $ql dvin] * 1e3}] \
        ileak_inj_pa [expr {[dict get $leak ileak_inj_a] * 1e12}] \
        vos_mv [expr {[dict get $ota vos_at_vth_v] * 1e3}] \
        vth_node_v [dict get $cmp vth_node] \
        tcmp_9u_ns [expr {[dict get $cmp tcmp_9u] * 1e9}] \
        tcmp_step_ns [expr {[dict get $cmp tcmp_step] * 1e9}] \
        vint_lo_v [dict get $swing vint_lo] vint_hi_v [dict get $swing vint_hi] \
        fit_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $p
}

# emit_params P ?PREFIX?: prints each parameter in the unit of its name, and what the fits saw
proc cfcfit::emit_params {p {prefix ""}} {
    variable side
    check_params $p
    set units {q_l {q_l_fc 1e15} q_h {q_h_pc 1e12} kdyn_l {kdyn_l_ppm_ua 1} kdyn_h {kdyn_h_ppm_ua 1}
        ileak {ileak_pa 1e12} tcmp {tcmp_ns 1e9} vhys {vhys_mv 1e3} vth {vth_v 1} gm {gm_ms 1e3}
        a0 {a0_db dB} cf {cf_pf 1e12}}
    foreach k [dict keys $units] {
        lassign [dict get $units $k] name scale
        set v [dict get $p $k]
        if {$scale eq "dB"} { set v [expr {20.0 * log10($v)}] } else { set v [expr {$v * $scale}] }
        cfcbench::emit $prefix$name $v
    }
    dict for {k v} $side { cfcbench::emit $prefix$k $v }
}
