* ota_loop: integrator loop gain, C_f = 4 pF cap_cmim, 100 pF at IN, low range (no C_ref) and high range (C_ref = 4 pF)
*
* Two copies of the integrator, one per range, each with its own OTA:
*   IN (INN) carries the chamber's 100 pF || 1 Tohm and the OTA's own input capacitance;
*   C_f = 4 pF cap_cmim from OUT to IN; OUT carries 0.4 pF (the VINT pin's 0.3 pF and 0.1 pF of wire).
*   High range: C_ref = 4 pF cap_cmim from IN to a 1.0 V source (VREFB) through the transfer switches,
*   taken as 1 kohm for the B switch (plate to IN) and 1 kohm for the A switch (plate to VREFB).
* Bias: OUT sits at VDDA/2. A 1 Gohm resistor across C_f closes the loop at DC, and a DC current
* (VDDA/2 - 1.0 V)/1 Gohm drawn out of IN, as the chamber draws its current, holds OUT there.
* The resistor's pole lies at 40 Hz, five decades below the crossover.
*
* Loop gain: Middlebrook's double injection at the break between the OTA's output (node x, with its
* 0.4 pF) and the feedback network (node y: C_f and the 1 Gohm). Both sides of that node are loaded,
* so both injections are used: run 1 drives the series source vz (V(y) - V(x)), run 2 the shunt source
* iz into x. Tv = -V(x)/V(y) from run 1, Ti = i_x/i_y from run 2, and the loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2), exact for a single loop through the break.
* Printed: crossover frequency (|T| = 1) and phase margin (180 deg + arg T there) of each range.

.param ibias_in = {(vdd/2 - 1.0)/1e9}

* Sources: VDDA and VREF from the board (spice/bench_sources.spice), one board per copy so that
* neither copy's injection reaches the other through a shared rail. The high range's C_ref
* returns to vrefb, an ideal 1.0 V standing for the buffer's output inside the channel (the
* whole channel's loop, with vref_buf, is benches/loop.sp). IB stands for the bias cell's output.
.include $ROOT/spice/bench_sources.spice

* low range
xvddl vddal 0 board_supply vset={vdd}
xvrefl vrefl 0 board_vref
iibl vddal ibl 10u
xdutl vrefl inl xl ibl vddal 0 ota
cll xl 0 0.4p
vzl yl xl dc 0 ac 1
izl 0 xl dc 0 ac 0
xcfl yl inl cap_cmim w=51.6u l=51.6u
rdcl yl inl 1e9
cdetl inl 0 100p
rdetl inl 0 1e12
idcl inl 0 {ibias_in}

* high range
xvddh vddah 0 board_supply vset={vdd}
xvrefh vrefh 0 board_vref
vrefb vrefb 0 1.0
iibh vddah ibh 10u
xduth vrefh inh xh ibh vddah 0 ota
clh xh 0 0.4p
vzh yh xh dc 0 ac 1
izh 0 xh dc 0 ac 0
xcfh yh inh cap_cmim w=51.6u l=51.6u
rdch yh inh 1e9
cdeth inh 0 100p
rdeth inh 0 1e12
idch inh 0 {ibias_in}
rswb inh bh 1k
xcref bh ah cap_cmim w=51.6u l=51.6u
rswa ah vrefb 1k

.control
set num_threads=1
op
let vmid = v(vddal) / 2
if abs(v(xl) - vmid) > 0.1
  echo "Error: OUT of the low-range copy is not near VDDA/2"
end
if abs(v(xh) - vmid) > 0.1
  echo "Error: OUT of the high-range copy is not near VDDA/2"
end
let tmp = v(xl)
set out_low = "$&tmp"
let tmp = v(xh)
set out_high = "$&tmp"
* run 1: voltage injection
ac dec 100 100 1g
set pv = $curplot
* run 2: current injection
alter @vzl[acmag] = 0
alter @vzh[acmag] = 0
alter @izl[acmag] = 1
alter @izh[acmag] = 1
ac dec 100 100 1g
let tvl = -{$pv}.v(xl) / {$pv}.v(yl)
let tvh = -{$pv}.v(xh) / {$pv}.v(yh)
let til = (1 + i(vzl)) / (-i(vzl))
let tih = (1 + i(vzh)) / (-i(vzh))
let tl = (tvl*til - 1) / (tvl + til + 2)
let th = (tvh*tih - 1) / (tvh + tih + 2)
let tl_mag = mag(tl)
let th_mag = mag(th)
let tl_pm = 180 + cph(tl) * 180 / pi
let th_pm = 180 + cph(th) * 180 / pi
meas ac fu_l_hz when tl_mag=1 fall=1
meas ac fu_h_hz when th_mag=1 fall=1
meas ac pm_l find tl_pm at=fu_l_hz
meas ac pm_h find th_pm at=fu_h_hz
let t0 = tl_mag[0]
let tmp = db(t0)
set t_low_100hz_db = "$&tmp"
let tmp = fu_l_hz / 1e6
echo "fu_low_mhz = $&tmp"
let tmp = fu_h_hz / 1e6
echo "fu_high_mhz = $&tmp"
echo "pm_low_deg = $&pm_l"
echo "pm_high_deg = $&pm_h"
echo "out_low_v = $out_low"
echo "out_high_v = $out_high"
echo "t_low_100hz_db = $t_low_100hz_db"
.endc
.end
