addcfc: the design review table
================================

Every finding of the reviews of addcfc's plan and of its first cut, with the failing case, its
severity, the fix or the reason for none, and the test or run that covers it, with its result
now. The findings R1 to R13 come from the review of the plan, the three cases from its second
review, R14 to R18 from the review of the corner, layout, model and flow work, R19 to R27 from the
review of the built channel and R28 to R31 from the review of the next work orders, N1 to N12
from the runs of this project's corner and layout work, and N13 from a reading of its documents.
Reviews are cited by the number of the finding.

Severity: **critical**, the channel misreads or stalls in normal operation; **major**, a binding
row misses at a corner, a mode or under mismatch; **minor**, a margin, a check or a cost.

"Sign-off run" is the run that the README names (``.ci/run`` on a clean clone, both
configurations, on the extracted injector); "schematic" marks figures from runs before the
injector was drawn. Where a run has not been made, the row says so and why.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 22 21

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result now
   * - R1
     - 20 nA, 20 us: the residue C_f dV_INT is up to 31% of the window's charge; a one-point
       calibration fixes one constant where the reading has two
     - critical
     - I = Q_ref (N + dV_INT/dV_step)/T_w with dV_step measured per range in the same run; the
       calibration fixes Q_ref alone
     - conv_low, conv_high print ``dvstep_mv`` and each window's residue share; tcltest
       ``reading-1`` (a ramp of known charge with C_f and Q_ref off nominal)
     - met: conv rows at every corner, 20 nA +0.003 / +0.008 / +0.017 % with the residue 4.5 / -4.6 / -15.3 % of the reading; dV_step 31.77 / 31.64 / 31.94 mV (low) and 1016.3 / 1012.6 / 1020.9 mV (high); ``reading-1`` passes (sign-off run of d006d59, extracted injector)
   * - R2
     - VTH taken from VREFB dips 0.6 V at each high-range edge; false comparator trips
     - critical
     - VTH and VOVR from a divider between VDDA and the VREF pin, 3 pF filters; no switch on it
     - conv benches print ``vth_ripple_*_mv`` and ``cmp_extra_*``; vrefbuf_dip; bench wave (no
       row, ``make wave``): VINT, VREFB, VTH and CMP at 9 uA, ss_cold, plotted in
       doc/wave_9u_ss_cold.png
     - VTH ripple in the measured windows 0.10 to 0.16 mV (low range) and 1.14 to 1.40 mV (9 uA); ``cmp_extra`` 0 in eight of twelve windows, +1 at ss_cold 9 uA, -1 at ff_hot 1 uA and at ff_hot 250 nA (low): a comparator edge counted in the neighbouring window or a false trip, not resolved by these runs and held by no row; those windows read -0.150, +0.087 and -0.041 %; -12 at ff_hot 300 nA, where the transfers come every 7 to 8 ticks (91% of the low range's full scale) and CMP stays high across some of them (42 rising edges for 52 transfers in the run of 1d48c79, -11 there, read off that run's table), no false trip (the run of 70832eb had -12 there too, not reported then) (sign-off run of d006d59, extracted injector); wave at ss_cold: 4 transfers from 2 to 4 us, no comparator edge beyond them, VTH ripple 1.12 mV, VREFB 0.22 mV from its quiet level 100 ns into phi2 (budget 0.5 mV) after a 244 mV dip (signoff sim of bench wave at ss_cold, tree 4041529)
   * - R3
     - window edge 0 to 100 ns after phi2 falls, or inside phi2: VINT read unsettled
     - major
     - each edge moves to the first tick with phi2 low for 3 ticks; WIN marks it; TICKS latched
     - RTL bench ``edge`` test (row logic_bench); every channel bench checks TICKS against the WIN
       edges; planted fault ``win_any_tick``
     - every channel run's TICKS check held (each run completed); RTL ``edge`` test passes (row logic_bench: 0 failures); ``win_any_tick`` caught (sign-off run of d006d59, extracted injector)
   * - R4
     - OVF judged by burst length fires at 84% of the low range's full scale
     - major
     - OVF only when no decision slot was idle, COUNT saturated or the overload detector fired;
       hysteresis at most 8 mV
     - RTL bench ``ovf`` test; conv_low's 300 nA window (row ovf_clear_300n, every corner);
       cmp_t hysteresis (rows cmp_hysteresis_mismatch, ovr_hysteresis_mismatch)
     - row ovf_clear_300n met at every corner; hysteresis 5.50 to 5.88 mV (loop) and 5.33 to 5.79 mV (overload) over 30 samples at tt (sign-off run of d006d59, extracted injector)
   * - R5
     - RANGE changed at an edge inside phi2: a transfer cut, VREFB shorted, COUNT read with the
       wrong Q_ref
     - major
     - routing changes only with phi2 low, at a window edge; RANGE_Q latched with COUNT
     - RTL bench ``range`` and ``reset`` tests; planted fault ``route_at_once``
     - RTL ``range`` and ``reset`` tests pass; ``route_at_once`` caught (sign-off run of d006d59, extracted injector); the transistor run with a range change is not built (pending ``range_change_run``)
   * - R6
     - ``.ic`` on VINT alone: IN starts far from VREF, the integrator on a rail, a false pass
     - major
     - ``.ic`` on IN, VINT and the plates; the start check refuses an unsettled run
     - ``cfc::start_check`` in every channel bench; tcltest ``start-1``, ``start-2``; the plates'
       ``.ic`` follows the extracted names and refuses a missing one (tcltest ``bench-6``, ``bench-7``)
     - the start check held in every channel run; ``start-1``, ``start-2``, ``bench-6``, ``bench-7`` pass (sign-off run of d006d59, extracted injector)
   * - R7
     - 9 uA against 1 uA: ramp offset and VREFB terms use the whole 0.5% budget
     - major
     - OTA g_m at least 3.0 mS at every corner within 440 uA; the lever (a follower of IN for
       the B plates) held in reserve
     - dynamic bench (row dynamic_error, every corner); power (row power); ota_dc
     - row dynamic_error met: +0.244 / +0.203 / +0.294 %; power 2.177 mW at tt (sign-off run of d006d59, extracted injector)
   * - R8
     - the step row judged on the count alone against a nominal expectation
     - major
     - N + dV_INT/dV_step over the windows around the step against the true charge over the same
       interval / Q_ref of the same run's calibration
     - step bench (row step_1u_9u, every corner)
     - row step_1u_9u met: -0.274 / -0.220 / -0.327 % (sign-off run of d006d59, extracted injector)
   * - R9
     - one-edge synchroniser misses short low pulses at 9 uA; overshoot 0.68 V
     - major
     - two two-flop chains, one on each clock edge; latency at most 200 ns of logic
     - RTL bench ``latency`` test; planted fault ``sync_rise_only``; conv_high prints
       ``vint_max_9u_v``
     - RTL ``latency`` test passes; ``sync_rise_only`` caught; VINT peaks at 9 uA 0.51 / 0.46 / 0.56 V above VTH (sign-off run of d006d59, extracted injector); ff_hot past the budget's 0.53 V, held by no row
   * - R10
     - the buffer settles a 0.9 V dip to 0.1 mV in 82 to 103 ns: the ratio's settling item used up
     - major
     - vref_buf GBW 20 MHz or more, 0.5 mV in 100 ns after the dip; now also 10 pF of
       decoupling behind 500 Ohm at the array (N2), which halves the dip
     - vrefbuf_dip, vrefbuf_ac (row vref_buf_phase_margin and vref_buf_phase_margin_channel);
       ratio prints ``eps_*_mv``
     - rows vref_buf_phase_margin 72.4 / 74.3 / 65.3 deg and vref_buf_phase_margin_channel 75.5 / 87.3 / 65.8 deg met (sign-off run of d006d59, extracted injector)
   * - R11
     - 90 mismatch runs of the whole channel: 23 to 100 minutes of CI
     - minor
     - the ratio row on the leaf cells with PWL phases; run times reported
     - ``tcl/runtimes.tcl`` after every ``make test``
     - ratio: 90 runs of one low-range and one high-range cycle, 1720 s in all, the longest 31 s (sign-off run of d006d59, extracted injector; the ss_cold samples of up to 161 s in the run of 70832eb, under Sparse, are gone under KLU, N11)
   * - R12
     - a net current into IN parks VINT at the bottom rail with no flag
     - major
     - documented in doc/datasheet.md, "Negative input"; a bench with -100 nA shows no false
       count and recovery
     - negative bench (rows negative_no_false_count, negative_recovers, tt)
     - rows met at tt: 0 false counts, -0.004 % after recovery, first transfer 24.2 us after the input returned (sign-off run of d006d59, extracted injector)
   * - R13
     - ss_cold, 3.0 V: VTH 20 mV from the floor of the OTA's range
     - major
     - latency cut (R9); VTH = VREF + (VDDA - VREF)/3
     - bias_dc; conv benches print ``vint_min_v``, ``vint_max_v``
     - VINT over the measured windows 0.83 to 2.27 / 0.70 to 2.13 / 0.94 to 2.43 V (high range), inside 0.55 V to VDDA - 0.55 V (sign-off run of d006d59, extracted injector)
   * - case 1
     - an overload that fills part of a window leaves OVF clear
     - major
     - an overload detector (VINT against VOVR); OVF for every window in which it fired
     - RTL bench ``ovr`` test; overload bench (rows overload_flagged, overload_clears, tt)
     - rows overload_flagged and overload_clears met at tt: 0 and clear (sign-off run of d006d59, extracted injector)
   * - case 2
     - the OTA budget left no room for whatever reads VINT (5 pF left 3.9 mV on IN)
     - major
     - the VINT pin's load limited to 0.3 pF, carried by every bench with the integrator
     - ota_step (row vint_reader_settling, every corner)
     - row vint_reader_settling met: 0.151 / 0.005 / 0.392 mV (sign-off run of d006d59, extracted injector)
   * - case 3
     - the step row measured only windows after the step
     - major
     - the figure starts at the last edge before the step
     - step bench
     - row step_1u_9u met as built: -0.274 / -0.220 / -0.327 % (sign-off run of d006d59, extracted injector)
   * - R14
     - the model-moving circuit fault planted in the injector cannot fail the agreement row once
       the injector is drawn
     - minor
     - plant it in a leaf still simulated from its schematic and measured by a fit
     - ``tests/faults/cmp_mirror_quarter.patch`` (the comparator's mirror reference drawn 4x
       wide), a ``[[fault]]`` on row ``fit_cmp_delay`` of the fit bench at tt
     - caught in the sign-off run of 3ab769d (faults 7 of 7); on a scratch copy the fit read
       tcmp 26.45 ns with the fault against 13.29 ns without (row <= 20 ns), every other fit row
       met; model_agreement stays met either way, as R14 foresaw
   * - R15
     - range changes and power-up never run on transistors; every bench starts from ``.ic``
     - major
     - a range-change bench and a high-range power-up bench at tt; the low range's start-up once
     - benches range_change (rows range_change_lh_first, range_change_hl_first,
       range_change_range_q, range_change_false) and power_up (row power_up_first_clean), tt;
       power_up_low once outside CI (design notes, "Mode changes on transistors")
     - rows met at tt: the first window on each new range reads within 1% (+0.209 % low to high,
       -0.052 % high to low), RANGE_Q right at every edge, no transfer on the idle array;
       power-up balanced 6.99 us after RST_N in 19 transfers, its first clean window +0.060 %
       (signoff sim at tt, tree 2fe4bce, extracted injector)
   * - R16
     - the extracted injector with whole dummy units adds ~120 MOS to every run; CI grows
       towards 100 minutes
     - minor
     - dummy units MIM only (both plates on VSSA, no switches); per-run times reported; a bound
       for CI
     - the drawn injector (30 MIM-only dummies, 132 MOS in all); ``tcl/runtimes.tcl``; the
       README's wall time and sum
     - the drawn injector carries 30 MIM-only dummies and 132 MOS; fits from seven block runs
       (bench fit 269 s at tt, no channel transient); CI 72 min 20 s with runs adding to 24 046 s
       (sign-off run of 804df63; 30 min 44 s and 10 551 s for the same decks in the run of
       d5c21bd; 61 min 45 s and 23 563 s in the run of 3ab769d; 32 min 48 s and
       14 304 s before the model, the flow and the mode-change benches, run of d006d59): over the
       bound (N10, R27; pending ``ci_cost``)
   * - R17
     - the power row's logic share and the gate-level reset test taken across benches
     - minor
     - the power bench computes the logic's share itself; the reset test runs in the flow bench
     - the flow bench's reset test on the routed netlist beside the RTL (rows
       ``logic_reset_known``, ``logic_routed_matches_rtl``); ``flow/logic_power.sh`` inside the
       power bench
     - 0 unknown outputs, 0 mismatches (``signoff sim`` of the flow, 9be96f3); the power bench
       prints 2.1772 mW analog and 0.0413 mW logic (synthesis, a transfer at every slot),
       2.2185 mW in all (signoff sim at tt of ad68eef); the routed logic draws 55.9 uW, over its
       50 uW budget (pending ``logic_power_budget``)
   * - R18
     - the stock flow maps the clock gate to a latch and an AND on the clock
     - minor
     - sg13g2_lgcp_1 instantiated under synthesis and allowed in the flow
     - the flow bench's walk of the clock network (rows ``logic_icg_count``,
       ``logic_clock_latches``, ``logic_clock_gates``); fault ``discrete_clock_gate.patch``
     - 4 integrated clock gates, no latch or gate on a clock net, the 24 COUNT latches mapped to
       sg13g2_dlhq_1 (``signoff sim`` of the flow, 9be96f3); the fault gave 0, 4 and 4 in a trial
       run before signoff's fault check
   * - R19
     - the model's agreement row passes with the model's dynamic term removed (-0.062 % at tt
       against +-0.3 %): both sides calibrate at 3 uA and read 1 uA, a point the fit uses
     - major
     - the model runs conv_high's plan inside conv_high, on parameters fitted in that run with
       the high range's charge at 2 and 6 uA; it is compared at 1 uA (locked) and 9 uA, and on
       each side's calibrated Q_ref and dV_step (project rows model_agreement_9u +-0.1 %,
       model_qref_ratio +-0.05 %, model_dvstep_ratio +-0.2 %)
     - conv_high at every corner; one recorded run of conv_high with
       ``tests/faults/model_no_dynamic_term.patch`` on a scratch copy (tree bff7a25) at every
       corner (design notes, "The model's comparison in conv_high")
     - met at every corner (sign-off run of 804df63): model_agreement +0.0007 / +0.0088 /
       -0.0249 % (tt / ss_cold / ff_hot), model_agreement_9u +0.0076 / +0.0023 / +0.0104 %,
       model_qref_ratio +0.0086 / +0.0035 / -0.0066 %, model_dvstep_ratio +0.066 / +0.062 /
       +0.048 %; without the dynamic term (recorded run, tree bff7a25) model_agreement_9u read
       +0.184 / +0.153 / +0.229 % and model_qref_ratio -0.095 / -0.075 / -0.109 %, both missed
       at every corner, while model_agreement still passed
   * - R20
     - the 20 nA reading rests on how VINT is sampled and how dV_step is obtained, which the
       interface does not give; the benches hang a fixed 0.3 pF on VINT and fit dV_step on the
       dense waveform
     - major
     - interfaces and datasheet state the sampling instant (after WIN rises, before phi2 can
       rise 50 ns later), the reader's kind (tracks, holds at WIN, no precharge or reset), its
       kick and capacitance, the residue accuracy of each range, and dV_step and Q_ref through
       the pins (the calibration window and ten 8-clock windows, least squares); conv_low reads
       through a track-and-hold of kit devices (``spice/vint_reader.spice``)
     - conv_low at every corner (``err_*_pins_pct``, ``dvstep_pins_vs_fit_pct``); tcltest pins-1
       to pins-7, hold-1 to hold-5, bench-28 to bench-31
     - through the reader and the pins (sign-off run of 804df63): 20 nA +0.0056 / +0.0241 /
       +0.0276 % (tt / ss_cold / ff_hot), 250 nA -0.0365 / -0.0328 / -0.0430 %; dV_step by pins
       -0.029 / +0.010 / -0.069 % from the dense fit; hold 20.7 to 21.0 ns after WIN; the
       tcltest cases pass (the run's Tcl tests)
   * - R21
     - IN is bounded by nothing outside the loop's range; the benches never print V(IN) in
       overload or with a reversed input
     - minor
     - overload and negative print IN's lowest and highest values; the datasheet states IN's
       safe range, the recovery after a reversed input (C_ch dV_IN / I) and what the monitor
       sees meanwhile (discard a window whose VINT sample is below VTH - 1.1 V)
     - benches overload and negative at tt
     - IN stays at 0.375 to 1.030 V in overload and at 1.000 to 1.001 V with the input
       reversed; 0 false counts, the reading after it -0.0053 % (sign-off run of 804df63, tt)
   * - R22
     - VDDA up with VDDD absent: swdrv's latch floats, both phases of an array turn on, VREFB
       is shorted to VSSA through the array and IN joins VREFB
     - major
     - ``swdrv_hold``: a detector on VDDA that holds every drive off until VDDD is up (2 to
       29 nA with VDDD up); power_up's case with VDDD 8 us late, row
       ``power_up_vddd_late_gates_off`` (highest drive <= 0.3 V)
     - power_up at tt; the block bench swdrv_hold at three corners (no row); swdrv_t's rows
     - highest drive 0.051 V with VDDD 8 us late (row met), 0.45 uA into VREFB once VDDA
       is up, drives let go at VDDD 0.712 V (sign-off run of 804df63, tt); swdrv_t's rows met;
       swdrv_hold's block bench at three corners (tree 8104bbb, no row) in the design notes
   * - R23
     - the A plates sample the array's local VSSA as M1A opens, the gate drives dump a
       range-dependent charge into it; VSSD is a port nothing uses
     - minor
     - VSSA and VSSD reach the board's ground through their own bond wire and route in the
       channel and ratio runs; VSSD is the return of the VDDD-level inverters
     - ratio and conv_high at tt against the same cells with both grounds on node 0 (design
       notes, "Pins, supplies and grounds"); the sign-off run
     - every row met with both grounds through their networks (sign-off run of 804df63);
       against both grounds on node 0 at tt both charges fall by 0.07 %, the ratio moves by
       +0.001 to +0.002 and VTH's ripple against node 0 grows to 3.9 mV (design notes, "Pins,
       supplies and grounds")
   * - R24
     - the IBIAS pin sits at 2.24 V at ss_cold: a source from the 3.0 V rail has 0.76 V left
     - minor
     - the datasheet gives the pin's voltage at every corner and the source's headroom
     - bias_dc at three corners (``vibias_v``, ``vibias_headroom_v``)
     - stated: 2.077 / 2.236 / 1.916 V at tt / ss_cold / ff_hot, headroom 1.22 / 0.76 / 1.68 V
       (signoff sim of bias_dc, tree 8104bbb)
   * - R25
     - the fit bench's comparator and OTA figures were labelled extracted; plots called the
       extracted points "transistors"; the sweep plots' titles lost their underscores
     - minor
     - a source per figure (``cfcdoc::source`` with the figure: the fits of the OTA, C_f and the
       comparators are schematic, the model's side of the comparison model); plots say
       "extracted"; the sweep plots' terminal takes titles as typed
     - tcltest doc-10a; the datasheet's tables and plots regenerated from the sign-off run
     - doc-10a passes (the run's Tcl tests); the datasheet's tables and plots regenerated
       from the sign-off run of 804df63
   * - R26
     - every planted fault is gross; none sits near a binding row's limit
     - minor
     - none now: a fault on a channel row reruns it at three corners; revisit once the
       sign-off's cost is halved
     - —
     - recorded, not built: the sign-off's sum is still above half (pending ``ci_cost``)
   * - R27
     - the step and agreement benches repeat conv_high's channel; unread windows last 20 us
     - minor
     - the step and agreement rows read conv_high; settling windows 4 us and unread transitions
       7 us where no row's figure moves by a fiftieth of its limit (conv_high keeps 20 us)
     - every figure against a run of the same tree without each lever (design notes, "Fifth
       round"); the sign-off run's time and sum
     - step and agreement rows read conv_high: -0.273 / -0.222 / -0.324 % and +0.0007 /
       +0.0088 / -0.0249 % (sign-off run of 804df63); the cost is not halved: 72 min 20 s and
       24 046 s against 61 min 45 s and 23 563 s for 3ab769d (pending ``ci_cost``)
   * - R28
     - TICKS computed from the live ``tw``: a ``tw`` changed at WIN's rise read a wrong TICKS in
       13 of 16 windows; a new length at or below the ticks counted ran the window 2^24 clocks
     - major
     - ``tw`` read once a window after the WIN that opens it (``tw_q``), TICKS latched at the WIN,
       lengths of 8 clocks or more; the d_cosim top and the model's bench load each window's
       length at the fall of the WIN that opens it (``+tws``, entries separated by ':')
     - tb/rtl case ``tws`` (65 windows of 8 to 200 clocks, changed at WIN's rise, fall and in
       mid-window; the old controller fails it in 5 128 checks); every channel run checks each
       TICKS against its list entry (tcltest bench-20 to bench-27)
     - case tws: 31 949 checks, 0 failures (the product; 31 961, 0 around the model); every
       channel run of the sign-off run of 804df63 checked each TICKS against its list entry and
       stopped on none
   * - R29
     - a 5 us window around the step moves the step figure 0.03 %; short settling or transition
       windows fail the start check or the plan check; short reversed-input windows keep IN at
       the virtual ground
     - minor
     - settling >= 4 us, unread transitions >= 7 us; the step's window and the reversed-input
       windows stay 20 us
     - the lever's comparisons (design notes, "Fifth round")
     - kept in conv_low, negative, overload, range_change and power_up, every row met
       (sign-off run of 804df63); conv_high keeps 20 us windows (two rows moved over a fiftieth)
   * - R30
     - once vref_buf and the comparator simulate extracted netlists, the patches of their
       schematics reach no simulation
     - major
     - each fault patches the leaf's schematic and layout script together
     - belongs to the next issue (the three leaves drawn)
     - not built: no leaf but the injector is drawn yet, and both faults still patch schematics
       that every row simulates (both caught in the sign-off run of 804df63)
   * - R31
     - VSSD as the return of the VDDD-level stages and substrate ties in those cells short VSSA
       to VSSD in extraction
     - major
     - every body and tie on VSSA; only the VDDD-level sources return to VSSD
     - the comparator's and swdrv's schematics (bodies on VSSA, M14 and MNI's sources on VSSD);
       their drawn cells' LVS comes with the next issues
     - schematics only: the cells are not drawn yet
   * - N1
     - the ratio bench's ``.meas integ`` of the sampled probe current read 0.1 to 0.5% high, by an
       amount that followed the time steps (31.97 to 32.35 for one circuit)
     - major
     - a charge meter: the probe's current into an ideal 1 pF, integrated by the simulator with
       the circuit's own method (design notes, "Simulation cost")
     - ratio and injector_ratio benches; the same circuit at four step settings
     - 31.9043 to 31.9051 at four settings (schematic, tt), where the old reading spread 0.4
   * - N2
     - with the reading corrected, the high range gave 0.3 to 0.5% less charge per unit than the
       low range: 31.76 at ff_hot, nominal, 0.25% above the limit before mismatch (extracted)
     - major
     - 10 pF of decoupling on VREFB at the array behind 500 Ohm of isolation
       (``spice/vrefb_iso.spice``), and phi1 opens A before B (``xschem/swdrv.sch``): 32 switches
       no longer kick a soft VREFB while the units' charge is set (design notes, "The charge ratio
       and VREFB")
     - injector_ratio (row injector_charge_ratio); ratio (row charge_ratio, 30 samples a corner);
       vrefbuf_ac ``pm_chan_deg`` (row vref_buf_phase_margin_channel)
     - row injector_charge_ratio met: 31.975 / 31.982 / 31.958 (drawn injector, injector.toml); row charge_ratio met: 31.905 to 32.023 / 31.913 to 32.036 / 31.876 to 31.996 over 30 samples a corner; pm_chan 75.5 / 87.3 / 65.8 deg (sign-off run of d006d59, extracted injector)
   * - N3
     - the comparator's hysteresis from cross-coupled loads spread 0.3 to 14 mV over 30 mismatch
       samples: collapsed in some, 14 mV in others
     - major
     - hysteresis from an output-steered current (2 I_H/g_m), cross-coupled loads at 0.7x
     - cmp_t, 30 samples at tt (rows cmp_hysteresis_mismatch, ovr_hysteresis_mismatch)
     - rows met: 5.50 to 5.88 mV and 5.33 to 5.79 mV over 30 samples at tt (sign-off run of d006d59, extracted injector)
   * - N4
     - crossed corners: swdrv's B-before-A gap 5.25 ns (slow, 85 C, 3.0 V) and 1.92 ns (fast,
       -40 C, 3.6 V), budget 2 to 5 ns; the comparator's delay 20.3 ns (slow, 85 C, 3.0 V)
     - minor
     - the gap from an RC (rppd into a MIM) read near VDDA/2; the new comparator (N3)
     - rows swdrv_gap_min_crossed, swdrv_gap_max_crossed, cmp_delay_crossed, ovr_delay_crossed
       (locked corners at the other temperature end)
     - rows met: gap 3.70 to 3.80 ns (slow, -40/85 C, 3.0 V) and 2.57 to 2.63 ns (fast, -40/85 C, 3.6 V); delay 8.59 / 11.11 ns (slow) and 7.82 / 10.60 ns (fast) at -40 / 85 C (sign-off run of d006d59, extracted injector)
   * - N5
     - the loop bench found no operating point at tt, -40 C, 3.6 V (and at tt with the new
       comparator, and later at ss_cold or tt, -40 C, 3.0 V as options changed): the
       phase-margin rows could not be judged there
     - minor
     - C_f's DC path through 1 GH and a VDDA/2 - 1.0 V source (a short at DC) in place of 1 Gohm
       and a DC current; the comparators take OUT through 1 uF, their DC input held at VDDA/2
       through 1 GH; no nodesets; reltol 1e-3, noopiter and the Sparse solver for this bench
       (design notes, "Simulation cost", third round)
     - rows phase_margin_low_tt_ends, phase_margin_high_tt_ends
     - met at the four ends: 80.53 / 80.45 / 81.50 / 81.44 deg low, 81.13 / 81.03 / 82.04 / 81.95 deg high (-40 C 3.0 V, -40 C 3.6 V, 85 C 3.0 V, 85 C 3.6 V), and at the three corners (sign-off run of d006d59, extracted injector); outside the rows, no operating point at slow, -40 C, 3.6 V or fast, -40 C, 3.0 V (``signoff sim``, design notes)
   * - N6
     - the bench sources were ideal; the VREF buffer kicks about 40 fC into the VREF pin at
       each edge
     - minor
     - one bench-source subcircuit (``spice/bench_sources.spice``) with the board's impedances,
       stated in doc/interfaces.md, in every channel and block bench
     - conv_high at tt, ideal against board sources
     - +0.0610 -> +0.0608% at 1 uA, -0.1827 -> -0.1825% at 9 uA (schematic, before N2 and N3):
       under a tenth of the limit, no circuit fix needed
   * - N7
     - the ramp offset at 9 uA is 3.21 to 3.25 mV at ff_hot and every hot crossing, against R7's
       2.9 mV budget (g_m 3.06 to 3.14 mS)
     - minor
     - none: the row it feeds, dynamic_error, holds with margin at every corner; the budget
       stays written as missed
     - ota_step at the crossings (design notes); dynamic at ff_hot
     - still missed as a budget: the ramp offset at 9 uA 2.74 / 2.26 / 3.18 mV (dynamic bench); row dynamic_error met with +0.294 % at ff_hot (sign-off run of d006d59, extracted injector)
   * - N8
     - the ratio bench's operating point was not found in three of 30 mismatch samples at tt
       (reltol 1e-4): the simulator's fallback left IN at 0.25 V and VINT at VDDA, and those
       samples read 30.72, outside the limit
     - major
     - the bench closes the integrator's DC loop through a switch for the operating point and
       opens it at 0.3 us; gmin stepping from the outset (``.option noopiter``) (design notes,
       "Simulation cost")
     - ratio (row charge_ratio, 30 samples a corner)
     - row charge_ratio met at every corner, all 90 samples inside 31.876 to 32.036 (sign-off run of d006d59, extracted injector); signoff notes that some sample still reached its operating point through the transient fallback, and its reading is in line with the others
   * - N9
     - the co-simulated channel runs stopped at the comparator's trip with "Timestep too small
       ... cause unrecorded" (conv_low at tt and ss_cold, conv_high at ss_cold at reltol 1e-4 and
       trtol 7; conv_low at every corner at reltol 1e-3 and trtol 1): a bench that cannot run
       fails its rows
     - major
     - the likely mechanism, read in ngspice's OSDI load and not instrumented: the kit's OSDI
       devices are evaluated at the last Newton iterate, which a rejected time point does not
       restore, so a NaN from one diverged try (a long step onto the latch's trip) stays in every
       retry; the project cannot mend the simulator. The bench runner reruns such a run once at
       a tighter trtol (3 after 7, 1 after 3) and prints ``sim_reruns``; a second stop, or one
       that names a node, fails the run; conv_low runs at trtol 3 from the start.
       A step governor on VINT near the thresholds was tried and not kept (design notes)
     - every channel bench; tcltest ``bench-9`` to ``bench-13``
     - no run stopped (sign-off run of d006d59, extracted injector): conv_low, whose deck stopped at tt and at ss_cold at trtol 7 in the runs of 3234843 and 1d48c79 at the same instants (a deck's stops repeat) and ran through on its rerun at 3, now runs at trtol 3 from the start; a rerun steps down from the run's own trtol (7 to 3, 3 to 1; tcltest ``bench-11`` to ``bench-13``); every channel row measured
   * - N10
     - the sign-off's run times add up to more than half of the first cut's (54 000 s on a
       slower machine, about 18 600 s here), and CI takes more than 30 minutes here
     - minor
     - the clock's board RC carried as its delay, swdrv_t's largest step, the ratio bench's
       start and length (one low-range cycle), trtol 7, conv_low at trtol 3 from the start (N9),
       the loop bench's start (N5), the KLU solver (N11); a quiet
       clock cycle costs 28 time points and one with a transfer's edges 110 to 290 in every
       channel run, and every looser tolerance tried stopped the runs (N9; design notes,
       "Simulation cost")
     - ``tcl/runtimes.tcl`` and the wall time printed by ``.ci/run``
     - not met: 72 min 20 s of wall time, runs adding to 24 046 s in the sign-off run of 804df63; 30 min 44 s and 10 551 s, and 34 min 21 s and 12 079 s, for the same decks in the runs of d5c21bd and 12cbd63 (documents only after 804df63), the first sum under this round's 11 800 s, no wall time under 30 minutes; a single run's sum scatters more than twofold on this machine, so one run does not show the bound met (19 516 s and 47 min 57 s in the run of 70832eb; 18 070 s and 15 458 s for nearly the same runs of 1d48c79 and 3234843); listed in the README and the design notes
   * - N11
     - Sparse 1.3 filled the matrix at ss_cold (20 042 fill-ins against 1 507 at tt in the
       dynamic bench, 6 342 in a channel run): the dynamic bench at ss_cold took 3.5 times its
       time at tt, the ratio samples at ss_cold up to six times
     - minor
     - the KLU solver (``klu`` in both configurations' ``[spice]`` options); the loop and
       dynamic benches keep Sparse, whose gmin stepping finds their operating points where KLU's
       did not (fast, -40 C, 3.6 V; the dynamic bench at ss_cold)
     - every bench; the figures of the run of 3234843 against those of 70832eb
     - no row's figure moved by more than a fiftieth of its limit (largest: conv_low at 20 nA,
       -0.005 %; leakage at ff_hot +0.02 pA; charge ratio 0.0023); conv_high's runs 845 to 885 s
       against 1019 to 1266 s (sign-off runs of 3234843 and 70832eb, extracted injector)
   * - N12
     - with swdrv's hold (R22) the channel's start from ``.ic`` at ss_cold failed gmin and source
       stepping: conv_high stopped (d_cosim's alternation, "Too many iterations without
       convergence"), and once the hold's N1 was held, conv_low's start went to the transient
       fallback; the dynamic bench stalled at the loop comparator's trip at ss_cold
     - major
     - the channel's start holds the hold's N1 at 0 V and, with the reader, its hold node at
       VINT's start, their settled values (``cfcbench::hold_ics``); the dynamic bench takes the
       comparators as their inputs' loads (``spice/cmp_loads.spice``, shared with ratio)
     - sign-off runs of 718017b and d4b36ac (failed), 804df63; tcltest bench-35, bench-36
     - every start converged by gmin stepping and dynamic ran at every corner in the sign-off run
       of 804df63; dynamic moved by at most 0.0023 % (design notes, "Fifth round")
   * - N13
     - the documents gave the reader's kT/C as a window's noise, and the reader as what limits
       dV_step
     - minor
     - interfaces and datasheet name the integrator's noise, not estimated
     - none: documents only
     - stated, not simulated
