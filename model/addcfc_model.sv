`timescale 1ns/1fs
// addcfc_model: real-number model of the addcfc analog channel (doc/model.md), around the
// product controller addcfc_ctrl (rtl/*.sv, unchanged), which it instantiates and drives.
//
// Event-driven: between events every current is constant, so VINT and IN are straight lines in
// time. An event is a change of the chamber current, an injection, or a comparator trip; the
// trip's instant is solved from the line and scheduled, never searched on a time grid.
//
// State: the charge on IN's node, q = C_f (V_IN - V_INT) + C_ch V_IN, which only the currents
// at IN and the injector change:
//     dq/dt = -J,   J = I_ch + V_IN/R_ch + I_leak          (current out of IN, chamber and leakage)
//     q    += Q_r(I_ch) = q_r (1 + kdyn_r I_ch)             (at each transfer of range r)
// The OTA sets V_IN from V_INT and the ramp it drives (finite gain a0, finite g_m):
//     V_IN  = VREF - (V_INT - vth)/a0 - s (C_f + C_L)/g_m,  s = dV_INT/dt
// so that, with K = C_f + (C_f + C_ch)/a0 (the finite-gain factor),
//     s     = J / K
//     V_INT = ((C_f + C_ch) (VREF + vth/a0 - s (C_f + C_L)/g_m) - q) / K
// A change of J changes s, moves V_IN by the ramp offset and, q being conserved, leaves
// C_ch dI (1 + C_L/C_f)/g_m on the chamber's capacitance: V_INT steps with it.
// The OTA's output cannot leave [vint_lo, vint_hi]: V_INT is that line clipped to the limits,
// and while it is clipped the OTA no longer holds IN, which moves with the charge:
//     V_IN  = (q + C_f V_INT) / (C_f + C_ch)                 (the definition of q)
// Entering and leaving a limit are events of their own.
// The comparator trips at vth + vhys/2 rising and vth - vhys/2 falling, and its output follows
// tcmp later; the overload detector does the same at VOVR. swdrv's gate drives follow the phases
// with its level shift and its opening order; a transfer moves its charge when its phi2 drives
// close. The phase order the controller gives is checked: a wrong order stops the run.
//
// Parameters: plusargs of the names of the contract (doc/model.md), SI units, each required.
module addcfc_model (
    input  logic        clk,      // 10 MHz, both edges are ticks (the controller's clock)
    input  logic        rst_n,
    input  logic        range,    // 0 = low range, 1 = high range
    input  logic [23:0] tw,       // window in clocks
    input  real         i_ch,     // chamber current, out of IN [A]; constant between its changes
    output logic        win,
    output logic        ovf,
    output logic        range_q,
    output logic [23:0] count,
    output logic [25:0] ticks,
    output logic        phi1_l, phi2_l, phi1_h, phi2_h,   // the controller's phases
    output logic        g1a_l, g1b_l, g2a_l, g2b_l,       // swdrv's gate drives, low range
    output logic        g1a_h, g1b_h, g2a_h, g2b_h,       // and high range (1 = switch on)
    output logic        cmp,      // loop comparator output (VINT above VTH)
    output logic        ovr       // overload detector output (VINT above VOVR)
);
    // ------------------------------------------------------------------ fixed by the bench
    localparam real VREF = 1.0;      // V, the VREF pin (the board's reference)
    localparam real C_CH = 100e-12;  // F, the chamber's capacitance (the specification's bench)
    localparam real R_CH = 1e12;     // Ohm, the chamber's resistance, from IN to ground
    localparam real C_L  = 0.4e-12;  // F, VINT's load besides C_f: 0.3 pF reader and 0.1 pF wire
    // swdrv (the level shift and the opening order checked by cfc::check_phases), in ns
    localparam real T_ON    = 8.0;   // phase rise to its drives on (up-shift, <= 10 ns budget)
    localparam real T_OFF1  = 4.0;   // phase fall to the first switch open (B in phi2, A in phi1)
    localparam real T_OFF2  = 7.0;   // and the second, 3 ns later (budget 2 to 5 ns)
    // the phase order (architecture.md, "Timing"), in ns
    localparam real T_GAP   = 40.0;  // a phase rises at least this long after the other fell
    localparam real T_XFER  = 150.0; // phi2 lasts three ticks
    localparam real T_RECH  = 100.0; // phi1 lasts at least two ticks before a phi2
    localparam real T_FAR   = 1e12;  // ns: a trip further away than this is not scheduled

    // ------------------------------------------------------------------ parameters (plusargs)
    real q_l, q_h, kdyn_l, kdyn_h, ileak, tcmp, vhys, vth, gm, a0, cf;
    real vint_lo, vint_hi;   // V, the OTA's output limits
    real vdda;   // VDDA, from the VTH divider: VTH = VREF + (VDDA - VREF)/3
    real vovr;   // VOVR = VREF + 0.68 (VDDA - VREF), on the same divider
    real vint0;  // VINT at the start (R6: half a step below VTH), from the bench

    function automatic real param(input string name);
        string s;
        real v;
        if (!$value$plusargs({name, "=%s"}, s))
            $fatal(1, "model: parameter %s is missing (+%s=VALUE, SI units)", name, name);
        if ($sscanf(s, "%g", v) != 1)
            $fatal(1, "model: parameter %s is not a number ('%s')", name, s);
        return v;
    endfunction

    initial begin
        q_l = param("q_l");       q_h = param("q_h");
        kdyn_l = param("kdyn_l"); kdyn_h = param("kdyn_h");
        ileak = param("ileak");   tcmp = param("tcmp");
        vhys = param("vhys");     vth = param("vth");
        gm = param("gm");         a0 = param("a0");
        cf = param("cf");
        vint_lo = param("vint_lo"); vint_hi = param("vint_hi");
        vint0 = param("vint0");
        if (q_l <= 0 || q_h <= 0 || cf <= 0 || gm <= 0 || a0 <= 0 || tcmp < 0 || vhys < 0)
            $fatal(1, "model: q_l, q_h, cf, gm, a0 must be positive and tcmp, vhys not negative");
        if (vint_lo >= vint_hi)
            $fatal(1, "model: vint_lo (%g V) must lie below vint_hi (%g V)", vint_lo, vint_hi);
        vdda = VREF + 3.0 * (vth - VREF);
        vovr = VREF + 0.68 * (vdda - VREF);
    end

    // ------------------------------------------------------------------ the product controller
    // the controller's comparator inputs: the comparators' outputs (tb/rtl forces them where a
    // case drives the controller's comparator directly)
    wire cmp_c = cmp, ovr_c = ovr;
    addcfc_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .range(range), .cmp(cmp_c), .ovr(ovr_c), .tw(tw),
        .phi1_l(phi1_l), .phi2_l(phi2_l), .phi1_h(phi1_h), .phi2_h(phi2_h),
        .win(win), .ovf(ovf), .range_q(range_q), .count(count), .ticks(ticks));

    // ------------------------------------------------------------------ integrator and chamber
    real k_eff;        // F, K = C_f + (C_f + C_ch)/a0
    real t0;           // s, start of the present line
    real q0;           // C, the charge on IN's node at t0
    real j;            // A, current out of IN's node on the line
    real s;            // V/s, VINT's slope on the line
    int  ev = 0;       // counts changes of the line (the bench writes a row at each)
    int  n_inj_l = 0, n_inj_h = 0;
    real q_inj_l = 0.0, q_inj_h = 0.0;   // C, charge injected by each range

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    // VINT and V_IN for a charge Q on the node and a slope S: the OTA's line (vlin_of), clipped
    function automatic real a_in(input real sl);
        return VREF + vth / a0 - sl * (cf + C_L) / gm;
    endfunction
    function automatic real vlin_of(input real q, input real sl);
        return ((cf + C_CH) * a_in(sl) - q) / k_eff;
    endfunction
    function automatic real vint_of(input real q, input real sl);
        real v;
        v = vlin_of(q, sl);
        return (v > vint_hi) ? vint_hi : (v < vint_lo) ? vint_lo : v;
    endfunction
    function automatic real vin_of(input real q, input real sl);
        return (q + cf * vint_of(q, sl)) / (cf + C_CH);
    endfunction
    // on the present line at time T (s)
    function automatic real vlin_at(input real t);
        return vlin_of(q0 - j * (t - t0), s);
    endfunction
    function automatic real vint_at(input real t);
        return vint_of(q0 - j * (t - t0), s);
    endfunction
    function automatic real vin_at(input real t);
        return vin_of(q0 - j * (t - t0), s);
    endfunction

    // move the line's origin to now (the line itself is unchanged)
    task automatic advance();
        real t;
        t = now_s();
        q0 = q0 - j * (t - t0);
        t0 = t;
    endtask

    // the currents at IN after a change: V_IN/R_ch is taken at the line's start (it moves by
    // V_INT's swing / a0 along a line: below 1e-16 A)
    task automatic new_slope();
        j = i_ch + vin_of(q0, s) / R_CH + ileak;
        s = j / k_eff;
    endtask

    // ------------------------------------------------------------------ comparator and detector
    logic cmp_d = 1'b0, ovr_d = 1'b0;   // the decisions, before the delay
    int   gen_c = 0, gen_o = 0, gen_k = 0;  // schedule generations: a stale event is ignored
    int   tok_c, tok_o, tok_k;

    // time (ns) until VINT, on the present line, crosses LEVEL going up (UP) or down; -1: never.
    // Between the limits VINT is the OTA's line, so the line's crossing is VINT's.
    function automatic real t_cross(input real level, input bit up);
        real v, vl;
        vl = vlin_at(now_s());
        v = vint_at(now_s());
        if (up) begin
            if (v >= level) return 0.0;
            if (s <= 0.0 || level >= vint_hi) return -1.0;
            return (level - vl) / s * 1e9;
        end else begin
            if (v <= level) return 0.0;
            if (s >= 0.0 || level <= vint_lo) return -1.0;
            return (vl - level) / (-s) * 1e9;
        end
    endfunction

    // time (ns) until the line next reaches a limit (VINT enters or leaves one); -1: never.
    // A limit less than 1 ps ahead counts as reached: the event's time is rounded to 1 fs, and
    // a nearer one would be scheduled again at the same instant.
    function automatic real t_limit();
        real vl, dt;
        vl = vlin_at(now_s());
        if (s > 0.0) begin
            dt = (vint_lo - vl) / s * 1e9;    if (dt > 1e-3) return dt;
            dt = (vint_hi - vl) / s * 1e9;    if (dt > 1e-3) return dt;
        end else if (s < 0.0) begin
            dt = (vl - vint_hi) / (-s) * 1e9; if (dt > 1e-3) return dt;
            dt = (vl - vint_lo) / (-s) * 1e9; if (dt > 1e-3) return dt;
        end
        return -1.0;
    endfunction

    task automatic schedule();
        real dt;
        gen_c = gen_c + 1;
        dt = cmp_d ? t_cross(vth - vhys / 2.0, 1'b0) : t_cross(vth + vhys / 2.0, 1'b1);
        if (dt >= 0.0 && dt < T_FAR) tok_c <= #(dt) gen_c;
        gen_o = gen_o + 1;
        dt = ovr_d ? t_cross(vovr - vhys / 2.0, 1'b0) : t_cross(vovr + vhys / 2.0, 1'b1);
        if (dt >= 0.0 && dt < T_FAR) tok_o <= #(dt) gen_o;
        gen_k = gen_k + 1;
        dt = t_limit();
        if (dt >= 0.0 && dt < T_FAR) tok_k <= #(dt) gen_k;
    endtask

    // a new line: the row, the trips, the limits
    task automatic replan();
        ev = ev + 1;
        schedule();
    endtask

    // VINT reaches or leaves a limit: the line goes on, VINT and V_IN bend (a row of the table)
    always @(tok_k) if (tok_k == gen_k) begin
        advance();
        replan();
    end

    always @(tok_c) if (tok_c == gen_c) begin
        cmp_d = ~cmp_d;
        cmp <= #(tcmp * 1e9) cmp_d;      // transport delay: every edge is kept
        gen_c = gen_c + 1;
        schedule();
    end

    always @(tok_o) if (tok_o == gen_o) begin
        ovr_d = ~ovr_d;
        ovr <= #(tcmp * 1e9) ovr_d;
        gen_o = gen_o + 1;
        schedule();
    end

    // start (R6): IN at its level for the first current, VINT at vint0
    bit started = 1'b0;
    initial begin
        #0;                       // the parameters and the bench's first current are in
        k_eff = cf + (cf + C_CH) / a0;
        t0 = 0.0;
        s = 0.0;
        q0 = 0.0;
        cmp = 1'b0;
        ovr = 1'b0;
        j = i_ch + VREF / R_CH + ileak;
        s = j / k_eff;
        q0 = (cf + C_CH) * a_in(s) - k_eff * vint0;   // VINT = vint0 on this line
        started = 1'b1;
        replan();
    end

    // a bench's restart of the integrator (tb/rtl): VINT at V on the present current
    task automatic set_vint(input real v);
        advance();
        new_slope();
        q0 = (cf + C_CH) * a_in(s) - k_eff * v;
        new_slope();
        replan();
    endtask

    // the chamber current moves (the bench holds it constant between its changes)
    always @(i_ch) if (started) begin
        advance();
        new_slope();
        replan();
    end

    // ------------------------------------------------------------------ injector
    // Q_r(I) = q_r (1 + kdyn_r I): q_r holds C_ref (V_ref + 2 delta_buf - V_os - eps) (VREFB's
    // offset, the OTA's offset and the transfer's residue at the fits' corner); kdyn_r the ramp
    // offset and VREFB's recovery. The charge enters IN when the phi2 drives close.
    task automatic inject(input bit hi);
        real dq;
        advance();
        dq = hi ? q_h * (1.0 + kdyn_h * i_ch) : q_l * (1.0 + kdyn_l * i_ch);
        q0 = q0 + dq;
        if (hi) begin n_inj_h++; q_inj_h += dq; end
        else    begin n_inj_l++; q_inj_l += dq; end
        new_slope();
        replan();
    endtask

    always @(posedge g2b_l) inject(1'b0);
    always @(posedge g2b_h) inject(1'b1);

    // ------------------------------------------------------------------ swdrv
    // Drives follow their phase T_ON after a rise; at a fall the switch on the stiff node opens
    // first: B (to IN) in phi2, A (to VSSA) in phi1.
    initial {g1a_l, g1b_l, g2a_l, g2b_l, g1a_h, g1b_h, g2a_h, g2b_h} = '0;
    always @(phi1_l) begin g1a_l <= #(phi1_l ? T_ON : T_OFF1) phi1_l; g1b_l <= #(phi1_l ? T_ON : T_OFF2) phi1_l; end
    always @(phi2_l) begin g2b_l <= #(phi2_l ? T_ON : T_OFF1) phi2_l; g2a_l <= #(phi2_l ? T_ON : T_OFF2) phi2_l; end
    always @(phi1_h) begin g1a_h <= #(phi1_h ? T_ON : T_OFF1) phi1_h; g1b_h <= #(phi1_h ? T_ON : T_OFF2) phi1_h; end
    always @(phi2_h) begin g2b_h <= #(phi2_h ? T_ON : T_OFF1) phi2_h; g2a_h <= #(phi2_h ? T_ON : T_OFF2) phi2_h; end

    // ------------------------------------------------------------------ phase order
    // Per array: phi1 and phi2 never high together; phi2 rises only after a recharge (phi1 high
    // at least two ticks) that ended at least T_GAP before; phi2 lasts three ticks; phi1 rises
    // only T_GAP after phi2 fell. Any other order stops the run.
    real t1r[2], t1f[2], t2r[2], t2f[2];
    bit  recharged[2];
    initial for (int r = 0; r < 2; r++) begin
        t1r[r] = -1.0; t1f[r] = -1e9; t2r[r] = -1.0; t2f[r] = -1e9; recharged[r] = 1'b0;
    end

    task automatic phase_edge(input int r, input bit ph2, input bit rise, input bit other);
        string arr;
        real t;
        t = $realtime;
        arr = r ? "high" : "low";
        if (rise && other)
            $fatal(1, "model: phase order: %s range, phi%0d rose at %.3f ns while phi%0d was high",
                   arr, ph2 ? 2 : 1, t, ph2 ? 1 : 2);
        if (ph2 && rise) begin
            if (!recharged[r])
                $fatal(1, "model: phase order: %s range, phi2 rose at %.3f ns with no recharge (phi1 of at least %.0f ns) before it", arr, t, T_RECH);
            if (t - t1f[r] < T_GAP)
                $fatal(1, "model: phase order: %s range, phi2 rose at %.3f ns, %.3f ns after phi1 fell", arr, t, t - t1f[r]);
            t2r[r] = t;
            recharged[r] = 1'b0;
        end else if (ph2) begin
            if (t2r[r] < 0.0 || t - t2r[r] - T_XFER > 1.0 || t - t2r[r] - T_XFER < -1.0)
                $fatal(1, "model: phase order: %s range, phi2 fell at %.3f ns after %.3f ns high (a transfer lasts %.0f ns)", arr, t, t - t2r[r], T_XFER);
            t2f[r] = t;
        end else if (rise) begin
            if (t - t2f[r] < T_GAP)
                $fatal(1, "model: phase order: %s range, phi1 rose at %.3f ns, %.3f ns after phi2 fell", arr, t, t - t2f[r]);
            t1r[r] = t;
        end else begin
            if (t1r[r] >= 0.0 && t - t1r[r] >= T_RECH - 1.0) recharged[r] = 1'b1;
            t1f[r] = t;
        end
    endtask

    always @(posedge phi1_l) phase_edge(0, 1'b0, 1'b1, phi2_l);
    always @(negedge phi1_l) if (rst_n) phase_edge(0, 1'b0, 1'b0, phi2_l);
    always @(posedge phi2_l) phase_edge(0, 1'b1, 1'b1, phi1_l);
    always @(negedge phi2_l) if (rst_n) phase_edge(0, 1'b1, 1'b0, phi1_l);
    always @(posedge phi1_h) phase_edge(1, 1'b0, 1'b1, phi2_h);
    always @(negedge phi1_h) if (rst_n) phase_edge(1, 1'b0, 1'b0, phi2_h);
    always @(posedge phi2_h) phase_edge(1, 1'b1, 1'b1, phi1_h);
    always @(negedge phi2_h) if (rst_n) phase_edge(1, 1'b1, 1'b0, phi1_h);
endmodule
