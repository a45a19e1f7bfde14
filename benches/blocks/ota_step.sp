* ota_step: integrator transient, one high-range transfer of 4 pC into IN during a 150 ns phase, chamber current 9 uA
*
* The integrator: C_f = 4 pF cap_cmim from OUT to IN, the chamber's 100 pF || 1 Tohm at IN and 9 uA drawn
* out of IN, 0.4 pF on OUT (the VINT pin's 0.3 pF and 0.1 pF of wire). OUT ramps up at 9 uA / 4 pF.
* The injection: C_ref = 4 pF cap_cmim, plate B (top) and plate A, with four sg13_hv_nmos switches
* driven by ideal PWL gates at VDDA with 1 ns edges, as the injector does it:
*   phi1 (recharge, until 230 ns): A to VSSA, B to VREFB (an ideal 1.0 V here);
*   phi2 (transfer, 300 ns to 450 ns): B to IN, A to VREFB; C_ref delivers C_ref (2 VREFB - V(IN)) = 4 pC.
*   Each phase's B switch opens 3 ns before its A switch.
* Start: .ic puts IN at VREF and OUT at VTH - 0.375 V, so that OUT reaches VTH + 0.3 V at the transfer
* (VTH = VREF + (VDDA - VREF)/3), and falls about 1 V to near VTH - 0.7 V.
* Printed:
*   eps_mv      V(IN) at the end of phi2 (450 ns) minus V(IN) 1 ns before it began. The ramp offset
*               I (1 + C_L/C_f)/g_m stands at both instants and so drops out of the difference;
*               what is left is what the transfer left on IN, finite-gain share included.
*   vint_step_v the step of OUT over the transfer with the ramp removed: V(OUT) at 450 ns minus
*               V(OUT) at 299 ns, minus the ramp slope (measured from 249 ns to 299 ns) times 151 ns.
*               Negative: OUT steps down.
*   ramp_offset_mv  VREF - V(IN) just before the transfer (the ramp offset and the OTA's offset).

.param ich = 9u
.param vth = {1.0 + (vdd - 1.0)/3}
.param vrefv = 1.0
.param t1 = 230n
.param t2 = 300n
.param t3 = 450n

* Sources: VDDA and VREF from the board (spice/bench_sources.spice). VREFB stands for the
* buffer's output, IB for the bias cell's 10 uA, the gates for swdrv's outputs: all inside the
* channel, they stay ideal (vref_buf has its own benches).
.include $ROOT/spice/bench_sources.spice
xvdd vdda 0 board_supply vset={vdd}
xvref vref 0 board_vref vset={vrefv}
vrefb vrefb 0 {vrefv}
iib vdda ib 10u

* integrator
xdut vref in out ib vdda 0 ota
cl out 0 0.4p
xcf out in cap_cmim w=51.6u l=51.6u
cdet in 0 100p
rdet in 0 1e12
ich in 0 {ich}

* injection: C_ref and its four switches (30 um / 0.45 um: a few hundred ohms at 2.3 V of gate drive)
xcref pb pa cap_cmim w=51.6u l=51.6u
xs1a pa g1a 0 0 sg13_hv_nmos w=30u l=0.45u ng=4
xs1b pb g1b vrefb 0 sg13_hv_nmos w=30u l=0.45u ng=4
xs2a pa g2a vrefb 0 sg13_hv_nmos w=30u l=0.45u ng=4
xs2b pb g2b in 0 sg13_hv_nmos w=30u l=0.45u ng=4
vg1b g1b 0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0)
vg1a g1a 0 pwl(0 {vdd} {t1+3n} {vdd} {t1+4n} 0)
vg2b g2b 0 pwl(0 0 {t2} 0 {t2+1n} {vdd} {t3} {vdd} {t3+1n} 0)
vg2a g2a 0 pwl(0 0 {t2} 0 {t2+1n} {vdd} {t3+3n} {vdd} {t3+4n} 0)

.ic v(in)=1.0 v(out)={vth - 0.375}

.control
set num_threads=1
save v(in) v(out)
tran 0.1n 480n 0 0.2n
meas tran vin_before find v(in) at=299n
meas tran vin_end find v(in) at=450n
meas tran vo_a find v(out) at=249n
meas tran vo_b find v(out) at=299n
meas tran vo_end find v(out) at=450n
let eps_mv = (vin_end - vin_before) * 1e3
let slope = (vo_b - vo_a) / 50n
let vint_step_v = vo_end - vo_b - slope * 151n
let ramp_offset_mv = (1.0 - vin_before) * 1e3
let slope_v_per_us = slope * 1e-6
echo "eps_mv = $&eps_mv"
echo "vint_step_v = $&vint_step_v"
echo "ramp_offset_mv = $&ramp_offset_mv"
echo "ramp_v_per_us = $&slope_v_per_us"
echo "vint_before_v = $&vo_b"
.endc
.end
