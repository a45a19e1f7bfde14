# addcfc

addcfc is a two-range charge-balancing current-to-frequency converter on IHP SG13G2 (sg13_hv
devices, 3.0 to 3.6 V, -40 to 85 C): the input channel of an industrial dose-rate monitor that
reads an ionisation chamber, aiming at +-1% of reading from 20 nA to 9 uA with no reset dead time.
A recycling integrator that is never reset is balanced by a switched-capacitor charge injector
(125 fC per transfer on the low range, 4 pC on the high range); a controller in SystemVerilog
counts the transfers in 20 us windows and latches the count, the window's length and the range at
each window edge, where the residue on VINT is read. The reading is

    I = Q_ref (N + dV_INT / dV_step) / T_w

with Q_ref from a one-point calibration and dV_step (the VINT step of one transfer) measured in
the same run.

Every leaf is at transistor level (xschem schematics), the channel is SPICE, and the controller is
co-simulated in ngspice through d_cosim. The charge injector is drawn (Magic Tcl,
`layout/injector.tcl`), and every row of the sign-off simulates its extracted netlist; no other leaf
is drawn yet. The benches feed the channel as a board would (`spice/bench_sources.spice`, stated in
doc/interfaces.md). The real-number model, the controller's flow and the datasheet are not built yet
(`signoff/pending`).

## Block diagram

```
 chamber (bench): I || 100 pF || 1 Tohm; I flows out of IN
      |
 IN --+-------------+-----------------+---| C_f 4 pF |---+
      |             |                 |                   |
      |     +-------+--------+  +-----+-------+           |
      |     |    injector    |  | ota (INN)   |           |
      |     | 1 + 32 units   |  | INP = VREF  |--- VINT --+-----> VINT pin (<= 0.3 pF reader)
      |     | of 125 fF      |  +-------------+           |
      |     +---^--------^---+                   +--------+--------+
      |         |        | 8 gate drives 3.3 V   | comparator      |<-- VTH  } divider VDDA to the
      |    VREFB|   +----+----+                  | comparator (ovr)|<-- VOVR } VREF pin, filtered
      |         |   |  swdrv  |<-- phi1, phi2    +--------+--------+
      |         |   +---------+    per range              | cmp, ovr (VDDD level)
      |         |        ^----------------------+---------v--------+
      |         |                               | addcfc_ctrl (SV, |<-- CLK, RST_N, RANGE
      |         |                               | d_cosim)         |--> COUNT[23:0], TICKS[25:0],
      |         |                               +------------------+    RANGE_Q, WIN, OVF
 VREF 1.0 V ----+--> vref_buf (two-stage Miller, x1) --500 Ohm--> VREFB (injector only), 10 pF
 IBIAS 10 uA ------> bias (cascode mirrors) --> IB of each block; VTH, VOVR
```

## Results

All transistor figures are from the schematic netlists (the injector's layout is not drawn yet);
none is from a model (there is no model yet). Each names the run that made it.

Run: `signoff run signoff/addcfc.toml`, from `.ci/run` on a clean clone of commit d46b0a5
(2026-12-20), schematic netlists, verdict SIGNOFF OPEN (21 of 22 rows met; `model_agreement` has no
model yet). Figures are tt / ss_cold / ff_hot unless one corner is named.

| specification row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| conversion error, 20 nA, low range | +-1% | +0.006% | +0.004% | +0.007% | conv_low |
| conversion error, 250 nA, low range | +-1% | -0.037% | -0.038% | -0.040% | conv_low |
| conversion error, 1 uA, high range | +-1% | +0.061% | +0.039% | +0.061% | conv_high |
| conversion error, 9 uA, high range | +-1% | -0.183% | -0.151% | -0.215% | conv_high |
| high-to-low charge ratio, 30 mismatch samples a corner | 31.68 to 32.32 | 31.935 to 32.097 | 31.949 to 32.118 | 31.850 to 32.011 | ratio |
| dynamic error, Q(9 uA) against Q(1 uA) | +-0.5% | +0.244% | +0.197% | +0.287% | dynamic |
| integrator offset, abs(mean) + 3 sigma, 100 samples at tt | 6 mV | 1.51 mV | | | offset |
| input leakage at zero input, ff_hot | 20 pA | | | +0.076 pA | leakage |
| phase margin, low range, 100 pF at IN | >= 60 deg | 81.1 | 80.5 | 81.5 | loop |
| phase margin, high range, 100 pF at IN | >= 60 deg | 81.5 | 81.0 | 81.9 | loop |
| power, converting 9 uA, tt | 2.5 mW | 2.159 mW | | | power |
| step 1 uA to 9 uA, count against expected | +-1% | -0.268% | -0.223% | -0.320% | step |
| input leakage at 27 C (stretch) | 1 pA | -0.017 pA | | | leakage |
| low-range INL, model (stretch) | 0.5% | not measured: no model yet | | | |
| model against transistors at 1 uA | +-0.3% | not measured: no model yet | | | |

| project row or figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| OVF at 300 nA, low range (R4) | clear | clear | clear | clear | conv_low |
| VINT peak at 9 uA, above VTH (R9) | 0.53 V | 0.51 V | 0.47 V | 0.56 V | conv_high |
| VINT range over the measured windows (R13) | 0.55 V to VDDA - 0.55 V | 0.84 to 2.28 V | 0.72 to 2.14 V | 0.95 to 2.43 V | conv_high |
| dV_step, high / low range | | 999.3 / 31.30 mV | 999.2 / 31.26 mV | 999.2 / 31.35 mV | conv_high, conv_low |
| residue share of the 20 nA reading (R1) | | 5.9% | -3.4% | 14.7% | conv_low |
| epsilon left on IN by a high-range transfer, 0.3 pF reader | 1.5 mV | 0.15 mV | 0.006 mV | 0.39 mV | ota_step |
| -100 nA for 60 us: false counts; reading after recovery (R12) | 0; +-1% | 0; +0.001% | | | negative |
| partial-window overload: windows wrong with OVF clear; clean window's OVF | 0; clear | 0; clear | | | overload |
| controller RTL bench: failures; latency cmp to phi2 (R9) | 0; 200 ns | 0 of 628 925 checks; 150 to 199.75 ns | | | rtl |

The VINT peak at ff_hot stands 0.56 V above VTH, past the 0.53 V of the architecture's latency
budget, and still 0.62 V below VDDA - 0.55 V; the budget's figure is not a row.

What is not met yet, and what is not built yet, stands in `signoff/pending` with its reason and
its best figure; CI prints it.

## Commands

    make demo     # the channel converts 1 uA at typical and prints the reading (a few minutes)
    make test     # what CI runs (.ci/run): the Tcl tests, then `signoff run` on each configuration

Both build what they need first: the leaf netlists (`make netlist`, xschem into `build/xschem/`),
the controller for d_cosim (`make rtl`, Icarus into `build/rtl/`) and the injector's layout
(`make layout`, Magic into `build/layout/`). `make test` runs `signoff run` on every configuration
in `signoff/` (the channel, `addcfc.toml`; the drawn injector, `injector.toml`) and then
`tcl/runtimes.tcl`, which prints each bench's run time and their sum. The drawn injector alone, in
under a minute:

    make netlist layout && signoff run signoff/injector.toml   # DRC, LVS, extraction, its row, its fault

They need `PDK_ROOT` to name the folder that holds the ihp-sg13g2 kit, and ngspice 45 with
d_cosim, Icarus Verilog 13, xschem, Magic 8.3, Netgen, KLayout, Yosys and tclsh on the path. Clone
the project into a folder whose path has no capitals: ngspice lowers the case of d_cosim's path to
the compiled controller, and the benches refuse such a path with that reason.

The project needs `signoff`, the sign-off tool of this workplace: `make test` runs `signoff run`
on each configuration, whose last line is the verdict. Only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list; it is not a sign-off.

## What is where

| path | what |
|---|---|
| `xschem/` | the leaf cells: ota, comparator, vref_buf, injector (33 `injector_unit`s), bias, swdrv (4 `swdrv_phase`s), schematics and symbols, each size with its reason beside it |
| `layout/injector.tcl` | the injector drawn with the kit's Magic device generators (`make layout`) |
| `spice/addcfc.spice` | the channel, by hand: leaves, C_f, the controller and its bridges; `addcfc_wires.spice` (wire-load estimates outside the injector), `vrefb_iso.spice` (VREFB's isolation and decoupling), `bench_sources.spice` (what the board gives the channel) |
| `rtl/` | the controller (`addcfc_ctrl` and its parts) and its d_cosim top (`addcfc_cosim`) |
| `tb/rtl/` | the controller's RTL bench and its runner (`make rtl-test`) |
| `tcl/` | the measurement library (`cfc.tcl`), the bench runner (`cfcbench.tcl`), the run-time sum (`runtimes.tcl`) |
| `tests/tcl/` | tcltest tests of the library, the bench runner and the layout script, and the generator of their synthetic inputs; `tests/cases/` inputs the project writes; `tests/faults/` the planted faults' patches |
| `benches/` | one bench per figure group (conv, ratio, dynamic, offset, leakage, loop, power, step, negative, overload, demo, injector_ratio); `benches/blocks/` the leaf benches |
| `signoff/` | `addcfc.toml` (benches, cells, project rows, faults) and `injector.toml` (the drawn injector), the locked `*.limits.toml`, `pending` |
| `doc/` | `interfaces.md` (ports, levels, bias, bench sources, controller timing), `design-notes.md` (each design failure, its cause and fix; crossed corners; simulation cost), `design_review.rst` (every review finding, its test or run and result), `injector_layout.png` and its generator |
