* bias_dc: bias output currents into 1.0 V and 1.6 V loads, VTH and VOVR against their targets,
* the bias cell's own supply current (IBIAS included) and the IBIAS pin's voltage
* Sources: VDDA, VREF and IBIAS from the board (spice/bench_sources.spice), IBIAS with its
* 50 Mohm output resistance (i_own counts what it adds)
.include $ROOT/spice/bench_sources.spice
xb ibias vref ib_ota ib_buf ib_cmp ib_ovr vth vovr vdda 0 bias
xvdda vdda 0 board_supply vset={vdd}
xvref vref 0 board_vref
xiref vdda ibias 0 board_ibias
* the receiving cells hold their IB pins between 0.6 and 1.6 V
vo1 ib_ota 0 {vload}
vo2 ib_buf 0 {vload}
vo3 ib_cmp 0 {vload}
vo4 ib_ovr 0 {vload}
.param vload=1.0
.control
op
let i_ota = i(vo1)*1e6
let i_buf = i(vo2)*1e6
let i_cmp = i(vo3)*1e6
let i_ovr = i(vo4)*1e6
let vth_err = (v(vth) - (1 + (v(vdda)-1)/3))*1000
let vovr_err = (v(vovr) - (1 + 0.68*(v(vdda)-1)))*1000
let i_own = (-i(v.xvdda.vsrc) - i(vo1) - i(vo2) - i(vo3) - i(vo4))*1e6
let i_vref = -i(v.xvref.vsrc)*1e6
let vth = v(vth)
let vovr = v(vovr)
* the IBIAS pin, and what it leaves the board's source below the VDDA regulator's output
let vibias = v(ibias)
let vibias_hr = v(xvdda.src) - v(ibias)
echo "i_ota_ua = $&i_ota"
echo "i_buf_ua = $&i_buf"
echo "i_cmp_ua = $&i_cmp"
echo "i_ovr_ua = $&i_ovr"
echo "vth_v = $&vth"
echo "vth_err_mv = $&vth_err"
echo "vovr_v = $&vovr"
echo "vovr_err_mv = $&vovr_err"
echo "i_own_ua = $&i_own"
echo "i_vref_ua = $&i_vref"
echo "vibias_v = $&vibias"
echo "vibias_headroom_v = $&vibias_hr"
alterparam vload=1.6
reset
op
let i_ota16 = i(vo1)*1e6
let i_cmp16 = i(vo3)*1e6
echo "i_ota_1v6_ua = $&i_ota16"
echo "i_cmp_1v6_ua = $&i_cmp16"
.endc
.end
