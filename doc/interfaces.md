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

## The VINT pin

The OTA drives the VINT pin directly. Whatever reads VINT (the monitor's sampler at WIN) may
load the pin with at most 0.3 pF; every transistor bench that holds the channel puts that
0.3 pF on VINT.

## Controller (SystemVerilog, run in ngspice through d_cosim)

`addcfc_cosim` is the co-simulated top: one input vector, and one output vector carried on two
ports because ngspice's Icarus bridge (ivlng) passes at most 32 bits a port: a wider port never
updates (seen with ngspice 45 and Icarus 13; doc/design-notes.md). d_cosim maps a node list
onto the ports in their order, each MSB first: the first node of the list is the top bit.

    input  [4:0]  vin    = {clk, rst_n, range, cmp, ovr}
    output [30:0] vout_h = {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count[23:0]}
    output [25:0] vout_l = ticks[25:0]

The channel's node list is therefore {phi1_l ... count[0], ticks[25] ... ticks[0]}, 57 nodes.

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

- Window (design review R3): nominal edges every 2 tw ticks from reset release, on a fixed grid.
  Each edge moves to the first tick at or after its nominal time at which phi2 has been low for 3
  ticks and no phi2 rises: exactly the decision ticks. WIN is high for that tick; COUNT, TICKS,
  RANGE_Q and OVF then describe the window that has just ended and hold until the next WIN.
  RANGE_Q is the range that window ran on (the range of its COUNT); a new RANGE takes effect from
  that same tick, the only ticks at which the routing of phases to arrays changes (R5).
- OVF (R4, second review case 1) is set for a window in which no decision slot was idle, or COUNT
  saturated, or the synchronised overload detector (VINT above VOVR) was high at any tick.
- Reset (R5): RST_N clears phi2 (and phi1) at once, asynchronously; release is synchronised, and
  phi1 rises three ticks after RST_N goes high at the earliest, so never within a tick of phi2
  falling. In reset every switch of both arrays is open. (Holding phi1 high through reset would
  need an asynchronous set, which would raise phi1 at the very instant it drops phi2; and clearing
  both flops of every both-edge register is what defines it at power-up.) The grid restarts at the
  release tick; the range in force for the first window is the RANGE pin at release.
- Clock power: a flop clocked at 10 MHz draws about 0.55 uW (OpenSTA, typical 1.2 V library), so
  the counters and the window registers are clock-gated (`addcfc_cg`) and COUNT is held in
  latches: 103 flops, 43 uW estimated before layout (budget 50 uW; a pre-layout estimate whose
  scripts were not kept, doc/design-notes.md).
- Inputs: tw >= 4 (nominal edges more than 7 ticks apart) and tw held constant while running
  (change it in reset): the grid compares against it for equality, and TICKS is computed from it.
