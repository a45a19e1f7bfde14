* loop: integrator loop gain with the chamber's 100 pF at IN, low range (array idle in phi1) and high range (32 units in phi2 on IN)
*
* Two copies of the integrator as the channel connects it (bias cell, ota, C_f, the transistor
* injector on VREFB from vref_buf, both comparators and the 0.3 pF reader on VINT, the wire-load
* estimates), one per range, with the injector's gates held at the phase being judged:
*   low:  both arrays in phi1 (B on VREFB, A on VSSA): no C_ref on IN;
*   high: the high array in phi2 (B on IN, A on VREFB): C_ref = 4 pF on IN through its switches.
* OUT is held near VDDA/2 by a DC path across C_f: 1 GH in series with VDDA/2 - 1.0 V, a short at
* DC (so the operating point sees the OTA as a follower with that offset, a well-posed problem)
* and 6e11 Ohm or more from 100 Hz up (its resonance with C_f and the chamber lies near 0.5 Hz,
* over five decades below the crossover).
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
* The operating point: the integrator has no DC path of its own, and with the first cut's 1 Gohm
* across C_f (and a DC current out of IN to centre OUT) IN was tied to the rest of the circuit by
* a nanosiemens: Newton fell through gmin and source stepping at one corner or another whatever the
* options (design notes, "Simulation cost"). The 1 GH path ties IN to OUT through a voltage
* source at DC instead. That alone still failed at tt, -40 C, 3.0 V (and with the first cut's
* nodesets at 3.6 V): both comparators hang on OUT, and their hysteresis (an output-steered
* current) is bistable, so Newton and gmin stepping wandered across their trip points. Each copy's
* comparators therefore take OUT through 1 uF (a short from 100 Hz up: they load OUT exactly as
* in the channel) and their DC input from a VDDA/2 source through 1 GH (open from 100 Hz up).
* OUT's own DC level is VDDA/2 plus the OTA's offset, so the comparators sit in the state they
* have there, low, 0.17 V or more below VTH. Each part's operating point is then well posed.
* Even so the operating point stayed fragile: at ss_cold the high-range copy's Newton did not meet
* the configuration's reltol 1e-4 (gmin and source stepping failed; it converged with its
* comparators or its injector left out), and under the configuration's KLU solver fast, -40 C,
* 3.6 V failed (one of the crossed corners of the design notes). The loop gain is a small-signal figure about that point,
* so this bench takes ngspice's default reltol 1e-3, 1000 iterations, gmin stepping from the
* outset (noopiter) and the Sparse solver: with these the operating point is found at the three
* corners, at typical at both supply and temperature ends and at fast, -40 C, 3.6 V (OUT within
* 0.1 mV of VDDA/2 in each); not at slow, -40 C, 3.6 V or fast, -40 C, 3.0 V, where no row is
* judged (design notes).
.option itl1=1000 reltol=1e-3 noopiter sparse

vhi hi 0 {vdd}
* the comparators' inputs held at VDDA/2 for the operating point (see above)
vkdc kdc 0 {vdd/2}

* ---- low range: both arrays in phi1
xvddal vddal 0 board_supply vset={vdd}
xvdddl vdddl 0 board_supply vset={vddd}
xvrefl vrefl 0 board_vref
xibl vddal ibiasl 0 board_ibias
xbl ibiasl vrefl iotal ibufl icmpl iovrl vthl vovrl vddal 0 bias
xol vrefl inl xl iotal vddal 0 ota
xcl kl vthl cl icmpl vddal 0 vdddl 0 comparator
xvl kl vovrl ovl iovrl vddal 0 vdddl 0 comparator
ckl xl kl 1u
lkl kl kdc 1e9
crl xl 0 0.3p
vzl yl xl dc 0 ac 1
izl 0 xl dc 0 ac 0
xcfl inl yl cap_cmim w=51.59e-6 l=51.59e-6 m=1
ldcl yl ml 1e9
vdcl ml inl {vdd/2 - 1.0}
cchl inl 0 100p
rchl inl 0 1e12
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
xch kh vthh ch icmph vddah 0 vdddh 0 comparator
xvh kh vovrh ovh iovrh vddah 0 vdddh 0 comparator
ckh xh kh 1u
lkh kh kdc 1e9
crh xh 0 0.3p
vzh yh xh dc 0 ac 1
izh 0 xh dc 0 ac 0
xcfh inh yh cap_cmim w=51.59e-6 l=51.59e-6 m=1
ldch yh mh 1e9
vdch mh inh {vdd/2 - 1.0}
cchh inh 0 100p
rchh inh 0 1e12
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
