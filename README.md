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
`layout/injector.tcl`), and every bench that holds it simulates its extracted netlist; no other
leaf is drawn. The benches feed the channel as a board would (`spice/bench_sources.spice`, stated
in doc/interfaces.md). A real-number SystemVerilog model of the channel runs around the same
controller in Icarus (`model/`, doc/model.md), its parameters fitted from block runs at each
corner (`tcl/cfcfit.tcl`); the controller goes through the kit's stock OpenROAD flow (`flow/`).
The datasheet is doc/datasheet.md.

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

Run: `.ci/run` on a clean clone of commit d006d59 (2026-12-20, empty HOME), which runs
`signoff run` on both configurations. Every transistor figure below simulates the **extracted
injector** (capacitance only) with the other leaves (ota, comparator, vref_buf, bias, swdrv) from
their schematics; signoff's `values.csv` labels such a run "schematic" because some of its cells
are. No figure is from a model: there is no model yet. Figures are tt / ss_cold / ff_hot unless
one corner is named.

Verdicts: `signoff/addcfc.toml` **SIGNOFF OPEN**: every row met but the four on the pending list
with no bench yet (model_agreement, logic_routed, logic_slack_slow, logic_slack_fast);
`signoff/injector.toml` **SIGNOFF PASS** (DRC 0, LVS match, the row `injector_charge_ratio` met,
its planted layout fault caught). Neither is a sign-off of the whole specification: the model, its
sweeps, the controller's flow and the datasheet are not built (`signoff/pending`).

| specification row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| conversion error, 20 nA, low range | +-1% | +0.003% | +0.008% | +0.017% | conv_low |
| conversion error, 250 nA, low range | +-1% | -0.040% | -0.034% | -0.041% | conv_low |
| conversion error, 1 uA, high range | +-1% | +0.060% | +0.035% | +0.087% | conv_high |
| conversion error, 9 uA, high range | +-1% | -0.186% | -0.150% | -0.229% | conv_high |
| high-to-low charge ratio, 30 mismatch samples a corner | 31.68 to 32.32 | 31.905 to 32.023 | 31.913 to 32.036 | 31.876 to 31.996 | ratio |
| dynamic error, Q(9 uA) against Q(1 uA) | +-0.5% | +0.244% | +0.203% | +0.294% | dynamic |
| integrator offset, abs(mean) + 3 sigma, 100 samples at tt | 6 mV | 1.51 mV | | | offset |
| input leakage at zero input, ff_hot | 20 pA | | | +0.102 pA | leakage |
| phase margin, low range, 100 pF at IN | >= 60 deg | 81.1 | 80.5 | 81.5 | loop |
| phase margin, high range, 100 pF at IN | >= 60 deg | 81.7 | 81.2 | 81.9 | loop |
| power, converting 9 uA, tt (transistors; the controller's share waits for its flow) | 2.5 mW | 2.177 mW | | | power |
| step 1 uA to 9 uA, count against expected | +-1% | -0.274% | -0.220% | -0.327% | step |
| VREF buffer phase margin, 5 pF | >= 60 deg | 72.4 | 74.3 | 65.3 | vrefbuf_ac |
| OTA start-up: supply current after a ramp from zero over the live OTA's | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | ota_start |
| controller RTL bench failures, tt | 0 | 0 | | | rtl |
| high-to-low charge ratio of the drawn injector alone (injector.toml) | 31.68 to 32.32 | 31.975 | 31.982 | 31.958 | injector_ratio |
| input leakage at 27 C (stretch) | 1 pA | -0.005 pA | | | leakage |
| low-range INL, model (stretch) | 0.5% | not measured: no model yet | | | |
| model against transistors at 1 uA | +-0.3% | not measured: no model yet | | | |
| controller routed, slack at slow and fast libraries | | not measured: no flow yet | | | |

| project row or figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| OVF at 300 nA, low range (R4) | clear | clear | clear | clear | conv_low |
| epsilon left on IN by a high-range transfer, 0.3 pF reader | 1.5 mV | 0.15 mV | 0.005 mV | 0.39 mV | ota_step |
| VREF buffer phase margin with VREFB's isolation and 0 to 4.5 pF of idle array | >= 60 deg | 75.5 | 87.3 | 65.8 | vrefbuf_ac |
| comparator hysteresis, 30 mismatch samples at tt (loop / overload instance) | 3 to 8 mV | 5.50 to 5.88 / 5.33 to 5.79 mV | | | cmp_t |
| comparator delay at 10 mV overdrive, crossings (-40 C / 85 C) | <= 20 ns | | 8.59 / 11.11 ns | 7.82 / 10.60 ns | cmp_t |
| swdrv B-to-A gap, crossings (-40 C / 85 C) | 2 to 5 ns | | 3.70 to 3.80 ns | 2.57 to 2.63 ns | swdrv_t |
| phase margin at tt, 3.0/3.6 V and -40/85 C (low / high range) | >= 60 deg | low 80.53 / 80.45 / 81.50 / 81.44, high 81.13 / 81.03 / 82.04 / 81.95 deg (-40 C 3.0 V, -40 C 3.6 V, 85 C 3.0 V, 85 C 3.6 V) | | | loop |
| -100 nA for 60 us: false counts; reading after recovery (R12) | 0; +-1% | 0; -0.004% | | | negative |
| partial-window overload: windows wrong with OVF clear; clean window's OVF | 0; clear | 0; clear | | | overload |

What is not met yet, and what is not built yet, stands in `signoff/pending` with its reason and
its best figure; CI prints it.

**Cost.** The same run: 32 min 48 s of wall time on this machine (8 cores), its runs adding up to
14 304 s (`tcl/runtimes.tcl`: conv_low 3447, conv_high 2605, step 2420, ratio 1720 (90 runs),
dynamic 887, negative 713, overload 683, cmp_t 601 (34 runs), power 361, leakage 293, loop 160,
the rest under 100 s); no run stopped. The sign-off run of 70832eb had taken 47 min 57 s and
19 516 s. A single run's sum on this machine scatters by up to a third: the runs of 3234843 and
1d48c79, nearly the same, added up to 15 458 s and 18 070 s (34 min 33 s and 41 min 36 s). The
first cut's sign-off added up to 54 000 s on a machine of this kind about three times slower
(about 16 000 to 18 600 s here); this issue asked for at most half of that and for CI under
30 minutes here: **neither is met.** Every channel run simulates each 100 ns clock cycle of five
to eight 20 us windows with the co-simulated controller: a quiet cycle costs 28 time points, a
cycle with a transfer's phase edges 110 to 290, and every looser tolerance tried stopped the runs
(doc/design-notes.md, "Simulation cost", which records each lever tried and its figures).

## Commands

    make demo     # the channel converts 1 uA at typical and prints the reading (a few minutes)
    make test     # what CI runs (.ci/run): the Tcl tests, then `signoff run` on each configuration

Others, not run by CI:

    make sweep            # the model's decade sweeps of both ranges at tt, on parameters fitted in
                          # the same run, into doc/model_sweep_tt.md (make sweep-corners: ss_cold, ff_hot)
    make flow             # the controller through the stock OpenROAD flow into build/flow (about 3 minutes)
    make logic-power      # the controller's power at 10 MHz (synthesis, activity, OpenSTA)
    make datasheet VALUES=build/signoff/addcfc/spec/values.csv RUN="sign-off run of COMMIT"
    make wave && make plots RUN="sign-off run of COMMIT" WAVE_RUN="signoff sim of bench wave at ss_cold, tree COMMIT"
    signoff sim signoff/addcfc.toml fit --corner tt         # the model's parameters from block runs
    signoff sim signoff/addcfc.toml power_up_low --corner tt  # the low range's start-up (about 100 minutes)

Both build what they need first: the leaf netlists (`make netlist`, xschem into `build/xschem/`),
the controller for d_cosim (`make rtl`, Icarus into `build/rtl/`) and the injector's layout
(`make layout`, Magic into `build/layout/`). `make test` runs `signoff run` on every configuration
in `signoff/` (the channel, `addcfc.toml`; the drawn injector, `injector.toml`) and then
`tcl/runtimes.tcl`, which prints each bench's run time and their sum. The drawn injector alone, in
under a minute:

    make netlist layout && signoff run signoff/injector.toml   # DRC, LVS, extraction, its row, its fault

They need `PDK_ROOT` to name the folder that holds the ihp-sg13g2 kit, and ngspice 45 with
d_cosim, Icarus Verilog 13, xschem, Magic 8.3, Netgen, KLayout, Yosys, OpenROAD with its
flow scripts in `FLOW_HOME`, OpenSTA and tclsh on the path; `make plots` and `make sweep` also need
gnuplot, which `make plot-tool` installs from Debian when it is missing. Clone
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
| `model/` | the real-number model of the channel around the product controller (`addcfc_model.sv`) and its board bench (`addcfc_model_tb.sv`), in Icarus |
| `flow/` | the controller's OpenROAD flow: `config.mk`, SDC, `run.sh` (`make flow`), `bench.sh` (bench flow), `sta.tcl`, the gate-level reset and activity benches, `logic_power.sh` (the logic's power for the power bench) |
| `tcl/` | the measurement library (`cfc.tcl`), the bench runner (`cfcbench.tcl`), the model's runner (`cfcmodel.tcl`), its fits (`cfcfit.tcl`) and sweeps (`sweep.tcl`), the datasheet's readers (`cfcdoc.tcl`), the run-time sum (`runtimes.tcl`) |
| `tests/tcl/` | tcltest tests of the library, the bench runner, the layout script, the model, the fits and the datasheet's generators, and the generator of their synthetic inputs; `tests/cases/` inputs the project writes (among them the model's design-value parameters); `tests/faults/` the planted faults' patches |
| `benches/` | one bench per figure group (conv, ratio, dynamic, offset, leakage, loop, power, step, negative, overload, range_change, power_up, fit, agree, model_sweep, sweep, demo, wave, injector_ratio); `benches/blocks/` the leaf benches |
| `signoff/` | `addcfc.toml` (benches, cells, project rows, faults) and `injector.toml` (the drawn injector), the locked `*.limits.toml`, `pending` |
| `doc/` | `datasheet.md` and its generators (`datasheet.tcl`, `plots.tcl`) and plots, `model.md` and the model's sweep records (`model_sweep_*.md`, generated by `make sweep`), `interfaces.md` (ports, levels, bias, bench sources, controller timing), `design-notes.md` (each design failure, its cause and fix; crossed corners; simulation cost; fits; flow), `design_review.rst` (every review finding, its test or run and result), `injector_layout.png` and its generator |
