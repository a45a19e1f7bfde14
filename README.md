# addcfc

addcfc is a two-range charge-balancing current-to-frequency converter on IHP SG13G2 (sg13_hv
devices, 3.0 to 3.6 V, -40 to 85 C): the input channel of an industrial dose-rate monitor that
reads an ionisation chamber, aiming at +-1% of reading from 20 nA to 9 uA with no reset dead time.
A recycling integrator that is never reset is balanced by a switched-capacitor charge injector
(125 fC per transfer on the low range, 4 pC on the high range); a controller in SystemVerilog
counts the transfers in back-to-back windows (20 us by default; the length is read once a window)
and latches the count, the window's length and the range at each window edge, where the monitor's
track-and-hold samples the residue on VINT. The reading is

    I = Q_ref (N + dV_INT / dV_step) / T_w

with Q_ref from a one-point calibration and dV_step (the VINT step of one transfer) measured in
the same calibration, through the pins (doc/interfaces.md, "The VINT pin").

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
      |     | 1 + 32 units   |  | INP = VREF  |--- VINT --+-----> VINT pin (monitor's track-and-hold)
      |     | of 125 fF      |  +-------------+           |
      |     +---^--------^---+                   +--------+--------+
      |         |        | 8 gate drives 3.3 V   | comparator      |<-- VTH  } divider VDDA to the
      |    VREFB|   +----+----+                  | comparator (ovr)|<-- VOVR } VREF pin, filtered
      |         |   |  swdrv  |<-- phi1, phi2    +--------+--------+
      |         |   | + hold  |    per range (drives off without VDDD)
      |         |   +---------+                           | cmp, ovr (VDDD level)
      |         |        ^----------------------+---------v--------+
      |         |                               | addcfc_ctrl (SV, |<-- CLK, RST_N, RANGE
      |         |                               | d_cosim)         |--> COUNT[23:0], TICKS[25:0],
      |         |                               +------------------+    RANGE_Q, WIN, OVF
 VREF 1.0 V ----+--> vref_buf (two-stage Miller, x1) --500 Ohm--> VREFB (injector only), 10 pF
 IBIAS 10 uA ------> bias (cascode mirrors) --> IB of each block; VTH, VOVR
```

## Results

Run: `.ci/run` on a clean clone of commit 804df63 (2026-12-21, empty HOME), which runs `signoff
run` on both configurations. Every figure, with its minimum, typical and maximum over the corners,
its source and its run, is in the datasheet, doc/datasheet.md (tables generated from that run's
values by `make datasheet`, plots by `make plots`). Source: the channel, ratio, dynamic, loop,
leakage, power and swdrv_t benches simulate the **extracted injector** (capacitance only) with the
other leaves from their schematics (signoff's `values.csv` labels such a run "schematic" because
some of its cells are); the block benches offset, ota_step, vrefbuf_ac, cmp_t and ota_start hold
no injector and are schematic; model_sweep and the model's side of conv_high's comparison are
the real-number model; the flow rows are the routed controller.

Verdicts: `signoff/addcfc.toml` **SIGNOFF PASS** (57 of 57 row items met, locked and project, the
seven planted faults caught); `signoff/injector.toml` **SIGNOFF PASS** (DRC 0, LVS match, its row
met, its layout fault caught). Out of reach: no row. Open, on the project's list
(`signoff/pending`, which CI prints): the cost bound for CI (`ci_cost`) and the routed
controller's power against the plan's 50 uW logic budget (`logic_power_budget`; the power row
itself is met).

| specification row | limit | worst (corner) | status |
|---|---|---|---|
| conversion error, 20 nA / 250 nA, low range | +-1% | +0.022% (tt) / -0.043% (ff_hot) | met |
| conversion error, 1 uA / 9 uA, high range | +-1% | +0.092% / -0.225% (ff_hot) | met |
| high-to-low charge ratio, 30 mismatch samples a corner | 32 +-1% | 31.872 (ff_hot sample 29); 31.872 to 32.036 | met |
| dynamic error, Q(9 uA) against Q(1 uA) | +-0.5% | +0.295% (ff_hot) | met |
| integrator offset, abs(mean) + 3 sigma, 100 samples at tt | 6 mV | 1.51 mV | met |
| input leakage at zero input, ff_hot | 20 pA | +0.059 pA | met |
| phase margin, low / high range, 100 pF at IN | >= 60 deg | 80.5 / 81.2 deg (ss_cold) | met |
| power, tt (transistors 2.177 mW, controller 0.041 mW) | 2.5 mW | 2.219 mW | met |
| model against transistors at 1 uA, high range, conv_high's plan | +-0.3% | -0.025% (ff_hot) | met |
| step 1 uA to 9 uA, count against expected, in conv_high | +-1% | -0.324% (ff_hot) | met |
| controller routed: DRC; worst slack slow / fast library | 0; >= 0 ns | 0; 0.226 / 0.059 ns | met |
| low-range INL 1 nA to 300 nA, model (stretch) | 0.5% | 0.012% | met |
| input leakage at 27 C (stretch) | 1 pA | -0.007 pA | met |

The project's own rows (the model's comparison at 9 uA and of Q_ref and dV_step, range change,
power-up with VDDD late, overload, negative input, the fits, the clock gates, the reset test and
the blocks' budgets) are in the datasheet's tables, all met. Read through the monitor's
track-and-hold and with dV_step through the pins (R20), the low range's 20 nA window is +0.006 /
+0.024 / +0.028 % off (tt / ss_cold / ff_hot).

**Cost.** The same run: 72 min 20 s of wall time on this machine (8 cores), its runs adding up to
24 046 s (`tcl/runtimes.tcl`): conv_high 5127 (three runs, each with its fits and the model),
conv_low 5074, ratio 2849 (90 runs), negative 2061 and overload 1900 (each stalled once at trtol 7
and ran again from the start at 3), range_change 982, cmp_t 874 (34 runs), power_up 860, dynamic
758, power 591, leakage 461, model_sweep 327, flow 317, fit 269, loop 257, the planted faults 976,
the rest under 120 s. Against the run of 3ab769d (61 min 45 s, 23 563 s) and the bound of this
round (30 minutes, 11 800 s): neither is met, and the 14 000 to 16 000 s and 32 to 40 minutes
expected of this round's levers are not reached. The step and agreement benches are gone (6 510 s
in the run of 3ab769d), but conv_high keeps 20 us windows (its short windows moved two rows by more
than a fiftieth of their limits), conv_low carries the reader and ten more windows, the model and
its fits run inside conv_high at every corner, and the two stalled first runs of negative and overload cost 913 and 780 s before their reruns (1 134 and 1 110 s at trtol 3).
The run of 718017b, in which conv_high and dynamic stopped at ss_cold, took 50 min 54 s and
19 024 s. The same decks, `.ci/run` on clean clones of d5c21bd and 12cbd63 (documents only after
804df63, 2026-12-21 and 22, empty HOME, both configurations SIGNOFF PASS; the values of each give
every table figure of 804df63 to the printed digit), took 30 min 44 s and 10 551 s, and 34 min
21 s and 12 079 s (d5c21bd: conv_high 2196, conv_low 2150, ratio 1225, negative 885 and overload
838, each again stalled once at trtol 7 and run again at 3): the sum of d5c21bd is under the
bound, and no wall time is. A single run's sum scatters more than twofold on this machine
(doc/design-notes.md, "Simulation cost"), so one run does not show the bound met. CI's limit is
120 minutes: a machine of this kind three times slower than this one would not finish within it
at the 72 minutes of the sign-off run, and would at the 31 to 34 minutes of the later two.
`ci_cost` stays open with these figures.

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
| `xschem/` | the leaf cells: ota, comparator, vref_buf, injector (33 `injector_unit`s), bias, swdrv (4 `swdrv_phase`s and `swdrv_hold`, which holds the drives off without VDDD), schematics and symbols, each size with its reason beside it |
| `layout/injector.tcl` | the injector drawn with the kit's Magic device generators (`make layout`) |
| `spice/addcfc.spice` | the channel, by hand: leaves, C_f, the controller and its bridges; `addcfc_wires.spice` (wire-load estimates outside the injector), `vrefb_iso.spice` (VREFB's isolation and decoupling), `bench_sources.spice` (what the board gives the channel, the two grounds' networks among it), `vint_reader.spice` (the monitor's track-and-hold on VINT, conv_low's reader), `cmp_loads.spice` (the two comparators as their inputs' and bias pins' loads, for the ratio and dynamic benches) |
| `rtl/` | the controller (`addcfc_ctrl` and its parts) and its d_cosim top (`addcfc_cosim`, with `addcfc_tws`: a run's window lengths, `+tws=L0:L1:...`) |
| `tb/rtl/` | the controller's RTL bench and its runner (`make rtl-test`): the product, a 5-bit COUNT copy, and the bench around the real-number model |
| `model/` | the real-number model of the channel around the product controller (`addcfc_model.sv`) and its board bench (`addcfc_model_tb.sv`), in Icarus |
| `flow/` | the controller's OpenROAD flow: `config.mk`, SDC, `run.sh` (`make flow`), `bench.sh` (bench flow), `sta.tcl`, the gate-level reset and activity benches, `logic_power.sh` (the logic's power for the power bench) |
| `tcl/` | the measurement library (`cfc.tcl`), the bench runner (`cfcbench.tcl`), the model's runner (`cfcmodel.tcl`), its fits (`cfcfit.tcl`) and sweeps (`sweep.tcl`), the datasheet's readers (`cfcdoc.tcl`), the run-time sum (`runtimes.tcl`) |
| `tests/tcl/` | tcltest tests of the library, the bench runner, the layout script, the model, the fits and the datasheet's generators, and the generator of their synthetic inputs; `tests/cases/` inputs the project writes (among them the model's design-value parameters); `tests/faults/` the planted faults' patches |
| `benches/` | one bench per figure group (conv: conv_low, and conv_high with the step and the model's comparison; ratio, dynamic, offset, leakage, loop, power, negative, overload, range_change, power_up, fit, model_sweep, sweep, demo, wave, injector_ratio); `benches/blocks/` the leaf benches |
| `signoff/` | `addcfc.toml` (benches, cells, project rows, faults) and `injector.toml` (the drawn injector), the locked `*.limits.toml`, `pending` |
| `doc/` | `datasheet.md` and its generators (`datasheet.tcl`, `plots.tcl`) and plots, `model.md` and the model's sweep records (`model_sweep_*.md`, generated by `make sweep`), `interfaces.md` (ports, levels, bias, bench sources, controller timing), `design-notes.md` (each design failure, its cause and fix; crossed corners; simulation cost; fits; flow), `design_review.rst` (every review finding, its test or run and result), `injector_layout.png` and its generator |
