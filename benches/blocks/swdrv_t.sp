* swdrv_t: gate drive timing and supply current, high range at full rate into the real injector
* Phases as the controller makes them at full scale: a 7-tick (350 ns) cycle back to back.
xdrv phi1_l phi2_l phi1_h phi2_h g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h vdda 0 vddd 0 swdrv
xinj in vrefb 0 g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h injector
* wire estimate of a high-range gate line from swdrv to the array's spine (spice/addcfc_wires.spice);
* the run along the array is in the injector's extracted netlist (was 100 fF for the whole line)
cw1 g1a_h 0 20f
cw2 g1b_h 0 20f
cw3 g2a_h 0 20f
cw4 g2b_h 0 20f
* IN (the integrator's virtual ground) and VREFB (the buffer's output) are nodes inside the
* channel and stay ideal here; VDDA and VDDD come from the board (spice/bench_sources.spice).
* The phases stand for the controller's outputs (d_cosim bridge, 1 ns edges) and stay ideal.
vin in 0 1.0
vrefb vrefb 0 1.0
.include $ROOT/spice/bench_sources.spice
xvdda vdda 0 board_supply vset={vdd}
xvddd vddd 0 board_supply vset={vddd}
* low range idle in phi1
vp1l phi1_l 0 {vddd}
vp2l phi2_l 0 0
* high range: phi1 falls at 100 ns + k*350 ns, phi2 150..300 ns, phi1 back at 350 ns
vp1h phi1_h 0 pulse({vddd} 0 100n 1n 1n 249n 350n)
vp2h phi2_h 0 pulse(0 {vddd} 150n 1n 1n 149n 350n)
.control
tran 0.05n 1500n 0 1n
let vh = v(vdda)[0]/2
let dh = v(vddd)[0]/2
* third cycle: phi2 rises at 850 ns, falls at 1000 ns; phi1 falls at 800 ns, rises at 1050 ns
meas tran tin2r when v(phi2_h)=$&dh rise=3
meas tran tb2r when v(g2b_h)=$&vh rise=3
meas tran tin2f when v(phi2_h)=$&dh fall=3
meas tran tb2f when v(g2b_h)=$&vh fall=3
meas tran ta2f when v(g2a_h)=$&vh fall=3
meas tran tin1f when v(phi1_h)=$&dh fall=3
meas tran tb1f when v(g1b_h)=$&vh fall=3
meas tran ta1f when v(g1a_h)=$&vh fall=3
meas tran iavg avg i(v.xvdda.vsrc) from=450n to=1500n
meas tran idavg avg i(v.xvddd.vsrc) from=450n to=1500n
let up_ns = (tb2r - tin2r)*1e9
let gap2_ns = (ta2f - tb2f)*1e9
* phi1 opens A (to VSSA) first, phi2 opens B (to IN) first: each gap is the second edge after the first
let gap1_ns = (tb1f - ta1f)*1e9
let gap_min = min(gap1_ns, gap2_ns)
let gap_max = max(gap1_ns, gap2_ns)
let dn_ns = (tb2f - tin2f)*1e9
let i_ua = -iavg*1e6
let id_ua = -idavg*1e6
echo "up_ns = $&up_ns"
echo "dn_ns = $&dn_ns"
echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "i_ua = $&i_ua"
echo "id_ua = $&id_ua"
.endc
.end
