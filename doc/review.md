# addcfc: the review table

Each finding of the plan's design review (R1 to R13), and each case of the second review, with the
test or run that shows it in this project and its result now. All transistor figures are from the
schematic netlists (the injector is not drawn yet). "Sign-off run" is the run the README records
(`signoff run signoff/addcfc.toml` from `.ci/run` on a clean clone of commit d46b0a5); "tt run"
and figures that name `signoff sim` come from single benches run while designing, at the corner
named. Where a run has not been made, the row says so and why.

| # | finding | test or run | result now |
|---|---|---|---|
| R1 | the residue weighted by a nominal C_f | `tcl/cfc.tcl` reads I = Q_ref (N + dV_INT/dV_step)/T_w with dV_step fitted on the calibration window of the same run (`cfc::fit_step`); conv_low and conv_high print `dvstep_mv` and each point's `residue_*_pct`; the sign-off runs them at ss_cold and ff_hot too; tcltest `reading-1` reads a ramp of known charge with C_f and Q_ref off nominal | sign-off run: conv_low dV_step 31.30 / 31.26 / 31.35 mV (tt / ss_cold / ff_hot), the residue 5.9 / -3.4 / 14.7% of the 20 nA reading, errors +0.006 / +0.004 / +0.007%; conv_high dV_step 999.2 to 999.3 mV, errors within +0.061% (1 uA) and -0.215% (9 uA) at the three corners; tcltest passes |
| R2 | VTH taken from a node the injector kicks | VTH and VOVR come from a divider between VDDA and the VREF pin with 3 pF filters (tau ~3 us), no switch on it (`xschem/bias.sch`); conv benches print `vth_ripple_*_mv` and `cmp_extra_*` (comparator rising edges beyond the transfers) of each measured window; `benches/blocks/vrefbuf_dip.sp` measures the buffer's dip | vrefbuf_dip: dip 0.62 to 0.68 V, back within 0.0024 mV 100 ns after each edge at all three corners; conv_high at ss_cold (`signoff sim`): no comparator edge beyond the transfers at 1 uA or 9 uA, VTH ripple 0.75 mV (1 uA) and 1.14 mV (9 uA); the plot around the phase edges at 9 uA, ss_cold, is not made yet (pending `datasheet`) |
| R3 | window edges not at a settled instant | RTL bench `edge` test (nominal edge at each of the 7 ticks of the cycle, and idle; WIN legal, at most 7 ticks late, TICKS = WIN spacing, COUNT = phi2 rises); every channel bench reads VINT at WIN, takes T_w from the WIN edges and checks TICKS against it (`cfcbench::run_plan`) | RTL bench: 40 178 checks, 0 failures, latest WIN 6 ticks after its nominal edge; no channel run has shown a TICKS disagreement |
| R4 | OVF judged by burst length | RTL bench `ovf` test: OVF set in 0 of 10 windows at 95% of full scale and in 16 of 16 at 105%; conv_low's 300 nA window prints `ovf_300n` (row `ovf_clear_300n` at every corner); comparator hysteresis from `benches/blocks/cmp_t.sp` | RTL bench: 0 failures; conv_low: OVF clear at 300 nA at tt, ss_cold and ff_hot (sign-off run, with the first comparator); hysteresis 5.7 / 4.8 / 6.5 mV at tt / ss_cold / ff_hot and 4.2 to 7.1 mV at the crossed corners (cmp_t, `signoff sim`, commit 7d11e83; limits 3 to 8), 5.3 to 5.9 mV over 30 mismatch samples at tt for both instances (rows `cmp_hysteresis_mismatch`, `ovr_hysteresis_mismatch`); the first comparator spread 0.3 to 14 mV there (design notes) |
| R5 | routing switched with no regard to the phase | RTL bench `range` (36 range changes, the pin toggled at every tick of the cycle) and `reset` (28 resets at every tick) tests | RTL bench: 0 failures. The transistor run with a range change is not built yet (pending `range_change_run`) |
| R6 | initial state of a never-reset integrator | every channel bench starts with `.ic` on IN (1.0 V) and VINT (half a step below VTH) and on the injector's plates; `cfc::start_check` refuses a run unless, at the edge that closes the settling window, abs(V(IN) - VREF) < 1 mV, VINT has crossed VTH and OVF is clear; tcltest `start-1` and `start-2` | tcltest: a run that never settles is refused, and one whose VINT never crossed VTH is too; every channel run so far passed its start check |
| R7 | g_m bought with too little current | dynamic bench (whole channel, 1 uA and 9 uA windows) at every corner; power bench converting 9 uA; OTA block figures in `benches/blocks/ota_dc.sp` | sign-off run: dynamic +0.244 / +0.197 / +0.287% (tt / ss_cold / ff_hot; limit 0.5%); power 2.159 mW at tt (limit 2.5); OTA g_m 3.65 / 4.40 / 3.14 mS (tt / ss_cold / ff_hot, aim 3.0); the lever (a follower of IN for the B plates) was not needed |
| R8 | the count alone against a nominal expectation | step bench: N + dV_INT/dV_step over the window that holds the step and the one after, from the last edge before the step, against the true charge over the same interval / Q_ref of the same run's calibration (second review, case 3) | sign-off run: -0.268 / -0.223 / -0.320% (tt / ss_cold / ff_hot; limit 1%) |
| R9 | one-edge sampling | RTL bench `latency` test: cmp edges stepped in 0.25 ns across a whole clock period; conv_high prints `vint_max_9u_v` | RTL bench: latency 150.00 to 199.75 ns of logic (budget 200); sign-off run: VINT peaks 0.51 / 0.47 / 0.56 V above VTH at 9 uA (tt / ss_cold / ff_hot; budget 0.53 V at nominal C_f, the ff_hot C_f being 10% smaller), 2.43 V at most, inside the OTA's linear range |
| R10 | buffer budget set for a small step | `benches/blocks/vrefbuf_dip.sp` (32 unit cells switched as in the channel, four back-to-back cycles); ratio bench prints `eps_low_mv` and `eps_high_mv` | vrefbuf_dip: settled within 0.0024 mV 100 ns after every edge at the three corners; ratio tt: epsilon of the high range -0.16 to -0.51 mV over 30 mismatch samples (budget 1.5 mV) |
| R11 | whole-channel benches where a part suffices | ratio runs on the transistor injector, ota, vref_buf, bias and swdrv with PWL phases (`benches/ratio.sp`), 3 us a run; each bench prints `runtime_s` | sign-off run: 90 ratio runs of 34 s on average (64 s at most); whole-channel benches 110 s (leakage) to 1033 s (conv_low at ff_hot); the whole sign-off took 2247 s on 8 cores |
| R12 | a one-sided injector | negative bench (-100 nA for 60 us at tt, low range, which takes VINT to the bottom rail; then 250 nA); rows `negative_no_false_count` and `negative_recovers` | tt run: VINT down to 0.29 V (the rail), IN 0.8 mV above VREF, 0 false transfers, the first transfer 24.4 us after the input returned to 250 nA, and the 250 nA window after the recovery read within +0.001% |
| R13 | window derived for the wrong overshoot | VTH = VREF + (VDDA - VREF)/3 from the bias cell (`benches/blocks/bias_dc.sp`); conv benches print `vint_min_v` and `vint_max_v` | bias_dc: VTH within 0.002 mV of its target at all three corners (1.6667 V at 3.0 V); conv_high at ss_cold (`signoff sim`): VINT from 0.721 V to 2.136 V, inside the OTA's linear range of 0.55 to 2.45 V |

## Second review of the plan (cases 1 to 3)

Recorded in `doc/design_review.rst`, each with its run:

| case | test or run | result now |
|---|---|---|
| 1. OVF stays clear when an overload fills part of a window | overload detector (a second comparator on VINT against VOVR), OVF for every window in which it fired (RTL bench `ovr` test); overload bench at tt (rows `overload_flagged`, `overload_clears`) | tt run: the overloaded window read -40% with OVF set, the recovering window +270% with OVF set, the next window +0.06% with OVF clear |
| 2. the OTA budget leaves no room for whatever reads VINT | shown first with `benches/blocks/ota_step.sp` at tt and 5.1 pF on OUT: 3.88 mV left on IN at the end of phi2 (budget 1.5) and a ramp offset of 5.60 mV (2.75 mV with 0.4 pF); the VINT pin's load is now limited to 0.3 pF (`docs/interfaces.md`) and every transistor bench with the integrator carries it; row `vint_reader_settling` | ota_step with the 0.3 pF reader: 0.15 / 0.006 / 0.39 mV left on IN (tt / ss_cold / ff_hot); the dynamic, loop and conversion figures are all with the 0.3 pF reader |
| 3. the step row measures only windows after the step | the step bench's figure starts at the last edge before the step and includes the window that holds it | sign-off run: -0.268 / -0.223 / -0.320% |
