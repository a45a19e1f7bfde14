* vrefbuf_ac: loop gain of vref_buf (unity-gain follower), GBW and phase margin at 0 and 5 pF
*
* Loop-breaking method. The follower's feedback (OUT to the inverting gate) is a wire inside
* the cell, so no probe can be put in series with it from outside. The feedback factor is
* exactly 1, so the closed-loop gain is H = T/(1 + T), with T the loop gain (return ratio)
* with every load in place (the inverting gate's capacitance, the bench load, the Miller
* network). The bench drives IN with 1 V AC on the 1.0 V DC level, measures H = V(OUT)/V(IN)
* and inverts it: T = H/(1 - H). This holds as long as IN reaches OUT only through the
* differential pair (common-mode gain and feedthrough are errors of order 1/CMRR).
* The DC operating point is the real closed-loop one. Cross-checked against a Tian-probe
* break on a copy of the netlist with the gate split off (doc/design-notes.md): this
* reading is 1 to 2 deg optimistic in phase margin at 5 pF.
*
* Prints gbw0_mhz, gbw5_mhz (unity loop gain at 0 and 5 pF), gbw_mhz (the lower),
* pm0_deg, pm5_deg (worst over every 0 dB crossing). A second copy (XDUT2) drives the load the
* channel gives it: the isolation resistor and the array's decoupling (spice/vrefb_iso.spice)
* with 0 pF and 4.5 pF (the idle high array and its wiring) beyond them; its loop is read at the
* buffer's own output (vrefbo2), where the feedback is taken, and printed as gbw_chan_mhz and
* pm_chan_deg (the lower and the worse of the two loads). The DC loop gain is not printed: at
* low frequency the common-mode gain through the tail is not negligible against 1 - H,
* so H/(1 - H) there is not the loop gain; near the crossover the error is ~1/CMRR.
* Sources: VDDA and VREF from the board (spice/bench_sources.spice). The AC stimulus is the
* reference IC's output (vac = 1); H is taken from the VREF pin (IN) to OUT, so the board's
* impedance and decoupling stay in place and do not enter the ratio. IB stands for the bias
* cell's output inside the channel (no board pin) and stays an ideal 10 uA.

.include $ROOT/spice/bench_sources.spice
.include $ROOT/spice/vrefb_iso.spice
.param cload=0
xvdd vdda 0 board_supply vset={vdd}
VSS  vssa 0 0
xvref vref 0 board_vref vac=1
IB   vdda ib 10u
XDUT vref vrefb ib vdda vssa vref_buf
CL   vrefb 0 {cload}
* the channel's load: isolation, decoupling and the idle array
IB2  vdda ib2 10u
XDUT2 vref vrefbo2 ib2 vdda vssa vref_buf
XISO2 vrefbo2 vrefb2 vssa vrefb_iso
CL2  vrefb2 0 0

.control
set num_threads=1
save v(vrefb) v(vref) v(vrefbo2)
set fail = 0
foreach cl 1e-18 5e-12
  alter CL = $cl
  if $cl < 1e-15
    alter CL2 = 1e-18
  else
    alter CL2 = 4.5e-12
  end
  ac dec 100 10 2e9
  set acplot = $curplot
  foreach which 1 2
  setplot $acplot
  if $which = 1
    let h = v(vrefb) / v(vref)
  else
    let h = v(vrefbo2) / v(vref)
  end
  let t = h / (1 - h)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let f = real(frequency)
  let np = length(f)
* every downward crossing of 0 dB, interpolated in log f; GBW is the last one, and the
* phase margin the worst over all of them (a loop that crosses more than once is judged
* at each crossing)
  let ncross = 0
  let fu = 0
  let pmw = 1000
  let k = 1
  while k < np
    if tdb[k-1] >= 0 & tdb[k] < 0
      let a = tdb[k-1] / (tdb[k-1] - tdb[k])
      let fx = exp(ln(f[k-1]) + a * (ln(f[k]) - ln(f[k-1])))
      let px = 180 + tph[k-1] + a * (tph[k] - tph[k-1])
      let ncross = ncross + 1
      let fu = fx
      if px < pmw
        let pmw = px
      end
    end
    let k = k + 1
  end
  if ncross < 1 | tdb[0] < 20
    set fail = 1
  end
  let gbw = fu / 1e6
  if $which = 1
    if $cl < 1e-15
      set gbw0 = "$&gbw"
      set pm0 = "$&pmw"
    else
      set gbw5 = "$&gbw"
      set pm5 = "$&pmw"
    end
  else
    if $cl < 1e-15
      set gbwc0 = "$&gbw"
      set pmc0 = "$&pmw"
    else
      set gbwc5 = "$&gbw"
      set pmc5 = "$&pmw"
    end
  end
  end
  destroy
end
if $fail > 0
  echo "vrefbuf_ac: no unity-gain crossing found (or no loop gain at DC)"
  quit 1
end
let g0 = $gbw0
let g5 = $gbw5
let gmin = g0
if g5 < g0
  let gmin = g5
end
echo "gbw0_mhz = $gbw0"
echo "gbw5_mhz = $gbw5"
echo "gbw_mhz = $&gmin"
echo "pm0_deg = $pm0"
echo "pm5_deg = $pm5"
let gc = min($gbwc0, $gbwc5)
let pc = min($pmc0, $pmc5)
echo "gbw_chan_mhz = $&gc"
echo "pm_chan_deg = $&pc"
.endc
.end
