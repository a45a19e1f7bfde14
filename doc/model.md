# addcfc: the real-number model

`model/addcfc_model.sv` is a real-number model of the analog channel (chamber, integrator,
comparator and overload detector, injector with swdrv's gate drives, VREFB's offset, the input
leakage) around the product controller `addcfc_ctrl` (rtl/*.sv, unchanged), which it instantiates:
the logic it exercises is the real one, clocked at 10 MHz on both edges. It runs in Icarus.
`model/addcfc_model_tb.sv` is the board (the clock with its first rising edge at 25 ns, RST_N
released at 290 ns, the RANGE pin, the chamber current) and writes each run as a table that
`tcl/cfc.tcl` reads as it reads ngspice's. `tcl/cfcmodel.tcl` runs it on a plan of windows and
checks it as the transistor benches are checked.

    make model                      # compile into build/model/addcfc_model.vvp
    make test                       # ... tests/tcl/model.test among the Tcl tests
    make sweep                      # decade sweeps at tt into doc/model_sweep_tt.md
    make sweep-corners              # the same at ss_cold and ff_hot
    make sweep SWEEP_PARAMS=FILE    # another parameter file
    signoff sim signoff/addcfc.toml model_sweep --corner tt   # the INL bench (needs cfcfit)

## Equations

Event-driven: between two events every current is constant, so VINT and IN are straight lines
in time. An event is a change of the chamber current, a transfer, a comparator trip, or VINT
reaching or leaving one of its limits; the instant of a trip or a limit is solved from the line
and scheduled, not searched on a time grid.

The state is the charge on IN's node, the one quantity that only the currents at IN and the
injector change:

    q = C_f (V_IN - V_INT) + C_ch V_IN
    dq/dt = -J,      J = I_ch + V_IN / R_ch + I_leak          (current out of IN)
    q += Q_r(I_ch) = q_r (1 + kdyn_r I_ch)                    (each transfer of range r)

The OTA sets IN from its output and from the ramp it drives (finite gain, finite g_m):

    V_IN = VREF - (V_INT - vth)/a0 - s (C_f + C_L)/g_m,      s = dV_INT/dt

which gives, with K = C_f + (C_f + C_ch)/a0 (the finite-gain factor 1 + (C_ch + C_f)/(C_f a0)
of architecture.md, times C_f),

    s     = J / K
    V_INT = ((C_f + C_ch)(VREF + vth/a0 - s (C_f + C_L)/g_m) - q) / K

The OTA's output cannot leave [vint_lo, vint_hi]. V_INT is the line above, V_lin, clipped to
those limits, and IN follows from the charge and V_INT, which is the definition of q:

    V_lin = ((C_f + C_ch)(VREF + vth/a0 - s (C_f + C_L)/g_m) - q) / K
    V_INT = min(vint_hi, max(vint_lo, V_lin))
    V_IN  = (q + C_f V_INT) / (C_f + C_ch)

Between the limits V_IN reduces to the OTA's expression above. At a limit V_INT holds, the OTA
no longer holds IN, and IN moves with the charge, dV_IN/dt = -J/(C_f + C_ch); a transfer moves it
by Q_r/(C_f + C_ch). The OTA takes IN back when the charge brings V_lin inside the limits again,
so after an excursion IN returns to its level before V_INT leaves the limit, and no charge is
lost. Entering and leaving a limit are events of their own (a row of the table each).

- Ramp offset: IN sits J (C_f + C_L)/(K g_m) ~ I (1 + C_L/C_f)/g_m below VREF.
- A change dI of the current changes s; q is conserved, so IN moves by the ramp offset's change
  and C_ch dI (1 + C_L/C_f)/g_m stays on the chamber's capacitance: V_INT steps with it (in
  place of the loop's settling, about 40 ns).
- V_IN / R_ch is taken at the start of each line: along one line V_IN moves by V_INT's swing over
  a0, which changes it by less than 1e-16 A.
- Transfer: a transfer of range r moves Q_r(I_ch) into IN when its phi2 drives close (swdrv's
  level shift after the controller's phi2 rise), and V_INT steps down by Q_r/K. q_r holds
  C_ref (V_ref + 2 delta_buf - V_os - eps) at the corner of the fits: VREFB's offset delta_buf,
  the OTA's offset V_os and what the transfer leaves on IN at the end of phi2 (eps). kdyn_r holds
  the ramp offset's share (I (1 + C_L/C_f)/g_m over V_ref) and VREFB's recovery at high current.
- Comparator: the decision rises when V_INT reaches vth + vhys/2 and falls when it reaches
  vth - vhys/2 (a level outside the limits is never reached); the output `cmp` follows tcmp
  later (a transport delay: every edge is kept). The
  overload detector is the same cell at VOVR = VREF + 0.68 (VDDA - VREF), on the divider that
  gives VTH = VREF + (VDDA - VREF)/3 (doc/interfaces.md): VOVR = VREF + 2.04 (vth - VREF).
- swdrv: each gate drive closes 8 ns after its phase rises; at a phase's fall the switch on the
  stiff node opens first, 4 ns after it, and the other 3 ns later (B first in phi2, A first in
  phi1), as cfc::check_phases expects of the transistors.
- Phase order: for each array the model checks what the controller gives it: phi1 and phi2 never
  high together; phi2 rises only after a recharge (phi1 high at least 100 ns) that ended at least
  40 ns before; phi2 lasts 150 ns; phi1 rises at least 40 ns after phi2 fell. Any other order
  stops the run ("model: phase order: ...").
- The start (R6): IN at its level for the first current, V_INT half a step below VTH (0.5 V on the
  high range, 15.6 mV on the low), as the transistor benches' `.ic`.
- Limits: a negative input parks V_INT at vint_lo (R12) and an overload holds it at vint_hi,
  IN moving meanwhile; the controller's bench forces transfers with no input and walks V_INT
  down to vint_lo (below). IN has no limit of its own in the model.
- The limits' fit (doc/design-notes.md, "Model fits", has the figures): vint_lo and vint_hi are the OTA's output, open loop, at 10 mV of input past
  its balance point (OUT at VTH), either way (cfcfit::fit_swing; ota_dc prints the same as
  swing_lo_v and swing_hi_v). Up to them the OTA holds IN within 10 mV, the model exactly; past
  them OUT creeps on towards its rails, 0.072 V and 3.299 V at 100 mV of input, some 40 mV
  further (signoff sim of ota_dc at tt, tree f169e6b: swing 0.111 V and 3.271 V). A hard limit at the 10 mV levels therefore puts about 4 pF x 40 mV =
  0.16 pC on IN that the transistors keep on C_f, 4% of a high-range transfer, once an
  excursion. The levels where the DC gain has fallen by 20 dB, the other reading considered, lie
  some 0.3 V inside (a trial sweep at tt, not kept): there the OTA still holds IN within a
  fraction of a millivolt, and a limit there would park V_INT early and move about 1.3 pC.

## Parameters

The parameters are a Tcl dict (and, for Icarus, plusargs of the same names), in SI units. Every
key is required; a missing or non-numeric one stops the run with a message naming it
(cfcmodel::check_params, and the model itself). They are fitted at the corner by
`cfcfit::fit_all` (tcl/cfcfit.tcl) from block runs; `tests/cases/model_params_design.tcl` holds
design values, not fits, for development.

| key | symbol | unit | meaning | design value at tt |
|---|---|---|---|---|
| q_l, q_h | q_r | C | charge per transfer of each range, extrapolated to zero input | 125 fC, 4 pC |
| kdyn_l, kdyn_h | kdyn_r | 1/A | dynamic coefficient: Q_r(I) = q_r (1 + kdyn_r I) | 314 |
| ileak | I_leak | A | the channel's own leakage at IN at zero input; positive = out of IN, read as input | 1 pA |
| tcmp | t_cmp | s | loop comparator delay, VINT at its trip point to CMP at VDDD/2 | 20 ns |
| vhys | V_hys | V | comparator hysteresis, full width | 5 mV |
| vth | V_TH | V | the comparator threshold, the trip points' middle | 1.7667 V |
| gm | g_m | S | OTA transconductance | 3.5 mS |
| a0 | A_0 | V/V | OTA DC gain | 3162 (70 dB) |
| cf | C_f | F | integrating capacitor at the corner | 4 pF |
| vint_lo, vint_hi | V_INT,lo, V_INT,hi | V | the OTA's output limits: OUT at 10 mV of input past its balance, open loop | 0.55 V, 2.75 V (the plan's linear range, narrower than the fit's) |

Fixed in the model (the specification's bench, and what the benches load VINT with):

| constant | value | why |
|---|---|---|
| VREF | 1.0 V | the board's reference |
| C_ch, R_ch | 100 pF, 1 TOhm | the chamber of the specification, from IN to ground |
| C_L | 0.4 pF | VINT's load besides C_f: 0.3 pF reader (doc/interfaces.md) and 0.1 pF of wire |
| swdrv | 8 ns on; 4 and 7 ns off | the architecture's level-shift budget (10 ns) and opening order (2 to 5 ns) |

Not modelled: noise; VREFB's waveform (its dip and recovery act only through q_r and kdyn_r);
the transfer's settling shape (V_INT steps at the instant the drives close); the comparator's
delay against overdrive (one tcmp); the OTA's slew, and its gain's fall near the limits (a0
holds up to them); IN's own limits (the switches' junctions) and the charge per transfer with
IN away from its level (q_r holds while V_INT sits at a limit), so runs that park IN far from
VREF, such as many forced transfers with no input, say nothing of IN; mismatch (one parameter
set is one die).

## The runner and the reading

`cfcmodel::run_plan NAME RANGE PLAN PARAMS ?OPTS?` takes cfcbench's plans ({settle I}, {m I TAG},
{cal I}, {t I}, {x I}) and returns what `cfcbench::run_plan` returns: a dict of tbl (columns
time vin vint vth cmp ovr win ovf range_q count ticks g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h
g2b_h ich; logic at VDDD, gate drives at VDDA), wins and pwl. OPTS: tw (window in clocks,
default 200), pwl (a bench's own current), vvp (another compiled image). It runs in
$SIGNOFF_DIR, or in build/model/run/NAME outside signoff, compiles the model (make model) when
a source is newer than build/model/addcfc_model.vvp, and stops on any Icarus error. It checks the
run as the transistor benches are checked: the plan's current changes against the window edges,
the start (R6: |V(IN) - VREF| < 1 mV, VINT has crossed VTH and OVF is clear at the edge that opens
the first window the plan reads), COUNT against the transfers on the gate drives, TICKS against
the edges, and the phase order on the gate drives (cfc::check_phases). `cfcbench::calibrate` and
`cfcbench::window_reading` then read the model as they read the transistors (R1):
I = Q_ref (N + dV_INT/dV_step)/T_w, dV_step fitted on the calibration window, Q_ref from its
true charge. Outside signoff, `cfcmodel::use_corner CORNER` sets SIGNOFF_VDD and SIGNOFF_VDDD,
which those readers take from the environment.

The model's bench takes the run's window lengths as the d_cosim top does (rtl/addcfc_tws.sv,
doc/interfaces.md): `+tws=L0:L1:...` in clocks (two entries or more, colons between), L0 from
the start and Lk from the fall of the k-th WIN, the last after the list's end, or `+tw=N` for
every window; each 8 to 2^24 - 1 clocks, and a bad list stops the run naming the entry.

## The controller's bench around the model (make rtl-test)

The controller's self-checking RTL bench (tb/rtl/addcfc_ctrl_tb.sv) runs a third time with the
model in place of its behavioural integrator (`-DADDCFC_TB_MODEL`), on the design values at tt
(tests/cases/model_params_design.tcl, checked by cfcmodel::check_params), and its failures count
in `rtl.failures`. The product controller inside the model is the one checked; the bench gives
the input as a fraction of the routed array's full scale (q_r per 350 ns) and restarts VINT half
a step below VTH at each loop case (the model's `set_vint`).

| case | drives the controller's comparator | what runs around the model |
|---|---|---|
| powerup, latency, reset | forced (cmp edges, every slot taken) | transfers with no input: VINT walks down to vint_lo and stays |
| phase | the model's | the loop at 0.1 to 1.1 of full scale, both ranges; at 1.1 VINT climbs to vint_hi |
| edge | forced, then the model's | every slot taken, idle, then the loop at 0.3 to 0.85 of full scale |
| ovf, ovr | the model's (ovr forced low in one part; ovr pulses added to the model's) | 95% and 105% of full scale; overloads of 5x and 1.3x on the high range |
| range | forced, then the model's | range changes at every tick of the cycle; the loop at 0.8 with the pin toggled |
| tws | forced, then the model's | window lengths changed at every window (8 to 200 clocks), then the loop at 0.7 |

The figures of the run are printed by `make rtl-test` ("model" lines), and the run reaches both
limits of the design values (VINT 0.55 V to 2.75 V).

## Sweeps (make sweep)

`tcl/sweep.tcl CORNER PARAMS OUT` (PARAMS a parameter file, or `fit` for cfcfit::fit_all under
signoff; `cfcsweep::run CORNER PARAMS` takes the dict): each range is calibrated once as the
specification's benches are (100 nA low, 3 uA high, 20 us windows), then each point is one run:
a settling window (more where the first crossing needs them; on the high range above 1 uA a
settling window at 1 uA and a transition window) and one window of about 1000 transfers, at
least 200 clocks and at most 50 ms. Points: low 10 pA to 300 nA, high 10 nA to 10 uA, 1-2-5 per
decade. The record (doc/model_sweep_CORNER.md) is generated, names the tree and the parameter
set, and lists every miss (|error| > 1% of reading).

## Integral nonlinearity (row inl_low_model)

Low range, points 1, 2, 5, 10, 20, 50, 100, 200 and 300 nA, each read against the calibration at
100 nA. With R_k the reading at the true current I_k, the straight line through the two end
points is

    L(I) = R_1n + (R_300n - R_1n) (I - I_1n) / (I_300n - I_1n)

and each point's deviation is INL_k = (R_k - L(I_k)) / R_k, in % of reading. The figure
`model_sweep.inl_low_pct` is the largest |INL_k|. The line takes out gain and offset (the
leakage and the chamber's 1 TOhm add a constant current), so what is left is the curvature: the
dynamic error's kdyn I term and anything the controller adds with the count. The bench
(benches/model_sweep.tcl) takes its parameters from cfcfit::fit_all in the same run at tt and
fails, printing nothing measured, when that package is missing. Its windows hold about 500
transfers (at least 200 clocks, at most 10 ms).

## Tests (tests/tcl/model.test, in make test)

One case with a known answer for each mechanism, on an otherwise ideal channel: a missing or
non-numeric parameter is named (by the runner and by the model); charge balance (N + dV/dV_step
equals the input charge in units of q_h within 1e-4; 150 counts); doubling q_l halves the count;
the low range's q_l; the dynamic coefficient read back as Q(9 uA)/q_h - 1 = kdyn_h x 9 uA with its
sign; a 100 pA leakage at zero input read as 101 pA (with the chamber's 1 pA at 1 V); the finite
gain as VINT's slope (C_f + (C_f + C_ch)/a0 = 5.04 pF at a0 = 100); the ramp offset on IN (2.83 mV at
9 uA and 3.5 mS); the comparator's trip at vth + vhys/2 and its delay tcmp (at two delays); and
a controller with its phases swapped (tests/faults/phases_swapped.patch) stopped by the model;
limits not in order refused, naming both; a negative input (-100 nA) parking VINT at vint_lo
after 47 us, IN then rising at I/(C_f + C_ch) and back at its level when VINT leaves the limit
after +1 uA; 20 uA on the high range holding VINT at vint_hi while IN falls by the excess over
full scale, (20 uA - 4 pC/350 ns)/104 pF; the bench following a window list (+tws=20:50:8:30,
each window's TICKS within 6 of twice its length) and refusing one with commas or with an entry
under 8 clocks, naming it.

## Cost

Icarus runs the controller at every clock edge, 20 million events a simulated second: about
130 s of CPU a simulated second when little else happens, more with many transfers (where the
table's reading in Tcl also counts). The 50 ms windows of the sweep's lowest points take about
13 s a point; a 1-second window at 10 pA would take about two minutes, so the sweep caps its
windows at 50 ms (4 counts at 10 pA, read with their residue) and says so.
