# model_sweep: the low range's integral nonlinearity from 1 nA to 300 nA on the real-number model
# at typical (stretch row inl_low_model, figure model_sweep.inl_low_pct; doc/model.md).
#
# The model's parameters are fitted in this run, at this corner, from block runs of the leaves
# (cfcfit::fit_all, tcl/cfcfit.tcl); without that package the bench fails and prints nothing
# measured. The low range is calibrated at 100 nA on 20 us windows (cfcmodel::calibration); each
# point is one model run with a window of about 500 transfers (at least 20 us, at most 10 ms),
# read as I = Q_ref (N + dV_INT/dV_step)/T_w. The INL is each reading's deviation from the straight
# line through the readings at 1 nA and 300 nA, in % of that reading; the figure is the largest.
# Prints the fitted parameters, each point's error and deviation, the INL and the run time.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcmodel

cfcbench::main {
    set corner [cfcbench::need SIGNOFF_CORNER]
    cfcbench::need SIGNOFF_DIR
    if {[catch {package require cfcfit} msg]} {
        cfc::fail "model_sweep takes its parameters from the fits of this run, and package cfcfit (tcl/cfcfit.tcl, cfcfit::fit_all) is not in the project: $msg"
    }
    set params [cfcfit::fit_all]
    cfcmodel::check_params $params
    foreach k $cfcmodel::keys { cfcbench::emit fit_$k [dict get $params $k] }

    set cal [cfcmodel::calibration inl_cal l $params]
    set pts {}
    foreach i {1e-9 2e-9 5e-9 10e-9 20e-9 50e-9 100e-9 200e-9 300e-9} tag {1n 2n 5n 10n 20n 50n 100n 200n 300n} {
        set tw [cfcmodel::window_clocks l $i $params 500 100000]
        set p [cfcmodel::point inl_$tag l $i $params $cal $tw]
        if {[dict get $p ovf]} { cfc::fail "model_sweep: OVF is set in the $tag window" }
        cfcbench::emit err_${tag}_pct [dict get $p err_pct]
        lappend pts [list [dict get $p i_true] [dict get $p i_read]]
        lappend tags $tag
    }
    lassign [cfcmodel::inl $pts] worst devs
    foreach tag $tags d $devs { cfcbench::emit inl_${tag}_pct $d }
    cfcbench::emit inl_low_pct $worst
    cfcbench::runtime
}
