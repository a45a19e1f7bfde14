# addcfc datasheet

Two-range charge-balancing current-to-frequency converter, IHP SG13G2 (sg13_hv devices), 3.0 to
3.6 V, -40 to 85 C. The input channel of an industrial dose-rate monitor that reads an ionisation
chamber: +-1% of reading from 20 nA to 9 uA, with no reset dead time.

The electrical characteristics below are generated from a sign-off run's values (section
"Electrical characteristics"); every figure there names its run and says whether it comes from
the model, the schematic or the extracted injector. Everything else on this page is written by
hand and quotes design values (doc/interfaces.md, the specification and the architecture) unless
it names a run.

## What it is

A recycling integrator that is never reset, balanced by a switched-capacitor charge injector. The
chamber's current I flows out of IN; the integrator (a PMOS-input folded-cascode OTA with
C_f = 4 pF from VINT to IN) holds IN at VREF and ramps VINT up at I/C_f. A continuous-time
comparator with hysteresis trips when VINT crosses VTH; the controller then runs one transfer of
the selected range, which puts a reference charge Q_ref into IN and steps VINT down:

| range | RANGE pin | injector | Q_ref (nominal) | VINT step | full scale tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| low | 0 | 1 unit of 125 fF | 125 fC | about 31 mV | 357 / 393 / 321 nA |
| high | 1 | 32 units of 125 fF | 4 pC | about 1 V | 11.4 / 12.6 / 10.3 uA |

The specified span is 20 nA to 9 uA: the low range serves it up to 300 nA (it converts from
10 pA, but below 1 nA its error is set by leakage), the high range above (it converts from 10 nA
to 10 uA); the rows hold the low range at 20 nA and 250 nA and the high range at 1 uA and 9 uA. Full scale is one transfer every 7-tick cycle (350 ns); the figures are the
architecture's, from Q_ref at each corner's capacitor value.

The controller (synthesisable SystemVerilog, `rtl/addcfc_ctrl.sv`) counts the transfers in
back-to-back windows of tw clocks (200: 20 us at 10 MHz; 8 to 2^24 - 1) with no dead time. It
reads tw once a window, after the WIN that opens it, so a new length takes effect for the next
window. Each window edge falls at a settled tick (no transfer under way), where it latches COUNT
(transfers started in the window), TICKS (the window's true length in 50 ns ticks; 0 before the
first WIN), RANGE_Q (the range the window ran on) and OVF, and raises WIN for one tick: the
instant after which the monitor samples VINT.

## Reading

The current of a window is

    I = Q_ref (N + dV_INT / dV_step) / T_w

with N = COUNT, T_w = TICKS x 50 ns, dV_INT the change of VINT between the window's two WIN
samples (the residue), and dV_step the VINT step of one transfer with the ramp removed. The
monitor calibrates each range once at one current (100 nA on the low range, 3 uA on the high
range, as the benches do) to fix Q_ref, and measures dV_step in the same calibration. The
capacitor corner, the finite-gain factor of the integrator and every term that scales Q_ref alone
cancel in the ratio; what is left is what the tables below show. How the monitor reads VINT and
obtains dV_step through the pins is the next section.

## Reading the residue

The monitor reads VINT with a track-and-hold of its own, built to these rules (doc/interfaces.md,
"The VINT pin and its reader", has the reasons and the arithmetic):

- **Kind.** It tracks VINT through a switch onto a hold capacitor and opens the switch once at
  each window edge. It never precharges, resets or reconnects a stored sample at the sampling
  instant.
- **Instant.** The switch opens 5 to 45 ns after WIN rises (20 ns nominal): after WIN's edge and
  before phi2 can rise, one tick (50 ns) after WIN. The monitor drives the reader's HOLD at VDDA
  level from WIN, high for at least 100 ns, and low again at least 0.3 us before the next WIN.
- **Load and kick.** At most 0.3 pF on VINT while tracking, route included; at most 10 fC into
  VINT when it opens; its hold capacitor at most 0.25 pF, so that its return to tracking kicks
  VINT by at most about 95 mV (high range) or 3 mV (low range).
- **Accuracy.** Apart from an offset and a gain common to all samples, each sample within
  +-50 uV on the low range (0.1% of a 20 nA reading) and +-0.75 mV on the high range (0.1% of a
  300 nA reading); about 13 and 12 bits over each range's span of VINT. Its kT/C noise (0.14 mV
  rms a sample with 0.2 pF) averages out over consecutive windows, whose residues telescope. It is
  the reader's share alone: the integrator's own noise adds to every sample and to dV_step's
  calibration, and is not estimated here (doc/interfaces.md, "The accuracy the residue needs").
- **dV_step through the pins.** At the calibration current, read one window of 200 clocks and ten
  of 8 clocks through the reader; solve Q_ref N + C dV = I_cal T over them by least squares
  (N = COUNT, T = TICKS x 50 ns, dV the change of the held samples); dV_step = Q_ref/C. Refuse the
  calibration when 50 uV (low range) or 0.75 mV (high range) of reader error would move dV_step
  by more than 0.3% (low) or 0.15% (high): windows of one length at one current are degenerate
  (100 nA x 20 us is 16.0 transfers of 125 fC). The reader's own offset and gain then cancel in every reading. The monitor
  sets the window length to 8 clocks for the short windows, right after the calibration window
  (the controller reads it once a window, after the WIN that opens it).

`spice/vint_reader.spice` is a reader built to these rules in kit devices (a transmission gate
onto a 0.2 pF MIM with charge-injection dummies); the low range's conversion bench reads its
windows through it, with dV_step and Q_ref obtained as above. Read that way, the 20 nA window is
+0.0056 / +0.0241 / +0.0276 % off (tt / ss_cold / ff_hot), against +0.0216 / +0.0159 / +0.0031 %
read on the dense waveform with the fitted dV_step (the row conv_low_20n, which keeps that
reading), and dV_step through the pins lies -0.029 / +0.010 / -0.069 % from the dense fit
(extracted injector; sign-off run of 804df63).

## Pins

From `spice/addcfc.spice` (subcircuit `addcfc`, ports in this order) and doc/interfaces.md.

| pin | direction | level | function |
|---|---|---|---|
| IN | input | VREF (virtual ground); safe from -0.3 V to VDDA + 0.3 V | the chamber's collecting electrode; its current flows out of the pin; below 0 V the B-side switches' drains conduct to VSSA ("Overload", "Negative input") |
| VREF | input | 1.0 V | reference from the board; gate loads and the VTH divider only (at most 1 uA) |
| IBIAS | input | 10 uA into the pin | the one bias current; the pin sits at 1.92 / 2.08 / 2.24 V (ff_hot / tt / ss_cold), so a source from the 3.0 V rail must hold 10 uA with 0.76 V across it ("Supplies and grounds") |
| VINT | output | linear from 0.55 V to VDDA - 0.55 V | the integrator's output; a track-and-hold of at most 0.3 pF holds it 5 to 45 ns after WIN rises for the residue ("Reading the residue") |
| CLK | input | VDDD | 10 MHz, 1 ns edges; the controller acts on both edges (50 ns ticks) |
| RST_N | input | VDDD | active low; clears both phases at once, release synchronised |
| RANGE | input | VDDD | 1 = high range; taken at the next window edge |
| COUNT[23:0] | output | VDDD | transfers of the window that has just ended, held until the next WIN |
| TICKS[25:0] | output | VDDD | that window's length in 50 ns ticks |
| RANGE_Q | output | VDDD | the range that window ran on |
| WIN | output | VDDD | high for one tick at each window edge |
| OVF | output | VDDD | that window overflowed (see "Overload") |
| VDDA, VSSA | supply | 3.0 to 3.6 V, 0 V | analog supply and ground; every body and every substrate tie on VSSA |
| VDDD, VSSD | supply | 1.08 to 1.32 V, 0 V | logic supply and ground; VSSD returns only the VDDD-level stages; either supply may come first |

## Operating conditions

| condition | tt | ss_cold | ff_hot |
|---|---|---|---|
| devices | typical | slow | fast |
| VDDA | 3.3 V | 3.0 V | 3.6 V |
| VDDD | 1.2 V | 1.08 V | 1.32 V |
| temperature | 27 C | -40 C | 85 C |
| resistors, capacitors, bipolars | typical | worst-case speed (wcs) | best-case speed (bcs) |

At every corner: VREF 1.0 V, IBIAS 10 uA, CLK 10 MHz with 1 ns edges, the window 200 clocks. The
chamber of the benches is a current source with 100 pF and 1 Tohm in parallel from IN to ground.
Every bench feeds the channel as a board would (supplies through regulator, decoupling, bond wire
and route; VREF from a reference IC through its decoupling; IBIAS from a 10 uA source with 50 Mohm across it; the
logic pins from small drivers): doc/interfaces.md, "Bench sources". Thresholds from the bias cell:
VTH = VREF + (VDDA - VREF)/3 (1.67, 1.77 and 1.87 V at 3.0, 3.3 and 3.6 V) and
VOVR = VREF + 0.68 (VDDA - VREF) (2.36, 2.56 and 2.77 V).

## Supplies and grounds

**Grounds.** VSSA is the ground of the analog blocks, of every body and of every substrate tie in
the IP; VSSD returns only the current of the VDDD-level stages (the two comparators' output
inverters, swdrv's four input inverters, and the controller's cells once they are placed with
the channel). Each has its own pin; join them on the board's ground, not inside the IP: two
grounds that both tap the substrate would be one net. The benches model each ground's pin, bond
wire and route as the supplies' (0.3 Ohm and 1 Ohm, doc/interfaces.md). The VSSA pin then stands
about 0.8 mV above the board's ground and swings from -1.3 to +2.6 mV against it at the
injector's phase edges (ratio bench, tt); each transfer's charge is referred to it. What this
moved against ideal grounds (runs at tt, doc/design-notes.md, "Pins, supplies and grounds"):

| figure | ideal grounds | grounds through their pins |
|---|---|---|
| conversion error at 1 uA / 9 uA, high range | +0.05986 / -0.18596 % | +0.06005 / -0.18602 % |
| Q_ref, high range (calibration at 3 uA) | 4074.5 fC | 4071.7 fC (-0.07%) |
| VTH's ripple at 1 uA / 9 uA (against the board's ground) | 0.79 / 1.28 mV | 3.87 / 3.94 mV |
| charge ratio, nominal devices | 31.970 | 31.971 |
| charge ratio, 30 mismatch samples | 31.905 to 32.023, mean 31.9674 | 31.906 to 32.025, mean 31.9679 |

`signoff sim` of benches conv_high and ratio at tt: through their pins, tree 4328686; ideal
grounds, the same cells with VSSA and VSSD on the board's ground (a copy, not committed), but for
the 30-sample ratio, which is tree 4202f69 with the cells of 3ab769d (the new cells alone moved
the nominal ratio by +0.001). Sample by sample the ratio moved by -0.0035 to +0.0036.

**Supply order.** None. Without VDDD, swdrv's level shifters would have no defined state and
close every switch of both phases of each array (VREFB shorted to VSSA through the array, IN joined
to VREFB); a detector on VDDA (swdrv_hold) holds every gate drive off until VDDD is up (it lets go
at 0.64 to 0.81 V over the corners) and again when VDDD falls. The power_up bench's second case
(high range, 1 uA, tt) ramps VDDA, VREF and IBIAS from 0 V over 5 us with VDDD held at 0 V for
8 us, then raises VDDD over 5 us and releases RST_N at 13.29 us:

| figure (while VDDD is absent) | with swdrv_hold | without (the cells of 3ab769d) |
|---|---|---|
| highest injector gate drive (row: <= 0.3 V) | 0.051 V | 3.297 V |
| the same, once VDDA is up | 0.0008 V | 3.297 V |
| VREFB's current, mean once VDDA is up / largest | 0.45 / 43.9 uA | 1379 / 1430 uA |
| time a range's phi1 and phi2 switches are on together | 0 | 16.8 us |
| VDDD at which the drives are let go | 0.712 V | |
| transfers in the 3 us after RST_N | 8 | 8 |

With swdrv_hold: `signoff sim` of bench power_up at tt, tree 4328686 (the case takes 105 s of
the bench's 1034 s). Without: the same case on a copy of tree 4202f69 (3ab769d's circuit) with
this bench and board (not committed). RST_N must stay low until both supplies are up, as a
supervisor holds it; VDDD up with VDDA absent harms nothing (the drives cannot rise without
VDDA).

**IBIAS.** The pin is two stacked NMOS diodes of the bias cell: 2.077 V at tt, 2.236 V at
ss_cold, 1.916 V at ff_hot (`signoff sim` of bench bias_dc, tree 8104bbb). A 10 uA source fed from
VDDA's rail therefore has 1.22 / 0.76 / 1.68 V across it; the one of the benches has 50 Mohm of
output resistance, 20 nA per volt of the pin.

## Sources of the figures

Each row of the tables names the source of its figures:

- **extracted**: transistor level, with the charge injector drawn (`layout/injector.tcl`) and
  extracted, capacitance only (Magic's extraction, no resistance), and every other leaf (ota,
  comparator, vref_buf, bias, swdrv) from its xschem schematic, with the wire-load estimates of
  `spice/addcfc_wires.spice` outside the injector. This is every bench that holds the injector:
  the channel benches (conv_low, conv_high, power, leakage, negative, overload, range_change,
  power_up), the ratio, dynamic and loop benches, and swdrv_t (the drives with the injector as their load). The
  sign-off tool's own values.csv labels such a run "schematic", since some of its cells are.
- **schematic**: a block bench that holds no injector (ota_step, vrefbuf_ac, cmp_t, ota_start,
  and offset, which holds the OTA and C_f alone), every leaf from its schematic; and the figures
  of the fits that hold no injector (the OTA's, C_f's and the comparators').
- **model**: the real-number model (`model/addcfc_model.sv`, doc/model.md) around the product
  controller.
- **model and extracted**: the model against the transistors on the same plan in conv_high.
- **routed netlist**: the controller after the sg13g2_stdcell flow.
- **RTL**: the controller's self-checking RTL bench.

No leaf but the injector is drawn, so no figure is from a fully extracted channel.

## Electrical characteristics

<!-- BEGIN GENERATED tables by doc/datasheet.tcl (make datasheet): do not edit by hand, rerun the target -->

Generated by `make datasheet` (doc/datasheet.tcl, tree 804df63 with uncommitted changes) from the values of:

- run A: sign-off run of 804df63 (59 rows)

Rows, limits and corners: signoff/addcfc.toml and signoff/addcfc.limits.toml; open items:
signoff/pending. min and max span every corner, sample and condition the row is run at; typ is
the value at tt (the mean of the tt samples for a mismatch row), blank where the row does not run
at plain tt. Source: what the figure simulated (section "Sources of the figures").

### Normal operation: conversion

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| conversion error at 20 nA, low range, 20 us window, gain calibrated at 100 nA | tt, ss_cold, ff_hot | 0.003073 | 0.02164 | 0.02164 | % | +-1 | conv_low | extracted | met | A |
| conversion error at 250 nA, low range, 20 us window, gain calibrated at 100 nA | tt, ss_cold, ff_hot | -0.04265 | -0.03721 | -0.03308 | % | +-1 | conv_low | extracted | met | A |
| conversion error at 250 nA, low range, typical | tt | -0.03721 | -0.03721 | -0.03721 | % | +-1 | conv_low | extracted | met | A |
| conversion error at 1 uA, high range, 20 us window, gain calibrated at 3 uA | tt, ss_cold, ff_hot | 0.03572 | 0.06005 | 0.09222 | % | +-1 | conv_high | extracted | met | A |
| the whole channel converts 1 uA at typical, high range, gain calibrated at 3 uA | tt | 0.06005 | 0.06005 | 0.06005 | % | +-1 | conv_high | extracted | met | A |
| conversion error at 9 uA, high range, 20 us window, gain calibrated at 3 uA | tt, ss_cold, ff_hot | -0.2254 | -0.186 | -0.1502 | % | +-1 | conv_high | extracted | met | A |
| whole channel, input step from 1 uA to 9 uA inside the high-range conversion run: count against the expected value | tt, ss_cold, ff_hot | -0.3236 | -0.2733 | -0.2221 | % | +-1 | conv_high | extracted | met | A |
| charge per injection at 9 uA against that at 1 uA, high range, extracted | tt, ss_cold, ff_hot | 0.2015 | 0.248 | 0.2952 | % | +-0.5 | dynamic | extracted | met | A |
| high-range over low-range charge per injection, extracted, untrimmed | tt, ss_cold, ff_hot; 30 mismatch samples | 31.87 | 31.97 | 32.04 |  | 31.68 to 32.32 | ratio | extracted | met | A |
| OVF of the 300 nA window, low range (design review R4) | tt, ss_cold, ff_hot | 0 | 0 | 0 |  | <= 0 | conv_low | extracted | met | A |
| low-range integral nonlinearity from 1 nA to 300 nA, model, of reading | tt | 0.01189 | 0.01189 | 0.01189 | % | <= 0.5 | model_sweep | model | met (stretch) | A |
| model minus transistors, conversion error at 1 uA, high range, on the same plan in one bench | tt, ss_cold, ff_hot | -0.02495 | 0.0006734 | 0.008799 | % | +-0.3 | conv_high | model and extracted | met | A |

### Normal operation: integrator, loop and input

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| integrator input offset, untrimmed: \|mean\| + 3 sigma over mismatch at typical | tt; 100 mismatch samples (min, max: mean -+ 3 sigma; typ: mean) | -1.505 | 0.001784 | 1.509 | mV | +-6 | offset | schematic | met | A |
| integrator loop phase margin, 100 pF at the input, low range | tt, ss_cold, ff_hot | 80.51 | 81.1 | 81.49 | deg | >= 60 | loop | extracted | met | A |
| integrator loop phase margin, 100 pF at the input, high range | tt, ss_cold, ff_hot | 81.21 | 81.65 | 81.93 | deg | >= 60 | loop | extracted | met | A |
| integrator loop phase margin, low range, typical at 3.0/3.6 V and -40/85 C | tt, each at -40/85 C and 3.0/3.6 V | 80.45 |  | 81.5 | deg | >= 60 | loop | extracted | met | A |
| integrator loop phase margin, high range, typical at 3.0/3.6 V and -40/85 C | tt, each at -40/85 C and 3.0/3.6 V | 81.03 |  | 82.04 | deg | >= 60 | loop | extracted | met | A |
| what a high-range transfer leaves on IN at the end of phi2, 0.3 pF reader on VINT | tt, ss_cold, ff_hot | 0.0053 | 0.1509 | 0.3922 | mV | +-1.5 | ota_step | schematic | met | A |
| input-node leakage at zero input, the chamber's 1 Tohm left out | ff_hot | 0.05945 |  | 0.05945 | pA | +-20 | leakage | extracted | met | A |
| input-node leakage at zero input, the chamber's 1 Tohm left out | tt | -0.0071 | -0.0071 | -0.0071 | pA | +-1 | leakage | extracted | met (stretch) | A |

### Normal operation: supply

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| power of the transistor channel, converting | tt | 2.219 | 2.219 | 2.219 | mW | <= 2.5 | power | extracted | met | A |

### Normal operation: blocks in the channel

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| phase margin of the VREFB follower with 5 pF on its output | tt, ss_cold, ff_hot | 65.27 | 72.39 | 74.29 | deg | >= 60 | vrefbuf_ac | schematic | met | A |
| phase margin of the VREFB follower with its isolation, the array's decoupling and 0 to 4.5 pF of idle array | tt, ss_cold, ff_hot | 65.79 | 75.52 | 87.31 | deg | >= 60 | vrefbuf_ac | schematic | met | A |
| loop comparator hysteresis, every one of 30 mismatch samples | tt; 30 mismatch samples | 5.502 | 5.679 | 5.875 | mV | 3 to 8 | cmp_t | schematic | met | A |
| overload detector hysteresis, every one of 30 mismatch samples | tt; 30 mismatch samples | 5.334 | 5.578 | 5.791 | mV | 3 to 8 | cmp_t | schematic | met | A |
| loop comparator delay, +-10 mV steps about its trip points' middle | ss_cold, ff_hot, each at -40/85 C | 7.816 |  | 11.11 | ns | <= 20 | cmp_t | schematic | met | A |
| overload detector delay, +-10 mV steps about its trip points' middle | ss_cold, ff_hot, each at -40/85 C | 7.733 |  | 11.03 | ns | <= 20 | cmp_t | schematic | met | A |
| swdrv: B gate drive off before A, shortest of both phases (budget 2 ns) | ss_cold, ff_hot, each at -40/85 C | 2.569 |  | 3.764 | ns | >= 2 | swdrv_t | extracted | met | A |
| swdrv: B gate drive off before A, longest of both phases (budget 5 ns) | ss_cold, ff_hot, each at -40/85 C | 2.578 |  | 3.795 | ns | <= 5 | swdrv_t | extracted | met | A |

### Overload

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| windows read more than 1% wrong with OVF clear, after a partial-window overload | tt | 0 | 0 | 0 |  | <= 0 | overload | extracted | met | A |
| OVF of the first clean window after the overload | tt | 0 | 0 | 0 |  | <= 0 | overload | extracted | met | A |

### Negative input

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| transfers counted while the input is -100 nA | tt | 0 | 0 | 0 |  | <= 0 | negative | extracted | met | A |
| reading of a 250 nA window after 60 us at -100 nA | tt | -0.0053 | -0.0053 | -0.0053 | % | +-1 | negative | extracted | met | A |

### Range change

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| windows from a low-to-high range change to the first reading within 1% | tt | 1 | 1 | 1 | windows | <= 1 | range_change | extracted | met | A |
| windows from a high-to-low range change to the first reading within 1% | tt | 1 | 1 | 1 | windows | <= 1 | range_change | extracted | met | A |
| windows whose latched RANGE_Q is not the range they ran on | tt | 0 | 0 | 0 |  | <= 0 | range_change | extracted | met | A |
| transfers on the idle array across two range changes | tt | 0 | 0 | 0 |  | <= 0 | range_change | extracted | met | A |

### Start-up

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| error of the first window after balance, power-up from nothing, 1 uA, high range | tt | 0.06003 | 0.06003 | 0.06003 | % | +-1 | power_up | extracted | met | A |
| OTA supply current after a supply ramp from zero, over that of its operating point | tt, ss_cold, ff_hot | 1 | 1 | 1 |  | 0.9 to 1.1 | ota_start | schematic | met | A |

### Controller

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| failed checks of the controller's self-checking bench | tt | 0 | 0 | 0 |  | <= 0 | rtl | RTL | met | A |
| DRC violations of the controller after detailed routing, sg13g2_stdcell | tt | 0 | 0 | 0 |  | <= 0 | flow | routed netlist | met | A |
| worst setup or hold slack of the routed controller, slow library, 5% derate | tt | 0.226 | 0.226 | 0.226 | ns | >= 0 | flow | routed netlist | met | A |
| worst setup or hold slack of the routed controller, fast library, 5% derate | tt | 0.0592 | 0.0592 | 0.0592 | ns | >= 0 | flow | routed netlist | met | A |

### Other rows

| parameter | conditions | min | typ | max | unit | limit | bench | source | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| highest injector gate drive while VDDD is absent, VDDA ramped up from 0 V (VDDD 8 us late) | tt | 0.05134 | 0.05134 | 0.05134 | V | <= 0.3 | power_up | extracted | met | A |
| integrated clock gates (sg13g2_lgcp_1) on the routed controller's clock network (R18) | tt | 4 | 4 | 4 |  | 4 to 4 | flow | routed netlist | met | A |
| latches with a pin on a clock net of the routed controller (R18) | tt | 0 | 0 | 0 |  | <= 0 | flow | routed netlist | met | A |
| AND or other logic gates with an input on a clock net of the routed controller (R18) | tt | 0 | 0 | 0 |  | <= 0 | flow | routed netlist | met | A |
| latch cells in the routed controller: COUNT's 24 | tt | 24 | 24 | 24 |  | 24 to 24 | flow | routed netlist | met | A |
| output bits of the routed controller unknown from the fourth clock of reset on (R17) | tt | 0 | 0 | 0 |  | <= 0 | flow | routed netlist | met | A |
| samples at which the routed controller's outputs differ from the RTL's, reset and two windows | tt | 0 | 0 | 0 |  | <= 0 | flow | routed netlist | met | A |
| model minus transistors, conversion error at 9 uA after the 3 uA calibration, same plan in one bench | tt, ss_cold, ff_hot | 0.002338 | 0.007628 | 0.01035 | % | +-0.1 | conv_high | model and extracted | met | A |
| the model's calibrated Q_ref over the transistors', less one, high range at 3 uA | tt, ss_cold, ff_hot | -0.006561 | 0.008641 | 0.008641 | % | +-0.05 | conv_high | model and extracted | met | A |
| the model's dV_step over the transistors', less one, high range | tt, ss_cold, ff_hot | 0.0484 | 0.06573 | 0.06573 | % | +-0.2 | conv_high | model and extracted | met | A |
| fitted loop comparator delay (model's tcmp), VINT rising at 1 uA's ramp through the trip point to CMP (budget 20 ns) | tt | 13.29 | 13.29 | 13.29 | ns | <= 20 | fit | schematic | met | A |
| fitted q_h / q_l at zero input, nominal devices (row budget: 32 +- 0.64%) | tt | 31.97 | 31.97 | 31.97 |  | 31.8 to 32.2 | fit | extracted | met | A |
| fitted dynamic coefficient of the high range, Q(I) = q (1 + kdyn I) (row budget: 0.42% over 8 uA) | tt | 302.4 | 302.4 | 302.4 | ppm/uA | 0 to 525 | fit | extracted | met | A |
| fitted OTA transconductance (model's gm), biased by the bias cell | tt | 3.654 | 3.654 | 3.654 | mS | >= 3.5 | fit | schematic | met | A |
| fitted OTA DC gain over VINT's span (model's a0, budget 70 dB) | tt | 84.42 | 84.42 | 84.42 | dB | >= 70 | fit | schematic | met | A |
| fitted loop comparator hysteresis, full width (model's vhys, budget 3 to 8 mV) | tt | 5.81 | 5.81 | 5.81 | mV | 3 to 8 | fit | schematic | met | A |

<!-- END GENERATED tables -->

## Normal operation

The loop keeps IN at VREF and the charge balance holds over each window: the chamber's charge
equals N Q_ref plus the residue's share. Between transfers VINT ramps up at I/C_f; a transfer
steps it down by dV_step. On the high range at 9 uA a transfer follows every 0.44 to 0.5 us (Q_ref
is 4 pC times the corner's capacitor value), and VINT's overshoot above VTH comes from the loop's
latency (comparator, level shift, synchroniser, one tick and the phase gap: at most 235 ns, 0.53 V
at 9 uA, by the architecture's budget).

![VINT, VREFB, VTH and CMP at 9 uA, high range, ss_cold](wave_9u_ss_cold.png)

The plot above (`make wave`, then `make plots`; the run that made it is named on the plot) shows
high-range transfers at 9 uA at ss_cold, the slowest corner (2 to 4 us of a 4 us run that starts
settled): VINT's sawtooth; VREFB, which dips when the array's A plates (phi2) or B plates (phi1)
are connected to it and recovers well before the phase ends; VTH, the comparator's threshold,
which a filtered divider holds still; and CMP, the loop comparator's output, with one rising edge
per transfer and no false trip (R2). At the switches' own gate edges VREFB kicks by a few mV for a
few ns; the figures below read it just before a phase ends, where the charge is set.

<!-- BEGIN GENERATED wave by doc/plots.tcl (make plots): do not edit by hand, rerun the target -->
Figures of the run that drew the plot, generated with it by `make plots`: signoff sim of bench wave at ss_cold, tree 804df63
(bench wave, ss_cold, from 2 to 4 us).

| figure | value |
|---|---|
| high-range transfers | 4 |
| VINT, lowest and highest | 1.167 V, 2.066 V |
| VREFB's deepest dip below its quiet level (10 ns before phi2) | 244 mV |
| VREFB from its quiet level 100 ns into phi2 (the architecture's budget: 0.5 mV) | 0.22 mV |
| VREFB from its quiet level 10 ns before phi2 ends, and before phi1 ends | 0.25 mV, 0.24 mV |
| VTH's ripple | 3.48 mV |
| comparator rising edges beyond the transfers | 0 |
| the run's time | 74 s |
<!-- END GENERATED wave -->

![Transfer curve, both ranges](transfer_curve.png)

![Error of reading against current, both ranges](error_vs_current.png)

The transfer curve and the error against current (`make plots`): lines are the model's decade
sweeps at the three corners (doc/model_sweep_tt.md, _ss_cold.md, _ff_hot.md, each read against
its range's one-point calibration), points the transistor figures of the conversion rows (20 nA
and 250 nA low, 1 uA and 9 uA high) at each corner. Each sweep runs on parameters fitted in its
own run from block runs of the leaves at its corner (`make sweep`, `make sweep-corners`; the
records name their trees). Below 1 nA the low range's reading is set by the chamber's 1 Tohm
(1 pA at IN's 1 V, which the chamber draws and the converter reads as input) and the channel's
own leakage; at the top of the high range the ramp offset's share of Q_ref (the dynamic error)
bends the curve down. The model's agreement with the transistors at 1 uA on the high range is the
row model_agreement.

**A window that holds a current change.** The OTA sources the ramp current C_f dV_INT/dt through
its own g_m, so IN sits below VREF by the ramp offset I (1 + C_L/C_f)/g_m (C_L = 0.4 pF on VINT,
g_m about 3.5 mS at tt). When the chamber's current changes by dI, IN moves by
dI (1 + C_L/C_f)/g_m, and the chamber's own capacitance C_ch takes up or gives back
C_ch dI (1 + C_L/C_f)/g_m: charge that the chamber drew but the loop does not see. For a step of
0.26 uA with C_ch = 100 pF that is about 8 fC, almost 1% of the 1 pC that a 50 nA window
holds (0.4 nA on a 20 us window). A window that holds a step up reads low by that charge; it is
returned, with the opposite sign, in the window that holds the step back down, so a sum over
windows is exact. The benches keep their current changes at a window's middle with a transition
window around them, or at the edge of windows whose change is small, so that each measured window
starts and ends with IN settled; the step row (1 uA to 9 uA) counts over the windows after the
step against the charge drawn.

## Overload

The loop balances up to full scale (one transfer every 7-tick cycle: 11.4 uA on the high range at
tt). Beyond it VINT climbs above VOVR, where the overload detector (a second instance of the
comparator cell) trips. OVF is set for a window in which no decision slot was idle (the loop could
not keep up), COUNT saturated, or the overload detector was high at any tick. Near full scale the
loop runs long bursts without overflow; OVF stays clear there (row "OVF of the 300 nA window",
84% to 93% of the low range's full scale, R4). The overload bench (high range, tt) puts 20 uA on
a 1 uA input for 18 us of a window: every window that reads more than 1% wrong must have OVF set,
and the first clean window after the overload reads right with OVF clear. A reading with OVF set
is not a measurement: the monitor discards it.

Above full scale IN leaves VREF: the loop transfers back to back, each transfer giving
C_H (2 VREFB - V_IN), and IN falls until that balances the input, I x 350 ns = C_H (2 VREFB -
V_IN). In the overload bench IN reached 0.374 V after 18 us at 20 uA and overshot to 1.030 V as
the loop caught up (`signoff sim` of bench overload at tt, tree bacf048). The steady levels at tt
(C_H = 4.07 pF) are 0.28 V at 20 uA, -0.3 V at about 26 uA and -0.6 V at 30 uA: inputs above
about 25 uA (2.2 times full scale) forward-bias the B-side drains, whose junction current then
adds to the error.

## Negative input

The injector only adds charge, so a net current into IN (a reversed or leaky chamber) cannot be
balanced: VINT runs down to its bottom rail, and IN then leaves the virtual ground. VINT below
VTH - 1.1 V means a negative input or a start-up. No transfer is counted while the input is
negative (the comparator does not trip), and once the current returns the loop brings VINT back up
without a reset. The negative bench (low range, tt) holds -100 nA for 60 us, then 250 nA: the rows
count the transfers during the negative input (none allowed) and read the 250 nA window after the
recovery (within 1%, R12).

How far the input may go, and what the monitor sees:

- **While VINT is above its floor** (the OTA's output floor, 0.30 V at tt), the integrator takes
  the reversed charge itself, up to C_f (VTH - 0.30 V), about 5.9 pC: the bench's 60 us at
  -100 nA. IN stays at VREF (it rose 0.73 mV at most), no transfer is counted, and the residue
  follows the current: the bench's windows read -99.92 and -99.82 nA at -100 nA, 73.86 nA in the
  window where the current returned (75.0 nA true) and 249.86 nA in the next, all with OVF clear;
  VINT at their closing WIN samples was 1.026, 0.527, 0.896 and 1.771 V.
- **Beyond it** VINT sits on its floor and IN rises by the rest over the chamber's capacitance:
  dV_IN = (Q_rev - C_f (VTH - 0.30 V))/C_ch, 0.94 V for 1 ms at -100 nA with 100 pF. Nothing in
  the channel stops it short of VDDA, where the pad's ESD diode would conduct; keep IN below
  VDDA + 0.3 V. With VINT still, the windows read zero, with OVF clear (not simulated: the bench's
  reversed charge ends at the floor).
- **Recovery.** When the current I comes back, the loop first brings IN back to VREF and then
  ramps VINT from its floor to VTH, so the first transfer comes
  t_rec = (C_ch dV_IN + C_f (VTH - 0.30 V))/I later: 24.2 us at 250 nA in the bench (dV_IN
  0.73 mV), about 400 us after 1 ms at -100 nA. While IN comes back VINT stays on its floor and
  the windows read low, with OVF clear.

OVF does not mark these windows. The monitor recognises them by VINT at the WIN samples: below
VTH - 1.1 V (0.67 V at tt) means a reversed input or a start-up, and a window whose opening or
closing sample lies below it is to be discarded (in the bench, the windows that read -99.82 nA
and 73.86 nA). Figures:
`signoff sim` of bench negative at tt, tree bacf048 (vin_rise_mv, i_read_w3_na to i_read_w6_na,
count_w3 to count_w6, vint_edge_w3_v to vint_edge_w6_v, recovery_us).

## Range change

RANGE is synchronised and takes effect at the next window edge: the window that was running
finishes on its range, RANGE_Q names the range each window ran on, the routing of phases to the
arrays changes only at a tick where phi2 is low, and the idle range's array sits in phi1 (it never
transfers). A transfer under way finishes on the array it started on and counts in its window.
The first window on the new range reads with that range's calibration. The range_change bench
(tt) changes low to high and back at 100 nA, each in the middle of a window: its rows count the
windows from each change to the first reading within 1% (1 = the first window on the new range),
the windows whose RANGE_Q is wrong, and the transfers on the idle array.

## Start-up

There is no start-up sequence to follow: after the supplies, VREF and IBIAS are up and RST_N is
released, the loop first puts back the charge that the chamber's capacitance needs to reach VREF
(some 100 pF x 1 V), with back-to-back transfers, then balances. Windows that hold any of the
recharge read it, not the input, and the monitor discards them: a window of back-to-back transfers
has no idle slot, which sets OVF, but the window in which balance is reached has idle slots and
OVF clear, so the monitor also drops the window after the last one with OVF set (or the first
window after RST_N's release, where the recharge ends within it). The power_up bench (high range, 1 uA, tt) powers the board up from
nothing (rails, VREF and IBIAS ramp from 0 over 5 us, no initial conditions) and reads the first
window that opens after balance; the same run on the low range (some 600 transfers before balance)
is the bench power_up_low, run outside CI (`signoff sim signoff/addcfc.toml power_up_low --corner
tt`). The OTA starts from a supply ramp at every corner (row ota_startup: the OTA's current after
the ramp over that of its operating point).

## Layout

![The injector's layout](injector_layout.png)

The charge injector is the one drawn leaf (`layout/injector.tcl`, Magic with the kit's device
generators; picture by `doc/injector_layout.py`, `make doc/injector_layout.png`): 33 unit cells of
one 125 fF cap_cmim and its four switches, the low-range unit at the centre and the 32 high-range
units about it, dummies around. Its own checks (DRC, LVS, its charge ratio) are
`signoff/injector.toml`.

## What is not here yet

- The routed controller draws 58.7 uW at 10 MHz with a transfer at every slot (flow bench,
  sign-off run of 804df63),
  over the plan's 50 uW logic budget; the power row holds the logic's share from synthesis
  (about 41 uW) and is met. signoff/pending lists it (`logic_power_budget`).
- The low range's start-up (bench power_up_low) has no row and is not in the tables; it runs
  outside CI and its figures are in doc/design-notes.md, "Mode changes on transistors".
- No leaf but the injector is drawn.
- The channel benches, the ratio bench and the fits of the charge per transfer bring VSSA and
  VSSD through their pins' networks; the dynamic and loop benches, the other fits and the block
  benches still tie both grounds to the board's ground.
- The ratio and dynamic benches take the comparators as their inputs' and bias pins' loads
  (`spice/cmp_loads.spice`): their kick on VINT at a trip is not in those two figures.
- Only the low range is read through the monitor's reader; the high range's figures read the
  dense waveform, and no bench simulates the reader's kT/C noise.
- Rows that a run did not measure are printed as not measured in the tables, with their status.

## Making this page

    make datasheet VALUES=build/signoff/addcfc/spec/values.csv RUN="sign-off run of COMMIT"
    make wave                               # the wave bench at ss_cold, about a minute
    make plots VALUES=... RUN="..." WAVE_RUN="signoff sim of bench wave at ss_cold, tree COMMIT"

`make datasheet` rewrites the tables between their markers from the values (doc/datasheet.tcl;
later runs' values, VALUES2 and RUN2, VALUES3 and RUN3, replace the earlier ones' for the rows
they hold). `make plots`
installs gnuplot when it is missing (`make plot-tool`), draws transfer_curve.png,
error_vs_current.png and wave_9u_ss_cold.png, and writes the wave run's figures between their
markers under the plot (doc/plots.tcl). WAVE names another run folder of the wave bench than
`make wave`'s.
