# agree: the real-number model against the transistor channel (locked row model_agreement:
# agree.diff_1u_pct, model minus transistors, within +-0.3%), high range, at this corner.
#
# Both read the same plan of 20 us windows: {settle 1 uA} {t: 1 -> 3 uA at its middle} {cal 3 uA}
# {t: 3 -> 1 uA at its middle} {m 1 uA}. The run settles at 1 uA, not at 3 uA, for the start check
# (R6: |V(IN) - VREF| < 1 mV at the first measured window): at 3 uA IN sits the ramp offset
# 3 uA (1 + C_L/C_f)/g_m below VREF, and at ff_hot a channel run that settled at 3 uA read
# V(IN) - VREF = -1.016 mV there and was refused. Each is calibrated in its own calibration window
# as conv_high is (R1: dV_step fitted on VINT there, Q_ref = true charge / (N + dV_INT/dV_step)),
# and each reads its 1 uA window as I = Q_ref (N + dV_INT/dV_step)/T_w against the true mean
# current (cfcbench::calibrate and cfcbench::window_reading, for both).
#   1. the fits (tcl/cfcfit.tcl): the model's parameters from block runs at this corner, printed
#      as the fit bench prints them (no channel transient: design review R16)
#   2. the model (tcl/cfcmodel.tcl, cfcmodel::run_plan) with those parameters; a model that cannot
#      run stops the bench before the channel's transient
#   3. the transistor channel (cfcbench::run_plan: leaves, extracted injector, d_cosim controller),
#      five windows
# Prints err_model_1u_pct, err_channel_1u_pct, diff_1u_pct (their difference), each side's
# dV_step, Q_ref and residue share, and the run time.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcfit

# reading RUN PLAN: a dict of the 1 uA window's reading after the calibration
proc reading {run plan} {
    set cal [cfcbench::calibrate $run h [lsearch -index 0 $plan cal]]
    set r [cfcbench::window_reading $run [lsearch -index 0 $plan m] [dict get $cal qref] [dict get $cal dvstep]]
    if {[dict get $r ovf]} { cfc::fail "OVF is set in the 1 uA window" }
    return [dict merge $r $cal]
}

cfcbench::main {
    if {[catch {package require cfcmodel} msg]} {
        cfc::fail "the model's runner (package cfcmodel, tcl/cfcmodel.tcl) cannot be loaded: $msg"
    }
    set plan {{settle 1e-6} {t 3e-6} {cal 3e-6} {t 1e-6} {m 1e-6 1u}}
    set p [cfcfit::fit_all]
    cfcfit::emit_params $p
    if {[catch {reading [cfcmodel::run_plan agree_model h $plan $p] $plan} rm]} {
        cfc::fail "the model's run: $rm"
    }
    if {[catch {reading [cfcbench::run_plan agree_channel h $plan] $plan} rt]} {
        cfc::fail "the channel's run: $rt"
    }
    set em [dict get $rm err_pct]
    set et [dict get $rt err_pct]
    cfcbench::emit err_model_1u_pct $em
    cfcbench::emit err_channel_1u_pct $et
    cfcbench::emit diff_1u_pct [expr {$em - $et}]
    foreach side {model channel} r [list $rm $rt] {
        cfcbench::emit dvstep_${side}_mv [expr {[dict get $r dvstep] * 1e3}]
        cfcbench::emit qref_${side}_pc [expr {[dict get $r qref] * 1e12}]
        cfcbench::emit residue_${side}_1u_pct [dict get $r residue_pct]
    }
    cfcbench::runtime
}
