# addcfc design notes

Each design failure in a few lines: what failed, its cause, its fix, and the run that showed it.

## vref_buf (VREF buffer for the injector)

Schematic `xschem/vref_buf.sch`; benches `benches/blocks/vrefbuf_{dip,ac,offset}.sp`, run with
`signoff sim signoff/addcfc.toml BENCH --corner C`. Every figure here is from the schematic netlist.

**Topology.** A two-stage Miller op-amp used as a unity-gain follower. The NMOS pair M1/M2
(200/1.5 um, weak inversion) drives the PMOS mirror M3/M4 (12/1.5 um). The output stage is
the PMOS common-source M6 (400/0.4 um) over the NMOS sink M7, compensated by a Miller
CC (cap_cmim, 2.06 pF) with the nulling resistor RZ (rppd, 3.2 kOhm). OUT drives M1's gate.
IB is sunk by the diode MB (20/4 um) and mirrored 3x into the tail M5 (30 uA) and 9.5x into
M7 (95 uA). Quiescent current: 10 + 30 + 95 = 135 uA.

Why an NMOS pair with a PMOS output: each phase edge pulls VREFB down, never up. When
VREFB dips, CC drags M6's gate down with it and M6 sources milliamperes. The dip is undone in
about 5 ns, and what follows is small-signal settling at the loop's bandwidth. A PMOS pair
would need an NMOS output stage, and then the 4 pC would have to come from its 95 uA
current-source load: about 40 ns of slewing. The price is headroom: with IN at 1.0 V the
tail keeps only 0.24 V at ss_cold. So the pair runs at W/L = 133 (Vgs 0.60 to 0.76 V), and
the mirror runs at W/L = 5 (Vdsat 0.19 V).

| figure | bench | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|---|
| quiescent current incl. IB (i_ua) | vrefbuf_dip | 135.0 uA | 134.4 uA | 135.4 uA | <= 140 uA |
| IB pin (vib_v) | vrefbuf_dip | 0.78 V | 0.87 V | 0.69 V | 0.6 to 1.6 V |
| largest dip (dip_v) | vrefbuf_dip | 0.648 V | 0.684 V | 0.615 V | (~0.9 V expected) |
| error 100 ns after each edge (settle_mv) | vrefbuf_dip | 0.0023 mV | 0.0008 mV | 0.0022 mV | <= 0.5 mV |
| error at the end of phi2 (end2_mv) | vrefbuf_dip | 0.0006 mV | 0.0006 mV | 0.0006 mV | |
| unity loop gain, 0 pF (gbw0_mhz) | vrefbuf_ac | 32.2 MHz | 52.2 MHz | 26.4 MHz | >= 20 MHz |
| unity loop gain, 5 pF (gbw5_mhz) | vrefbuf_ac | 26.1 MHz | 35.0 MHz | 22.3 MHz | >= 20 MHz |
| phase margin, 0 pF (pm0_deg) | vrefbuf_ac | 107.3 deg | 112.6 deg | 97.8 deg | >= 60 deg |
| phase margin, 5 pF (pm5_deg) | vrefbuf_ac | 72.4 deg | 74.2 deg | 65.3 deg | >= 60 deg |
| offset, nominal (vos_mv) | vrefbuf_offset | 1.75 mV | 1.53 mV | 2.16 mV | |
| offset, 100 mismatch samples | vrefbuf_offset | mean 1.87 mV, sigma 0.735 mV, 3 sigma 2.20 mV | | | 3 sigma <= 3 mV |

Under 10 mismatch samples at tt (vrefbuf_dip), i_ua spans 132.8 to 137.0 uA (sigma 1.1 uA) and
settle_mv stays below 0.0024 mV. A hand sweep of the load in vrefbuf_ac found the phase margin
falling steadily from 0 to 6 pF at every corner, so 5 pF is the worst load in the range. At
ff_hot, 6 pF gives 61.5 deg and 21.3 MHz.

Why the dip is 0.62 to 0.68 V, not 0.9 V: about 1 pF of the cell's own capacitance sits on
OUT alongside the bench's 0.5 pF (M1's gate, the M6 and M7 drains, CC's bottom plate), and M6
starts sourcing within the 1 ns gate edge. The bench's injector model is 32 units of a 125 fF
cap_cmim (9.08 um square) with four sg13_hv_nmos switches each, W = 2 um and L = 0.45 um, gates
0 to VDDA with 1 ns edges. At each falling phase B opens 3 ns before A. The runs cover four
back-to-back 350 ns cycles.

The settling has a large margin. To close the first cut, the limits were GBW and phase margin
at ff_hot with 5 pF. The dip settles about 200 times inside its budget.

### Failures and fixes

- **Ringing after the dip, low phase margin (first cut).** M3/M4 were 40/2 um, CC 1 pF and RZ 3 kOhm.
  At tt: pm5 34 deg, and 0.54 mV left 100 ns after an edge, after ringing with a 40 ns period
  (vrefbuf_dip, vrefbuf_ac, hand runs on a draft netlist). Cause: at 10 uA, the 0.5 pF mirror
  put a pole-zero doublet at ~30 MHz, right at the crossover, and the 5 pF second pole was too
  close as well. Fix: a small strong-inversion mirror (12/1.5 um, pole ~60 MHz), CC 2.06 pF,
  M6 at the 0.4 um minimum length, and RZ retuned. Result: pm5 72 deg and settle_mv 0.002 mV at tt.
- **0 pF crossover running away with RZ.** With RZ = 5 kOhm, gbw0 was 75 MHz at ss_cold and
  pm0 fell to 42 deg at RZ = 10 kOhm (hand sweeps of vrefbuf_ac). Cause: above the zero the
  loop gain flattens near gm1*RZ, and gm1 is highest at ss_cold. Fix: RZ 3.2 kOhm, with CC
  setting the margin.
- **Tail at the edge of saturation (near miss).** The first mirror was W/L = 2.5 with 0.3 V of
  overdrive: M5's Vdsat was 0.26 V at tt. The pair leaves the tail 0.33 V at tt and 0.25 V at
  ss_cold (operating point, hand run). Fix: the mirror at W/L = 5, which gives Vdsat 0.19 V with the
  IB pin still at 0.69 V at ff_hot.
- **Offset sigma 0.89 mV (3 sigma 2.67 mV, 90% of the budget).** That was with an 8/1 um
  mirror and a 25 uA tail (vrefbuf_offset, tt, 100 samples). Cause: referred to the input, the
  mirror's Vt mismatch goes as 1/L in strong inversion, and the kit's 3 nm absolute length
  mismatch costs 0.3% of current at L = 1 um. Fix: mirror L = 1.5 um, and the tail raised to
  30 uA (the output stage cut to 95 uA) for more gm1. Now sigma is 0.735 mV.
- **Supply current spread.** i_ua spread with sigma 2.2 uA (mean + 3 sigma 142 uA) when MB
  was 10/2 um (vrefbuf_dip, tt, 10 samples). Cause: MB's Vt mismatch scales all 125 uA
  together. Fix: MB, M5 and M7 at L = 4 um, with MB at 80 um2. Now sigma is 1.1 uA.
- **Bench: stray figures and a false DC gain.** The first vrefbuf_ac used `meas`, whose own
  `fu = ...` lines signoff read as figures. It also printed a DC loop gain of 110 dB at ff_hot
  against ~70 dB at the other corners. Cause: at low frequency the common-mode gain through
  the tail is not small against 1 - H, so H/(1 - H) is not the loop gain there. Fix: the
  crossings are found in a control loop without `meas`, and no DC gain is printed.

### Loop-gain method (vrefbuf_ac)

The feedback is a wire inside the cell, so no probe can be placed in series with it from a
deck. With a feedback factor of exactly 1, the follower's H = V(OUT)/V(IN) equals T/(1 + T),
and the bench prints T = H/(1 - H), with every load in place. As a cross-check, the same
netlist was run with M1's gate split off to its own port, and the loop was broken there with a
Tian/Middlebrook probe: a series voltage source and a shunt current source, giving
T = (Tv*Ti - 1)/(Tv + Ti + 2). The results, as 0 pF / 5 pF pairs:

| corner | unity gain, Tian probe | phase margin, Tian probe | unity gain, bench | phase margin, bench |
|---|---|---|---|---|
| tt | 33.3 / 26.2 MHz | 104.5 / 70.7 deg | 32.2 / 26.1 MHz | 107.3 / 72.4 deg |
| ss_cold | 55.5 / 34.9 MHz | 106.4 / 72.1 deg | 52.2 / 35.0 MHz | 112.6 / 74.2 deg |
| ff_hot | 27.1 / 22.4 MHz | 95.7 / 64.0 deg | 26.4 / 22.3 MHz | 97.8 / 65.3 deg |

The closed-loop reading is 1 to 2 deg optimistic at 5 pF. The 5 pF margin at ff_hot is
therefore 64.0 deg by the exact break.

### Open items

- **Systematic offset.** VREFB sits 1.5 to 2.2 mV above VREF over the corners (1.87 mV mean
  at tt). M3's Vsg (1.0 V at 15 uA, strong inversion for matching) differs from M6's (0.61 V
  at 95 uA, weak inversion for gm6), so M4 and M2 run at a different Vds from M3 and M1. It
  is a fixed shift of VREFB, shared by both ranges and taken out by the same-corner gain
  calibration. If |mean| + 3 sigma is wanted (4.1 mV now), a wider mirror trades PM for it:
  24/1.5 um gave 1.24 mV for 1 deg less margin (hand run on an earlier bias sizing). A cascode on
  the pair should remove most of it (not tried).
- **Kicks at the pins.** At each edge the pair's tail and M6's gate move by tens to hundreds
  of mV. Through M2's gate this returns up to ~40 fC (0.24 mA peak) to the VREF pin, which is
  also the OTA's INP. IB moves by 12 mV for ~20 ns (tt, hand run of vrefbuf_dip). With the
  board's VREF source (doc/interfaces.md) the pin moves by 1.24 to 1.35 mV at the edges
  (vrefbuf_dip.vref_kick_mv), and the conversion figures do not move: see "Bench sources and
  the VREF kick" below.
- **GBW margin at ff_hot** is 11% (22.3 MHz) and the PM margin 4 to 5 deg. Extraction will
  eat into both, not into the dip settling.
## ota (integrator OTA)

PMOS-input folded cascode, single-ended (xschem/ota.sch). IB (10 uA) sinks into the cascoded diode
MNCR/MNR; the sinks MN5/MN6 are 20 x MNR (200 uA each), the tail MPT is 68 x MPR (340 uA), and three
5 uA branches make VBP1 (MN3/MN3C into MPR), VBN2 (MPB1 into MNB2) and VBP2 (MN4/MN4C out of MPB2).
The input pair is 8 units of 450/0.45 a side (3600/0.45), 170 uA a side near weak inversion; the
cascode branches carry 30 uA each into a cascoded PMOS mirror. MNST starts the bias loop.
Total 425 uA with the reference (ota_dc, tt).

Figures of the schematic (signoff sim, benches in benches/blocks/ and benches/offset.sp):

| figure | tt | ss_cold | ff_hot | budget | bench |
|---|---|---|---|---|---|
| g_m (mS) | 3.65 | 4.40 | 3.14 | >= 3.5 tt, >= 3.0 | ota_dc |
| A0 min over OUT 0.55 V .. VDDA-0.55 V (dB) | 77.9 | 79.2 | 73.8 | >= 70 | ota_dc |
| supply current incl. IB (uA) | 425.4 | 425.3 | 425.5 | <= 440 | ota_dc |
| IB pin (V) | 0.767 | 0.856 | 0.678 | 0.6 .. 1.6 | ota_dc |
| input capacitance, OUT at AC ground (pF) | 3.76 | 3.79 | 3.82 | about 3 | ota_dc |
| loop f_u low / high range (MHz) | 4.88 / 4.71 | 5.95 / 5.73 | 4.15 / 4.02 | about 4 | ota_loop |
| phase margin low / high range (deg) | 81.1 / 81.9 | 80.5 / 81.5 | 81.5 / 82.1 | >= 70 (row 60) | ota_loop |
| transfer residue eps at the end of phi2 (mV) | 0.15 | 0.01 | 0.39 | <= 1.5 | ota_step |
| VINT step, ramp removed (V) | -1.018 | -1.015 | -1.018 | 1 V down | ota_step |
| ramp offset at 9 uA (mV) | 2.75 | 2.26 | 3.21 | 2.9 (R7) | ota_step |
| start-up: supply current after power-up (uA) | 425.5 | 425.4 | 425.6 | starts | ota_start |

Offset (offset bench, tt, 100 mismatch samples): mean 0.002 mV, sigma 0.502 mV, |mean| + 3 sigma =
1.51 mV (aim 4.5 mV, row 6 mV).

Failures met on the way:

- Tail 381 uA, not 340, and cascode branches 13 uA, not 30 (first cut, hand netlist, op at tt). Cause:
  MN3, the 5 uA mirror into the tail's reference diode, stood at VDS 2.3 V against 0.24 V at MNR; with
  L = 2 um that is +12% of current, and the cascode branch current is the small difference of the
  sink and half the tail. Fix: MN3 and MN4 cascoded by MN3C/MN4C at the density of MNCR, so every NMOS
  mirror copies IB at the same VDS. Branch currents 29.1-29.8 uA over the three corners (op of the final netlist).
- g_m 2.92 mS and A0 64.7 dB at tt (ota_dc, first sizes). Cause: the sinks (VDS 0.23 V, VDSAT 0.24 V)
  and the PMOS mirror (VSD 0.20 V, VDSAT 0.21 V) sat in triode: 118 uS of sink conductance at the
  folding node against 0.5 mS of cascode g_m lost 21% of the pair's current and left 1.2 Mohm of
  output resistance. Fix: sinks 2x wider and 3 um long, cascodes wider (162/1 and 120/1), VBN2 and
  VBP2 diodes made weaker so the folding nodes sit at 0.30-0.39 V and the mirror at 0.24-0.30 V.
  The sink's conductance falls slowly past VDSAT (23 uS at VDS 0.35 V for L = 2 um, 13 uS at 4 um);
  3 um was the compromise with area and the IB node's capacitance. Folding loss now 4.5%.
- Offset sigma 1.38 mV with the pair as one 3600/0.45 device a side (40 samples, hand runs at tt).
  Cause: the kit's mismatch draws dL (3 nm) and dW once per instance, not scaled with area; at
  L = 0.45 um the offset moves 0.3 mV per nm of dL (short-channel VTH roll-off plus W/L), which gives
  1.26 mV of sigma against 0.16 mV from VTH mismatch. Fix: 8 separate units per side, to be drawn
  interleaved (common centroid), so the draws average: sigma 0.50 mV. A longer pair would cut the
  same term (0.17 mV/nm at 0.6 um, 0.10 at 0.8 um) at 1.8x to 3.2x the gate area and so the input capacitance. The layout
  must keep the 8 units separate and interleaved for the figure to hold.
- Dead bias state at power-up at tt and ss_cold (ota_start, before MNST): the loop MPB1 > MNB2 > MN3C >
  MPR can sit with no current; IB then climbs to the bias cell's compliance (VDDA - 0.8 V) and the OTA
  draws nothing. The operating point hides it (it finds the live state). Fix: MNST (gate IB, drain
  VBP1, source VBN2) conducts only when IB rises above VBN2 + VTH; running, its VGS is -0.24 to -0.34 V.
  ota_start prints the supply current after a 5 us supply ramp and fails the run if the OTA is dead.
- Missed, left: input capacitance 3.8 pF against "about 3 pF". Cause: the pair's gate-drain overlap
  (0.6 pF a side) sees the folding node, whose impedance 1/(g_m + g_mb of MN8) = 1.3 kohm gives a
  voltage gain of about 2.5 (Miller), on top of half the 2.8 pF gate-to-source/well capacitance.
  Cutting it costs g_m at ff_hot (narrower pair) or current (more cascode g_m). Its effect is in the
  loop and step benches (beta 0.037 low range); f_u and phase margin hold.
- Note: the kit's PSP cards model no gate current for sg13_hv devices, so the OTA's share of input
  leakage is zero in simulation (ota_dc iin_pa ~ 1e-5 pA).
## Controller (rtl/, tb/rtl/, benches/blocks/ctrl_cosim.sp)

- **A 57-bit d_cosim output hung ngspice.** The first `ctrl_cosim.sp` ran 10 minutes for 21 of
  its 43 us, and every controller output stayed at 0. Cause: ngspice 45's Icarus shim (ivlng)
  holds each Verilog port in one 32-bit word; a wider port loses its upper bits and its bit loop
  never ends (a 40-bit test module in build/ hung the same way). Fix: `addcfc_cosim` carries
  `vout` on two ports, 31 + 26 bits; d_cosim fills the ports in order, each MSB first, so the
  node list of doc/interfaces.md is unchanged. `ctrl_cosim.sp` then ran in 4 s: COUNT at the
  second WIN = 5 = phi2 pulses of that window, TICKS = 400, `cosim_ok = 1`.
- **ivlng passes changes only.** An output that holds one value from time 0 never reaches
  ngspice (its bridge reads 0). Every controller output goes through X at power-up, so none is
  affected; a co-simulated top must not tie an output to a constant.
- **A wrong `sim_args` path hangs ngspice instead of failing** (a deck run from another
  directory, or `$ROOT/...`, which ngspice does not expand). Fix: `make rtl` writes
  `build/rtl/addcfc_cosim.inc` with the image's absolute path; a deck `.include`s it relative to
  itself, runs from any directory, and stops at once (exit 1) if `make rtl` has not been run.
- **Clock power over the logic budget.** With both-edge registers for COUNT, TICKS and the grid
  the controller needed about 290 flops. The next version (grid and count on rising edges,
  COUNT in latches, TICKS from the lateness of the window edges) had 103 flops and drew
  71.5 uW in OpenSTA (typical 1.2 V library, 10 MHz, ideal clock) against 50 uW. Cause: a flop
  clocked at 10 MHz draws about 0.55 uW whatever its data. Fix: clock gates (`addcfc_cg`, the
  function of sg13g2_lgcp_1) on the count (clocked only when it counts or restarts), the grid's
  upper 20 bits (on carries) and the registers loaded at WIN: 43 uW with the gates mapped to
  sg13g2_lgcp_1. The margin is thin once clock-tree buffers are added; further levers: gate
  `route` and `pend`, one synchroniser chain for `ovr`. Both power figures are from a
  pre-layout mapping and OpenSTA power run made while designing, whose scripts were not kept;
  the flow's power report is to replace them (signoff/pending, `logic_flow`).
- **Bench: `$isunknown` lied.** In Icarus 13, `$isunknown` inside an automatic task returned 1
  for known vectors: 66 158 false misses in the first bench run. The bench tests for X with an
  XOR reduction instead.
- **Bench: a lost WIN hung the bench.** A planted bug that stopped WIN (grid gate without the
  wrap) ran into the bench's time-out, which counts as a failure to run, not as a catch. WIN
  waits now give up after two window lengths and count a miss.
- **ngspice control language:** `>` in a `let` expression is read as output redirection; the
  deck compares with `gt` and `lt`.
- **R28: `tw` changed while the controller runs.** The review changed `tw` at window edges: at
  WIN's rise 13 of 16 windows read a wrong TICKS (a 20.2 us window read 5 200 ns); at WIN's fall
  TICKS still changed after the WIN tick; a new length at or below the clocks the grid had
  already counted missed its equality compare, and the window ran 2^24 clocks. Cause: TICKS was
  computed from the live `tw`, and the grid ended on `grid == tw - 1`, also live. Fix: `tw_q`,
  the length of the window in progress, follows the pin in reset and loads it once a window at
  the count's restart (the first rising edge after the WIN tick, when the grid has counted at
  most 4 clocks); the grid ends on `tw_q`; TICKS is latched at the WIN with the window registers
  (2 tw_q + the lateness terms) and reads 0 until the first WIN; lengths of 8 clocks or more.
  The bench's new case `tws` (65 windows of 8 to 200 clocks, lengths loaded at WIN's rise, at
  its fall and in mid-window, WIN 0 to 6 ticks late, every slot taken, idle and the loop) fails
  the old controller in 5 128 checks (WINs up to 188 ticks from their nominal edges) and passes
  the new one; `make rtl-test` at tree 6ac0b27: failures 0. Cost: 70 more flops (103 to 173 in
  synthesis: 24 for `tw_q`, 52 for TICKS on both edges, less 6 of the old lateness register),
  cells 914 to 1 263 and 13 795 to 20 802 um2 routed, and routed power 55.9 to 58.7 uW (full
  scale, `signoff sim signoff/addcfc.toml flow` at tree 0376779; 0376779 and 6ac0b27 hold the
  same controller and flow), clock gates still four.
- **R28, first cut: `tw_q` on the count's clock gate drew 12 uW.** With `tw_q` on the count's
  gate (opened also in reset) the routed power read 67.8 uW (`signoff sim signoff/addcfc.toml
  flow` at tree 9c646b8). Cause, from OpenSTA's power by instance on
  that run: that gate opens at every count (a transfer every 7 ticks at full scale), so `tw_q`'s
  24 flops drew 3.7 uW and the gate's tree doubled (2.2 uW); and the lateness, which follows the
  tick parity at every tick, toggled the D pins of the stopped window registers, 0.23 uW a flop
  for the four it reached. Fix: `tw_q` on the grid's gate (open every 16 clocks, and now also in
  reset and at the count's restart, where the grid's upper bits reload the zeros they hold):
  0.9 uW; the lateness held at 0 away from a WIN: the window registers 0.5 uW against 2.3.
- **Bench: Icarus 13 crashed on a queue in an automatic task.** The first `tws` case passed its
  list to an automatic task as a queue; vvp stopped with a segmentation fault, as a ten-line
  module passing a queue or a dynamic array to an automatic task did. Fix: the list and the WIN
  records are queues of the module.
- **Bench: the case's own schedule check off by one.** The first `tws` run missed 61 checks
  ("window opened by WIN 5 of the list ran 13 clocks, not 12"): the bench compared the window a
  WIN opens with the length loaded at the WIN before. Fix: the window WIN j opens has the length
  loaded at WIN j (in mid-window mode the one loaded during the window before).
- **Bench around the model: a forced expression is evaluated once.** Icarus 13 warns
  "procedural continuous assignments are not yet fully supported" and evaluates
  `force u.cmp_c = cmp_forced ? cmp_force : cmp_m` once: the controller inside the model saw a
  constant comparator (500 latency misses, 7 alignments not covered). Fix: the selection is a net
  of the bench, and the force names that net, which Icarus follows.
- **Bench around the model: the overload case on the low range.** The partial-window overload
  case ran on the low range, where the behavioural integrator's steps are normalised to 1 V;
  with the model's 31 mV steps the 1.3x overload for 50 us reached VOVR in 3 windows against the
  case's 4. Fix: the case runs on the high range in both copies (the behavioural integrator
  reads the same on either range).
- **Planted faults stopped the run around the model.** no_phase_gap, win_any_tick and
  route_at_once give the model phases out of order, and its phase-order check stops the run
  (`$fatal`): rtl-test then stopped with "did not run to its end", a failure to run rather than
  a catch. Fix: rtl-test counts a stop by the model's phase-order check as one failed check (and
  prints it); any other stop still stops rtl-test. The four logic faults, each on a scratch copy
  of tree 6ac0b27 with `patch -p1` (the patches apply unchanged) and `make rtl` then rtl-test:

  | fault | product | 5-bit copy | around the model | failures |
  |---|---|---|---|---|
  | sync_rise_only | 248 | 248 | 248 | 744 |
  | no_phase_gap | 8 116 | 8 060 | stopped (phi2 0 ns after phi1) | 16 177 |
  | win_any_tick | 40 910 | 40 891 | stopped (phi2 0 ns after phi1) | 81 802 |
  | route_at_once | 149 | 138 | stopped (a 50 ns phi2) | 288 |
- **d_cosim cuts a sim_args string at its first comma.** A d_cosim model line with
  `sim_args=["...vvp" "+tws=200,150,8"]` gave the Icarus top `+tws=200` and nothing of the rest
  (a test top printing its plusargs; `"+x,+y"` stopped ngspice with "Cannot compute
  substitute"), so every window ran 200 clocks with no message. Colons, semicolons and slashes
  pass. Fix: the list is separated by colons, and a list of one entry is refused, which is what
  a comma-separated list arrives as. A bad list stops the controller's Icarus run with a FATAL
  line in ngspice's log, but ngspice runs on with the controller's outputs held (exit 0):
  runners must look for the line. rtl-test runs ctrl_cosim.sp a second time with
  `+tws=200:150:200` through sim_args: its second window lasts 300 ticks.

For the flow and the channel:
- RANGE_Q is the range of the window that has just ended (the range its COUNT was taken on),
  latched with COUNT at WIN; a new RANGE takes effect from that same tick.
- COUNT is held in 24 latches enabled by WIN (a flop output, not a clock), and four clock gates
  (`addcfc_cg`: latch + AND) gate the counters and the window registers. The flow should map
  `addcfc_cg` to sg13g2_lgcp_1 and declare the WIN latch enable (or accept the COUNT latches as
  unclocked: cnt settles four ticks before WIN and holds two ticks after).
- COUNT saturation cannot happen with 24 bits (a window holds at most 4.8 M transfers); the
  rule is exercised by the RTL bench on a copy with a 5-bit count.

## Controller flow (flow/)

The controller goes through the kit's stock OpenROAD flow (platform ihp-sg13g2) by one script,
`flow/run.sh` (`make flow`, into `build/flow/`); the bench `flow` (`flow/bench.sh`) runs it afresh
and judges what it built. Figures below: `signoff sim signoff/addcfc.toml flow` at commit 9be96f3.

- **Settings** (`flow/config.mk`, `flow/addcfc_ctrl.sdc`): slang reads `rtl/` with SYNTHESIS
  set; CORNERS = slow fast with hold and setup margins of 0.1 ns; core utilisation 40%, density
  0.60; clock tree of buf_2 and buf_4, clusters of 8 (Liberty's fanout limit), buffers 100 um
  apart; tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5 and a global-routing layer
  adjustment of 0.3 (`signoff help closing`); fillers without decaps; two threads. The SDC:
  10 MHz on `clk`, uncertainty 0.05 ns (hold) and 0.2 ns (setup), inputs driven by buf_4 with
  0 to 10 ns of input delay, no hold check from the asynchronous RANGE, CMP and OVR, outputs
  10 fF with 0 to 10 ns of output delay.
- **R18, the clock gate.** Under synthesis `addcfc_cg` is the kit's sg13g2_lgcp_1 (Icarus and
  d_cosim keep the behavioural latch and AND). The platform lists sg13g2_lgcp_1 in
  DONT_USE_CELLS; `flow/dont_use.sh` reads the platform's list and drops that one cell, and
  `flow/run.sh` gives the rest on make's command line. The bench walks the clock network from
  `clk` through buffers, inverters and the ICGs' CLK pins: 4 ICGs, no latch and no logic gate on
  a clock net. The planted fault `tests/faults/discrete_clock_gate.patch` (the synthesis branch
  removed) gave 0 ICGs, 4 latches and 4 AND gates on clock nets in a trial run on a patched copy.
- **COUNT's latches** map to sg13g2_dlhq_1 (24, each with a Liberty view and a Verilog model).
  Their enable is WIN, a register's output, not a clock: OpenSTA leaves them unclocked (24 pins)
  and their D pins and the COUNT outputs unconstrained (48 endpoints), at every corner. The
  margins are whole ticks (cnt holds from four ticks before WIN to the rising edge after it), but
  no timer checks them; the bench prints both counts.
- **Timing** (one OpenROAD session a corner, parasitics extracted afresh with the platform's
  OpenRCX rules scaled by 1.11 at slow and 0.89 at fast, 5% derates early and late, clocks
  propagated): worst slack 0.235 ns at slow (hold; setup 35.1 ns), 0.067 ns at fast (hold; setup
  37.9 ns). Every register path is a half-cycle path of 50 ns; hold is what binds. The platform
  has one set of extraction rules, so max and min RC are this scaling, not the kit's corners.
- **Routed DRC:** 0 violations after detailed routing. 914 cells (fillers and taps aside),
  13 795 um2.
- **Power at 10 MHz, typical 1.2 V library.** Activity from a gate-level run of the routed
  netlist in the same bench (`flow/activity_tb.sv`: CMP held high, a transfer at every decision
  slot, 57 in 20 us, the most the controller makes; the power bench converts 9 uA, about 45):
  55.9 uW routed; OpenSTA's vectorless default gives 52.8 uW. The clock tree of buf_8 that the flow
  picks itself gave 62.6 uW (trial run): buf_2 and buf_4 saved 6.7 uW at the same worst
  clock-pin slew (0.17 to 0.18 ns at typical). `flow/logic_power.sh` (synthesis, the same
  activity run on the synthesised netlist, no tree, no wires) gives 41.3 uW. Both are over the
  logic budget of 50 uW at full scale once routed; the ungated both-edge registers (about 43
  flops at 0.6 to 1 uW each) and the tree (14 uW) make most of it.
- **Reset (R17).** Icarus runs the routed netlist on the kit's sg13g2_stdcell models (zero delay)
  beside the RTL: reset for 8 clocks with the clock running, then 500 clocks. No output bit is
  unknown from the fourth clock of reset on, and the netlist's outputs equal the RTL's at every
  sample (a quarter clock after each edge), through two windows and 100 transfers.
- **Cost:** the flow 167 s and the whole bench 171 s in that run (the flow took 127 to 192 s in
  six runs), on two threads. The flow's own final report gave 0.096 ns of hold slack, within
  30 ps of the bench's fast-corner figure.
- Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for the kit's
  models' specify blocks (68 lines) and skips those paths; the bench accepts only those messages.

## The conversion runs

`benches/conv.tcl` runs one transient of the channel (transistor leaves, extracted injector, the
d_cosim controller) under the chamber model, on a plan of windows, each with its own length
(`cfcbench::plan_tws`; the controller takes the list as its `+tws` plusarg, doc/interfaces.md):

| bench | windows (kind, current, length in clocks) |
|---|---|
| conv_low | settle 20 nA 40; read 20 nA 200; transition to 100 nA 70; calibration 100 nA 200; ten of 100 nA 8 (the monitor's dV_step, R20); transition to 250 nA 70; read 250 nA 200; read 300 nA 200 |
| conv_high | settle 1 uA 40; read 1 uA 200; transition to 9 uA 200 (the step's); read 9 uA 200; transition to 3 uA 70; calibration 3 uA 200 |

- **Start (R6).** `.ic` on IN (VREF) and VINT (half a step below VTH) and on the injector's plates;
  the runner refuses the run unless |V(IN) - VREF| < 1 mV, VINT has crossed VTH and OVF is clear
  at the edge that closes the settling window.
- **Transitions.** A current changes in the middle of a transition window, at least 3 us from
  both its edges (`plan_check`), so that every read window starts and ends with IN settled.
- **Calibration (R1).** dV_step is fitted on the calibration window's dense VINT, and Q_ref =
  (true charge) / (N + dV_INT/dV_step) there; each read window then reads I = Q_ref (N +
  dV_INT/dV_step)/T_w against its true mean current. conv_low also reads every window through
  the monitor's reader and takes dV_step and Q_ref through the pins ("The VINT reader and dV_step through the pins").
- **Checks of every run.** TICKS against the list and the edges' lateness, COUNT against the
  gate drives, the phase order, the start (`cfcbench::run_plan`).
- **Figures.** Each point's error and residue share, OVF (R4), VINT's extremes (R9, R13), the
  comparator's rises beyond the transfers and VTH's ripple (R2), dV_step and Q_ref.
- **The step (R8), conv_high.** N + dV_INT/dV_step from the edge before the 1 to 9 uA window to
  the end of the 9 uA window, against the true charge over the same interval over Q_ref, as
  `benches/step.tcl` defined it. That window stays 20 us: with 5 us the uncounted C_ch dV_IN at
  the step moves the figure by 0.03% (R29).
- **The model (R19), conv_high.** After the transistors: the fits, then the model on the same
  plan ("The model's comparison in conv_high").

## Channel, comparator, bias, swdrv, injector and the benches

- **comparator: hysteresis far too large.** First cut with the cross-coupled loads 1.5x the diode
  loads: 60 mV of hysteresis (limit 8). In near-weak inversion a small ratio already gives a large
  window. Fix: 1.1x, which gave 6.0 to 6.6 mV; at 1.05x it was 1.4 mV, at 1.2x 10 mV.
  Run: `benches/blocks/cmp_t.sp` at the three corners. (Superseded: under mismatch that window spread
  from 0.3 to 14 mV; the window is now an output-steered current, see "Comparator under mismatch".)
- **comparator: too slow.** With 1 um long loads the delay at 10 mV overdrive was 35 to 39 ns (limit
  20). Cause: the latch nodes carried six long PMOS gates. Fix: 0.5 um loads and second stage:
  15 to 17 ns at the three corners, same current (18 uA with its 5 uA reference). Run: cmp_t.
- **swdrv: B ahead of A by only 1 ns.** The first delay element (L 2 um, 4 um square cap) gave
  0.95 to 1.0 ns (target 2 to 5 ns). Fix: L 6 um and a 4.4 um square cap: 3.17 to 3.32 ns over the
  three corners, since the product of the NMOS's length and the cap sets it and both corners move
  the two the same way. Run: `benches/blocks/swdrv_t.sp` (into the real injector). (Superseded: at the
  crossed corners it gave 1.9 to 5.3 ns; the delay is now an RC, see "Crossed corners".)
- **xschem netlists failed with exit code 10 and no message.** Two causes: the kit's xschemrc
  builds paths from $PDK, which pointed at another kit here (set PDK=ihp-sg13g2 for xschem), and
  two labels placed on the same point (a PMOS and an NMOS drain label 60 units apart stack their
  drain pins) count as overlapped instances. Fix in the Makefile (PDK, an xschem log, its error
  lines printed) and in the schematics (stacked devices 90 units apart).
- **The controller never moved in ngspice.** A 57-bit output port of the d_cosim top never updated:
  ngspice's Icarus bridge passes at most 32 bits a port (a 33-bit test port froze, a 32-bit one
  worked). Fix: the same output vector on two ports (31 + 26 bits); the node list is unchanged.
  Found independently by the smoke run of the channel and by the controller's cosim deck.
- **The channel's operating point failed** ("source stepping failed", then a transient operating
  point, which the known traps call untrustworthy). Cause: the controller holds every injector switch
  open until its reset is released, so the 66 plates of the array float at the operating point.
  Fix: the benches start the plates where the idle phase leaves them (`.ic`: A at 0 V, B at 1.0 V),
  and every bench now refuses a run whose log shows the fallback (`cfcbench::ngspice`).
- **The loop bench's operating point failed at ss_cold** (OUT on the rail, IN at 0.2 V). Cause: the
  integrator with 1 Gohm across C_f is stiff for the Newton solver. Fix: `.nodeset` of IN, OUT and
  VTH; the bench's own check (OUT near VDDA/2) had refused the bad point.
- **Channel runs took 19 s per microsecond at 9 uA.** Cause: `tran 1n` sets the largest step to
  1 ns. Fix: `tran 20n ... 0 20n`, which cut the quiet stretches threefold; what is left is set by
  the edges of the transfers (0.2 ns steps for ~100 ns after each), at reltol 1e-4.
- **The start check of R6 cannot hold at 3 uA.** abs(V(IN) - VREF) < 1 mV is met at low currents,
  but at 3 uA the ramp offset alone is 3 uA x 1.1/g_m = 0.9 to 1.05 mV. Fix in the benches, not the
  check: each run settles at 1 uA (high range) or 20 nA (low range), the check is made at the edge
  that closes that settling window, and the calibration at 3 uA comes later in the same run.
- **The negative-input run did not reach the rail.** -100 nA for 20 us takes VINT down only 0.5 V
  (1.73 to 1.26 V), so it never showed R12's bottom rail. Fix: 60 us at -100 nA (1.5 V).
- **Every high-range bench failed at ff_hot in the first sign-off run** with "Error: time reversal
  (5.6325748e-05->5.63256763e-05) in Icarus Shim VPI!". Cause: ngspice rejected a time step after
  d_cosim had run the logic to its end, and stepped back 72 ps; the shim reports it and goes on,
  with the logic that far ahead until the analog side catches up. The bench runner took every
  `Error:` line as fatal. Fix: a back step of up to 1 ns (a fiftieth of a tick) is accepted,
  counted and printed (`cosim_backsteps`, `cosim_backstep_max_ps`); a longer one still fails the
  run, and the COUNT and phase-order checks of each channel run would catch a logic event lost to
  it. The sign-off run then saw 5 to 7 back steps of at most 72.4 ps at ff_hot, none elsewhere.

## injector layout

Script `layout/injector.tcl` (`make layout` writes `build/layout/injector.gds`); checks in
`signoff/injector.toml`; picture `doc/injector_layout.png` (from `doc/injector_layout.py`).
The script places the kit's own Magic devices (`sg13g2::cap_cmim` 9.08 x 9.08 um,
`sg13g2::sg13_hv_nmos` W 0.5 L 0.45, gate contact at the bottom) and paints the wiring between them.

**Floorplan.** A 9 x 7 grid of 11.5 x 24.7 um tiles (area 19 753 um2 with the spines), one
capacitor per tile:

```
  d d d d d d d d d      l  the low-range unit XL, at the centre of the 7 x 5 core
  d h h h s h h h d      h  the 32 high-range units XH[1..32], point-symmetric about it
  d h h h h h h h d      s  the two spare sites (ends of the centre column), drawn as dummies
  d h h h l h h h d      d  the ring of dummies
  d h h h h h h h d      gate spines (Metal3) on the left; VREFB (Metal3) and IN (Metal4)
  d h h h s h h h d      spines on the right; a VSSA strap (Metal1) outermost on both sides
  d d d d d d d d d
```

- Common centroid: Q_H and 32 Q_L share one centroid, so a linear gradient of MIM thickness
  across the array cancels in the ratio. Every unit is its own instance (33 separate mismatch
  draws in the extracted netlist).
- Dummies: 30 capacitors with no switches, both plates on VSSA (LVS drops them as shorted), so
  that every unit has the same neighbours and no dummy floats or carries a moving potential.
- A tile is a channel under its capacitor. Bottom up: the gate tracks (Metal2, 0.6 um pitch),
  the low range's four only in the low unit's row, each phase's A and B drives side by side and a
  VSSA shield between the pairs that switch apart and above the last one; the switches M1A M2A
  M1B M2B sharing terminals in the order VSSA, A, VREFB, B, IN; the VSSA rail (Metal1) on a
  substrate tap, the one ground of array and switches; the VREFB track (Metal3); the IN track
  (Metal4); the stacks up to the plates (A to the Metal5 bottom plate, B through TopVia1 to the
  TopMetal1 over the MIM).
- IN is kept away from the gate drives: its track is the channel's highest, two metal levels
  and 4.3 um above the gate tracks with the shield, the switches and the VSSA rail between, and
  its spine is on the side opposite the gate spines. IN enters a unit only at M2B's outer
  terminal.
- The plates are labelled in the top cell with the schematic's names (XH[k]_A, XL_B ...), so the
  flat extracted netlist names them `xh[k]_a`, `xl_b`: the 32 high units are interchangeable, so
  LVS alone leaves their plates named by place. The channel benches set the plates' `.ic` by
  these names and stop, naming the node, when the netlist that runs lacks one
  (`cfcbench::plate_ics`, tests bench-6 and bench-7).

**Results.** Run: `signoff run signoff/injector.toml -j 1` on commit 3d8b9df (2026-12-20):
SIGNOFF PASS. DRC: no violation in the kit's KLayout decks (density and antenna rules not run:
no density = true for this block). LVS: 165 devices (33 cap_cmim, 132 sg13_hv_nmos) and 11
ports match; the 30 dummies are dropped as shorted. Extraction: 1070 fF of wiring, capacitance
only. The fault `tests/faults/low_g2b_on_high_track.patch` (the low unit's M2B gate stub on the
G2B_H track) is caught by LVS ("port G2B_L lacks 1 sg13_hv_nmos gate") with DRC still clean.
Run times on the shared machine: the script 0.5 s; DRC 14 to 18 s when the machine was quiet
(108 s in the cited run, beside other simulations), LVS 2 s, extraction 2 s; the row's
bench 25 to 30 s a corner at tt and ff_hot, 55 to 100 s at ss_cold.

| injector_charge_ratio (extracted, no mismatch: the locked row has no samples) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| q_high_over_low | 32.005 | 32.070 | 31.877 | 31.68 to 32.32 |
| q_low_fc | 125.36 | 137.78 | 113.17 | |
| q_high_pc | 4.0121 | 4.4187 | 3.6075 | |
| VREFB's dip in the high-range transfer, mV | 615 | 637 | 599 | |

The bench (`benches/injector_ratio.sp`) drives the extracted injector through the schematic swdrv
and vref_buf (included from `build/xschem/`, as they are no cells of this configuration; the run
folder's `cells.spice` holds the netlist "extracted by Magic"), holds IN at 1.0 V with an ideal
source and integrates its current over each whole cycle. The schematic injector in the same
bench gave 31.991 at tt (`signoff sim signoff/injector.toml ratio --corner tt --schematic`,
3d8b9df; it lacks the array's wiring, which the estimates no longer hold): the extracted
injector is within 0.05% of it, with 0.5% more charge in both ranges (the wiring adds 0.87 fF from A
to B in every unit). Other runs on the extracted injector, at tt (`signoff sim signoff/addcfc.toml BENCH
--corner tt --samples 0 -j 1`, on the files of 3d8b9df): the channel's ratio deck
(benches/ratio.sp, nominal, no mismatch) 31.993 with eps_high -0.35 mV; injector_q 32.107;
swdrv_t with the extracted gate loads: B before A by 3.28 ns (2 to 5), up-shift 1.65 ns,
11.6 uA from VDDA (budget 15 uA; 5.9 uA on the schematic injector with the same 20 fF).

**Extracted wiring against the old estimates** (addcfc_wires before this layout). Each net's
total in the injector, coupling to other nets included:

| net | estimate (whole channel) | extracted, injector only | of which |
|---|---|---|---|
| IN | 150 fF | 79 fF | 51 VSSA, 12 VREFB, 10 B plates, 5 A plates, 1.6 gate drives (G2B_H 0.7) |
| VREFB | 300 fF | 83 fF | 54 VSSA, 12 IN, 8 A plates, 7 B plates, 2 gate drives |
| G1A_H G1B_H G2A_H G2B_H | 100 fF each | 203 to 207 fF each | ~105 VSSA shields, ~90 the same phase's other drive, <8 any other drive |
| G1A_L G1B_L G2A_L G2B_L | 10 fF each | 34 to 48 fF each | 11 to 20 VSSA, 21 the same phase's other drive |
| each unit's A and B | | 4.3 and 3.7 fF | 0.87 fF A to B (alike in every unit: the ratio keeps it) |

`spice/addcfc_wires.spice` now holds only the wiring between the blocks: IN 30 fF, VREFB 30 fF,
20 fF on each gate drive (swdrv to the spines); `benches/blocks/swdrv_t.sp` likewise.

**What failed on the way.**
- **DRC: Metal3 area (M3.d), 33 times.** The IN stack's Metal3 pad was the 0.29 um square of one
  via (0.084 um2, rule 0.144). Fix: a 0.4 um square pad. Run: `signoff run signoff/injector.toml
  --only drc,lvs` on the first draw (not committed).
- **The high units' plates had no names.** The first extraction named xl's plates `xl_a`, `xl_b`
  (the match is unique) but every high unit's by place (`net_41_275_28_095`): 32 interchangeable
  units give LVS no way to pair them, and the unit cell's own labels do not reach the flat
  netlist (only the top cell's labels name nets). Fix: the top-cell labels above. Run: the same,
  `--only drc,lvs,pex`, reading `build/signoff/injector/netlists/injector.spice`.
- **Those labels landed on VREFB.** Magic moves a label to paint of its own cell; the top cell had
  no Metal2 under them ("Moving label XH[10]_A from metal2 to space ... to metal3"), and they sat
  on the VREFB track's edge. Fix: a patch of Metal2 under each label, between the VREFB and IN
  tracks. Run: the script's own log.
- **Gate drives coupled across ranges and into IN.** The first channel carried all eight gate
  tracks in every row at 0.3 um gaps: 90 to 95 fF between neighbouring tracks of different ranges
  and phases (G1B_H to G2A_L 93 fF), 195 fF on each low-range drive (estimate 10 fF), and 1.3 fF
  from G2B_L, the track next to the switches, into IN. An idle drive next to a switching one
  could have glitched by an estimated 0.5 V (95 of ~200 fF, a ~2 kohm driver, 1 ns edges; not
  simulated). Fix: the low range's tracks only in the low unit's row, VSSA
  shields between the pairs that switch apart and under the switches, gate spines 1.2 um apart:
  now at most 7.8 fF between drives that switch apart (along the spines) and 0.02 fF from G2B_L
  into IN. Run: the same, with the netlist's capacitors summed per pair of nets.
- **Magic keeps going after a Tcl error** and waits on stdin; with stdin closed it exits 0 with
  no layout or a stale one. Fix: `make layout` removes the GDS first, gives Magic no stdin, and
  takes only the script's last line ("wrote build/layout/injector.gds") as success; the script
  stops with a message when PDK_ROOT is unset, the kit (KITNAME, default ihp-sg13g2) is not
  there, or Magic was not started with the kit's rcfile (tests/tcl/layout.test).

**Smoke test of the channel with the extracted injector:** `signoff sim signoff/addcfc.toml
conv_high --corner tt` on commit ab375d3 (the same layout, wiring estimates and benches as
3d8b9df): conversion error +0.062% at 1 uA and -0.187% at 9 uA (the schematic sign-off run of
d46b0a5: +0.061% and -0.183%), dV_step 1005.2 mV (999.3), Q_ref 4029 fC, VINT 0.84 to 2.28 V,
OVF clear, no d_cosim back step; 2101 s of run time beside other runs.

**Not run here:** the injector row with mismatch (the locked row has no samples; the channel's
`ratio` row with its 30 samples is the lead's sign-off run), `signoff run signoff/addcfc.toml`,
and every channel bench but the smoke test below.

## Bench sources and the VREF kick

Every transistor bench now feeds the channel from the board's sources (doc/interfaces.md, "Bench
sources: what the board gives the channel"; `spice/bench_sources.spice`): VREF from a reference
IC with 10 Ohm, 100 nF at the package pin and 5.3 Ohm of bond wire and on-chip route to the IP;
the supplies from LDOs through 1.3 Ohm with 100 nF at the pin; IBIAS with 50 Mohm and 5 pF;
CLK, RST_N and RANGE with 1 ns edges from 300 Ohm / 1 kOhm drivers. The question was whether
vref_buf's input kick (~40 fC into the VREF pin at each phase edge, also the OTA's INP) moves
the conversion once the VREF pin has a real source impedance.

**The kick at the pin.** vrefbuf_dip now prints the VREF pin's largest excursion from its
quiescent value over four back-to-back high-range cycles: 1.25 / 1.24 / 1.35 mV at tt / ss_cold /
ff_hot (`signoff sim signoff/addcfc.toml vrefbuf_dip --corner C`, schematic, the benches of
commit 5cd4bc5). That is the 0.24 mA peak across the 5.3 Ohm between the pin and the decoupling
capacitor, for a few nanoseconds after each edge; the 40 fC itself moves the 100 nF by 0.4 nV.

**The channel, ideal against board sources** (conv_high at tt, schematic netlists):

| figure | ideal sources | board sources | moved | a tenth of the limit |
|---|---|---|---|---|
| err_1u_pct (row conv_high_1u, converts_tt) | +0.06097% | +0.06075% | -0.0002% | 0.1% |
| err_9u_pct (row conv_high_9u) | -0.18266% | -0.18245% | +0.0002% | 0.1% |
| residue_1u_pct / residue_9u_pct | -0.111 / +0.381% | -0.107 / +0.384% | | |
| dvstep_mv | 999.317 | 999.16 | -0.16 mV | |
| qref_fc | 4006.88 | 4006.7 | -0.004% | |
| fit_rms_uv | 146.0 | 119.8 | | |
| VINT min / max over the measured windows (V) | 0.8429 / 2.2773 | 0.8432 / 2.2752 | | |
| VTH ripple at 1 uA / 9 uA (mV) | 0.797 / 1.249 | 0.798 / 1.256 | | |
| OVF, extra comparator trips, d_cosim back steps | 0, 0, 0 | 0, 0, 0 | | |

- Ideal sources: the lead's baseline sign-off run of main at commit 35a1b63, its conv_high item
  at tt (`signoff run signoff/addcfc.toml`, 4676 s). The channel, its leaves and conv.tcl are the
  same at 69b2013, where this branch starts; between the two commits only the run's .spiceinit
  moved from the bench to signoff, with the same lines.
- Board sources: `signoff sim signoff/addcfc.toml conv_high --corner tt` on branch `sources`, the
  tree of commit bea5fe4 (channel_run with addcfc_board), 2144 s.

Both rows move by 0.0002% of reading, a five-hundredth of a tenth of their limit. No circuit fix
was needed, and none was made. This fits the kick's timing: the large kicks follow the edges
that connect the plates to VREFB (phi2 and phi1 rising), last a few nanoseconds, and their
charge comes back out of the decoupling capacitor; when the B switches open at the end of phi2
(where the charge is fixed; VREFB is then within 0.001 mV, vrefbuf_dip.end2_mv) and when WIN
samples VINT, the buffer and the pin are quiet. dV_step reads 0.16 mV (0.016%) smaller with
the board; its cause was not isolated (the fit's rms residue is 120 to 146 uV), and the
same-run calibration takes a shift common to both points out.
Not run with board sources: conv_high at ss_cold and ff_hot, conv_low, dynamic, step, power,
leakage, negative and overload (the channel benches take the board through channel_run, so
the lead's next sign-off run is the first to show them).

The block benches at tt, ideal (a copy of 69b2013) against board sources (the benches of commit
5cd4bc5), `signoff sim signoff/addcfc.toml BENCH --corner tt --samples 0`, schematic, nominal
devices (no mismatch draw):

| bench: figure (row) | ideal | board |
|---|---|---|
| vrefbuf_ac: pm5_deg (vref_buf_phase_margin, >= 60), gbw5_mhz | 72.37, 26.07 | 72.35, 26.05 |
| loop: pm_low_deg, pm_high_deg (phase_margin_low/high, >= 60) | 81.14, 81.55 | 81.10, 81.52 |
| loop: fu_low_mhz, fu_high_mhz | 4.857, 4.676 | 4.867, 4.686 |
| ratio: q_high_over_low (charge_ratio, 31.68 to 32.32), eps_high_mv | 32.008, -0.326 | 32.007, -0.329 |
| offset: vos_mv, one nominal run (integrator_offset) | 0.0290 | 0.0290 |
| ota_step: eps_mv (vint_reader_settling, +-1.5) | 0.152 | 0.151 |
| ota_start: startup_ratio (ota_startup, 0.9 to 1.1) | 1.000 | 1.000 |
| ota_loop: pm_low_deg, pm_high_deg | 81.09, 81.87 | 81.06, 81.85 |
| ota_dc: gm_ms, a0_min_db, i_ua | 3.646, 77.94, 425.4 | 3.646, 77.94, 425.4 |
| vrefbuf_dip: dip_v, settle_mv, i_ua | 0.648, 0.0023, 134.96 | 0.648, 0.0025, 134.96 |
| vrefbuf_offset: vos_mv | 1.751 | 1.751 |
| cmp_t: hyst_mv, delay_ns, i_ua | 6.558, 16.9, 17.990 | 6.558, 16.9, 18.005 |
| swdrv_t: gap_min_ns, up_ns, i_ua | 3.315, 1.566, 8.83 | 3.315, 1.566, 8.85 |
| bias_dc: i_ota_ua, i_cmp_ua, vth_err_mv | 10.001, 5.0205, -0.002 | 10.026, 5.0328, +0.003 |

vrefbuf_ac also at ss_cold / ff_hot with board sources: pm5_deg 74.22 / 65.24, gbw5_mhz 34.91 /
22.27 (ideal: 74.22 / 65.26, 34.95 / 22.28). The bias currents rise by 0.25%: the IBIAS source's
50 Mohm with the pin near 2.0 V. The loop's phase margins read as before with the board's
impedances in the AC analysis (each copy on its own board). Not run: the mismatch rows'
samples (ratio 30 a corner, offset 100), and the block benches at ss_cold and ff_hot other than
vrefbuf_ac and vrefbuf_dip.

## Planted circuit fault: RZ shorted

`tests/faults/rz_shorted.patch` (a deliberate test bug, `[[fault]]` in signoff/addcfc.toml, built
by `make -s netlist`) labels the top plate of vref_buf's Miller capacitor CC `x1` instead of
`xz`: CC then joins M6's gate directly and RZ carries no current. The zero that RZ puts near the
crossover is gone and a right-half-plane zero at gm6/CC takes its place. Row
vref_buf_phase_margin (vrefbuf_ac.pm5_deg >= 60 deg) catches it at every corner:

| corner | pm5_deg with the fault | pm5_deg without | gbw5_mhz with / without |
|---|---|---|---|
| tt | 37.96 | 72.35 | 20.28 / 26.05 |
| ss_cold | 39.15 | 74.22 | 21.66 / 34.91 |
| ff_hot | 36.25 | 65.24 | 19.42 / 22.27 |

Runs: by hand, `signoff sim signoff/addcfc.toml vrefbuf_ac --corner C` on a scratch copy of the
branch with the patch applied and `make netlist` (with the fault), and on the branch (without),
schematic, benches of commit 5cd4bc5. `signoff run signoff/addcfc.toml --only faults` reported
the faulted copy's row failed at all three corners (36.25 to 39.15 deg). Its other half, the
clean copy's run, runs every row of the specification (a whole sign-off's simulations) and was
stopped after 20 minutes to keep within this machine's share; the clean row's pass is the hand
runs above.

## Crossed corners

The locked corners pair slow devices with cold, low supply and slow passives, and fast devices with
hot, high supply and fast passives. These runs cross them: each block's short benches at the
combinations the specification's ranges allow. Every figure is from the schematic netlists.

How they were run (outside CI, once): a scratch copy of `signoff/addcfc.toml` whose `include` is a
scratch copy of the locked limits with eight more `[[corner]]`s (neither is committed):

| crossing | process | VDDA | temp | res, cap, hbt | VDDD |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs (the other extreme) | 1.08 V |
| ss_hot_3v0 | ss | 3.0 V | 85 C | wcs | 1.08 V |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs | 1.08 V |
| ff_cold_3v6 | ff | 3.6 V | -40 C | bcs | 1.32 V |
| tt_cold_3v0 | tt | 3.0 V | -40 C | typical | 1.08 V |
| tt_hot_3v0 | tt | 3.0 V | 85 C | typical | 1.08 V |
| tt_cold_3v6 | tt | 3.6 V | -40 C | typical | 1.32 V |
| tt_hot_3v6 | tt | 3.6 V | 85 C | typical | 1.32 V |

    signoff sim SCRATCH.toml ota_dc ota_start ota_step ota_loop loop vrefbuf_ac vrefbuf_dip \
        bias_dc injector_q cmp_t swdrv_t --corner <the eight crossings> -j 2

### First cut (schematics of commit 69b2013)

The cmp_t line is from the first bench (the rising step began at -30 mV); every other line is the
bench of 69b2013. `*` marks a miss.

| bench figure (limit or budget) | ss_cold_bcs | ss_hot_3v0 | ff_hot_3v0 | ff_cold_3v6 | tt_cold_3v0 | tt_hot_3v0 | tt_cold_3v6 | tt_hot_3v6 |
|---|---|---|---|---|---|---|---|---|
| ota_dc g_m, mS (>= 3.0) | 4.40 | 3.06 | 3.13 | 4.54 | 4.46 | 3.10 | 4.48 | 3.11 |
| ota_dc A0 min, dB (>= 70) | 79.2 | 72.5 | 74.0 | 77.4 | 79.3 | 73.3 | 77.4 | 73.1 |
| ota_dc current, uA (<= 440) | 425.3 | 425.2 | 425.3 | 425.6 | 425.4 | 425.3 | 425.6 | 425.4 |
| ota_dc IB pin, V (0.6 to 1.6) | 0.856 | 0.777 | 0.678 | 0.756 | 0.807 | 0.728 | 0.807 | 0.728 |
| ota_start startup_ratio (row 0.9 to 1.1) | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| ota_step eps, mV (row +-1.5) | 0.06 | 0.43 | 0.41 | 0.04 | 0.03 | 0.42 | 0.02 | 0.40 |
| ota_step ramp offset at 9 uA, mV (budget 2.9) | 2.32 | 3.25 * | 3.25 * | 2.21 | 2.25 | 3.25 * | 2.22 | 3.21 * |
| ota_loop PM low / high, deg (>= 70) | 80.8 / 81.5 | 81.4 / 82.3 | 81.5 / 82.1 | 80.5 / 81.2 | 80.5 / 81.4 | 81.5 / 82.2 | 80.4 / 81.3 | 81.4 / 82.1 |
| loop PM low / high, deg (rows >= 60) | 80.8 / 81.2 | 81.5 / 82.0 | 81.6 / 81.9 | 80.5 / 80.9 | 80.6 / 81.0 | 81.5 / 81.9 | no run * | 81.5 / 81.9 |
| vrefbuf_ac pm5, deg (row >= 60) | 66.1 | 77.5 | 64.9 | 65.5 | 70.7 | 71.5 | 70.9 | 71.9 |
| vrefbuf_ac pm0, deg (>= 60) | 103.5 | 109.1 | 97.2 | 104.2 | 109.2 | 103.4 | 109.8 | 104.0 |
| vrefbuf_ac gbw5, MHz (>= 20) | 31.7 | 20.6 | 22.1 | 34.1 | 33.9 | 21.2 | 34.4 | 21.4 |
| vrefbuf_dip current, uA (<= 140) | 134.4 | 134.9 | 135.4 | 135.1 | 134.7 | 135.1 | 134.8 | 135.2 |
| vrefbuf_dip settle, mV (<= 0.5) | 0.0014 | 0.0035 | 0.0023 | 0.0013 | 0.0017 | 0.0030 | 0.0016 | 0.0029 |
| bias_dc VTH error, mV | -0.0014 | -0.0014 | -0.0014 | -0.0024 | -0.0014 | -0.0014 | -0.0024 | -0.0024 |
| bias_dc own current incl. IBIAS, uA (<= 30) | 23.4 | 23.0 | 23.2 | 23.5 | 23.2 | 23.1 | 23.4 | 23.2 |
| injector_q q_low, fC; ratio | 111.8; 32.00 | 136.9; 32.00 | 112.1; 32.00 | 111.6; 32.00 | 124.1; 32.00 | 124.5; 32.00 | 124.0; 32.00 | 124.5; 32.00 |
| cmp_t hysteresis loop / ovr, mV (3 to 8) | 6.41 / 4.94 | 7.61 / 5.98 | 5.93 / 4.64 | 5.40 / 4.23 | 5.85 / 4.51 | 6.80 / 5.34 | 6.00 / 4.74 | 6.92 / 5.56 |
| cmp_t delay loop / ovr, ns (<= 20) | 16.5 / 15.5 | 20.3 * / 19.0 | 16.8 / 16.0 | 14.0 / 13.4 | 15.2 / 14.3 | 18.5 / 17.5 | 15.2 / 14.4 | 18.6 / 17.6 |
| swdrv_t B before A, ns (2 to 5) | 2.89 | 5.25 * | 3.83 | 1.92 * | 2.81 | 4.51 | 2.30 | 3.75 |
| swdrv_t current, uA (<= 15) | 7.4 | 7.8 | 8.2 | 9.8 | 7.7 | 8.0 | 9.7 | 10.1 |

No block stopped working: every bias started, every comparator crossed, no output railed. Against
the rows: vref_buf_phase_margin, ota_startup and vint_reader_settling held at every crossing, also
the passives-against-transistors one (ss_cold_bcs), so nothing of it goes to `signoff/pending`. What
missed, and what was done:

- **swdrv: B before A 5.25 ns slow/hot/3.0 V and 1.92 ns fast/cold/3.6 V** (budget 2 to 5 ns; the
  locked corners gave 3.17 to 3.32 ns). Cause: the delay was a long NMOS (L 6 um) discharging 30 fF,
  whose current goes as the mobility and (VDDA - VT)^2: the supply, the process and the temperature
  all moved it the same way at each crossing, a 2.7:1 spread in a 2.5:1 window. Fix
  (`xschem/swdrv_phase.sch`): MN5 becomes a switch into an RC, rppd 0.5 x 77 um (~40 kOhm) into a
  7 um square MIM (~75 fF), read by an inverter whose threshold follows VDDA/2, so the supply drops
  out and the spread is the passives' (+-10% each, rppd 170 ppm/K). Rows `swdrv_gap_min_crossed`
  and `swdrv_gap_max_crossed` (ss_cold and ff_hot at -40 and 85 C).
- **comparator: delay 20.3 ns slow/hot/3.0 V** (budget 20). With the bench's symmetric step (+-10 mV
  about the trip points' middle, 96e14d7) the first cell gave 19.9 ns there. Mended by the new cell
  (next section), 11.1 ns there. Rows `cmp_delay_crossed`, `ovr_delay_crossed`.
- **loop: no operating point at tt, -40 C, 3.6 V.** The bench's op fell through gmin and source
  stepping to a transient op, which left OUT at the rail; the bench refused it, so the locked
  phase-margin rows could not be judged there. After the comparator's change the same happened at
  tt itself. Cause: the integrator with 1 Gohm across C_f is stiff for Newton, and 100 iterations
  (the default) before gmin stepping were too few. Fix (`benches/loop.sp`): `.option itl1=1000`;
  at tt_hot_3v0 the op still needs source stepping, which completes. Rows
  `phase_margin_low_tt_ends`, `phase_margin_high_tt_ends` (tt at 3.0/3.6 V and -40/85 C; VDDD stays
  1.2 V there, it feeds only the comparators' output inverters).
- **Left, a budget and no row: the ramp offset at 9 uA** is 3.21 to 3.25 mV at every hot crossing
  against R7's 2.9 mV, as at the locked ff_hot (3.21 mV), with g_m 3.06 to 3.13 mS (ff_hot 3.14). The
  row it feeds, dynamic_error, read +0.287% at ff_hot in the sign-off run of d46b0a5; at the hot
  crossings it should read about +0.29 to +0.30% (limit 0.5%). Not run: dynamic is a channel bench.
- Thin but met: vrefbuf_ac gbw5 20.6 MHz at ss_hot_3v0 (budget 20); pm5 64.9 deg at ff_hot_3v0,
  which the Tian-probe break of the vref_buf section reads about 1.3 deg lower; ota_dc g_m 3.06 mS at
  ss_hot_3v0 (budget 3.0).

### After the mends

cmp_t at 7d11e83 (bench of 96e14d7), swdrv_t at eb3faa9, loop at fcc2e53; the three locked corners
beside the crossings (`signoff sim ... --corner tt,ss_cold,ff_hot,<the eight>`).

| bench figure | tt | ss_cold | ff_hot | ss_cold_bcs | ss_hot_3v0 | ff_hot_3v0 | ff_cold_3v6 | tt_cold_3v0 | tt_hot_3v0 | tt_cold_3v6 | tt_hot_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cmp_t hysteresis loop / ovr, mV | 5.69 / 5.60 | 4.76 / 4.69 | 6.53 / 6.41 | 4.76 / 4.69 | 7.13 / 7.04 | 6.72 / 6.61 | 4.28 / 4.19 | 4.61 / 4.54 | 6.93 / 6.83 | 4.44 / 4.36 | 6.72 / 6.61 |
| cmp_t delay loop / ovr, ns | 9.39 / 9.30 | 8.59 / 8.52 | 10.60 / 10.49 | 8.59 / 8.52 | 11.11 / 11.03 | 10.26 / 10.18 | 7.82 / 7.73 | 8.12 / 8.06 | 10.66 / 10.58 | 8.08 / 8.00 | 10.89 / 10.80 |
| cmp_t offset loop / ovr, mV | 3.82 / 3.92 | 2.92 / 3.01 | 4.85 / 4.95 | 2.92 / 3.01 | 3.09 / 3.17 | 3.61 / 3.69 | 4.79 / 4.91 | 3.15 / 3.25 | 3.35 / 3.43 | 4.57 / 4.69 | 4.61 / 4.71 |
| cmp_t current, uA (<= 30) | 21.4 | 20.9 | 21.8 | 20.9 | 21.4 | 21.6 | 21.3 | 21.0 | 21.5 | 21.3 | 21.7 |
| swdrv_t B before A, ns (2 to 5) | 3.21 | 3.79 | 2.67 | 2.70 | 3.86 | 2.75 | 2.62 | 3.23 | 3.29 | 3.15 | 3.21 |
| swdrv_t up-shift, ns (<= 10) | 1.50 | 1.70 | 1.37 | 1.70 | 2.11 | 1.68 | 1.05 | 1.48 | 1.87 | 1.19 | 1.52 |
| swdrv_t current, uA (<= 15) | 10.1 | 8.8 | 11.4 | 8.2 | 8.7 | 8.9 | 11.7 | 8.9 | 8.8 | 11.6 | 11.3 |
| loop PM low / high, deg (rows >= 60) | 81.1 / 81.5 | 80.5 / 81.0 | 81.5 / 81.9 | 80.8 / 81.2 | 81.5 / 82.0 | 81.6 / 81.9 | 80.5 / 80.9 | 80.6 / 81.0 | 81.5 / 81.9 | 80.5 / 80.9 | 81.5 / 81.9 |

The comparator's current is the larger of its two output states (the first bench averaged them:
18 uA for 15 and 20.3 uA). swdrv draws 1.2 uA more at tt than the first cut (8.8 uA): the larger C
is charged every cycle.

What the mends could move in the channel, not re-run here (the channel benches take 10 to 17
minutes each): the comparator's shorter delay (9.4 against 16.5 ns at tt) shortens the loop's
latency, so VINT's peak above VTH at 9 uA (R9, 0.51 / 0.47 / 0.56 V in the sign-off run) should
fall by about 7 ns x 2.25 V/us = 16 mV; its systematic offset (+3 to +5 mV, where the first cell had
none) moves VTH and VOVR by as much, and so VINT's span (R13) and the OVF and overload rows' margin
(VOVR - VTH - 0.63 V is 60 mV at 3.0 V). swdrv's change moves the charge per transfer: the ratio
bench's nominal `q_high_over_low` went from 32.008 / 32.030 / 31.924 to 31.934 / 31.983 / 31.881
(tt / ss_cold / ff_hot, `signoff sim signoff/addcfc.toml ratio --corner C --samples 0`, netlists of
69b2013 against those of eb3faa9), mostly through q_low (+0.2% at tt). The B-to-A gap itself is not the cause
(RD from 50 to 110 um left it within 0.03 fC), and neither is the B drive's edge (MN5 at the first
cut's gate area left it too); what is, is not pinned down. With 0.2 ns steps in place of the bench's
1 ns the same two netlists give 32.016 and 31.964 at tt. The row's 30-sample spread in the sign-off
run (31.850 to 32.118 over the corners) moved by that much still lies at least 0.4% inside 31.68 to
32.32; the row was not re-run. The power row gains swdrv's 1.2 uA and the two comparators' 1.2 uA each
in their usual state, output low (about 12 uW of 2.16 mW).

## Comparator under mismatch

Both comparators are one cell: the loop comparator (x1 of cmp_t, at VTH) and the overload
detector (x2, at VOVR). cmp_t prints, for each, the hysteresis, the offset (the trip points' middle
against the threshold), the rising and falling delay at +-10 mV about that middle, and the current.

    signoff sim signoff/addcfc.toml cmp_t --corner tt --samples 30 -j 2

| 30 samples at tt | first cut (cell of 69b2013, bench of 96e14d7) | mended (7d11e83) |
|---|---|---|
| loop hysteresis, mV: min / max / mean / sigma | 0.33 / 14.26 / 6.90 / 4.08 | 5.50 / 5.88 / 5.68 / 0.086 |
| ovr hysteresis, mV | 0.38 / 11.94 / 5.12 / 2.87 | 5.33 / 5.79 / 5.58 / 0.115 |
| loop delay (larger of rise and fall), ns | 11.7 / 25.1 / 17.5 / 3.40 | 8.86 / 10.19 / 9.47 / 0.32 |
| ovr delay, ns | 12.1 / 20.6 / 15.8 / 1.87 | 8.56 / 9.97 / 9.24 / 0.33 |
| loop offset, mV | -15.2 / 11.3 / -1.75 / 7.08 | -16.5 / 14.5 / 1.69 / 7.71 |
| ovr offset, mV | -11.6 / 8.5 / -0.82 / 5.04 | -7.5 / 13.2 / 3.05 / 6.18 |
| current (larger state), uA | 19.6 / 20.8 / 20.3 / 0.27 | 20.6 / 22.1 / 21.5 / 0.38 |

- **The first cell's hysteresis all but collapsed** (0.33 mV) in one sample and reached 14.3 mV in
  another; 12 of 30 loop samples and 4 of 30 overload samples lay outside 3 to 8 mV. Cause: the
  window came from cross-coupled loads at 1.1x the diodes, W = 1 um, L = 0.5 um. Referred to the input
  it is n U_T ln(k6 k7 / k3 k4), so each load's VT mismatch (4.5 mV/sqrt(0.5 um2) = 6.4 mV) enters
  nearly whole, against a nominal ln(1.21) = 0.19. Larger loads would have had to be about 25 times
  the area for a 0.8 mV spread, and 1 um long loads had already made the cell twice as slow.
  Fix (`xschem/comparator.sch`): the window is now 2 I_H / g_m of the pair: MH sinks I_H (~0.2 uA,
  W/L 1/26 of the reference diode) from node A while the output is high and from node B while it is
  low (MSA, MSB, gates O2 and O3), so the side that won carries I_H more and the input must come back
  by 2 I_H / g_m to turn it over. The loads' mismatch now moves the trip points together (the offset),
  never apart. The cross-coupled loads stay at 0.7x the diodes for gain (1/(1 - 0.7)) with no window
  of their own: their loop gain 0.49 would need +0.7 in ln(k) to reach 1. A first try with plain
  diode loads had a second stage too weak to rail O2 (it stood at 2.33 V, and the output inverter
  drew 37 uA) and a 17 mV systematic offset.
- **The offset is the same as before** (sigma 7.7 against 7.1 mV, from the pair's and the loads' VT).
  It moves VTH and VOVR; the reading does not depend on VTH. The mended cell adds a systematic +3 to
  +5 mV (most likely the second stage's length modulation, divided by the first stage's gain).
- **Numerics:** with 10 ns steps on the triangle one mismatch sample lost Newton convergence at its
  regenerative edge ("timestep too small" on IB); cmp_t's first run uses steps of at most 2 ns.
- **Row `cmp_hysteresis_mismatch`, `ovr_hysteresis_mismatch`** (`signoff/addcfc.toml`): 3 to 8 mV in
  every one of 30 samples at tt, for each instance. 3 mV is the architecture's floor: the window must
  hold one clean output edge through the slowest crossing (VINT moves 2.5 uV/us at 10 pA), and the
  cell's own input noise is 0.18 mV rms at tt (hand `.noise` run on the cell with MSA and MSB left
  out, INP servoed to the balance point where O2 sits at VDDA/2: 37 mV rms on O2 over a gain of 212;
  the run was not kept). 8 mV is the architecture's ceiling: the window adds to the bottom of VINT's
  span (VTH - dV_step - hysteresis, R13), and the delay figure's overdrive is 10 mV less half the
  window. The mended cell meets it with 5.33 mV at the least.

What the same-corner gain calibration (Q_ref fitted at 100 nA or 3 uA in the same run) takes out,
and what it does not, as far as the comparator and its neighbours go:

- Taken out: any shift of Q_ref common to every window of a range: VREFB's offset, the OTA's
  offset, the C_ref corner, and the comparator's offset as far as it moves where VINT turns (a fixed
  VTH shift changes the OTA's output level and so its finite-gain share of each transfer by a fixed
  amount).
- Not taken out: the high-to-low charge ratio (untrimmed, row charge_ratio); anything that changes
  with the input current, such as the ramp offset (dynamic_error) and the comparator's delay, which
  grows the overshoot at high currents (VINT's peak, R9, and the OVF and overload margins) though it
  does not enter the reading; the hysteresis, which moves the bottom of VINT's window (R13) but not
  the charge; and a calibration made at one temperature or supply and used at another, since the
  calibration is per corner.

## Leakage reading's floor

`benches/leakage.tcl` reads the input leakage from VINT's slope over the ~50 us after the first
window edge (1 pA moves VINT by 12.5 uV there). It now also prints an operating point of the leaves
that hang on IN (OTA, C_f, injector idle in phi1 through swdrv, vref_buf, bias, both comparators)
with IN held by a source at the transient's mean V(IN): `i_in_op_pa`, split into the injector's IN
pin (`i_in_op_inj_pa`) and the OTA's INN (`i_in_op_ota_pa`). `tclsh benches/leakage.tcl floor`
(bench `leakage_floor`, no row, not in CI: about 13 minutes a corner) runs the transient three
times, with 0, 1 pA and 10 pA drawn from IN after the 100 nA, and prints what is read back of the
known currents.

    signoff sim signoff/addcfc.toml leakage_floor --corner tt      (and ff_hot), commit dddcf96

(776 s at tt and 741 s at ff_hot for the three transients and the operating point.)

| figure | tt | ff_hot |
|---|---|---|
| slope reading at zero input, pA (`i_in_pa`) | -0.0167 | +0.0758 |
| operating point: into IN, pA (`i_in_op_pa`) | +0.0071 | +0.0782 |
| of which the injector / the OTA, pA | +0.0076 / -0.00003 | +0.0778 / -0.00001 |
| 1 pA drawn from IN: reading, pA; read back less 1 pA | 0.9825; -0.0007 | 1.0751; -0.0007 |
| 10 pA drawn from IN: reading, pA; read back less 10 pA | 9.9802; -0.0031 | 10.089; +0.0138 |
| VINT about its fitted line, rms, nV (0 / 1 / 10 pA) | 0.46 / 0.68 / 0.91 | 1.14 / 1.34 / 2.11 |
| VREFB - V(IN) at the idle B switches, mV | 1.71 | 2.09 |
| C_f,eff, pF | 4.010 | 3.611 |

The slope method reads a known 1 pA back within 0.001 pA at both corners and 10 pA within 0.03%
(tt) and 0.14% (ff_hot). VINT lies within about a nanovolt of a straight line: at this ramp the
integration error of reltol 1e-4 does not show as noise, so the 1 pA of the stretch row is read
nowhere near the method's floor. The operating point agrees with the slope within 0.024 pA at tt and
0.0024 pA at ff_hot; at tt both readings are below 0.03 pA and differ in sign, which is the floor of
the comparison (the op has no charge error to integrate; the slope carries whatever the transient
leaves). The leakage is the injector's (the B switches' junctions and their subthreshold current at
1.7 to 2.1 mV of VDS); the OTA's input is a gate, and the kit's PSP cards model no gate current
for sg13_hv devices, so the OTA's share is zero in simulation and a real part will add its own.

**The operating point alone as the leakage row's reading (a lever of the leaner sign-off, not
kept).** The row could read the operating point, which the bench already computes beside the
slope, if the two agree within the slope reading's floor at tt and ff_hot. The bench at both
(`signoff sim signoff/addcfc.toml leakage`, tree c2f6817):

| figure | tt | ff_hot |
|---|---|---|
| slope reading (`i_in_pa`, the row's figure), pA | -0.0033 | +0.1018 |
| operating point (`i_in_op_pa`), pA | +0.0176 | +0.0878 |
| of which the injector / the OTA, pA | +0.0086 / +0.0090 | +0.0788 / +0.0089 |
| difference, pA | +0.0210 | -0.0140 |

The slope method reads a known 1 pA back within 0.0007 pA and 10 pA within 0.003 pA at tt and
0.014 pA at ff_hot (the table above). At tt the two readings differ by 0.021 pA, three times that
floor and more than a fiftieth of the stretch row's 1 pA (0.02 pA): the operating point would move
the row's figure by more than the lever may. Not kept: the row reads the slope, and the bench
still runs its 70 us transient at tt and ff_hot (about 3 minutes each here).

## Mode changes on transistors (R15)

Every other channel bench starts settled from `.ic` and holds its range; these two do neither.

- **Range change** (benches/range_change.tcl, tt). The RANGE pin moves in the middle of a window
  and the controller latches it at the next edge; the chamber draws 100 nA while a range changes,
  the high range is calibrated at 3 uA and the low at 100 nA in the same run. `signoff sim` at tt
  of the working copy that became 222f27a: the first window on the high range reads +0.209%, the
  second -0.035%; the first on the low range after the change back -0.052%, the second -0.006%;
  RANGE_Q right at every edge, no transfer on the idle array. Read off that run's table: V(IN) at
  the edge that closes the first high-range window is 1.000046 V against 1.000016 V at the edges
  before it and 1.000017 V at the next; C_ch times those 30 uV is 3 fC, 0.15% of the window's
  2 pC, which accounts for most of its +0.21%. Why IN stands higher at that edge (the first high
  transfer's settling, or the change itself) was not traced further. After a high-to-low change
  VINT may sit far below VTH (R15: here 1.17 V at the change), but the residue term reads the ramp
  all the same: the first low window reads right. **Failure:** at trtol 7 the deck stopped at
  16.2 us ("Timestep too small ... cause unrecorded", in the low range's first window) and ran
  through on its rerun at 3; like conv_low it now runs at trtol 3 from the start. 1104 s, of which
  the stopped try took about 2 minutes.
- **Power-up, high range** (benches/power_up.tcl, tt). The board ramps both rails, the reference
  and the bias current from 0 V over 5 us and releases RST_N at 10.29 us; no `.ic`. The chamber
  has drawn 1 uA all along, so IN is at 0.28 V at RST_N. `signoff sim` at tt of 7d57bd4's bench
  with its post-processing as committed: balance 6.99 us after RST_N, after 19 back-to-back
  transfers; the first window after balance is window 1, which reads +0.060%, with IN 0.22 mV
  below VREF at its opening edge and OVF clear in windows 1 and 2; 586 s. **Failures:** (1) the
  deck scaled COUNT and TICKS by the VDDD rail's first value, 0 V at power-up ("argument out of
  range for divide"); they are now scaled by the corner's VDDD, the bridges' high level, in every
  run. (2) The phase check failed at 2.5 us: with the rails half up, swdrv's level shifters drove
  a range's phi1 and phi2 switches on together for 140 ns in all, before RST_N. Nothing orders the
  gate drives before the rails are good; the charge this moves onto IN is part of what the loop
  puts back. The check of a power-up run starts at RST_N's release, and the bench prints the
  overlap before it (overlap_before_reset_ns).
- **Failures of the benches' code, found in these runs and mended:** (1) a power-up run refused
  itself ("a power-up run holds its range") because the list of RANGE times was built as a blank
  string when there was none; it is now built only from the times given (test bench-17 holds the
  refusal where times are given). (2) The model's INL bench (model_sweep) first listed the OTA
  alone as its cell, so its fits' block runs found no bias cell ("unknown subckt ... bias",
  `signoff sim` at tt of 03ffab0); it now holds the six leaves its fits simulate.
- **Power-up, low range** (bench power_up_low, `tclsh benches/power_up.tcl low`, outside CI;
  `signoff sim` at tt of the bench as committed in 222f27a, extracted injector): 100 nA, IN at
  0.369 V at RST_N; balance 216.3 us after RST_N, after 617 back-to-back transfers (R15's
  estimate: about 800 from 0 V); OVF set in windows 1 and 2, as the loop ran without an idle slot;
  the first window that opens after balance is window 11, which reads +0.0002%, with IN 0.016 mV
  above VREF at its opening edge; phi1 and phi2 on together for 145 ns before RST_N, as on the
  high range. 6 125 s, no rerun.

## Simulation cost

The first cut's sign-off took 2 h 04 min on a slower machine of this project's kind, its runs
adding up to 54 000 s (conv_low 9 960, step 9 700, conv_high 9 000, ratio 8 860, dynamic 8 140,
negative 2 640, overload 2 110, power 1 760, the rest under 1 000 s); single runs there were about
three times slower than here. The trials below ran on this machine with three other simulations
beside them (load 15 to 23 on 8 cores), so their seconds compare only with runs of the same hour;
every figure was compared with the run of 35a1b63's configuration (`signoff run` on a clone of
69b2013 with the old options, "baseline" below) at the same corners, and a lever was kept only if
no row's figure moved by more than a fiftieth of its limit.

- **trtol back to 7 and reltol 1e-3 for every run** (`[spice]` in signoff/addcfc.toml; signoff's
  .spiceinit now reaches the command benches, whose own .spiceinit had shadowed it). Trial: the
  whole configuration on a clone of main with both (`signoff run`, 2026-12-20), against the
  baseline. Channel runs took 0.53 to 0.59 of the baseline's time in the same hour (conv_high tt
  2577 s against 4676 s; step 1933 against 3624; power 789 against 2143). Figures, baseline ->
  trial: conv_high err_1u +0.0610 -> +0.0607 / +0.0386 -> +0.0408 / +0.0607 -> +0.0615 % (tt /
  ss_cold / ff_hot), err_9u -0.1827 -> -0.1825 / -0.1506 -> -0.1510 / -0.2154 -> -0.2156 %;
  conv_low err_20n +0.0062 -> -0.0069 / +0.0041 -> +0.0020 %, err_250n -0.0369 -> -0.0371 /
  -0.0383 -> -0.0373 %; step -0.2676 -> -0.2673 / -0.2225 -> -0.2221 / -0.3202 -> -0.3188 %;
  power 2.1591 -> 2.1577 mW; negative err_after +0.0013 -> +0.0020 %, false counts 0 -> 0;
  leakage +0.0755 -> +0.0755 pA (ff_hot), -0.0166 -> -0.0155 pA (tt); loop phase margins within
  0.001 deg; offset unchanged (0.4999 mV sigma, 100 samples). Largest move: conv_low at 20 nA,
  0.013 % against a fiftieth of 1 % (0.02 %). Kept at first.
- **reltol 1e-3 did not survive the merged design.** With both levers the channel's runs on the
  merged design (new comparator, new swdrv, VREFB isolation, board sources, extracted injector)
  stopped with "timestep too small" (demo at 10.2 us, step at ff_hot 5.5 us, conv_low ff_hot and
  conv_high ss_cold; `signoff sim`, commit 7d661b1). Bisected on demo at tt: the first comparator
  with everything else new ran through, the schematic injector did not (26.4 us); step at ff_hot
  ran to its end both with reltol 1e-4 and trtol 7 (1320 s) and with reltol 1e-3 and trtol 1
  (1145 s), side by side. The sign-off run on a clean clone of 8bb8c71 (reltol 1e-3, trtol 1,
  44 min 41 s, run times summing to 17 270 s) then lost conv_low at all three corners, conv_high
  at ss_cold, leakage at ff_hot and two of the ninety ratio samples to the same stop, at scattered
  instants (2.6 to 130 us). One of them (ratio, ss_cold, sample 16, stopped at 2.58 us, "trouble
  with node ibias") reran: to its end at reltol 1e-4 (32.0015); stopped again with itl4 = 100 and
  with gmin = 1e-15; to its end with abstol 1e-10 (32.026) or without the board's 5 pF at the IBIAS
  pin (32.028): the stop comes and goes with small changes, and at reltol 1e-3 the ratio moved by
  0.025 from the 1e-4 figure, four fiftieths of its limit. **Kept: reltol 1e-4 and trtol 7**
  (`[spice]` in signoff/addcfc.toml). trtol 7 alone at reltol 1e-4 was not compared row by row at
  every corner; the change that was compared (reltol 1e-3 with trtol 7, above) moved no row by
  more than a fiftieth, and on a channel run at tt trtol 7 alone moved the reading by 0.0004 % and
  ran 1.37 times faster (Known traps: signoff, ngspice, the kit and the flow; section ngspice).
- **The ratio bench under reltol 1e-3 failed the test**: its 90 samples moved by up to 0.33 (the
  limit's fiftieth is 0.0064), because the bench read each charge as a `.meas integ` of the
  sampled probe current, whose trapezoid disagrees with the simulator's own integration by an
  amount that follows the time steps: at tt, nominal, 31.967 (reltol 1e-4, largest step 1 ns),
  31.998 (5 ns) and 31.997 (20 ns); 32.118 and 32.350 at reltol 1e-3. **Fix (a measurement
  failure, not a lever):** a charge meter, the probe's current into an ideal 1 pF through a CCCS,
  which the simulator integrates with the circuit's own method, so that the charge between two
  quiet instants telescopes to the same value whatever the steps: 31.9051 (1e-4, 1 ns), 31.9043
  (1e-4, 5 ns), 31.9047 (1e-4, 20 ns), 31.9048 (1e-3, 20 ns) on the schematic at tt. The old
  reading was 0.1 to 0.5 % high. With the meter the bench runs with 20 ns steps in its quiet
  stretches: 99.7 s of transient against 138.4 s at 1 ns (reltol 1e-4, same machine, same hour),
  the figure moving by 0.0004. (At reltol 1e-3 and 20 ns: 50.6 s and 31.9048 on the schematic,
  but see the next item.) benches/injector_ratio.sp reads its charge the same way.
- **The dynamic row on a reduced circuit** (benches/dynamic.sp: the leaf cells with the
  controller's phases as PWL sources, transfers spaced as the loop spaces them, the reading of
  R1 between quiet instants) in place of the whole channel with the controller. Against the
  baseline's channel figure: +0.2440 / +0.2017 / +0.2897 % against +0.244 / +0.197 / +0.287 %
  (tt / ss_cold / ff_hot, reltol 1e-4, schematic, ideal sources); at reltol 1e-3 +0.2471 /
  +0.1970 / +0.2977 %. It runs at the configuration's reltol 1e-4. A first cut with the schedule fixed at tt's spacing railed VINT at the
  other corners (the capacitor corner scales Q_H by 0.9 or 1.1): the schedule now follows the
  corner's capacitor scale (the kit's cap_cpara). One run is a few minutes against 14 to 15
  minutes of the channel bench here.
- **Largest step in the ratio bench** (1, 2, 5 ns with the old reading): it moved the figure by
  up to 0.018, inside the old reading's own scatter; settled by the meter above.
- Plain decks print no run time of their own; `tcl/runtimes.tcl` (run by `make test`) sums each
  run's time from its folder under build/signoff/ and prints the sum per bench and in all.

### Second round: reltol 1e-4 with trtol 7 on the merged design

Each trial below is one bench at one corner (`signoff sim`, extracted injector, 2026-12-20), run
beside up to ten other simulations on 8 cores, so seconds compare only within a trial.

- **Where a channel run's time goes.** 10 us of conv_high at tt with `rusage`: 68.0 s, 6515
  accepted and 1172 rejected time points, 20 618 Newton iterations, 56 s of it in the devices'
  load (about 230 PSP transistors, 2.7 ms an iteration). 65 points a 100 ns clock cycle, almost
  all of them at the clock's edges: ngspice sets a breakpoint at both ends of each 1 ns ramp, cuts
  the step there to a tenth of the time to the next one, and lets it double from 0.04 ns back to
  the 20 ns largest step, about 14 points an edge. The rest of the circuit was quiet between edges.
- **The clock's board RC replaced by its delay** (first step). CLK drives only the controller,
  whose input in the benches is d_cosim's bridge (an ideal threshold), so the 300 Ohm driver into
  50 fF acts on the channel only as a 15 ps delay of the edge; its 15 ps node cost 26 points a
  cycle. Same 10 us with the pulse carrying the delay: 50.7 s and 3890 points. Whole conv_high at
  tt: 1354 s -> 964 s; err_1u +0.0590 -> +0.0599 %, err_9u -0.1861 -> -0.1859 % (a fiftieth of
  the limit is 0.02 %).
- **The clock as a digital source** (a d_source feeding d_cosim, no analog edges; the bench's
  interface would no longer see the board's CLK): the same 10 us took 35.8 s and 1763 points, but
  d_cosim reported time reversals of 2.2 to 10.7 ns (the analog side rejected steps after the
  logic had run past an edge), beyond the 1 ns that the channel benches accept. Not kept.
- **The clock as a step at its threshold instant** (tried, not kept). The bridge reads CLK only at
  time points, so all that the 1 ns edge gives the controller is the instant at which it crosses
  VDDD/2. Trial: CLK a square wave (a B source of time) switching 0.1 ns before each of those
  instants, and a triangle source on a resistor of its own with its corners at the instants, so
  that the simulator stops there: one breakpoint an edge, none at the end of a ramp. The same
  10 us took 1759 points (17.6 a cycle, as with no analog clock at all). But in whole runs some
  clock edges reached the controller about 9 ns late (overload at tt: window 2 lasted 20.0086 us
  for 400 ticks; step at tt and ff_hot the same kind of miss), and the benches' TICKS check (2 ns)
  stopped them: now and then the simulator stepped over a corner, and with a single corner an edge
  nothing else stops it near the threshold. With the ramped pulse the ramp's second corner, 1 ns
  after the first, bounds such a miss. Reverted to the ramped pulse with its delay.
- Not kept, not compared row by row: 5 ns clock edges (12% fewer points; the interface states
  1 ns), a largest step of 100 ns (11% less time on the same 10 us).
- **swdrv_t had no largest step**, so ngspice took its 0.05 ns print step as the largest: 1 ns now.
  Two runs side by side (tt at -40 and 85 C): 264 s -> 36 s; gap_min 3.1279 -> 3.1266 and
  3.1815 -> 3.1787 ns, gap_max 3.143 -> 3.142 and 3.199 -> 3.197 ns. **Kept.**
- **The ratio bench's start.** At reltol 1e-4 three of 30 mismatch samples at tt (14, 15, 17) read
  30.72, 4% low: their operating point was not found (gmin and source stepping failed) and
  ngspice's transient fallback left IN at 0.25 V with VINT at VDDA. The integrator has no DC path,
  so the .ic on IN and VINT was the only thing that set its operating point. **Fix:** a bench switch
  closes the loop (IN to VINT through VDD - 1.8 V) for the operating point and opens at 0.3 us; and
  `.option noopiter` (gmin stepping from the outset), after one sample in 30 still failed Newton
  from its start point and left VTH charging at t = 0. At ss_cold one sample of 30 still went to
  the fallback; its reading (its meter starts 0.45 us later) was in line with the others. The
  bench also runs two low-range cycles in place of three, from 0.5 us in place of 1.0 us (2.1 us
  in all, against 3.1). The 27 samples at tt whose operating point had been found moved by at
  most 0.0018 (a fiftieth of the limit's width is 0.013); the three others read 31.95 to 31.96.
  30 samples at tt: 13 min 53 s -> 11 min 32 s of processor time.
- **A stall of the step control at the comparator's trip in co-simulated runs.** conv_low at tt
  (at 101.856 us) and at ss_cold, and conv_high at ss_cold (46.858 us) stopped with "Timestep too
  small; timestep = 2.5e-20: cause unrecorded" (Newton failing at the smallest step, 2e-19 s, and
  no node named) as VINT passed
  the comparator's rising trip point, before its output moved. Each stop repeats exactly in a
  rerun of its deck. Unchanged (the same stop at the same instant): itl4 50 and 100, d_cosim's
  input queue at 4096, the controller's time precision 1 fs in place of 1 ps. Gone (the run passed
  that instant): trtol 1 (45% slower) or 3 (15% slower), the adc bridge's delay 1 ns, d_cosim's
  output delay 1 ns; each of these only changes the sequence of steps. The comparator alone with
  the bridge and a flip-flop, 60 crossings at the same slope, did not stop. The mechanism was not
  found by those trials. The rerun of conv_high at ss_cold at trtol 3 stopped again at 91.46 us,
  and one with method=trap at 80.61 us; conv_low at tt and ss_cold and step at ss_cold ran
  through on their rerun (+0.0029 / -0.0400 %, +0.0084 / -0.0341 %, -0.2196 %). With `set ngdebug`
  the stop showed its cause: "non-convergence, node in is nan", a NaN solution, which no smaller
  step can mend; a small conductance from every node to ground is the usual cure for a matrix
  that goes singular, and the trials below bear it out, without showing which node floated. **Kept:** `rshunt=1e15` (1e15 Ohm from every node
  to ground: 1 fA at 1 V, a thousandth of the leakage rows' tightest limit, below the slope
  reading's floor). With it conv_low at tt (141 us) and conv_high at ss_cold (121 us), the two
  decks that had stopped, ran through at trtol 7; it did not end the stops (the sign-off run of
  70832eb stopped conv_low at ss_cold and ff_hot once each). **Kept as well:** the bench runner reruns a
  co-simulated run that still stops this way once, with trtol 3 for that run (`set xtrtol=3`
  before its transient), keeps the first log as NAME.stall.log, prints `sim_reruns`, and fails on
  a second stop (tcl/cfcbench.tcl, tests bench-9 and bench-10). A stop that names a node, or one
  in a deck with no controller, still fails the run at once.
- **The loop bench's operating point at reltol 1e-4.** The sign-off run of 2c9e97d lost the
  phase-margin rows at ss_cold: the operating point fell through gmin and source stepping to the
  transient fallback, which left OUT far from VDDA/2 ("OUT of the low-range copy is not near
  VDDA/2"); the same without rshunt. Tried on that deck and on tt at -40 C, 3.0 V: noopiter found
  ss_cold (80.5051 / 81.2071 deg) but lost tt at -40 C, 3.0 V; nodesets on the comparators'
  outputs lost both; a 20 ms transient fallback (optran) ended with OUT still far off at ss_cold.
  **Kept:** reltol 1e-3 in benches/loop.sp alone, at which the operating point is found at both
  (80.5051 / 81.207 deg at ss_cold, 80.5285 / 81.1287 deg at tt, -40 C, 3.0 V: the same figures as
  the runs at 1e-4 that found it). The sign-off run of 70832eb then lost the point at tt, -40 C,
  3.6 V ("Transient op failed, timestep too small"): the two rows at the tt ends are on the pending
  list with their best figure (80.45 / 81.03 deg at 1e-4, run of 2c9e97d). Not mended: the loop
  bench's operating point needs a start that does not hang on Newton (for example a bench switch
  across C_f, as the ratio bench now has), not tried for lack of time. (Mended in the third round below.)
- **The sign-off run of 70832eb**: 47 min 57 s of wall time, runs adding up to 19 516 s
  (conv_low 4806, conv_high 3320, step 3159, ratio 2328, loop 1336, dynamic 913, negative 863,
  overload 786, cmp_t 644, power 457). conv_low at ss_cold and ff_hot stopped once each and
  finished on their rerun. Neither the half of the first cut's sum nor the 30 minutes is met.

### Third round: where a channel run's steps go, the solver, and the loop bench's start

Trials of one deck at one corner (decks of the sign-off run of 70832eb, cut to 10 or 12 us at a
constant current, `rusage`), up to eight side by side on 8 cores, 2026-12-20.

- **Where the steps go.** conv_low at tt, 1414 clock cycles, 107 944 time points: a quiet cycle
  (no phase edge) takes 28 points, 14 at each clock edge (the ramp's two breakpoints, then the
  step doubling from 0.08 ns back to 20 ns); a cycle with a transfer's phase edges takes 110 to 290,
  the gate drives' edges and IN's and VINT's settling resolved in steps of 10 to 50 ps. Quiet cycles
  are 56% of conv_high's cycles but 19% of its points (15% in step, 38% in negative, 2% in power).
  A quarter of all tried points are rejected by the truncation-error test (4 637 of 18 975 in 10 us
  of conv_high at 9 uA), at 3.5 Newton iterations a try. The floor is the transfers themselves.
- **Options tried on the same 10 us (conv_low at 250 nA, conv_high at 9 uA, tt), against the
  configuration's (gear, reltol 1e-4, trtol 7, Sparse): points and whether it ran through.**
  abstol 1e-10: 11 702 against 11 719 points, through (no gain). abstol 1e-11, chgtol 1e-13,
  vntol 1e-5, reltol 1e-3, 3e-4 and 2e-4: each stopped with "Timestep too small ... cause
  unrecorded" within 0.9 to 8 us. maxord 4, itl4 5 and itl4 30: identical to the last point
  (neither option acted on these decks). trtol 10: 12 946 against 14 338 points, through; not
  kept (beyond the simulator's own default of 7, not compared row by row). method=trap: 21% fewer
  points at 250 nA and 23% at 9 uA (the latter with KLU), but with Sparse the 9 uA deck stopped at
  7.5 us; not kept (gear stays for the switched-capacitor charge; not compared row by row).
- **Why every loosening stops the run (reading, not instrumented).** ngspice's OSDI device load
  (the kit's PSP transistors and r3_cmc resistors are OSDI models) evaluates each device at the
  previous Newton iterate (`prev_solve = CKTrhsOld` in osdi/osdiload.c) in every iteration,
  including the first one of a retried time point, where the built-in models predict their
  terminal voltages from their stored states; the transient loop does not restore that vector
  when it rejects a point. A Newton try that diverges (as at a comparator's regenerative trip,
  where a long step leaves the latch's Jacobian nearly singular) and ends in NaN therefore leaves
  the NaN in every retry: the step is cut eight-fold down to 2.5e-20 s and the run stops, "node in
  is nan" (IN is the circuit's first node). That fits every stop seen: at a comparator's rising
  trip, repeatable in a rerun, gone with any change of the step sequence (trtol, bridge delays),
  more frequent with any looser tolerance, and the cmp_t bench's note that 10 ns steps lost a
  sample's regenerative edge. The project cannot mend the simulator; the rerun at trtol 3 stays.
- **A step governor (tried, not kept).** If long steps onto the comparator's trip set off the
  divergence, a node that forces short steps there should end it: a behavioural source sensing
  VINT against VTH (and VOVR), sin(d/4 mV) (1 - (d/60 mV)^2)^3 inside 60 mV and 0 beyond, driving
  1 nF through 1 Ohm on nodes of its own (no path into the channel). With reltol 1e-3 the 10 us of
  conv_high at 9 uA then ran through (10 066 points against 14 338 at 1e-4 without it) where it
  had stopped at 3.2 us; but the conv_low deck at 250 nA still stopped at 8.0 us, where VINT crept
  past the trip at 0.06 mV/ns in 10 ns steps and the comparator regenerated slowly (the governor
  sees VINT, not the latch). At reltol 1e-4 it cost 48% more points at 9 uA (21 182), and the two
  conv_low decks of the run below that had stopped at 94.2 us (tt) and 92.5 us (ss_cold) stopped
  with it at 10.6 us and 25.4 us instead. The stops move with the step sequence; the governor does
  not remove them. Not kept.
- **The solver.** The dynamic bench took 868 s at ss_cold against 250 s at tt with the same
  number of Newton iterations (67 905 against 64 783): 596 s of it in factoring, because Sparse
  1.3's pivot order at ss_cold filled the matrix with 20 042 fill-ins against 1 507 at tt. The
  first microsecond of that deck: 27.4 s with Sparse, 10.3 s with `klu` (3 299 fill-ins), 23.1 s
  with pivrel 1e-5 (no change), 17.0 s with pivtol 1e-20 (2 946 fill-ins); the KLU and pivtol
  runs, it turned out later (below), had not found the operating point. conv_high at ss_cold had 6 342 fill-ins
  with Sparse (2 us: 21.4 s against 11.8 s with KLU). At tt KLU keeps 3 466 fill-ins against
  Sparse's 1 513 and runs as fast. The 12 us conv_low deck that stopped at 10.56 us with Sparse ran
  through with KLU (one case, not a cure). The ratio bench at ss_cold with KLU, 30 samples:
  31.915 to 32.037, the same as the sign-off run of 70832eb with Sparse. **Kept:** `klu` in the
  `[spice]` options of both configurations.
- **Failure: KLU lost the dynamic bench's operating point at ss_cold** (sign-off run of 3234843,
  the row not measured: "argument out of range for divide"). Cause: at the first Newton iteration
  the switches are off and the plates float behind the kit's 55 mOhm MIM series resistance, which
  KLU reports as a singular matrix; gmin and source stepping then failed and the transient
  fallback left the bias cell in another state (VOVR 1.76 V against 2.36 V). Tried on the first
  microsecond of that deck: noopiter and .ic on every plate still failed; Sparse (gmin stepping
  succeeds, at its fill-in) found it, and Sparse with pivtol 1e-20 (less fill-in) did not. Fix:
  `.option sparse` in benches/dynamic.sp; its figures are those of the run of 70832eb (+0.2440 /
  +0.2031 / +0.2936 %, sign-off run of 1d48c79), and its ss_cold run takes about 650 s again (646 s in the run of d006d59). The
  loop bench keeps Sparse for the same kind of reason (below).
- **The loop bench's start.** Bisected on op-only decks: at tt, -40 C, 3.6 V the low-range copy
  alone converged without the bench's nodesets and failed with them; at tt, -40 C, 3.0 V the low
  copy converged without its comparators (or with the loop comparator alone) and failed with both;
  at ss_cold the high-range copy alone failed and converged without its comparators or without its
  injector. Tried and not enough: options alone (itl1 300 and 1000, gminsteps 100, gmin 1e-11,
  pivrel 1e-2, srcsteps 50, abstol 1e-10, vntol 1e-5). **Kept** (benches/loop.sp): C_f's DC path
  through 1 GH in series with a VDDA/2 - 1.0 V source in place of 1 Gohm and a DC current out of IN
  (a short at DC, open above 100 Hz), no nodesets, each copy's comparators fed from OUT through
  1 uF with their DC input held at VDDA/2 through 1 GH (they load OUT as before at every frequency
  the bench reads; at DC they sit in the state that OUT at VDDA/2 gives them, 0.17 V or more below
  VTH), and reltol 1e-3, noopiter and Sparse for this bench. The operating point is then found at
  the three corners and at the four tt ends (figures the same as before to 0.001 deg: 80.446 /
  81.035 deg at tt, -40 C, 3.6 V, the point that had been lost; `signoff sim` of the working copy
  that became 3234843) and at fast, -40 C, 3.6 V (80.47 /
  80.97 deg); not at slow, -40 C, 3.6 V or fast, -40 C, 3.0 V (no row there; found and not
  mended: the operating point of two copies of the integrator with bistable comparators stays
  fragile at -40 C).
- **The sign-off runs of 3234843 and 1d48c79** (`.ci/run` on clean clones, empty HOME; 1d48c79
  adds only the dynamic bench's Sparse solver). 3234843: 34 min 33 s, runs adding up to 15 458 s
  (conv_low 4221, ratio 2265, step 2638, conv_high 2591, negative 766, overload 737, cmp_t 578,
  dynamic 381 with its ss_cold run failed at the operating point, power 378), red on the dynamic
  row only; every other figure within a fiftieth of its limit of the run of 70832eb (largest:
  conv_low at 20 nA at tt, +0.0075 -> +0.0029 %, a rerun's; leakage at ff_hot +0.081 -> +0.102
  pA; the charge ratio's samples by at most 0.0023; the phase margins by at most 0.002 deg, the
  comparators' hysteresis by at most 0.0005 mV; conv_high, step and power unchanged to the printed
  digit). 1d48c79: 41 min 36 s,
  18 070 s (conv_low 4889, conv_high 3424, ratio 2813, step 2549, dynamic 982, negative 739,
  overload 726, cmp_t 629, power 345), SIGNOFF OPEN; its figures are those of 3234843 to the
  printed digit and the dynamic row's are those of 70832eb (+0.2440 / +0.2031 / +0.2936 %). The
  same decks took up to a third longer in the second run (conv_high 3424 against 2591 s, ratio
  2813 against 2265 s, step 2549 against 2638 s): a single run's sum on this machine scatters by
  that much. In both, conv_low at tt and ss_cold stopped at the same instants (94.2 and 92.5 us)
  and finished on their rerun: a deck's stops repeat. Neither the half of the first cut's sum nor
  the 30 minutes is met.
- **conv_low at trtol 3 from the start, and one low-range cycle in the ratio bench** (d006d59).
  A deck's stops repeat (above), and conv_low's deck stopped at tt and ss_cold in every run at 7
  and ran through on its rerun at 3, after 60 to 70% of a run spent on the stopped try. It now
  runs at trtol 3 from the start (`trtol` of `cfcbench::channel_run`); a rerun after a stop steps
  down from the run's own trtol (7 to 3, 3 to 1), so a run already at 3 is not rerun with the same
  steps. The ratio bench's two low-range cycles agreed within 0.024% over its 90 samples (run of
  1d48c79), so it now runs one (1.6 us in place of 2.1): 30 samples at tt (`signoff sim`, eight at
  a time, before the commit) took 598 s against 834 and 1080 s in the runs of 3234843 and
  1d48c79, each sample moving by 0.0022 at most.
- **The sign-off run of d006d59** (`.ci/run` on a clean clone, empty HOME): 32 min 48 s, runs
  adding up to 14 304 s (conv_low 3447, conv_high 2605, step 2420, ratio 1720, dynamic 887,
  negative 713, overload 683, cmp_t 601, power 361, leakage 293, loop 160), no run stopped,
  SIGNOFF OPEN (injector PASS). Against the run of 1d48c79: conv_low at tt and ss_cold the same
  to the printed digit (its rerun's deck, now its only one), at ff_hot +0.0142 -> +0.0174 % at
  20 nA and -0.0430 -> -0.0410 % at 250 nA; the charge ratio's samples by at most 0.0042 (a
  fiftieth of the limit's width is 0.0128); every other row unchanged. The critical path: the
  step runs (about 820 s each) start once the conv runs and the ratio, dynamic, offset, leakage,
  loop and power runs ahead of them in signoff's queue have freed a core, at 990 to 1100 s. The
  half of the first cut's sum (about 8 000 to 9 300 s here) and the 30 minutes are not met.

### Fourth round: the clock's edges

Where a quiet cycle's 28 points come from, on 6 us of conv_high's deck at tt (sign-off run of
056525e) at a constant 1 uA, `rusage`, one run at a time, 2026-12-20:

- **As it is** (CLK from the board's pulse source, 1 ns edges, into the controller's bridge):
  2 266 accepted and 255 rejected points, 28.4 s. Each falling edge is taken in the breakpoint
  pattern (75.01, 75.12, 75.31, 75.71, 76.01, 76.10 ... ns); at the rising edge the run stepped
  from 25.01 to 27.02 ns in one step, so the bridge saw that crossing about 1.5 ns late. The
  logic's rising-edge ticks then lag by up to 2 ns, which shifts when a transfer starts but not
  its charge; no row depends on it. Noticed, left as it is.
- **CLK as an event source** (an XSPICE `d_source` with the same edge instants, straight into
  d_cosim; no analog clock): 1 003 accepted and 267 rejected points, 14.0 s. In quiet time the
  steps reach the 20 ns limit. But d_cosim went back 11 ns ("time reversal (2.175615e-06 ->
  2.164544483e-06)"): XSPICE hands an event to the logic before it solves the analog step that
  spans it, and when that step is rejected the logic has already run. The bridge-fed clock avoids
  this because its event lies 0.1 ns after an accepted point. A back step of more than 1 ns fails
  a channel run (cfc::note_backstep), so this clock would fail runs. Not kept.
- **The same with a pulse source on a node of its own**, to force a point 0.1 ns before each
  event: 1 010 points, the back step unchanged; ngspice set no time point at that source's
  corners. Not kept.
- **A smooth clock** (a behavioural source with tanh edges of the same 0.8 ns 10-90% time into
  50 fF, no breakpoints): 4 409 accepted and 1 812 rejected points, 54.6 s: the truncation-error
  control on the edge costs more than the breakpoints. Not kept.

A clock with no analog edge would need a time point just before each of its events without the
order-1 restart that a breakpoint brings: a code model that sets a temporary breakpoint
(`cm_analog_set_temp_bkpt`), which no stock ngspice model offers for a clock. The project builds
no simulator code models, so the clock stays as it is.

After four rounds the cost targets of part 1 of the work on corners and the drawn injector are
not met: the best sign-off run is that of d006d59, 32 min 48 s with runs adding up to 14 304 s,
against 30 minutes and about 8 000 to 9 300 s. The list of open items holds it (`ci_cost`).

**The sign-off run of 3ab769d** (`.ci/run` on a clean clone, empty HOME, 2026-12-21), the first
with the model, its fits, the flow and the mode-change benches: 61 min 45 s, runs adding up to
23 563 s (step 4157 with one stall and rerun at ss_cold, conv_low 4056, conv_high 3117, agree 2353,
ratio 2029, range_change 1175, negative 1110, dynamic 1064, overload 850, cmp_t 639, power_up 531,
power 474, leakage 369, model_sweep 249, loop 240, fit 182, flow 174, the faults 529), both
configurations SIGNOFF PASS. For its first 25 minutes two model sweeps and the wave bench ran beside
it on the same cores. tcl/runtimes.tcl printed 24 098 s: it counted a planted fault's runs twice
(the fault's own folder and the bench runs below it); mended after the run, it reads 23 563 s from
that run's folders. The earlier runs' sums were over by the same kind of count (about 140 s with
their five faults). The 35 minutes that the model and flow work asked for is not met either.

### Fifth round: a leaner sign-off (R27 to R29)

- **One high-range run (R27).** The step row reads conv_high's 1 to 9 uA window and the window
  after it (`conv_high.step_count_err_pct`, defined as `benches/step.tcl` defined it), and the
  model runs conv_high's plan inside the same bench (`conv_high.agree_*`, "The model's comparison
  in conv_high"). The benches step and agree went: 600 of the 2 180 us of co-simulated channel of
  the sign-off run of 3ab769d. On the same windows (tree c2f6817 with 20 us windows throughout)
  conv_high's step figure reads -0.2731 / -0.2222 / -0.3269 % (tt / ss_cold / ff_hot) where the
  step bench read -0.2737 / -0.2196 / -0.3270 % in the sign-off run of 3ab769d: the same
  definition over another run's windows (the step bench had no 1 uA window before the step),
  within 0.006 % of it.
- **Window lengths per window (R28).** The plan's procedures take the run's list of window
  lengths (`cfcbench::plan_tws`, one per window, 8 clocks or more) and the controller gets it as
  `+tws` (interfaces, "Controller"). Every run checks each TICKS against its list entry and the
  edges' lateness (`cfcbench::check_ticks`), and refuses a list that does not match its plan
  (tcltest bench-20 to bench-27).
- **Short unread windows (R29)**, compared bench by bench with a run of the same tree without
  them. The run without: tree 2b5e871 (conv_low, negative, overload, range_change, power_up; its
  controller read `tw` live, which with 200-clock windows gives the same edges, COUNT and TICKS,
  tb/rtl) and tree c2f6817 with the lists set to 200 in a scratch copy (conv_high); the run with:
  tree c2f6817 (`signoff sim`, one bench at one corner, up to twelve runs beside each other on the
  machine, 2026-12-21):

| bench, corner | figures of the rows (without -> with) | the rows' fiftieth | run time (without -> with; loads differed) |
|---|---|---|---|
| conv_low, tt | err_20n +0.0029 -> +0.0170 %, err_250n -0.0400 -> -0.0403 %, ovf_300n 0 -> 0 | 0.02 % | 2425 -> 2967 s |
| conv_low, ss_cold | +0.0083 -> +0.0070 %, -0.0341 -> -0.0355 %, 0 -> 0 | 0.02 % | 2220 -> 2623 s |
| conv_low, ff_hot | +0.0174 -> +0.0018 %, -0.0410 -> -0.0405 %, 0 -> 0 | 0.02 % | 3468 -> 1790 s |
| negative, tt | false counts 0 -> 0, err_after -0.0047 -> -0.0064 % | 0, 0.02 % | 1878 -> 1519 s |
| overload, tt | missed OVF 0 -> 0, OVF of the clean window 0 -> 0 (err_w3 +0.0595 -> +0.0621 %) | 0 | 1365 -> 1984 s |
| range_change, tt | windows to 1% 1 -> 1 and 1 -> 1, RANGE_Q wrong 0 -> 0, false transfers 0 -> 0 | 0 | 1650 -> 1194 s |
| power_up, tt | first clean window's error +0.0600 -> +0.0598 % | 0.02 % | 770 -> 730 s |
| conv_high, tt | err_1u +0.0599 -> +0.0620 %, err_9u -0.1859 -> -0.1837 %, step -0.2731 -> -0.2708 %, model_agreement +0.0034 -> +0.0013 %, model_agreement_9u -0.0002 -> -0.0024 %, model_qref_ratio +0.0005 -> -0.0017 % | 0.02, 0.02, 0.02, 0.006, 0.002, 0.001 % | 2630 -> 2154 s |
| conv_high, ss_cold | +0.0343 -> +0.0394, -0.1503 -> -0.1530, -0.2222 -> -0.2204, +0.0099 -> +0.0046, +0.0035 -> +0.0048, -0.0015 -> -0.0008 % | as above | 4285 -> 3824 s |
| conv_high, ff_hot | +0.0869 -> +0.0913, -0.2286 -> -0.2287, -0.3269 -> -0.3295, -0.0211 -> -0.0135, +0.0183 -> +0.0182, -0.0029 -> -0.0032 % | as above | 1828 -> 1469 s |

  conv_low, negative, overload, range_change and power_up keep their short windows: no row
  moved by a fiftieth of its limit (conv_low's 20 nA by 0.0155 % at ff_hot, the most: its
  window's residue share moved from -15.3 to +13.5 % with the earlier edges, and the reading's
  error follows where the edges fall among the transfers). conv_high does not:
  - with the 7 us transition before its calibration, Q_ref moved by 22 ppm at tt (4074.49 ->
    4074.58 fC), and with it model_agreement_9u by 0.0022 % and model_qref_ratio by 0.0022 %,
    over their fiftieths (0.002 and 0.001 %); the other corners moved less. The calibration
    window then starts 3.5 us after the 9 to 3 uA change, where VTH's filter (tau >= 2 us) still
    carries part of the change of its ripple's mean;
  - with that transition at 20 us and only the settling window short (tree c37647b, all three
    corners), model_agreement moved by -0.0085 % at ss_cold and +0.0071 % at ff_hot, over its
    fiftieth (0.006 %): the transistors' 1 uA reading moved with its window's residue phase
    (+0.0083 % at ss_cold), the model's not. At tt the 4 us settling window is four transfer
    periods of 1 uA short of 20 us, and every figure stayed within 0.0007 %.
  conv_high therefore keeps 20 us windows throughout (commit 387b377). The locked rows hold the
  same figures as the run without the lever: 120 us of channel a corner, as before.
- **Recorded before this round's runs:** each run above had another nine to eleven simulations
  beside it on 8 cores (load 9 to 12), so their seconds compare only with each other's hour; the
  sign-off run below gives the cost.
- **Starts and a stall at ss_cold in the first two sign-off runs of this round.** The first,
  `.ci/run` on a clean clone of 718017b (empty HOME): 50 min 54 s, runs adding up to 19 024 s,
  addcfc SIGNOFF FAIL with 49 of 57 row items and 7 of 7 planted faults, injector SIGNOFF PASS; CI
  on the same commit failed after 3 714 s, its printed tail naming only signoff/addcfc.toml. Two
  runs stopped, conv_high and dynamic at ss_cold; both came with swdrv's hold (R22), which no
  channel or dynamic run at ss_cold had simulated before the sign-off. The second, `.ci/run` on a
  clean clone of d4b36ac (both mended as below): 54 of 57 row items, conv_low at ss_cold refused
  (below); negative and overload each stalled once at trtol 7 and passed on their rerun at 3. That
  run was stopped once its rows were judged: its planted faults and the injector's configuration
  did not run to the end, and it gives no figure below.
  - **conv_high, ss_cold: no start.** The channel's operating point from `.ic` failed gmin and
    source stepping; the transient fallback found one, but d_cosim's operating point alternates
    analog and event solutions, each alternation after a failed Newton step ran the whole
    sequence again, and ngspice gave up ("Too many iterations without convergence", transient
    aborted, no vector written). conv_low at ss_cold (RANGE low) and conv_high at tt and ff_hot
    started. Trials on copies of the failing deck, 400 ns each, ss_cold (not committed): both
    grounds on node 0, no start; `.nodeset` of the hold's N1, OK and HOLD, no start; HOLD tied to
    VSSA in place of swdrv_hold, started; the hold kept and MF left out of the phase cells,
    started; `.ic` of N1 at 0 V, started by gmin stepping (13 s of run). Cause, as far as the trials narrow it: the
    hold's loop (MD2 holds N1 high while HOLD is high) acting on the four phase latches through
    MF, which gmin and source stepping did not get through at ss_cold. Fix:
    every channel run that starts from `.ic` holds N1 at 0 V for the operating point, where VDDD
    being up leaves it (10 uV in the dynamic run), as it holds the injector's plates, and
    releases it at t = 0 (`cfcbench::hold_ics`; a netlist whose hold has no N1 stops the bench,
    tcltest bench-35, bench-36). conv_high at ss_cold then (`signoff sim`, tree d4b36ac): err_1u
    +0.0357 %, err_9u -0.1502 %, step -0.2221 %, model_agreement +0.0088 %, model_agreement_9u
    +0.0023 %, model_qref_ratio +0.0035 %, model_dvstep_ratio +0.062 %, no rerun, 1 613 s.
  - **dynamic, ss_cold: a stall at the loop comparator's trip.** "Timestep too small" at 19.52 us,
    "trouble with node ibias", as VINT crossed VTH (1.6664 V) in the eleventh 9 uA transfer: the
    bench's two comparators were whole cells whose outputs nothing reads, and the new cells moved
    the time steps onto a trip that the step control did not pass. Fix: the comparators as their
    inputs' gates and bias diodes (`spice/cmp_loads.spice`), which the ratio bench already used
    and now shares. The figure (`signoff sim`, tree d4b36ac, against the sign-off run of
    718017b): tt +0.24611 -> +0.24803 %, ff_hot +0.29290 -> +0.29516 %, ss_cold +0.20154 %
    (3ab769d: +0.2031 %); the moves, 0.0019 and 0.0023 %, are under the row's fiftieth (0.01 %).
    The comparators' kick on VINT is gone from this bench; the channel runs keep the cells.
  - **conv_low, ss_cold: a start by the transient fallback** (second run). With N1 held, the
    low range's start failed dynamic and true gmin stepping (a singular matrix at the reader's
    switch, xrd.xmns) and source stepping; the transient fallback ran, and the bench refuses a
    start that ngspice left to it (known traps). In the first run, with N1 free, the same start had
    converged by gmin stepping. Trials, 400 ns copies of the failing deck (not committed): N1
    free, started; N1 held and the reader's hold node VH held where VINT starts, started at
    tt, ss_cold and ff_hot (16 s at ss_cold). Fix: a channel run with the monitor's reader holds
    VH at VINT's starting value for the operating point, as the reader leaves it while it
    tracks (commit 804df63). These starts sit close to what gmin stepping can reach at ss_cold,
    and a small change to the circuit has twice moved one across; each of the three holds is a
    node's settled value, so the runs start where the channel does.
- **The sign-off run of 804df63** (`.ci/run` on a clean clone, empty HOME; both configurations
  SIGNOFF PASS, 57 of 57 row items, 7 of 7 planted faults): 72 min 20 s, runs adding up to
  24 046 s, against 61 min 45 s and 23 563 s for 3ab769d and this round's bound of 30 minutes and
  11 800 s. The levers that were kept removed the step and agreement benches (6 510 s in the run
  of 3ab769d) and shortened the unread windows of five benches; what came back: conv_high 5 127 s
  (20 us windows kept, the fits and the model inside it, 1 682 to 1 739 s a corner), conv_low
  5 074 s (the reader and ten 8-clock windows), and negative and overload stalled once each at
  trtol 7 (913 and 780 s) before their reruns at trtol 3 (1 134 and 1 110 s); in the run of
  718017b negative had stalled once and overload not. Against the run of
  3ab769d every figure of the datasheet's tables (min, typ, max over the corners) stays within a
  fiftieth of its limit but three, each with its reason: model_agreement at ff_hot, -0.0034 ->
  -0.0249 % (the fits at 2 and 6 uA and conv_high's plan, "The model's comparison in conv_high";
  the grounds' networks, b253851), and the routed controller's slack, 0.235 -> 0.226 ns (slow
  library) and 0.067 -> 0.059 ns (fast), whose limit (>= 0) has no fiftieth: the controller
  changed (R28, tw read once a window and TICKS latched). Moves under a fiftieth but worth naming:
  conv_low at 20 nA, tt, +0.0029 -> +0.0216 % (the short windows, above), the model's INL
  0.0061 -> 0.0119 % (the model's OTA limits and the fits since 3ab769d; not traced further),
  dynamic -0.0016 to +0.004 % (swdrv's new cells, then the comparators as loads), the controller's power 55.9 -> 58.7 uW.
- **The runs of d5c21bd and 12cbd63** (`.ci/run` on clean clones, empty HOME; documents only
  after 804df63; both configurations SIGNOFF PASS): 30 min 44 s with runs adding up to 10 551 s
  (conv_high 2 196, conv_low 2 150, ratio 1 225, negative 885, overload 838, range_change 423,
  cmp_t 429), and 34 min 21 s with 12 079 s. In both, negative and overload stalled once each at
  trtol 7 and ran again at 3, as in the run of 804df63: their stops repeat. The datasheet's
  tables regenerated from the values of d5c21bd are those of 804df63 to the printed digit. The
  same decks took 24 046 s in the run of 804df63 (conv_high 5 127 s against 2 196 s): a single
  run's sum scatters more than twofold on this machine (the cause, another load on the machine
  or not, was not traced), and one run's sum, that of d5c21bd under the bound of 11 800 s, does
  not show the bound met.

## The ratio bench's start

The sign-off of f44e69d noted that one of the ratio bench's mismatch samples found its operating
point only through ngspice's transient fallback. Runs of the bench's operating point alone (its
deck with a 2 ns transient, `signoff sim ... ratio` at the three corners, tree b2cbd80) found
seven such samples of the 90: tt 11, ss_cold 10 and 17, ff_hot 15, 18, 28 and 29 (dynamic and
true gmin stepping failed, then source stepping). The fallback's state is not the operating
point: at tt sample 11 it left the overload detector's latch in its other state (the latch node
A at 2.17 V against 3.10 V when the point is found), and the charge meter away from its start.

- **Why.** Each of the tries below ended the fallback for the samples that had needed it and
  sent others to it: the plates' `.ic` (as the channel benches have it; then ff_hot 6, 11, 22
  and 30, ss_cold 12), the Sparse solver (ff_hot 5, 16, 26, ss_cold 8, 13, 28, tt 1, 2), VINT
  held midway between VTH and VOVR (six at ff_hot, six at ss_cold, two at tt), nodesets on IN,
  VINT, VTH, VOVR, VREFB and the comparators' outputs, itl1 1000, gminsteps 50, gmin 1e-15.
  Which draw fails moves with any change of the circuit or the solver: the Newton tries of gmin
  stepping diverge for some draws, and the fallback catches them. Taking either comparator out
  of the deck (or the buffer, or the injector) let ff_hot 15 converge. The two comparators'
  latches are the bistable part of this deck; the fits' charge runs had met the same failure
  and hold the comparators as their inputs' loads (Model fits).
- **Fix.** The comparators as their inputs' loads (20 fF on VINT, 10 fF on each threshold) and
  their bias diodes, as architecture R11 lists the bench's cells (injector, OTA, vref_buf, bias,
  swdrv). Their outputs never reached the charge path: the meter sits in the injector's IN lead.
  Operating points alone: none of the 90 went to the fallback; the whole bench at the three
  corners (tree a27bd58): none either.
- **Comparison with the same tree without it** (the whole bench, 30 samples a corner, trees
  c2f6817 and a27bd58): each sample's q_high_over_low moved by at most 0.0022 (tt), 0.0023
  (ss_cold) and 0.0023 (ff_hot), a fifth of the limit's fiftieth (0.0128); the samples that had
  used the fallback moved as little (tt 11: +0.0002; ss_cold 10, 17: -0.0023, -0.0022; ff_hot 15,
  18, 28, 29: +0.0015, -0.0016, -0.0007, -0.0014). The range over each corner: tt 31.905 to
  32.023 against 31.904 to 32.023; ss_cold 31.913 to 32.036 against 31.914 to 32.035; ff_hot
  31.876 to 31.996 against 31.874 to 31.995.
- **Where a sample's time goes** (tt sample 1, `rusage` in a copy of its deck, the machine loaded
  with about ten other runs): loading the kit's models and the netlist 1.2 s; the operating point
  8.5 s (2 228 Newton iterations of gmin stepping); the transient 45 s, 1 043 accepted points of
  which 920 lie within the two transfer cycles' edges (the quiet stretches take 10 to 20 points
  each). Nothing that no figure needs: the transient is the two cycles, and reltol 1e-3 moved the
  ratio by four fiftieths in the second round of "Simulation cost". The run times of the two
  trees cannot be compared here: they ran in different hours beside different loads.

## The charge ratio and VREFB

- **The high range gave 0.3 to 0.5 % less charge per unit than the low range.** Read with the
  charge meter, the channel's ratio bench gave 31.85 (tt), 31.90 (ss_cold) and 31.76 (ff_hot) on
  the extracted injector, nominal; the injector's own bench 31.844 / 31.76 extracted and 31.906 /
  31.843 on the schematic (tt / ff_hot). ff_hot sat 0.25 % above the limit before mismatch. Cause
  (runs of benches/injector_ratio.sp at tt, schematic): with an ideal VREFB the ratio was 32.000;
  with the buffer 31.90. Loading the low range's gate lines to match the high range's (100 and
  190 fF each) moved nothing (31.846, 31.848 extracted), so the gate edges were not it. VREFB was
  settled at both instants that set a unit's charge (within 23 uV 60 ns into phi2, 0 uV at its
  end). The difference is in the switches' charge at turn-off: at the end of phi2 the charge of
  M2B splits between IN and the unit, whose far side is VREFB through M2A; 32 units kick VREFB
  together, so each high-range unit sees a softer VREFB than the low unit, which transfers while
  the idle high array (4 pF in phi1) holds VREFB. Charge meter by phase, high range: 4054 fC into
  IN during phi2 and -49.6 fC as the B switches open, against 4063 and -46.9 fC with an ideal
  VREFB. Opening A before B at the end of phi1 (so that the recharge is frozen on VSSA, not on
  VREFB) alone: 31.941 (B first: 31.902), and with a stiff VREFB 32.040 (B first 31.998).
  **Fix:** a 10 pF decoupling capacitor on VREFB at the array, behind 500 Ohm of isolation from
  the buffer (spice/vrefb_iso.spice), and phi1 opens A first (xschem/swdrv.sch: the phi1 cells'
  early output drives G1A). Decoupling alone: 5 pF gave 32.024, 10 pF behind 200 or 500 Ohm
  32.04 and 32.034, 20 pF behind 300 Ohm 32.032 (schematic, tt). The buffer's loop with that load
  (vrefbuf_ac, `pm_chan_deg`): 75.5 / 87.3 / 65.8 deg (tt / ss_cold / ff_hot; 200 Ohm gave 54.9
  at ff_hot, 1 kOhm 80.5), its crossover 14.8 to 18.3 MHz. The 4 pC transfer now dips VREFB by
  0.24 V instead of 0.6 V. Result on the extracted injector (injector_ratio, nominal): 32.007 /
  31.974 / 31.992 (tt / ss_cold / ff_hot).

## Model fits (tcl/cfcfit.tcl; the fit bench, and the agreement bench until R27)

The real-number model takes thirteen parameters (the contract between tcl/cfcfit.tcl and
tcl/cfcmodel.tcl: q_l, q_h, kdyn_l, kdyn_h, ileak, tcmp, vhys, vth, gm, a0, cf, vint_lo,
vint_hi). `cfcfit::fit_all` fits them at the sign-off corner from eight small ngspice runs of the
leaves (no channel transient, no co-simulated controller, design review R16), each its own deck
in the bench's folder:

| run | circuit | parameters |
|---|---|---|
| fit_ota | bias cell + OTA in a DC loop (as ota_dc), OUT into an AC short | gm (AC, 1 Hz), a0 (OUT moved from VTH - 1.0 V to VTH + 0.6 V, IN's move), IN's level at VTH |
| fit_swing | bias cell + OTA open loop (as ota_dc's copy 3), INN swept +-100 mV about INP | vint_lo, vint_hi: OUT at 10 mV of input past the balance (OUT at VTH), either way |
| fit_cf | C_f alone, 1 MHz | cf |
| fit_cmp_trip | bias cell + both comparators, VINT a +-40 mV triangle at 4 mV/us | vth (the trip points' middle), vhys (their difference) |
| fit_cmp_delay | the same, VINT ramps | tcmp: VINT rising at 1 uA's slope (I/C_f) through the rising trip point to CMP at VDDD/2 |
| fit_leak | the leaves on IN, operating point, IN held at the OTA's level, VINT held mid-span, both ranges idle | ileak (out of IN positive, as benches/leakage.tcl) |
| fit_q_h, fit_q_l | the integrator with PWL phases and a charge meter in the injector's IN lead (as ratio.sp) | q, kdyn of each range, from the charge per transfer at 1 and 9 uA (high), 100 and 300 nA (low) |

In the charge runs each transfer stands where the loop puts it (phi2 rising 200 ns of ramp above
VTH, the next qnom/I later), the current steps when VINT is back at VTH, and the first transfer at
each current (and the first two after the step) are not measured. Q(I) = q (1 + kdyn I) through
the two mean charges gives q at zero input and kdyn.

Runs: `signoff sim signoff/addcfc.toml fit --corner C` with tcl/cfcfit.tcl as in commit be96066,
extracted injector, the other leaves from their schematics:

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| q_l (fC) | 127.34 | 139.46 | 115.26 |
| q_h (pC) | 4.0710 | 4.4604 | 3.6816 |
| q_h / q_l | 31.971 | 31.984 | 31.942 |
| kdyn_h (ppm/uA = 1/A) | 303.1 | 250.6 | 363.7 |
| Q(9 uA)/Q(1 uA) - 1, this fit / dynamic bench (sign-off run of d006d59) | 0.242% / 0.244% | 0.200% / 0.203% | 0.291% / 0.294% |
| kdyn_l (ppm/uA) | 229 | 263 | 496 |
| ileak (pA) | 0.0067 | 0.0019 | 0.0795 |
| tcmp (ns), 1 uA ramp | 13.29 | 13.32 | 13.79 |
| (9 uA ramp; +-10 mV step) | 8.33; 9.86 | 8.56; 9.29 | 8.47; 10.99 |
| vhys (mV) | 5.81 | 4.89 | 6.63 |
| vth (V), trip middle (VTH node) | 1.7704 (1.7666) | 1.6695 (1.6666) | 1.8715 (1.8666) |
| gm (mS) | 3.654 | 4.410 | 3.150 |
| a0 (dB) | 84.4 | 83.5 | 84.5 |
| cf (pF) | 4.0005 | 4.3987 | 3.6021 |
| run time of the bench (s) | 208 | 219 | 198 |

- **The OTA's swing** (fit_swing, added after the runs above): vint_lo 0.1111 V and vint_hi
  3.2713 V at tt (`signoff sim signoff/addcfc.toml fit --corner tt` on the working copy
  committed as f169e6b; the other parameters of that run equal the table's tt column, and the
  bench took 327 s). ota_dc at tt in the same tree reads 0.1110 V and 3.2714 V with an ideal
  10 uA bias, and 0.072 V and 3.299 V at 100 mV of input. Not run at ss_cold and ff_hot. Why
  these levels and not where the gain falls: doc/model.md, "Equations".
- **The controller's bench could not run around the model** (pending, ctrl_bench_on_model): its
  cases that force the comparator make transfers with no input, which walk VINT down by a step
  each, and the model stopped once VINT left 0 to VDDA, having no saturated OTA. Fix: the OTA's
  output limits in the model (VINT clipped to vint_lo and vint_hi, IN moving with the charge
  while it is clipped) and their fit; the bench now runs all nine cases around the model on the
  design values at tt (limits 0.55 and 2.75 V, both reached), failures 0 (`make rtl-test`, tree
  6ac0b27).
- **kdyn_l is at the method's floor.** The low range's charge moves by 66 ppm from 100 to 300 nA
  (IN's ramp offset, 66 uV at tt, on about 1 V); the 300 nA transfers scatter by 17 to 113 ppm
  among themselves (time steps against the phase edges), so kdyn_l reads 200 to 500 ppm/uA where
  the ramp offset alone gives about 330. Its share of any low-range reading is at most
  500 ppm/uA x 0.357 uA = 0.018%. No row bounds it.
- **The comparators are loads, not cells, in the charge runs.** With both comparator cells on
  VINT, the charge runs' operating point failed at ss_cold (a singular plate node of the
  injector, then gmin and source stepping) and at ff_hot, and at ff_hot the transient stopped
  ("Timestep too small") at the current's step, where VINT crosses VTH. They now stand as 20 fF
  on VINT (their two 4 um x 1 um input gates). With the cells and 5 ns steps the ff_hot run that
  did converge read Q(9 uA)/Q(1 uA) - 1 = 0.288%; without them 0.291 to 0.293%.
- **5 ns steps in the charge runs.** With ratio.sp's 20 ns the 9 uA charge at ff_hot read 0.04%
  high (0.320% against 0.293% at 5 ns); at tt the two agreed. 5 ns costs about 20 s a run.
- **The start.** VINT starts 20 mV below VTH: at VTH itself (the first cut) the loop comparator sat
  on its balance and the operating point failed at tt; the chamber current ramps in over the
  first 0.2 us while the start switch holds the loop (with it flowing at the operating point,
  ss_cold failed). fit_leak holds VINT mid-span for the same reason (IN held, the OTA open-loop,
  its output on the comparator's balance: the operating point failed with the planted fault
  below), and takes the Sparse solver (KLU failed its operating point, as the dynamic bench's).
- **tcmp is read on a ramp.** The model's comparator fires tcmp after VINT crosses its trip point;
  in the channel VINT ramps at I/C_f, so the delay is read on the ramp of 1 uA (0.25 mV/ns, the
  agreement row's point). At 9 uA's ramp it is 5 ns shorter; the budget's figure (a +-10 mV step
  about the trip points' middle) is printed beside it. The row fit_cmp_delay holds tcmp to the
  budget's 20 ns.

**Rows.** fit_cmp_delay (tcmp <= 20 ns), fit_charge_ratio (31.795 to 32.205: the row budget's
0.64%), fit_dynamic_coefficient (0 to 525 ppm/uA: 0.42% over 8 uA), fit_ota_gm (>= 3.5 mS),
fit_ota_gain (>= 70 dB), fit_cmp_hysteresis (3 to 8 mV), at tt (the bench's corner; the locked
rows hold the same quantities at every corner on their own benches).

**Planted fault (R14).** `tests/faults/cmp_mirror_quarter.patch` draws the comparator's mirror
reference MB 8 um wide instead of 2 um: the tail M5 and the hysteresis sink MH carry a quarter of
their current. The fit bench on a scratch copy with the patch applied (`make netlist`, then
`signoff sim signoff/addcfc.toml fit --corner tt`): tcmp 26.45 ns (row fit_cmp_delay missed),
the 10 mV step delay 20.04 ns, vhys 3.84 mV, every other row met; without it 13.29 ns. The model
would take the slower comparator along with the transistors, so the agreement row would not see
it. Cutting M5 alone to 1 um was tried too: tcmp 22.96 ns, vhys 13.8 mV (both rows missed).

**Agreement bench.** `benches/agree.tcl` runs the fits, then the model (cfcmodel::run_plan, from
the model's part) with them, then the channel over {settle 1 uA} {t 3 uA} {cal 3 uA} {t 1 uA}
{m 1 uA}, and reads both with cfcbench::calibrate and cfcbench::window_reading. It first had four
windows, {settle 3 uA} {cal 3 uA} {t 1 uA} {m 1 uA}: at ff_hot the channel then failed the start
check (R6, |V(IN) - VREF| < 1 mV at the first measured window's edge) with -1.016 mV, IN's ramp
offset at 3 uA (3 uA x 1.1 / 3.15 mS); settling at 1 uA and moving to 3 uA in a transition window
costs a fifth window. Its fits and channel part were
run (`signoff sim signoff/addcfc.toml agree --corner C`) with a stand-in for the model that ran
the channel in its place (not committed), so diff_1u_pct read 0 by construction:

| plan (code) | corner | channel's err at 1 uA | bench time (fits) | reruns |
|---|---|---|---|---|
| five windows (0d0fbce) | tt | +0.0620% | 667 s (215 s) | 0 |
| five windows (0d0fbce) | ss_cold | +0.0417% | 645 s (228 s) | 0 |
| five windows (0d0fbce) | ff_hot | +0.0838% | 707 s (207 s) | 0 |
| four windows (83ee77a) | tt | +0.0364% | about 690 s (229 s) | 0 |
| four windows (83ee77a) | ss_cold | +0.0657% | 1241 s (248 s) | 1 |
| four windows (83ee77a) | ff_hot | refused by the start check (-1.016 mV) | | |

conv_high reads +0.060% / +0.035% / +0.087% (tt / ss_cold / ff_hot) in a window after a 1 uA
settling window. At ss_cold about half of the four-window run was lost to one stall of the step
control at 45.4 us (rerun at trtol 3 by cfcbench).

With the model merged (`signoff sim signoff/addcfc.toml agree`, all three corners, tree 03ffab0):
the model reads +0.0618 / +0.0448 / +0.0804 % at 1 uA and the channel +0.0620 / +0.0417 /
+0.0838 % (tt / ss_cold / ff_hot), so diff_1u_pct is -0.0002 / +0.0031 / -0.0034 %, about a
hundredth of the row's 0.3%; the fits took 151 / 173 / 145 s of each run. On the same fits the
model's INL bench (model_sweep, tt, tree f50a083 in its working copy) reads 0.0061% from 1 nA to
300 nA, and the decade sweeps (`make sweep`, tt) miss only the low range from 10 pA to 100 pA
(+10.1% to +1.0%: the chamber's 1 Tohm draws 1 pA at 1 V and the fitted leakage adds 0.007 pA),
every high-range point from 10 nA to 10 uA within 1%.

## The model's comparison in conv_high (R19)

The agreement bench's comparison could not fail: both sides calibrated at 3 uA and read 1 uA, a
point of the fit, so it saw only 2 uA x kdyn_h, and the model with its dynamic term removed
passed it (R19). It now runs inside conv_high (`agreement` in benches/conv.tcl):

- **Order.** The transistors' run first; then `cfcfit::fit_all` at the bench's corner, with the
  high range's charge fitted at 2 and 6 uA (`currents_h`, a parameter of the fit's schedule; the
  fit bench and model_sweep keep 1 and 9 uA), and the model on conv_high's plan and list. A fit
  or a model run that fails fails the bench.
- **Figures.** `agree_diff_1u_pct` (the locked model_agreement) and `agree_diff_9u_pct`, model
  minus transistors after each side's own 3 uA calibration; `agree_qref_ratio_pct` and
  `agree_dvstep_ratio_pct`, each side's calibrated Q_ref and dV_step, model over transistors less
  one (their absolute values follow the capacitor corner, +-10%); the fitted parameters as
  `fit_*`.
- **Limits of the project rows.** model_agreement_9u +-0.1 %: the fits' own accuracy is some
  hundredths of that (kdyn_h from 2 and 6 uA is 310.8 ppm/uA at tt against 303.1 from 1 and
  9 uA, 0.005 % over 6 uA; the 6 uA transfers scatter by 0.004 %), and the dynamic term moves
  the 9 uA difference by kdyn_h x 6 uA, 0.15 to 0.22 %. model_qref_ratio +-0.05 %: the same
  accuracy, under kdyn_h x 3 uA (0.08 to 0.11 %). model_dvstep_ratio +-0.2 %: the conversion
  budget's share for dV_step's measurement (architecture, "Row budgets"); the dynamic term does
  not enter it.

Runs (`signoff sim signoff/addcfc.toml conv_high`, tree c2f6817 with 20 us windows throughout,
the figures of the tree as it stands after this round; extracted injector):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| agree_diff_1u_pct (model_agreement, +-0.3 %) | +0.0034 | +0.0099 | -0.0211 |
| agree_diff_9u_pct (model_agreement_9u, +-0.1 %) | -0.0002 | +0.0035 | +0.0183 |
| agree_qref_ratio_pct (model_qref_ratio, +-0.05 %) | +0.0005 | -0.0015 | -0.0029 |
| agree_dvstep_ratio_pct (model_dvstep_ratio, +-0.2 %) | +0.059 | +0.056 | +0.053 |
| the transistors' err_1u / err_9u, % | +0.0599 / -0.1859 | +0.0343 / -0.1503 | +0.0869 / -0.2286 |
| the model's err_1u / err_9u, % | +0.0633 / -0.1861 | +0.0442 / -0.1467 | +0.0658 / -0.2103 |

Against the agreement bench of 3ab769d (-0.0002 / +0.0031 / -0.0034 % at 1 uA), model_agreement
moves by +0.004 / +0.007 / -0.018 %: the model now runs on charges fitted at 2 and 6 uA where it
read 1 and 9, and the two sides read the 1 uA window of conv_high's plan instead of the fifth of
the agreement bench's; the model's dV_step sits 0.05 to 0.06 % above the transistors' (its C_f is
the cap_cmim alone at 1 MHz, its finite-gain factor from a0), which the residue of each window
carries into its reading.

**The recorded run with the model's dynamic term removed** (`tests/faults/model_no_dynamic_term.patch`
applied to a scratch copy of tree bff7a25, `make model`, then `signoff sim ... conv_high` at each
corner; that tree's conv_high ran a 7 us transition before its calibration, which moves these
figures by 0.002 % at most, above):

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_agreement (+-0.3 %) | -0.0619, met | -0.0393, met | -0.0912, met |
| model_agreement_9u (+-0.1 %) | +0.1837, **missed** | +0.1530, **missed** | +0.2286, **missed** |
| model_qref_ratio (+-0.05 %) | -0.0948, **missed** | -0.0745, **missed** | -0.1085, **missed** |
| model_dvstep_ratio (+-0.2 %) | -0.0329, met | -0.0176, met | -0.0516, met |

The locked row alone still passes without the dynamic term, as R19 found; the two project rows
fail at every corner where the run was made.

- **Failure: the fits on the board's ground, the channel on its pins' networks.** After the
  merge of the grounds' networks into the channel runs (R23), conv_high at tt (tree 91f4b09)
  read model_qref_ratio +0.072 % and model_dvstep_ratio +0.129 % (rows +-0.05 % and +-0.2 %):
  the channel's charge per transfer fell by 0.07 % (VSSA 0.81 mV above the board's ground
  shortens each A plate's swing), and the fits' charge runs, with every ground on the board's,
  did not see it. The row caught a difference between the model's fits and the channel as
  connected. Fix (b253851): `cfcfit::fit_q` carries VSSA and VSSD through the same networks;
  the sign-off run's figures are in the README.

## The VINT reader and dV_step through the pins (R20)

The review of the built channel (R20) found that the reading's residue term rested on a reader
and a calibration the interface did not describe: the benches hung a fixed 0.3 pF on VINT and
fitted dV_step on the dense VINT waveform, which the monitor never sees. doc/interfaces.md ("The
VINT pin and its reader") now states what the reader must do and how the monitor obtains dV_step;
this section records how the reference reader and the procedure came about and what they gave.

**The reader** (`spice/vint_reader.spice`): a transmission gate (NMOS 1/0.45 um, PMOS 2/0.45 um)
onto a 0.2 pF cap_cmim, with half-size dummies on the held node and two inverters for the gate
drives from the strobe HOLD (VDDA level). In conv_low the bench derives HOLD from WIN (an XSPICE
delay of 20 ns, held until 150 ns after WIN) and reads the held node 10 ns before the release.
The reader alone on an ideal VINT (benches/blocks/vint_reader.sp, run by hand with the kit's MOS,
capacitor and resistor corners, tree b42a6f5; it has no [[bench]] entry) gives 0.19 / 0.21 /
0.23 pF seen by VINT (ff_hot, tt, ss_cold; the cap corners), a tracking time constant of 0.42 to
1.22 ns and at most 3.0 fC into VINT at the hold edge.

**The procedure.** Q_ref N + C dV = I_cal T over the calibration windows by least squares,
dV_step = Q_ref/C (`cfc::step_by_pins`, tcltest pins-1 to pins-7). Windows of one length at one
current are degenerate: at 100 nA a 20 us window holds 2 pC, 16.0 transfers of 125 fC, and every
window counts the same with the same residue (pins-4); 20 us windows a tick apart in length leave
dV_step 4% uncertain per 50 uV of reader error (pins-5). Ten windows of 8 clocks hold 0.57 to 0.73
of a transfer each, so they count 0 or 1 and their residues differ by a whole step; the 20 us
calibration window fixes Q_ref. The runs below (trees up to d133813) ran the 8-clock windows as a session of their own
(`cfcbench::cal_session`: five windows to settle, ten read, tw = 8 through the controller's
plusarg), after the main run, because the controller then took a window length only in reset.
Since the merge with the per-window lengths (R28) the ten follow the calibration window in
conv_low's own plan, and the session, its `.ic` start and its five settling windows are gone.

**Failures and fixes.**

- **The switches' charge made a gain of the reader.** The first cut had no dummies: on an ideal
  VINT at tt (hand-run decks of the reader alone, as benches/blocks/vint_reader.sp) the held value stood 0.2 mV above VINT at 1.6 V and 6.6 mV above at 2.0 V, 16 mV per
  volt (a gain of 1.6%, 2 mV of bow over the high range's span). Cause: the NMOS's channel charge
  falls and the PMOS's rises as VINT rises, and both land on the hold capacitor. A gain common to
  all samples cancels once dV_step is taken through the same reader, but a residue read with the
  dense dV_step would have carried 1.6% of the residue (0.25% of the 20 nA reading at ff_hot, 0.5%
  where the residue is largest). Fix: half-size
  dummies on the held node, on while holding: 0.3 mV per volt over 1.6 to 2.0 V, 0.9 to 1.5 mV
  over 0.6 to 2.75 V (tt, ideal VINT).
- **The reading through the pins was judged on the wrong interval.** The first version (tree
  10f1c33) compared the held reading with the charge between the WIN edges; the held samples
  bound the interval 20.8 ns later. The 250 nA window ends after the 300 nA current has come in,
  1 us before its closing edge, so the two intervals differ by 50 nA x 20.8 ns = 1.0 fC, 0.021%
  of its 5 pC: err_250n_pins_pct read -0.020% (tt) and -0.013% (ss_cold) against -0.039% and
  -0.034% by the dense reading. Fix (d8c4832): `cfcbench::pins_reading` takes T from TICKS, as
  the monitor does, and judges the reading on the charge between the two hold instants; at tt the
  same window then reads -0.040%. The 20 nA and 300 nA windows, steady at both edges, did not move.
- **A figure that mixed the ramp with the reader.** The first runs printed the held residue
  against VINT's at the WIN edges (held_residue_err_max_uv: 752 uV at tt): most of it is VINT's
  ramp over the 20.8 ns between WIN and the hold instant, which differs where a window's edges
  sit at different currents. It now prints the pedestal over every edge (the held value over VINT
  at the hold instant): 415 to 481 uV at tt. It falls as VINT's ramp steepens (481 uV at 5 uV/ns,
  415 uV at 75 uV/ns): the reader holds VINT as it was about 0.9 ns before its gate's mid-crossing,
  which moves no steady window's residue.

**Runs** (`signoff sim signoff/addcfc.toml conv_low --corner C`; the baseline is the tree before
this work, with the 0.3 pF):

| tree | corner | err_20n_pct | err_20n_pins_pct | err_250n (pins) | err_300n (pins) | dV_step fit / pins, pins against fit | sigma of dV_step by pins | pedestal | hold after WIN | run time |
|---|---|---|---|---|---|---|---|---|---|---|
| 4202f69 (0.3 pF) | tt | +0.0029% | | -0.0400% | -0.0082% | 31.773 mV | | | | 2275 s |
| 10f1c33 | tt | +0.0021% | +0.0014% | -0.0395% (-0.0201%, old interval) | -0.0083% (-0.0085%) | 31.777 / 31.792 mV, +0.046% | 0.16% | | 20.80 ns | 2185 s |
| 10f1c33 | ss_cold | +0.0082% | +0.0095% | -0.0337% (-0.0130%, old interval) | -0.0075% (-0.0073%) | 31.645 / 31.664 mV, +0.061% | 0.15% | | 20.77 to 20.81 ns | 2285 s |
| d8c4832 | ff_hot | +0.0176% | +0.0088% | -0.0399% (-0.0423%) | -0.0016% (-0.0016%) | 31.936 / 31.926 mV, -0.032% | 0.18% | 0.94 to 1.01 mV | 20.71 to 20.79 ns | 2658 s |
| d133813 | tt | +0.0021% | +0.0014% | -0.0395% (-0.0405%) | -0.0083% (-0.0085%) | 31.777 / 31.792 mV, +0.046% | 0.16% | 0.41 to 0.48 mV | 20.80 ns | 2307 s |
| d133813 | ss_cold | +0.0082% | +0.0095% | -0.0337% (-0.0335%) | -0.0075% (-0.0073%) | 31.645 / 31.664 mV, +0.061% | 0.15% | 0.10 to 0.17 mV | 20.77 to 20.81 ns | 2038 s |

d133813 differs from d8c4832 in the docs only, so the last three rows are the bench as it stands.
Against the sign-off run of 3ab769d (20 nA +0.003 / +0.008 / +0.017 % at tt / ss_cold / ff_hot
with the 0.3 pF), err_20n_pct moves by under 0.001% with the reader in its place; through the
pins the 20 nA window reads +0.0014 / +0.0095 / +0.0088 %, and dV_step by pins lies within 0.061%
of the dense fit at every corner (R20's concern: the design value 2.2% off at ff_hot, about 0.65%
at 20 nA). In every run the 8-clock windows counted 0 and 1 (pins_short_n_min and _max), the
fit's residual was 0.0003 to 0.0006 of a transfer, and 50 uV of reader error would move dV_step
by 0.15 to 0.18%, inside the 0.3% the procedure allows. The hold-edge kick read off the runs'
tables is 55 to 160 uV on VINT (under 1 fC), gone within 50 ns; the return to tracking, with no
transfer during the hold, 75 to 240 uV, under 1 uV 150 ns later.

**Cost.** The session of 8-clock windows was 13.45 us of co-simulated channel: 152 to 215 s of
each run above (its deck's start to its table), 7 to 10% of conv_low. Folded into the main run,
its ten read windows are 8 us after the 20 us calibration window.

**Open.** The high range is not read through the reader in any bench (conv_high keeps the 0.3 pF
and the dense fit); the reader's noise (kT/C, 0.14 mV rms a sample) is stated, not simulated; the
figures of conv_low with the short windows in its own plan are those of the sign-off run (README).

## Pins, supplies and grounds (R21 to R24, R31)

Runs named here, all at tt unless said, `signoff sim signoff/addcfc.toml BENCH --corner C`:
**A** on a copy of tree 4202f69 (3ab769d's circuit; its conv_high reads +0.059894 / -0.18590 %,
the sign-off run's figures to the last digit); **B** the new cells with both grounds on node 0 (a
copy of tree 4328686 whose channel_run ties the channel's VSSA and VSSD there; for ratio, the
deck's two board_ground lines replaced by 0 V sources); **C** tree 4328686, both grounds through
their pins. The copies are not committed.

**swdrv with VDDD absent (R22).** Without VDDD both inputs of each phase cell's shifter are 0 V,
its PMOS latch floats up, and every drive of both phases rises with VDDA: the power_up bench's
VDDD-late case (VDDA, VREF and IBIAS ramped over 5 us, VDDD at 0 V until 8 us) gave all drives at
3.297 V, 1.38 mA out of the buffer into VREFB and 16.8 us of both phases on before VDDD came (A,
with this case's bench and board). Fix: `swdrv_hold`, a detector on VDDA that senses VDDD at a
gate and forces each cell's latch node Y low through MF (every drive off) until VDDD is up, with
hysteresis from MD2 and no static current of its own but MW3's 2 to 29 nA with VDDD up. The
same case (C): highest drive 0.051 V, 0.45 uA into VREFB once VDDA is up, no overlap, drives let
go at VDDD 0.712 V, and the loop starts after RST_N as before (8 transfers in 3 us); 105 s of
run. The block bench swdrv_hold (tree 8104bbb, through a scratch configuration) gives at tt /
ss_cold / ff_hot: highest drive over the VDDA ramp 0.091 / 0.108 / 0.075 V, let go at
0.724 / 0.807 / 0.636 V, back at 0.24 / 0.08 / 0.22 V as VDDD's regulator falls to 0 V in 2 us,
11.1 / 2.1 / 29.1 nA. Failures on the way, in trial decks of swdrv and the schematic injector
(not committed):
- **Two PMOS diodes ahead of MW3** (to cut its current with VDDD up) starved the pull-up: at
  ss_cold the hold was not back 13 us after VDDD had fallen. One diode, longer (L 16 um, MW3
  40 um): 2 to 29 nA; at L 4 and 20 um it drew 5 to 78 nA.
- **No capacitor on N1:** below VDDA ~1.2 V nothing pulls N1 up, the latches float, and the
  drives reached 1.25 / 1.42 V (tt / ss_cold) during the 5 us ramp. C1 (3 um MIM from N1 to
  VDDA) lifts N1 with VDDA: 0.41 / 0.53 V in the same deck. Two more capacitors (HOLD to VDDA, OK
  to VSSA) gave 0.40 / 0.52 V, and an NMOS clamp on GA and GB besides 0.36 / 0.47 V; neither was
  kept. What is left comes below VDDA ~0.65 V, where every gate is in subthreshold and no switch
  conducts (their threshold is 0.61 V at tt, 0.48 V at ff_hot).
- **A bench stall:** the first swdrv_hold bench drove the phases from behavioural sources scaled
  by V(VDDD); at tt the step control stalled on a phase cell's PHIB as VDDD fell. PWL phases
  that fall with VDDD ran at every corner.

swdrv_t with the hold (the crossed rows' runs, ss_cold and ff_hot at -40 and 85 C, and tt at
-40 / 85 C beside them), tree ec3c29a:

| corner, temp | B before A, min / max (ns) | up-shift (ns) | VDDA current (uA) |
|---|---|---|---|
| ss_cold, -40 C | 3.7044 / 3.731 (3.7047 / 3.732) | 1.823 (1.795) | 11.350 (11.325) |
| ss_cold, 85 C | 3.7645 / 3.795 (3.7653 / 3.796) | 2.276 (2.235) | 11.272 (11.245) |
| ff_hot, -40 C | 2.5687 / 2.578 (2.5684 / 2.576) | 1.128 (1.111) | 14.834 (14.783) |
| ff_hot, 85 C | 2.6214 / 2.633 (2.6219 / 2.633) | 1.469 (1.445) | 14.500 (14.444) |
| tt, -40 C | 3.1258 / 3.141 (3.1262 / 3.142) | 1.411 (1.389) | 13.013 (12.981) |
| tt, 85 C | 3.1782 / 3.196 (3.1787 / 3.197) | 1.799 (1.767) | 12.839 (12.800) |

In brackets the same bench on tree 4202f69 (3ab769d's cells; the gaps are the sign-off run's
2.568 to 3.796 ns). The gaps move by under 1 ps, the up-shift by 17 to 41 ps (MF's drain on Y),
the current by 0.03 to 0.06 uA. At ff_hot, -40 C swdrv now draws 14.83 uA of its 15 uA budget.

**The channel's power-up (C against A).** With the hold, no switch closes before RST_N
(overlap_before_reset_ns 140 -> 0). IN then stays where the chamber left it: with the board
unpowered the chamber's 1 uA holds IN at -0.43 V on the B-side drains' junctions, and at RST_N IN
is at -0.262 V, where it was +0.282 V: before, the switches that closed during the ramp joined IN
to VREFB. The loop puts back more charge: balance 9.79 us after RST_N after 27 transfers (6.99 us,
19), the first window after it still window 1, reading +0.0632% (+0.0600%), OVF clear in windows
1 and 2.

**The two grounds (R23, R31).** VSSA is the ground of the analog blocks and of every body and
substrate tie; VSSD returns only the VDDD-level stages: each comparator's output inverter (M14's
source; M15's body on VDDD) and each phase cell's input inverter (MNI's source). Their NMOS bodies
stay on VSSA, so the drawn cells will have no substrate tie on VSSD. The level shifter's
pull-downs MN1 and MN2 stay on VSSA: their drains switch VDDA's current. The controller's d_cosim
bridges stay referred to node 0 (doc/interfaces.md). In the benches each ground reaches node 0
through 0.3 Ohm of bond wire and lead and 1 Ohm of route (board_ground).

What that moved, ratio (nominal devices, `--samples 0`) and conv_high:

| figure | A | B | C |
|---|---|---|---|
| ratio q_high_over_low | 31.969 | 31.970 | 31.971 |
| ratio q_low_fc / q_high_pc | 127.35 / 4.0712 | 127.34 / 4.0710 | 127.25 / 4.0684 |
| ratio eps_high_mv | -0.2739 | -0.274 | -0.2676 |
| conv_high err_1u_pct / err_9u_pct | +0.059894 / -0.18590 | +0.059855 / -0.18596 | +0.060049 / -0.18602 |
| conv_high residue_1u_pct / residue_9u_pct | -1.8014 / -0.0351 | -1.8014 / -0.0351 | -1.7307 / +0.0349 |
| conv_high dvstep_mv / qref_fc | 1016.3 / 4074.5 | 1016.3 / 4074.5 | 1015.6 / 4071.7 |
| conv_high vth_ripple_1u_mv / _9u_mv | 0.787 / 1.284 | 0.787 / 1.284 | 3.874 / 3.941 |
| conv_high vint_min_v / vint_max_v | 0.82523 / 2.2734 | 0.82524 / 2.2734 | 0.82674 / 2.2719 |
| conv_high OVF, extra comparator trips | 0, 0 | 0, 0 | 0, 0 |

The ratio with 30 mismatch samples (`signoff sim ... ratio --corner tt`, the same seeds): A
31.905 to 32.023, mean 31.9674 (the sign-off run of 3ab769d: mean 31.97 at tt, 31.876 to 32.036
over the three corners); C 31.906 to 32.025, mean 31.9679, sigma 0.030. Sample by sample C moves
by -0.0035 to +0.0036 (at most 0.011%), +0.0005 on average.

- **The new cells alone (B against A)** move nothing beyond the fifth digit: the hold is off in
  operation and VSSD is still node 0.
- **Both charges fall by 0.07% (C against B).** The VSSA pin carries the whole VDDA current and
  stands 0.81 mV above node 0 (ratio bench, between cycles); the A plates are charged to that
  VSSA in phi1 and to VREFB, referred to the board's VREF, in phi2, so each transfer is 0.8 mV of
  about 1 V short. Q_ref and dV_step fall together (-0.07%), and the calibration takes it out:
  the errors move by +0.0002% at 1 uA and -0.0001% at 9 uA.
- **The ratio moves by +0.001 to +0.002 (at most +0.006%)**: the range-dependent term R23
  expected from the gate drives' charge into VSSA as the A switches open is small here. Read in
  the ratio bench (C) as G1A passes 1 V on its fall, just before the switch opens at its 0.61 V
  threshold: VSSA at 1.118 mV for the low unit and 1.082 mV for the high range, 0.27 to 0.31 mV
  above its quiet level for both; the 36 uV between them is 0.004% of the ~1 V swing. The IP's
  VSSA is one node here; the drawn channel's own grid between swdrv and the array will add its
  share.
- **VTH's ripple against node 0 grows from 0.8-1.3 mV to 3.9 mV.** VTH's 3 pF filter sits on
  VSSA, so VTH carries VSSA's bounce at the phase edges (-1.3 to +2.6 mV in the ratio bench);
  against VSSA it is as quiet as before. The comparator compares VINT with it, the bounce comes
  at the phase edges when VINT is a step away from VTH, and no extra comparator edge appeared.
- **The residue shares move by 0.07 points** (-1.80 to -1.73% at 1 uA, -0.035 to +0.035% at
  9 uA): the shorter step and VTH's bounce move where the transfers fall, and so where VINT sits
  at each window edge; the count-plus-residue reading absorbs it, as the errors show.
- VSSD's own network carries only the inverters' edges: 0.13 mV at most in the ratio bench.

Not run with the grounds' networks: conv_low, step, power, leakage, range_change, agree, demo
and wave, which take them through channel_run (the next sign-off run is the first). The dynamic,
loop and injector_ratio decks, the fits' decks, leakage's operating-point check and the block
benches tie both grounds to node 0.

**The IBIAS pin (R24).** Two stacked NMOS diodes: 2.077 / 2.236 / 1.916 V (tt / ss_cold /
ff_hot), leaving 1.22 / 0.76 / 1.68 V to a source hung from VDDA's regulator (bench bias_dc, each
corner, tree 8104bbb). No change to the cell; the datasheet states the source's headroom.

**IN outside the loop's range (R21).** The overload and negative benches now print IN's lowest
and highest values, and negative each window's reading while the input is reversed (C, tree
bacf048). Overload: IN from 0.374 V (after 18 us at 20 uA: each back-to-back transfer then gives
C_H (2 VREFB - V_IN), which settles at 0.28 V for 20 uA, -0.3 V near 26 uA and -0.6 V near
30 uA) to 1.030 V as the loop catches up; missed_ovf 0 and ovf_clean 0 as in the sign-off run of
3ab769d, window 3 +0.059%. Negative: IN 0.99996 to 1.0012 V (it rose 0.73 mV), VINT down to
0.30 V, the OTA's floor, which the bench's 6 pC just reaches; windows at -100 nA read -99.92 and
-99.82 nA with COUNT 0, the window of the return 73.86 nA (75.0 nA true), the next 249.86 nA;
OVF clear throughout; first transfer 24.2 us after the return, C_f (VTH - 0.30 V)/250 nA;
err_after -0.0015% (sign-off run: -0.0047%), no false count (0). A reversed charge beyond
C_f (VTH - 0.30 V) raises IN by the rest over C_ch (R21's 1 ms at -100 nA: 0.94 V, about 400 us
to recover at 250 nA); that case was not simulated. **Failure:** this negative run stalled once
at 146.2 us ("Timestep too small ... cause unrecorded", trtol 7) and ran through on its rerun at
trtol 3: 2530 s in all, against 1110 s in the sign-off run of 3ab769d. One run cannot say
whether the grounds' networks make such stalls likelier; the next sign-off run's sim_reruns will.
