# fit: the real-number model's parameters from block runs at this corner (tcl/cfcfit.tcl), and
# nothing else: no channel transient, no model run. Prints each parameter in the unit of its
# name, then what the runs saw beside them:
#   q_l_fc, q_h_pc            charge per injection of each range at zero input current
#   kdyn_l_ppm_ua, kdyn_h_ppm_ua   Q(I) = q (1 + kdyn I), in ppm per uA (= 1/A)
#   ileak_pa                  the channel's own leakage at IN at zero input, out of IN positive
#   tcmp_ns                   loop comparator delay, VINT rising through its trip point at the
#                             ramp of 1 uA on C_f, to CMP at VDDD/2
#   vhys_mv, vth_v            loop comparator hysteresis (full width) and its trip points' middle
#   gm_ms, a0_db, cf_pf       OTA transconductance and DC gain over VINT's span; C_f
#   vint_lo_v, vint_hi_v      the OTA's output swing, open loop (the model's saturation)
#   q_ratio                   q_h / q_l
#   q9u_vs_q1u_pct            the charge at 9 uA against that at 1 uA (the dynamic row's figure,
#                             here from the fit's own run, with a charge meter)
# and the run time. The project's rows on this bench (signoff/addcfc.toml) hold the fitted
# figures to the plan's budgets, at typical, so that a slip that a fit sees fails a row of its own
# (design review R14).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cfcfit

cfcbench::main {
    set p [cfcfit::fit_all]
    cfcfit::emit_params $p
    cfcbench::runtime
}
