* cmp_t: comparator trip points, hysteresis, delay at 10 mV overdrive and current,
* at the loop threshold VTH (x1) and at the overload threshold VOVR (x2)
.param vth={1+(vdd-1)/3}
.param vovr={1+0.68*(vdd-1)}
* Sources: VDDA and VDDD from the board (spice/bench_sources.spice). IB stands for the bias
* cell's 5 uA output inside the channel (no board pin) and stays ideal; INN (VTH, VOVR from the
* bias cell) and INP are the measurement's stimulus and stay ideal.
.include $ROOT/spice/bench_sources.spice
x1 inp1 inn1 out1 ib1 vdda 0 vddd comparator
x2 inp2 inn2 out2 ib2 vdda 0 vddd comparator
xvdda vdda 0 board_supply vset={vdd}
xvddd vddd 0 board_supply vset={vddd}
ib1 vdda ib1 5u
ib2 vdda ib2 5u
vinn1 inn1 0 {vth}
vinn2 inn2 0 {vovr}
* a slow +-30 mV triangle for the trip points, then +-10 mV overdrive steps for the delay
vinp1 inp1 0 pwl(0 {vth-0.03} 10u {vth+0.03} 20u {vth-0.03} 20.5u {vth-0.03} 20.501u {vth+0.01} 21u {vth+0.01} 21.001u {vth-0.01} 21.5u {vth-0.01})
vinp2 inp2 0 pwl(0 {vovr-0.03} 10u {vovr+0.03} 20u {vovr-0.03} 20.5u {vovr-0.03} 20.501u {vovr+0.01} 21u {vovr+0.01} 21.001u {vovr-0.01} 21.5u {vovr-0.01})
* wire and bridge input
cl1 out1 0 10f
cl2 out2 0 10f
.control
tran 1n 21.5u
let dh = v(vddd)[0]/2
meas tran tup when v(out1)=$&dh rise=1
meas tran tdn when v(out1)=$&dh fall=1
meas tran tdr when v(out1)=$&dh rise=2
meas tran tdf when v(out1)=$&dh fall=2
meas tran tup2 when v(out2)=$&dh rise=1
meas tran tdn2 when v(out2)=$&dh fall=1
meas tran tdr2 when v(out2)=$&dh rise=2
meas tran ia avg i(v.xvdda.vsrc) from=1u to=9u
let hyst_mv = (tup/10u*0.06 - 0.03)*1000 - ((20u - tdn)/10u*0.06 - 0.03)*1000
let trip_mv = ((tup/10u*0.06 - 0.03)*1000 + ((20u - tdn)/10u*0.06 - 0.03)*1000)/2
let delay_ns = max((tdr-20.5005u)*1e9, (tdf-21.0005u)*1e9)
let hyst_ovr_mv = (tup2/10u*0.06 - 0.03)*1000 - ((20u - tdn2)/10u*0.06 - 0.03)*1000
let delay_ovr_ns = (tdr2-20.5005u)*1e9
let i_ua = -ia*1e6/2
echo "hyst_mv = $&hyst_mv"
echo "trip_mv = $&trip_mv"
echo "delay_ns = $&delay_ns"
echo "hyst_ovr_mv = $&hyst_ovr_mv"
echo "delay_ovr_ns = $&delay_ovr_ns"
echo "i_ua = $&i_ua"
.endc
.end
