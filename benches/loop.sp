* loop: integrator loop gain with the chamber's 100 pF at IN, low range (array idle in phi1) and high range (32 units in phi2 on IN)
*
* Two copies of the integrator as the channel connects it (bias cell, ota, C_f, the transistor
* injector on VREFB from vref_buf, both comparators and the 0.3 pF reader on VINT, the wire-load
* estimates), one per range, with the injector's gates held at the phase being judged:
*   low:  both arrays in phi1 (B on VREFB, A on VSSA): no C_ref on IN;
*   high: the high array in phi2 (B on IN, A on VREFB): C_ref = 4 pF on IN through its switches.
* OUT is held near VDDA/2 by 1 Gohm across C_f and a DC current drawn out of IN (the pole at
* 40 Hz lies five decades below the crossover).
* Loop gain: Middlebrook's double injection at the break between the OTA's output (x, with the
* comparators, the reader and the VINT wire) and C_f (y): run 1 drives vz (V(y) - V(x)), run 2
* the shunt source iz into x; Tv = -V(x)/V(y), Ti = i_x/i_y, T = (Tv Ti - 1)/(Tv + Ti + 2).
* Each copy has its own board (spice/bench_sources.spice: supplies, VREF, IBIAS with their
* impedances and decoupling), so that neither copy's injection reaches the other through a
* shared rail. The held gate drives (hi) stand for swdrv's outputs inside the channel and stay
* ideal: they carry no AC signal.

.include $ROOT/spice/addcfc_wires.spice
.include $ROOT/spice/vrefb_iso.spice
.include $ROOT/spice/bench_sources.spice
.param idc = {(vdd/2 - 1.0)/1e9}
* starting guesses for the operating point (the integrator with 1 Gohm across C_f is stiff)
* and more Newton iterations before gmin stepping: with 100 (the default) the operating point fell
* through gmin and source stepping to a transient one at tt once the comparator's hysteresis became
* an output-steered current, and at tt, -40 C, 3.6 V before (design notes, crossed corners). At
* the configuration's reltol 1e-4 the same fall happened at ss_cold and the transient fallback left
* OUT far from VDDA/2; gmin stepping from the outset (noopiter) found it there but not at tt, -40 C,
* 3.0 V, and a 20 ms fallback did not settle it. This bench takes reltol 1e-3, at which the
* sign-off run of 8bb8c71 found its operating point everywhere; the run of 70832eb then lost it at
* tt, -40 C, 3.6 V (signoff/pending). The loop gain is a small-signal figure about that point.
.option itl1=1000 reltol=1e-3
.nodeset v(inl)=1.0 v(inh)=1.0 v(xl)={vdd/2} v(xh)={vdd/2} v(yl)={vdd/2} v(yh)={vdd/2} v(vthl)={1+(vdd-1)/3} v(vthh)={1+(vdd-1)/3}

vhi hi 0 {vdd}

* ---- low range: both arrays in phi1
xvddal vddal 0 board_supply vset={vdd}
xvdddl vdddl 0 board_supply vset={vddd}
xvrefl vrefl 0 board_vref
xibl vddal ibiasl 0 board_ibias
xbl ibiasl vrefl iotal ibufl icmpl iovrl vthl vovrl vddal 0 bias
xol vrefl inl xl iotal vddal 0 ota
xcl xl vthl cl icmpl vddal 0 vdddl comparator
xvl xl vovrl ovl iovrl vddal 0 vdddl comparator
crl xl 0 0.3p
vzl yl xl dc 0 ac 1
izl 0 xl dc 0 ac 0
xcfl inl yl cap_cmim w=51.59e-6 l=51.59e-6 m=1
rdcl yl inl 1e9
cchl inl 0 100p
rchl inl 0 1e12
idl inl 0 {idc}
xbufl vrefl vrefbol ibufl vddal 0 vref_buf
xisol vrefbol vrefbl 0 vrefb_iso
xinjl inl vrefbl 0 hi hi 0 0 hi hi 0 0 injector
xwl inl xl vrefbl vthl cl ovl hi hi 0 0 hi hi 0 0 0 addcfc_wires

* ---- high range: the high array in phi2, the low one in phi1
xvddah vddah 0 board_supply vset={vdd}
xvdddh vdddh 0 board_supply vset={vddd}
xvrefh vrefh 0 board_vref
xibh vddah ibiash 0 board_ibias
xbh ibiash vrefh iotah ibufh icmph iovrh vthh vovrh vddah 0 bias
xoh vrefh inh xh iotah vddah 0 ota
xch xh vthh ch icmph vddah 0 vdddh comparator
xvh xh vovrh ovh iovrh vddah 0 vdddh comparator
crh xh 0 0.3p
vzh yh xh dc 0 ac 1
izh 0 xh dc 0 ac 0
xcfh inh yh cap_cmim w=51.59e-6 l=51.59e-6 m=1
rdch yh inh 1e9
cchh inh 0 100p
rchh inh 0 1e12
idh inh 0 {idc}
xbufh vrefh vrefboh ibufh vddah 0 vref_buf
xisoh vrefboh vrefbh 0 vrefb_iso
xinjh inh vrefbh 0 hi hi 0 0 0 0 hi hi injector
xwh inh xh vrefbh vthh ch ovh hi hi 0 0 0 0 hi hi 0 addcfc_wires

.control
op
let vmid = v(vddal)/2
if abs(v(xl) - vmid) > 0.15
  echo "Error: OUT of the low-range copy is not near VDDA/2"
end
if abs(v(xh) - vmid) > 0.15
  echo "Error: OUT of the high-range copy is not near VDDA/2"
end
ac dec 100 100 1g
set pv = $curplot
alter @vzl[acmag] = 0
alter @vzh[acmag] = 0
alter @izl[acmag] = 1
alter @izh[acmag] = 1
ac dec 100 100 1g
let tvl = -{$pv}.v(xl)/{$pv}.v(yl)
let tvh = -{$pv}.v(xh)/{$pv}.v(yh)
let til = (1 + i(vzl))/(-i(vzl))
let tih = (1 + i(vzh))/(-i(vzh))
let tl = (tvl*til - 1)/(tvl + til + 2)
let th = (tvh*tih - 1)/(tvh + tih + 2)
let tl_mag = mag(tl)
let th_mag = mag(th)
let tl_pm = 180 + cph(tl)*180/pi
let th_pm = 180 + cph(th)*180/pi
meas ac fu_l when tl_mag=1 fall=1
meas ac fu_h when th_mag=1 fall=1
meas ac pm_l find tl_pm at=fu_l
meas ac pm_h find th_pm at=fu_h
let fu_low_mhz = fu_l/1e6
let fu_high_mhz = fu_h/1e6
echo "pm_low_deg = $&pm_l"
echo "pm_high_deg = $&pm_h"
echo "fu_low_mhz = $&fu_low_mhz"
echo "fu_high_mhz = $&fu_high_mhz"
.endc
.end
