* vrefbuf_dip: VREFB dip and settling of vref_buf under the high-range injector's charge draw
*
* The buffer drives 0.5 pF of wiring and 32 injector units (125 fF cap_cmim, four NMOS
* switches each) cycled back to back as the high range is at full rate: 350 ns cycles,
* phi2 (transfer) 150 ns, phi1 (recharge) 100 ns, 50 ns gaps. The injector's IN is an
* ideal 1.0 V (the integrator's virtual ground). At each falling phase the B switch opens
* 3 ns before the A switch, as swdrv does. Gate drives swing 0 to VDDA with 1 ns edges.
* Prints:
*   i_ua      quiescent VDDA current incl. the 10 uA reference, before the first edge
*   vib_v     quiescent voltage of the IB pin (must stay within 0.6 to 1.6 V)
*   vrefb_v   quiescent VREFB (the settled value the figures below are taken against)
*   dip_v     largest drop of VREFB below its quiescent value
*   settle_mv worst |VREFB - quiescent VREFB| 100 ns after each rising phase edge, in mV
*   end2_mv   worst |VREFB - quiescent VREFB| at the end of phi2 (the charge's instant)
*   vref_kick_mv  largest excursion of the VREF pin from its quiescent value (the buffer's
*             input kick into the board's reference impedance)
* Sources: VDDA and VREF from the board (spice/bench_sources.spice). IB stands for the bias cell's output inside the channel (no board pin) and stays an ideal 10 uA;
* VINJ stands for the integrator's virtual ground and the gate drives for swdrv's outputs, both
* inside the channel: they are the bench's stimulus and stay ideal.

.include $ROOT/spice/bench_sources.spice
xvdd vdda 0 board_supply vset={vdd}
VSS  vssa 0 0
xvref vref 0 board_vref
VINJ injin 0 1.0
IB   vdda ib 10u
XDUT vref vrefb ib vdda vssa vref_buf
CW   vrefb 0 0.5p

* one injector unit: 125 fF cap_cmim (9.08 um square: 1.5 fF/um2 + 40 aF/um), B = top plate;
* switches sg13_hv_nmos W = 2 um, L = 0.45 um (the unit switch of the injector's range)
.subckt dipunit IN VREFB VSSA G1A G1B G2A G2B
XC  b a cap_cmim w=9.08u l=9.08u m=1
XS1A a G1A VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XS1B b G1B VREFB VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XS2A a G2A VREFB VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XS2B b G2B IN VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends dipunit

XU1  injin vrefb vssa g1a g1b g2a g2b dipunit
XU2  injin vrefb vssa g1a g1b g2a g2b dipunit
XU3  injin vrefb vssa g1a g1b g2a g2b dipunit
XU4  injin vrefb vssa g1a g1b g2a g2b dipunit
XU5  injin vrefb vssa g1a g1b g2a g2b dipunit
XU6  injin vrefb vssa g1a g1b g2a g2b dipunit
XU7  injin vrefb vssa g1a g1b g2a g2b dipunit
XU8  injin vrefb vssa g1a g1b g2a g2b dipunit
XU9  injin vrefb vssa g1a g1b g2a g2b dipunit
XU10 injin vrefb vssa g1a g1b g2a g2b dipunit
XU11 injin vrefb vssa g1a g1b g2a g2b dipunit
XU12 injin vrefb vssa g1a g1b g2a g2b dipunit
XU13 injin vrefb vssa g1a g1b g2a g2b dipunit
XU14 injin vrefb vssa g1a g1b g2a g2b dipunit
XU15 injin vrefb vssa g1a g1b g2a g2b dipunit
XU16 injin vrefb vssa g1a g1b g2a g2b dipunit
XU17 injin vrefb vssa g1a g1b g2a g2b dipunit
XU18 injin vrefb vssa g1a g1b g2a g2b dipunit
XU19 injin vrefb vssa g1a g1b g2a g2b dipunit
XU20 injin vrefb vssa g1a g1b g2a g2b dipunit
XU21 injin vrefb vssa g1a g1b g2a g2b dipunit
XU22 injin vrefb vssa g1a g1b g2a g2b dipunit
XU23 injin vrefb vssa g1a g1b g2a g2b dipunit
XU24 injin vrefb vssa g1a g1b g2a g2b dipunit
XU25 injin vrefb vssa g1a g1b g2a g2b dipunit
XU26 injin vrefb vssa g1a g1b g2a g2b dipunit
XU27 injin vrefb vssa g1a g1b g2a g2b dipunit
XU28 injin vrefb vssa g1a g1b g2a g2b dipunit
XU29 injin vrefb vssa g1a g1b g2a g2b dipunit
XU30 injin vrefb vssa g1a g1b g2a g2b dipunit
XU31 injin vrefb vssa g1a g1b g2a g2b dipunit
XU32 injin vrefb vssa g1a g1b g2a g2b dipunit

* Phases. phi1 is high from the start (the idle array sits in phi1) and first falls at
* 200 ns; rising edges: phi2 at 250 + k*350 ns, phi1 at 450 + k*350 ns (k = 0..3).
VG1B g1b 0 PULSE({vdd} 0 200n 1n 1n 249n 350n)
VG1A g1a 0 PULSE({vdd} 0 203n 1n 1n 246n 350n)
VG2B g2b 0 PULSE(0 {vdd} 250n 1n 1n 149n 350n)
VG2A g2a 0 PULSE(0 {vdd} 250n 1n 1n 152n 350n)

.control
set num_threads=1
save v(vrefb) v(ib) v(vref) i(v.xvdd.vsrc)
tran 0.1n 1610n 0 0.2n
* uniform 0.1 ns grid: index = t / 0.1 ns
linearize v(vrefb) v(ib) v(vref) i(v.xvdd.vsrc)
if length(time) < 16101
  echo "vrefbuf_dip: transient did not reach its end"
  quit 1
end
let vb = v(vrefb)
let iq = -i(v.xvdd.vsrc)
* quiescent: 100 to 190 ns
let vq = mean(vb[1000,1900])
let i_ua = mean(iq[1000,1900]) * 1e6
let vib = v(ib)
let vib_v = mean(vib[1000,1900])
let dip_v = vq - vecmin(vb[2000,16100])
let vr = v(vref)
let vrq = mean(vr[1000,1900])
let vref_kick_mv = vecmax(abs(vr[2000,16100] - vrq)) * 1e3
* 100 ns after each rising edge (edge = start of the 1 ns gate ramp)
let tchk = vector(8)
let tchk[0] = 350
let tchk[1] = 550
let tchk[2] = 700
let tchk[3] = 900
let tchk[4] = 1050
let tchk[5] = 1250
let tchk[6] = 1400
let tchk[7] = 1600
let settle_mv = 0
let k = 0
while k < 8
  let tk = tchk[k]
  let te = tk - 100
  let e = abs(vb[tk*10] - vq) * 1e3
  echo "edge at $&te ns, error 100 ns later: $&e mV"
  if e > settle_mv
    let settle_mv = e
  end
  let k = k + 1
end
* end of phi2: the B switch opens at 400 + k*350 ns
let end2_mv = 0
let k = 0
while k < 4
  let e = abs(vb[(400 + k*350)*10] - vq) * 1e3
  if e > end2_mv
    let end2_mv = e
  end
  let k = k + 1
end
echo "vrefb_v = $&vq"
echo "vib_v = $&vib_v"
echo "i_ua = $&i_ua"
echo "dip_v = $&dip_v"
echo "settle_mv = $&settle_mv"
echo "end2_mv = $&end2_mv"
echo "vref_kick_mv = $&vref_kick_mv"
.endc
.end
