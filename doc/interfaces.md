# addcfc: block interfaces as built

The ports, levels and bias conventions that the leaf cells and the channel share. Port order
is the order of each cell's `.subckt` line (and of its xschem symbol).

## Supplies and levels

| net | value | notes |
|---|---|---|
| VDDA | 3.0 / 3.3 / 3.6 V (ss_cold / tt / ff_hot) | analog supply, `{vdd}` in the benches |
| VSSA | 0 V | analog ground: the return of everything on VDDA, every NMOS body and every substrate tie |
| VDDD | 1.08 / 1.2 / 1.32 V | logic supply, `{vddd}`; the comparators' output inverters and swdrv's input inverters; swdrv_hold senses it (a gate) |
| VSSD | 0 V | logic ground: the source return of the VDDD-level stages only (each comparator's output inverter, swdrv's four input inverters); no body and no substrate tie on it (design review R31); its own pin, joined to VSSA on the board's ground, never inside the IP |
| VREF | 1.0 V from a reference IC on the board; gate loads only plus the VTH divider (at most 1 uA) | the virtual ground |
| IBIAS | 10 uA from the board, flowing into the pin | the one current reference; the pin sits at two V_GS (see "The IBIAS pin") |
| IN | VREF while the loop balances | the chamber's electrode; see "The IN pin" for its range |

What drives these pins in every bench (impedances, decoupling, edges) is stated once, in
"Bench sources: what the board gives the channel" below.

All devices are `sg13_hv_nmos` / `sg13_hv_pmos`, `cap_cmim` and the kit's resistors. NMOS
bodies go to VSSA, also where the source is on VSSD (two grounds that both tap the substrate are
one net in extraction); a PMOS body goes to its source, to VDDA, or to VDDD for the VDDD-level
stages' PMOS.

### Supply order

None is needed. With VDDA up and VDDD absent, swdrv's level shifters would float (both inputs of
each shifter at 0 V) and close every switch of both phases, shorting VREFB to VSSA through the
array and joining IN to VREFB (design review R22). swdrv_hold, a detector on VDDA that senses VDDD
at a gate, holds every gate drive off until VDDD is up, and again as VDDD falls:

| figure | value | run |
|---|---|---|
| highest gate drive, VDDA ramped over 5 us with VDDD at 0 V | 0.091 / 0.108 / 0.075 V (tt / ss_cold / ff_hot) | A |
| the same once VDDA is up | under 1 uV | A |
| VDDD at which the hold lets go, rising | 0.724 / 0.807 / 0.636 V | A |
| VDDD when the hold is back, VDDD's regulator falling from its value to 0 V in 2 us | 0.24 / 0.08 / 0.22 V | A |
| swdrv's current from VDDA with VDDD up and its phases still (the hold's, and leakage) | 11.1 / 2.1 / 29.1 nA | A |
| the channel powered up with VDDD 8 us late | doc/datasheet.md, "Supplies and grounds" | power_up, second case |

A: `signoff sim` of bench swdrv_hold (benches/blocks/swdrv_hold.sp: swdrv into the extracted
injector, the board's VDDA ramped, VDDD held off, raised and dropped) at each corner, tree 8104bbb,
through a scratch configuration that adds the bench's `[[bench]]` entry to signoff/addcfc.toml.

RST_N must stay low until both supplies are up (a supervisor), as the benches hold it: RST_N is
what clears the phases, and the controller needs VDDD to act on it. VDDD up with VDDA absent
harms nothing: the drives cannot rise without VDDA.

## Bench sources: what the board gives the channel

The channel is the input of an industrial monitor chip: VDDA, VDDD and VREF come from regulators
and a reference IC on its board, through the package and the chip's pads; IBIAS from a current
source; CLK, RST_N and RANGE from logic drivers. Every transistor bench feeds the channel through
these impedances, never from ideal sources: `spice/bench_sources.spice` holds them (subcircuits
below), and the channel benches take them through `cfcbench::channel_run`. A `{vdd}` or `{vddd}`
parameter is the regulator's set value; the IP's pin sits below it by the rail's IR drop.

Each rail runs: source, its output resistance `r_src`, the board node with the decoupling
capacitor `c_dec` (ESR `r_esr`) at the package pin, `r_bond` (board trace, package lead, bond
wire) to the pad with `c_pad`, and `r_route` (the on-chip route) to the IP's pin.

| pin | element | value | why this value |
|---|---|---|---|
| VDDA, VDDD | r_src | 0.2 Ohm | a board LDO above its loop bandwidth (~100 kHz), where its output capacitor takes over |
| | c_dec, r_esr | 100 nF, 0.05 Ohm | one X7R 0402 per supply pin, next to the package: the usual practice |
| | r_bond | 0.3 Ohm | ~2 mm of 25 um gold bond wire (~0.1 Ohm), package lead and board trace |
| | c_pad | 10 pF | the pad, its rail clamp and the ring's well capacitance; no decoupling inside the IP is counted |
| | r_route | 1 Ohm | ~1 mm of a 20 um TopMetal1 strap from the pad ring to the IP (0.018 Ohm/sq in the kit) |
| VREF | r_src | 10 Ohm | a series reference IC's output impedance above its loop bandwidth (its DC load regulation is a few 0.1 Ohm); high, so the pin's decoupling has to do the work |
| | c_dec, r_esr | 100 nF, 0.05 Ohm | the reference's output capacitor placed at the chip's pin, within most references' stable range |
| | r_bond | 0.3 Ohm | as for the supplies |
| | c_pad | 2 pF | a signal pad with its ESD diodes and no clamp |
| | r_route | 5 Ohm | ~0.5 mm of a 10 um Metal3 line (0.088 Ohm/sq in the kit) from the pad to the IP; no series ESD resistor, since the pin feeds the VTH divider (~0.5 uA) and the resistor would carry the buffer's kicks into the OTA's INP |
| IBIAS | source | 10 uA, from VDDA into the pin | the specification's bias current; drawn from VDDA so that the power row counts it |
| | output resistance | 50 Mohm across the source | a cascoded or feedback current source on the board: 20 nA per volt across it; with the pin near 2.0 V it adds ~25 nA (0.25%) at tt |
| | capacitance | 5 pF at the pin | the source's output, the board trace, the package and the pad |
| VSSA, VSSD | r_bond | 0.3 Ohm | each ground has its own pin, bond wire and package lead to the board's ground plane (node 0), as each supply has |
| | r_route | 1 Ohm | the on-chip route from the pad to the IP, as for the supplies |
| | c_dec, c_pad | none | the supplies' decoupling and pads return to the plane; a capacitor across a ground's own bond wire would mean nothing |
| CLK | edge, driver | 1 ns edges (0 to VDDD, 10 MHz), 300 Ohm | the specification's clock; a clock buffer's output resistance |
| | load | 50 fF | the route and the controller's first clock buffer; the benches carry the pair as the 15 ps delay it gives the edge at the controller's threshold, since the pin drives nothing else in the channel (spice/bench_sources.spice) |
| RST_N, RANGE | edge, driver | 1 ns edges, 1 kOhm | small logic drivers |
| | load | 20 fF | the route and one input |

Node 0 is the board's ground plane: the regulators, the reference, the bias source, the logic
drivers, the chamber and the reader of VINT return to it, and the IP's VSSA and VSSD each reach it
through its own board_ground. The channel benches (through `cfcbench::channel_run`) and the ratio
bench carry the two grounds' networks; the dynamic, loop and injector_ratio decks, the fits' decks,
leakage's operating-point check and the block benches tie VSSA and VSSD to node 0.

Left out, and why: the inductance of the bond wires and traces (~1 nH/mm: it would ring with
c_pad at 1-2 GHz, which the 120 us channel runs cannot resolve at their time step; for the
buffer's kick, 0.24 mA peak within ~1 ns, it adds about 0.5 mV for that nanosecond and no net
charge); the reference's and the regulators' noise.

Subcircuits (`spice/bench_sources.spice`), their ports in order:

| subcircuit | ports | parameters | job |
|---|---|---|---|
| addcfc_board | VDDA VSSA VDDD VSSD VREF IBIAS CLK RST_N RANGE VSS | va = {vdd}, vd = {vddd}, rng (1 high range, 0 low), trst (RST_N release), tclk (first rising clock edge), trng1 and trng2 (RANGE goes to the other range and back; beyond any run unless a bench sets them) | the channel's whole board, its two grounds included; supply currents are i(v.XNAME.xva.vsrc) and i(v.XNAME.xvd.vsrc) |
| addcfc_board_pu | as addcfc_board | va, vd, rng, trst, tclk, tr (ramp time), tdd (VDDD held at 0 V that long first; 0 by default) | the same board powered up from nothing: both rails, the reference and the bias current ramp from 0 over tr; the clock runs from the start; RST_N held low until trst |
| board_supply | PIN VSS | vset (the regulator's value) | one supply rail; its current is i(v.XNAME.vsrc) |
| board_supply_ramp | PIN VSS | vset, tr (ramp from 0 V), td (held at 0 V first; 0 by default) | the same rail at power-up |
| board_ground | PIN VSS | r_bond = 0.3, r_route = 1 | an IP ground pin to the board's ground plane VSS |
| board_vref | PIN VSS | vset = 1.0, vac (AC stimulus at the reference's output) | the VREF pin |
| board_ibias | SUP PIN VSS | idc = 10u | the bias current source |
| board_drive | IN PIN VSS | r, c | a logic driver's resistance and the pin's load |
| board_rail | SRC PIN VSS | r_src c_dec r_esr r_bond c_pad r_route | the rail network used by the three rails above |

Where a block bench feeds a block a signal that comes from inside the channel (IB from the bias
cell, VTH, VREFB, the gate drives, the phases, the integrator's virtual ground), that source stays
ideal: it is no board pin, and each bench says so in its header.

## The IN pin

IN carries the OTA's input gate (INN), C_f's top plate and the drains of the 33 B-side switches
(n+ in the substrate, on VSSA). While the loop balances it sits at VREF + V_os − I (1 + C_L/C_f)/g_m,
a few mV from VREF (2.9 mV of ramp offset at 9 uA). Outside the loop's range:

| case | where IN goes | run or formula |
|---|---|---|
| supplies off, the chamber drawing 1 uA | -0.43 V, on the B-side drains' junctions | power_up at tt, tree 4328686 (the start before the board powers up) |
| above full scale: back-to-back transfers of C_H (2 VREFB − V_IN) each | 0.374 V after 18 us at 20 uA; settles where I x 350 ns = C_H (2 VREFB − V_IN): 0.28 V at 20 uA, −0.3 V at about 26 uA, −0.6 V at 30 uA (tt, C_H 4.07 pF) | overload at tt, tree bacf048; the formula |
| reversed input: VINT first runs down to the OTA's floor (0.30 V at tt), taking C_f (VTH − 0.30 V), about 5.9 pC | then up by (Q_rev − 5.9 pC)/C_ch: 0.94 V for 1 ms at −100 nA; nothing clamps it below VDDA + ~0.5 V (the pad's ESD diode, not in the benches) | the formula; negative at tt (60 us at −100 nA: 5.9 pC, IN up by 0.73 mV) |

Safe range: −0.3 V to VDDA + 0.3 V, where no junction on IN conducts; the reading is right only
while IN is back at VREF. After a reversed input the loop needs t_rec = (C_ch ΔV_IN +
C_f (VTH − V_INT,min))/I to transfer again: 24.2 us at 250 nA in the negative bench (ΔV_IN
0.73 mV), about 400 us after 1 ms at −100 nA.

## The IBIAS pin

The pin is the gate and drain of two stacked NMOS diodes in the bias cell (MNC0 over MN0, L 2 um,
bodies on VSSA), so it sits two V_GS above VSSA, highest slow and cold:

| corner | IBIAS pin | left to a source hung from the VDDA regulator's output |
|---|---|---|
| tt (3.3 V) | 2.077 V | 1.224 V |
| ss_cold (3.0 V) | 2.236 V | 0.765 V |
| ff_hot (3.6 V) | 1.916 V | 1.684 V |

`signoff sim` of bench bias_dc (vibias_v, vibias_headroom_v) at each corner, tree 8104bbb. The
board's 10 uA source, fed from the 3.0 V rail, must hold its current with 0.76 V across it; with
the bench source's 50 Mohm of output resistance its current moves 20 nA per volt of the pin (the
pin moves 0.32 V from ff_hot to ss_cold: 6 nA, 0.06%).

## Bias distribution

Bias is distributed as currents. The bias cell sources each current from VDDA through a
cascoded PMOS mirror into the receiving cell's `IB` pin; the receiving cell sinks it to VSSA
through its own NMOS diode (cascoded or not) and mirrors it inside. A receiving cell holds its
`IB` pin between 0.6 V and 1.6 V at every corner; the bias outputs comply from 0 V to VDDA - 0.8 V.
Each receiving cell counts its reference current in its own current budget.

| bias output | into | current |
|---|---|---|
| IB_OTA | ota IB | 10 uA |
| IB_BUF | vref_buf IB | 10 uA |
| IB_CMP | comparator IB (the loop comparator) | 5 uA |
| IB_OVR | comparator IB (the overload detector) | 5 uA |

## Cells

| cell | ports, in order | job |
|---|---|---|
| ota | INP INN OUT IB VDDA VSSA | PMOS-input folded cascode; INP = VREF, INN = IN, OUT = VINT |
| comparator | INP INN OUT IB VDDA VSSA VDDD VSSD | continuous time, hysteresis 3-8 mV; OUT = VDDD when INP > INN, else 0 (referred to VSSD) |
| vref_buf | IN OUT IB VDDA VSSA | two-stage Miller follower; IN = VREF, OUT = VREFB |
| injector | IN VREFB VSSA G1A_L G1B_L G2A_L G2B_L G1A_H G1B_H G2A_H G2B_H | 33 unit cells (`injector_unit`), low = 1, high = 32 |
| bias | IBIAS VREF IB_OTA IB_BUF IB_CMP IB_OVR VTH VOVR VDDA VSSA | mirrors, VTH and VOVR |
| swdrv | PHI1_L PHI2_L PHI1_H PHI2_H G1A_L G1B_L G2A_L G2B_L G1A_H G1B_H G2A_H G2B_H VDDA VSSA VDDD VSSD | 1.2 to 3.3 V gate drives, every one held off while VDDD is absent |
| injector_unit | IN VREFB VSSA G1A G1B G2A G2B | one 125 fF cap_cmim and its four switches |
| swdrv_phase | PHI VDDA VSSA VDDD VSSD HOLD GA GB | one phase of one range: level shift, B-before-A order; HOLD high forces both drives off |
| swdrv_hold | VDDA VSSA VDDD HOLD | HOLD high (VDDA level) while VDDD is absent; no static current without VDDD, 2 to 29 nA with it |

### Injector gate drives (3.3 V level, high = switch on)

| drive | switch | phase |
|---|---|---|
| G1A_r | A plate to VSSA | phi1 (recharge) |
| G1B_r | B plate (MIM top plate) to VREFB | phi1 |
| G2A_r | A plate to VREFB | phi2 (transfer) |
| G2B_r | B plate to IN | phi2 |

`r` is `L` (the low range, 1 unit) or `H` (the high range, 32 units). swdrv turns each B drive
off 2 to 5 ns before the A drive of the same phase; the phases themselves are kept one tick
(50 ns) apart by the controller.

### Thresholds from the bias cell

- VTH = VREF + (VDDA - VREF)/3 (1.67 V at 3.0 V, 1.77 V at 3.3 V, 1.87 V at 3.6 V): the loop
  comparator's threshold, a divider from VDDA to the VREF pin, filtered to tau >= 2 us.
- VOVR = VREF + 0.68 (VDDA - VREF) (2.36 V at 3.0 V, 2.56 V at 3.3 V, 2.77 V at 3.6 V): the
  overload detector's threshold, on the same divider. It lies above VINT's normal maximum
  (VTH + 0.63 V) and below the OTA's linear limit (VDDA - 0.55 V) at every supply.

## The VINT pin and its reader

The OTA drives the VINT pin directly. The monitor reads the residue on it with a track-and-hold
of its own; `spice/vint_reader.spice` is a reference design of one in kit devices, and the low
range's conversion bench (conv_low) carries it. Every other transistor bench that holds the
channel puts a fixed 0.3 pF on VINT in its place.

### What the reader must do

| item | rule | why |
|---|---|---|
| kind | tracks VINT through a switch onto its hold capacitor and opens the switch once at each window edge; no precharge, reset or reconnection at the sample | a reader that resets its 0.3 pF kicks VINT by about 117 mV, 33 mV of it left 50 ns later (about 30% of a 20 nA window); one that reconnects its last sample at WIN leaves about 0.55% (design review R20) |
| hold instant | the switch opens (its gate crosses VDDA/2) 5 to 45 ns after WIN rises (WIN at VDDD/2); 20 ns nominal | WIN's tick is a decision tick: phi1 falls with it and phi2 may rise one tick (50 ns) later; G2B then rises after swdrv's up-shift and VINT steps by about 31 mV (low range) or 1 V (high). A reader that acts on WIN's fall samples inside that step |
| tracking | at least 0.3 us of tracking before each hold instant | the reader's own return to tracking kicks VINT (below); the loop takes it back with its 36 to 43 ns time constant, to under 0.1% of it in 0.3 us |
| capacitance | at most 0.3 pF on VINT while tracking, the route from the pin included | the loop's phase margin and the OTA's settling are held with 0.3 pF on VINT (0.4 pF with the channel's wire) |
| kick at the hold edge | at most 10 fC into VINT (about 2 mV on the pin) | it comes after the sample and is gone long before the next one; 10 fC moves IN by about 80 uV for some 40 ns, and at the end of a phi2 that begins 50 ns later, under 1 uV is left (under 4 aC of a high-range transfer's charge) |
| kick at the return to tracking | at most C_H (V_held - V_INT) with C_H at most 0.25 pF: 0.44 pC (about 95 mV on VINT) when the high range has stepped 1.75 V during the hold, under 12 fC on the low range | settled by the next hold instant (tracking rule above). It moves IN by up to 3.6 mV, back within about 200 ns: a high-range transfer whose phi2 ends in that time gains or loses up to about 15 fC, under 0.1% of a 1 uA window (20 pC); on the low range up to about 12 aC, 0.003% of a 20 nA window |
| strobe | the monitor gives the reader HOLD at VDDA level with edges of 1 to 2 ns: high from 20 ns after WIN rises for at least 100 ns (the time its converter takes the held value), low again at least 0.3 us before the next WIN | the reference reader's gates open its switch within 1 ns of HOLD's rise |

The reference reader (`spice/vint_reader.spice`): a transmission gate (NMOS 1/0.45 um, PMOS
2/0.45 um) onto a 0.2 pF cap_cmim, with half-size dummies on the held node that take back the
switches' channel charge, and two inverters that make the gate drives from HOLD. Alone on an
ideal VINT (benches/blocks/vint_reader.sp, run by hand at ff_hot, tt and ss_cold with the kit's
MOS, capacitor and resistor corners, tree b42a6f5) it loads VINT with 0.19 / 0.21 / 0.23 pF,
tracks a 2.25 V/us ramp with a time constant of 0.42 to 1.22 ns, puts at most 3.0 fC into VINT
when it opens, and holds VINT plus 0.90 to 1.02 / 0.40 to 0.53 / 0.12 to 0.32 mV over the low
range's span (1.6 to 2.0 V): at most 0.5 mV per volt, a gain of 0.05% and an offset, which the
reading cancels when dV_step is taken through the same reader (below). Over the high range's span
at 3.3 V (0.8 to 2.4 V) its pedestal bows by about 0.3 mV from a straight line, within that
range's 0.75 mV. In the channel (conv_low, signoff sim at tt, ss_cold and ff_hot, design notes,
"The VINT reader") it holds 20.7 to 20.8 ns after WIN rises on a strobe 20 ns after WIN, and
its pedestal spans 0.10 to 0.17 / 0.41 to 0.48 / 0.94 to 1.01 mV (ss_cold / tt / ff_hot) over
the run's edges, falling as VINT's ramp steepens (it holds VINT as it was about 0.9 ns before
its gate's mid-crossing). Its kT/C noise is 0.14 mV rms a sample.

### The accuracy the residue needs

The reading is I = Q_ref (N + dV_INT/dV_step)/T_w, with dV_INT the difference of two held
samples. An offset and a gain common to all samples cancel when dV_step is measured through the
same reader (below), so what the reader must hold is the rest: its nonlinearity over the span of
the samples, differences of droop and kick from sample to sample, and its converter's resolution.
Its share of the +-1% is 0.1% of the reading at the lowest current each range serves:

| range | Q_ref, dV_step | lowest reading | charge of a 20 us window | 0.1% of it, on dV_INT | each sample |
|---|---|---|---|---|---|
| low | 125 fC, about 31.7 mV | 20 nA | 400 fC: 3.2 transfers | 0.0032 x 31.7 mV = 0.10 mV | +-50 uV over VTH - 50 mV to VTH + 10 mV (1.6 to 1.9 V at every supply) |
| high | 4 pC, about 1.0 V | 300 nA (where the low range stops) | 6 pC: 1.5 transfers | 0.0015 x 1.0 V = 1.5 mV | +-0.75 mV over 0.55 V to VDDA - 0.55 V |

A converter with a 50 uV step over the low range's 0.3 V is 13 bits; 0.75 mV over the high
range's 2.5 V is 12 bits. A 10-bit reader over 2.2 V (2.15 mV a step) takes the whole 1% at
20 nA (R20). Noise is apart from this budget. The reader's kT/C alone, with a 0.2 pF hold
capacitor, is 0.14 mV rms a sample, 0.2 mV rms on dV_INT, 0.2% rms of a single 20 nA window; the
integrator's own noise adds to every sample and is not estimated here: it is the OTA's input
noise, raised by the chamber's capacitance over C_f. The residues of consecutive windows
telescope, so a sum over M windows carries the noise of its two end samples only.

### dV_step through the pins

The monitor obtains Q_ref and dV_step of each range from its calibration alone, with what it
has: the held samples at each WIN, COUNT, TICKS and the known calibration current I_cal (100 nA
on the low range, 3 uA on the high range).

1. Apply I_cal and let the loop settle (OVF clear; at least 4 us).
2. Read calibration windows at I_cal through the reader: one of 200 clocks and ten of 8 clocks.
   For each, N = COUNT, T = TICKS x 50 ns, and dV = the held sample at its closing WIN minus the
   one at its opening WIN.
3. Solve Q_ref N_k + C dV_k = I_cal T_k for Q_ref and C by least squares over the windows;
   dV_step = Q_ref / C.
4. Check that the windows determine dV_step: the reader's error in a sample (50 uV on the low
   range, 0.75 mV on the high) must move dV_step by no more than 0.3% on the low range and 0.15%
   on the high. dV_step's error weighs on a reading by its residue share, at most 31% at 20 nA
   and 67% at 300 nA on the high range, so for the reader's error alone either limit is 0.1% of
   the reading. The integrator's noise in the short windows' samples moves dV_step too, and this
   check does not count it.
5. Read every window with the same reader: I = Q_ref (N + dV/dV_step)/T.

The short windows are what carries dV_step. Windows of one length at one current hold the same
charge, and at 100 nA a 200-clock window holds 2 pC, 16.0 transfers of 125 fC: every window then
counts 16 with the same residue, and the system has no solution. An 8-clock window at 100 nA
holds 80 fC, 0.57 to 0.73 of a transfer over Q_ref of 110 to 140 fC (0.53 to 0.69 at 3 uA on the
high range, Q_ref 3.5 to 4.5 pC): some count 0 and some 1, their residues differ by a whole
step, and among any four consecutive ones of equal length both occur; window edges that wait
for a settled tick (R3) vary their lengths by up to 7 ticks besides. The 200-clock window fixes
Q_ref.

The controller reads its window length (`tw`) once a window, after the WIN that opens it (R28,
"Controller" below), so the monitor sets tw = 8 for the ten short windows that follow the
200-clock calibration window directly, and back to 200 after them; they cost 8 us of conversion.

## Controller (SystemVerilog, run in ngspice through d_cosim)

`addcfc_cosim` is the co-simulated top: one input vector, and one output vector carried on two
ports because ngspice's Icarus bridge (ivlng) passes at most 32 bits a port: a wider port never
updates (seen with ngspice 45 and Icarus 13; doc/design-notes.md). d_cosim maps a node list
onto the ports in their order, each MSB first: the first node of the list is the top bit.

    input  [4:0]  vin    = {clk, rst_n, range, cmp, ovr}
    output [30:0] vout_h = {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count[23:0]}
    output [25:0] vout_l = ticks[25:0]

The channel's node list is therefore {phi1_l ... count[0], ticks[25] ... ticks[0]}, 57 nodes.

The window lengths of a run reach the controller's `tw` inside the top (rtl/addcfc_tws.sv),
given through d_cosim's sim_args with no recompile, e.g.
`sim_args=["build/rtl/addcfc_cosim.vvp" "+tws=200:150:200"]`: `+tws=L0:L1:L2:...` (clocks,
decimal, two entries or more, separated by colons), L0 from time 0 (window 0, from reset to
the first edge) and Lk from the fall of the k-th WIN, which opens window k, the last entry
after the list's end; `+tw=N` for one length; with neither, 200. Not commas: ngspice splits a
sim_args string at its commas and passes on only the text before the first, which is why a
list of one entry is refused. Each entry must be 8 to 2^24 - 1 clocks. A malformed list or an
entry out of range stops the controller's simulation with a message naming the entry
("FATAL: ... addcfc_tws: ..."), which ngspice's log shows; ngspice itself runs on, with the
controller's outputs held, so a runner must look for that line. The model's bench
(model/addcfc_model_tb.sv) takes the same plusargs, and there the message stops the run.

The bridges are referred to node 0, the board's ground: the input bridge compares CLK, RST_N,
RANGE, CMP and OVR with VDDD/2 above node 0, and the output bridge drives the phases, COUNT,
TICKS, RANGE_Q, WIN and OVF between node 0 and the corner's VDDD. In the benches node 0 is the
far end of VSSD's network: the VSSD pin stands above it by the current of the six VDDD-level
inverters through 1.3 Ohm, microvolts, which the bridges' thresholds at VDDD/2 do not see. The
co-simulated controller draws no current of its own; a drawn controller returns to VSSD.

Times: one tick is half a clock (50 ns); the controller acts on both clock edges.

### Controller timing and rules

The controller acts on both clock edges through `addcfc_detff` (a rising-edge and a falling-edge
flop whose XOR is the output); it uses single-edge cells only. One tick is 50 ns.

Transfer (7 ticks, decision tick d):

| tick | event | note |
|---|---|---|
| d | phi1 falls | slot taken: the synchronised cmp was 1 |
| d+1 | phi2 rises | one-tick gap after phi1 |
| d+4 | phi2 falls | transfer 150 ns |
| d+5 | phi1 rises | one-tick gap after phi2 |
| d+7 | next decision tick | phi1 high 2 ticks, phi2 low 3 ticks |

An idle slot leaves phi1 high and checks again at the next tick. The idle range's array sits in
phi1 (phi1 high, phi2 low).

- Window (design review R3): nominal edges on a fixed grid from reset release, each window's
  closing edge 2 tw ticks after its opening one, tw being that window's length (below). Each
  edge moves to the first tick at or after its nominal time at which phi2 has been low for 3
  ticks and no phi2 rises: exactly the decision ticks, 0 to 6 ticks late. WIN is high for that
  tick; COUNT, TICKS, RANGE_Q and OVF then describe the window that has just ended and hold until
  the next WIN. Before the first WIN all four read 0. RANGE_Q is the range that window ran on
  (the range of its COUNT); a new RANGE takes effect from that same tick, the only ticks at which
  the routing of phases to arrays changes (R5).
- TICKS (R28) is latched at the WIN with the other window registers: 2 tw + (this edge's
  lateness) - (the previous edge's), the distance in ticks between the two WINs, exactly.
- Window length (R28): the controller reads `tw` once a window, into a register of its own.
  Throughout reset it follows the pin, so the first window has the pin's value at release; then
  it loads it at the first rising clock edge after the WIN tick has ended, the edge at which the
  count restarts:

  | WIN on | tw read at | after WIN's fall |
  |---|---|---|
  | a rising clock edge (tick n) | tick n + 2, a rising edge | 50 ns |
  | a falling clock edge (tick n) | tick n + 3, a rising edge | 100 ns |

  That value is the length of the window the WIN has just opened; a change of `tw` at any other
  time takes effect for the next window. `tw` must meet setup and hold at that edge; a new value
  set at WIN's fall, as the d_cosim top sets it, has 50 ns or more.
- Window lengths: 8 to 2^24 - 1 clocks (the port's comment says so too). When `tw` is read the
  grid has counted up to 4 clocks of the new window (WIN 5 or 6 ticks late), and its end is an
  equality compare: a length at or below that count would miss its end, and the window would run
  2^24 clocks. 8 keeps a margin over 5.
- OVF (R4, second review case 1) is set for a window in which no decision slot was idle, or COUNT
  saturated, or the synchronised overload detector (VINT above VOVR) was high at any tick.
- Reset (R5): RST_N clears phi2 (and phi1) at once, asynchronously; release is synchronised, and
  phi1 rises three ticks after RST_N goes high at the earliest, so never within a tick of phi2
  falling. In reset every switch of both arrays is open. (Holding phi1 high through reset would
  need an asynchronous set, which would raise phi1 at the very instant it drops phi2; and clearing
  both flops of every both-edge register is what defines it at power-up.) The grid restarts at the
  release tick; the range in force for the first window is the RANGE pin at release.
- Clock power: a flop clocked at 10 MHz draws about 0.55 uW (OpenSTA, typical 1.2 V library), so
  the counters, the window length and the window registers are clock-gated (`addcfc_cg`) and
  COUNT is held in latches: 173 flops and 24 latches after synthesis (`make rtl-test`), 58.7 uW
  routed at 10 MHz with a transfer at every slot (`signoff sim signoff/addcfc.toml flow`, tree
  0376779; doc/design-notes.md, "Controller").
