# Model parameters at DESIGN VALUES, NOT FITS: the budgets and nominal figures of
# architecture.md and doc/interfaces.md, one set per corner, for developing and testing the model
# before the fits (cfcfit::fit_all, block runs at the corner) exist. No figure here was measured.
# Keys and units: the contract in doc/model.md (SI units).
#
#   q_l, q_h    C_ref x V_ref: 125 fF and 4 pF at 1.0 V, x 1.1 at ss_cold and x 0.9 at ff_hot (the
#               cap_cmim corner, which sets the full scales 357 / 393 / 321 nA of architecture.md)
#   kdyn_l/_h   the ramp offset (1 + C_L/C_f)/(g_m V_ref) per ampere, C_L = 0.4 pF
#   ileak       1 pA at tt (the stretch row's limit), 10 pA at ff_hot (the injector and OTA budget),
#               0.1 pA at ss_cold
#   tcmp        20 ns (the comparator's budget at 10 mV overdrive), 15 ns at ff_hot
#   vhys        5 mV (inside 3 to 8 mV)
#   vth         VREF + (VDDA - VREF)/3 at 3.3 / 3.0 / 3.6 V
#   gm          3.5 mS at tt, 3.0 mS (the every-corner floor) at ss_cold and ff_hot
#   a0          70 dB
#   cf          4 pF, x 1.1 / x 0.9 with the cap corner
#   vint_lo/_hi the OTA's linear range of the plan, 0.55 V to VDDA - 0.55 V: narrower than the
#               swing that cfcfit::fit_swing reads, so VINT clamps early on these values
set params {
    tt {
        q_l 125e-15  q_h 4.0e-12   kdyn_l 314.3  kdyn_h 314.3  ileak 1e-12
        tcmp 20e-9   vhys 5e-3     vth 1.766667  gm 3.5e-3     a0 3162  cf 4.0e-12
        vint_lo 0.55 vint_hi 2.75
    }
    ss_cold {
        q_l 137.5e-15  q_h 4.4e-12   kdyn_l 363.6  kdyn_h 363.6  ileak 0.1e-12
        tcmp 20e-9     vhys 5e-3     vth 1.666667  gm 3.0e-3     a0 3162  cf 4.4e-12
        vint_lo 0.55   vint_hi 2.45
    }
    ff_hot {
        q_l 112.5e-15  q_h 3.6e-12   kdyn_l 370.4  kdyn_h 370.4  ileak 10e-12
        tcmp 15e-9     vhys 5e-3     vth 1.866667  gm 3.0e-3     a0 3162  cf 3.6e-12
        vint_lo 0.55   vint_hi 3.05
    }
}
