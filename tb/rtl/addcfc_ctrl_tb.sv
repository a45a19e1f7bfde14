`timescale 1ns/10ps
// addcfc_ctrl_tb: RTL bench of the conversion controller (Icarus, -g2012).
//
// A behavioural integrator drives the controller: VINT += I*dt/C_f each nanosecond; each
// transfer removes one step while its phi2 is high (settling with tau = 30 ns, the rest
// at phi2's fall); cmp = VINT > VTH with 5 mV of hysteresis and 20 ns of delay (the
// comparator's budget); ovr = VINT > VOVR with the same delay. Both arrays' steps are
// normalised to 1 V, so an input is given as a fraction of the active range's full
// scale, one transfer every 7 ticks (350 ns). Some tests drive cmp or ovr directly, with
// no input. With ADDCFC_TB_MODEL defined the real-number model (model/addcfc_model.sv,
// its parameters as plusargs) stands in for the integrator and holds the controller: the
// input is the same fraction of the active array's q_r every 350 ns, and the tests that
// drive cmp or ovr force the controller's inputs inside the model.
//
// Checkers run through every test:
//   phases   per array, at each phase edge: phi2 rises one tick after phi1 fell, stays
//            high 3 ticks, phi1 rises one tick after phi2 fell and stays high 2 ticks or
//            more; no overlap; edges on clock edges. Only RST_N may cut phi2, and then
//            phi1 still rises a tick or more after phi2 fell.
//   ticks    at every tick: outputs known; never both arrays out of phi1 at once; in reset
//            all phases low and COUNT, WIN, OVF, RANGE_Q clear; COUNT, TICKS, OVF, RANGE_Q
//            unchanged between WINs; WIN one tick wide and never missing.
//   windows  at every WIN: at the first tick at or after the nominal edge at which phi2 has
//            been low 3 ticks and does not rise, at most 7 ticks late. The nominal edges
//            are 2*tw ticks apart from release, tw read at release and then at the first
//            rising edge after each WIN tick, for the window that WIN opens (R28). TICKS =
//            distance between WINs (0 until the first); COUNT = phi2 rises the bench counted in
//            the window; all on one array, the one RANGE_Q names; OVF against the bench's
//            own reading of idle decision slots and of ovr.
// Each test prints one line (its checks and failures, and its figures); each failed check
// is printed as a miss. The end prints 'failures = N' and 'checks = M'.
//
// ADDCFC_TB_CW (default 24) is the width of COUNT the bench expects. The product's COUNT
// cannot saturate (a window holds at most 4.8 M transfers); a copy of the controller with a
// 5-bit count, patched in build/, is run with ADDCFC_TB_CW=5 to check saturation and OVF.
`ifndef ADDCFC_TB_CW
`define ADDCFC_TB_CW 24
`endif
module addcfc_ctrl_tb;
    localparam int     TB_CW = `ADDCFC_TB_CW;
    localparam longint CMAX  = (longint'(1) << TB_CW) - 1;   // COUNT saturates here

    // ================================================================ bookkeeping
    int    checks = 0, fails = 0, t_checks = 0, t_fails = 0, miss_prints = 0;
    string tname = "powerup";

    task automatic chk(input bit ok, input string what);
        checks++;
        if (!ok) begin
            fails++;
            if (miss_prints < 10)
                $display("    miss [%s] at %0.2f ns: %s", tname, $realtime, what);
            miss_prints++;
        end
    endtask

    task automatic test_begin(input string name);
        tname = name; t_checks = checks; t_fails = fails; miss_prints = 0;
    endtask

    task automatic test_end(input string figures);
        $display("test %-10s checks = %6d  failures = %4d  %s",
                 tname, checks - t_checks, fails - t_fails, figures);
        if (miss_prints > 10) $display("    (%0d misses in all in %s)", miss_prints, tname);
    endtask

    // ================================================================ DUT
    logic        clk = 1'b0;
    always #50 clk = ~clk;                 // 10 MHz: edges at multiples of 50 ns; tick n at n*50 ns
    logic        rst_n = 1'b0;             // low from the start; the flops start at X
    logic        range_pin = 1'b0;
    logic [23:0] tw = 24'd200;
    logic        cmp, ovr;
    logic        phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q;
    logic [23:0] count;
    logic [25:0] ticks;

`ifdef ADDCFC_TB_MODEL
    real  i_ch = 0.0;
    logic cmp_m, ovr_m;                    // the model's comparator and overload detector
    addcfc_model u (
        .clk(clk), .rst_n(rst_n), .range(range_pin), .tw(tw), .i_ch(i_ch),
        .win(win), .ovf(ovf), .range_q(range_q), .count(count), .ticks(ticks),
        .phi1_l(phi1_l), .phi2_l(phi2_l), .phi1_h(phi1_h), .phi2_h(phi2_h),
        .g1a_l(), .g1b_l(), .g2a_l(), .g2b_l(), .g1a_h(), .g1b_h(), .g2a_h(), .g2b_h(),
        .cmp(cmp_m), .ovr(ovr_m));
`else
    addcfc_ctrl dut (
        .clk(clk), .rst_n(rst_n), .range(range_pin), .cmp(cmp), .ovr(ovr), .tw(tw),
        .phi1_l(phi1_l), .phi2_l(phi2_l), .phi1_h(phi1_h), .phi2_h(phi2_h),
        .win(win), .ovf(ovf), .range_q(range_q), .count(count), .ticks(ticks));
`endif

    // ================================================================ integrator
    localparam real T_FS = 350.0;          // ns per transfer at full scale
    real  frac = 0.0, frac_extra = 0.0;    // input, as a fraction of full scale
    bit   cmp_forced = 1, cmp_force = 0;   // 1: cmp driven by the test
    bit   ovr_forced = 1, ovr_force = 0;   // 1: ovr driven by the test
    logic ovr_pulse = 1'b0;                // added to the integrator's ovr

`ifdef ADDCFC_TB_MODEL
    // The controller's comparator inputs inside the model, forced onto these nets: the model's
    // own outputs, or the test's levels (Icarus forces a net continuously, an expression once).
    wire cmp_sel = cmp_forced ? cmp_force : cmp_m;
    wire ovr_sel = ovr_forced ? ovr_force : (ovr_m | ovr_pulse);
    initial begin
        force u.cmp_c = cmp_sel;
        force u.ovr_c = ovr_sel;
    end
    assign cmp = u.cmp_c;
    assign ovr = u.ovr_c;

    // the input: the fraction of the routed array's full scale, q_r per 350 ns
    always @(frac, frac_extra, u.u_ctrl.route)
        i_ch = (frac + frac_extra) * ((u.u_ctrl.route === 1'b1) ? u.q_h : u.q_l) / (T_FS * 1e-9);

    // VINT's extremes over the run (at the model's events): its limits are reached
    real vint_min = 1e9, vint_max = -1e9;
    always @(u.ev) begin : vint_span
        real v;
        v = u.vint_at(u.now_s());
        if (v < vint_min) vint_min = v;
        if (v > vint_max) vint_max = v;
    end

    // VINT half a step below VTH on the pin's range, as the channel starts (R6)
    task automatic integ_start(input real f);
        frac = f; frac_extra = 0.0;
        #0 u.set_vint(u.vth - ((range_pin === 1'b1) ? u.q_h : u.q_l) / u.k_eff / 2.0);
        cmp_forced = 0; ovr_forced = 0;
    endtask
`else
    localparam real VTH = 1.77, VOVR = 2.56, HYS = 0.005, STEP = 1.0;
    localparam real K_SETTLE = 0.0328;     // 1 - exp(-1 ns / 30 ns)
    real  vint = VTH - 0.5, q_rem = 0.0;
    logic cmp_int = 1'b0, ovr_int = 1'b0, cmp_dly = 1'b0, ovr_dly = 1'b0;
    logic p2l_seen = 1'b0, p2h_seen = 1'b0;
    assign cmp = cmp_forced ? cmp_force : cmp_dly;
    assign ovr = ovr_forced ? ovr_force : (ovr_dly | ovr_pulse);

    // Runs half a nanosecond off the clock grid, so that it samples settled phases and its
    // comparator edges never coincide with a clock edge.
    initial begin
        #0.5;
        forever begin
            vint += (frac + frac_extra) * STEP / T_FS;
            if ((phi2_l === 1'b1 && !p2l_seen) || (phi2_h === 1'b1 && !p2h_seen))
                q_rem += STEP;
            if (phi2_l === 1'b1 || phi2_h === 1'b1) begin
                vint  -= q_rem * K_SETTLE;
                q_rem -= q_rem * K_SETTLE;
            end else if (q_rem != 0.0) begin
                vint -= q_rem;             // what settling had left, at phi2's fall
                q_rem = 0.0;
            end
            p2l_seen = (phi2_l === 1'b1);
            p2h_seen = (phi2_h === 1'b1);
            if (vint > VTH + HYS / 2) cmp_int = 1'b1;
            else if (vint < VTH - HYS / 2) cmp_int = 1'b0;
            ovr_int = (vint > VOVR);
            #1;
        end
    end
    always @(cmp_int) cmp_dly <= #20 cmp_int;   // transport delay: no pulse is swallowed
    always @(ovr_int) ovr_dly <= #20 ovr_int;

    task automatic integ_start(input real f);
        vint = VTH - 0.5; q_rem = 0.0;     // half a step below VTH, as the channel starts
        frac = f; frac_extra = 0.0;
        cmp_forced = 0; ovr_forced = 0;
    endtask
`endif

    // cmp driven by the test (ovr held low), with no input
    task automatic drive_cmp(input bit c);
        cmp_forced = 1; cmp_force = c; ovr_forced = 1; ovr_force = 0;
        frac = 0.0; frac_extra = 0.0;
    endtask

    // ================================================================ reset and ticks
    localparam int RB = 4096, RM = RB - 1;     // ring of per-tick samples (> 2 windows of tw = 200)
    bit     s_p1l[RB], s_p2l[RB], s_p1h[RB], s_p2h[RB], s_win[RB], s_rst[RB], ovr_e[RB], rise_e[RB];
    int     tw_e[RB];                          // tw at each edge
    bit     running = 0;                       // window tracking valid (release tick known)
    longint r0 = 0;                            // release tick: the rising edge rst_s_n rises on
    int     rst_gen = 0;
    bit     rst_touched = 0;                   // RST_N low at some time since the last sample
    real    t_pin = -1.0e9;                    // time of the last RANGE pin change

    function automatic longint tick_at(input real t);
        return longint'($rtoi(t / 50.0 + 0.5));
    endfunction

    always @(negedge rst_n) begin
        rst_gen++; running = 0; rst_touched = 1;
    end
    always @(posedge rst_n) begin : release_tracker
        int g;
        g = rst_gen;
        @(posedge clk); @(posedge clk);       // the reset synchroniser: two rising edges
        if (g == rst_gen && rst_n === 1'b1) begin
            r0 = tick_at($realtime);
            start_tracking();
        end
    end
    always @(range_pin) t_pin = $realtime;
    always @(clk) begin                        // ovr and tw at each edge, and its direction
        ovr_e[tick_at($realtime) & RM] = (ovr === 1'b1);
        tw_e[tick_at($realtime) & RM] = int'(tw);
        rise_e[tick_at($realtime) & RM] = (clk === 1'b1);
    end
    always @(clk) begin
        #1 sample_tick(tick_at($realtime - 1.0));
    end

    // ================================================================ window tracking
    longint w_prev, n_next, n_nom;             // last WIN tick; next nominal edge; the last one
    int     tw_cur;                            // tw of the window in progress, as the bench reads it
    bit     reload_due;                        // tw not read yet for the window in progress
    longint reload_after;                      // read at the first rising edge from this tick
    int     kwin, rises_l, rises_h;            // windows since release; phi2 rises in this window
    bit     idle_seen, missing, route_known, route_exp;
    int     ambiguous = 0, late_max = 0, sat_windows = 0;
    int     align_cov[8];                      // nominal edge at tick 0..6 of a cycle; 7 = idle
    logic [23:0] h_count; logic [25:0] h_ticks; logic h_ovf, h_rq;   // outputs held since WIN
    // Records of every window, for the tests' own statements.
    localparam int NREC = 4096;
    int     nwin = 0;
    bit     rec_ovf[NREC], rec_noidle[NREC], rec_ovr_must[NREC], rec_ovr_may[NREC], rec_rq[NREC];
    int     rec_count[NREC], rec_late[NREC], rec_align[NREC], rec_tw[NREC];
    real    rec_t[NREC];

    function automatic bit p1a(input longint n);    // active array in phi1 (both arrays high)
        return s_p1l[n & RM] && s_p1h[n & RM];
    endfunction
    function automatic bit p2a(input longint n);
        return s_p2l[n & RM] || s_p2h[n & RM];
    endfunction
    // A tick at which phi2 has been low for 3 ticks and does not rise.
    function automatic bit legal(input longint n);
        return !p2a(n - 3) && !p2a(n - 2) && !p2a(n - 1) && !p2a(n);
    endfunction

    // tw at release is the first window's (the controller follows the pin in reset)
    task automatic start_tracking();
        running = 1; kwin = 0; w_prev = r0;
        tw_cur = int'(tw); n_nom = r0; n_next = r0 + 2 * longint'(tw_cur); reload_due = 0;
        rises_l = 0; rises_h = 0; idle_seen = 0; missing = 0;
        h_count = '0; h_ticks = '0; h_ovf = 1'b0; h_rq = 1'b0;
        // The first window runs on the pin as synchronised at release.
        route_known = ($realtime - t_pin > 350.0); route_exp = range_pin;
    endtask

    task automatic process_win(input longint n);
        bit     early_ok, must, may, noidle, exp_set, exp_clr;
        longint tau;
        int     late, a;
        longint exp_count;
        late = int'(n - n_next);
        if (late > late_max) late_max = late;
        chk(late >= 0 && late <= 7, $sformatf("WIN %0d ticks from its nominal edge", late));
        chk(legal(n), "WIN at a tick where phi2 has not been low 3 ticks or rises");
        early_ok = 1;
        for (tau = n_next; tau < n; tau++) if (legal(tau)) early_ok = 0;
        chk(early_ok, "WIN later than the first legal tick");
        chk(ticks == 26'(n - w_prev), $sformatf("TICKS = %0d, WINs %0d ticks apart", ticks, n - w_prev));
        exp_count = (rises_l + rises_h > CMAX) ? CMAX : rises_l + rises_h;
        if (exp_count == CMAX) sat_windows++;
        chk(count == 24'(exp_count),
            $sformatf("COUNT = %0d, bench counted %0d phi2 rises", count, rises_l + rises_h));
        if (rises_l > 0 && rises_h > 0) chk(0, "transfers on both arrays in one window");
        else if (rises_l + rises_h > 0)
            chk(range_q == (rises_h > 0), "RANGE_Q is not the array the window ran on");
        if (route_known) chk(range_q == route_exp, "RANGE_Q is not the range synchronised at the edge");
        // OVF: the bench's reading. ovr at an edge reaches the flag two or three ticks later.
        must = 0; may = 0;
        for (tau = w_prev; tau <= n - 3; tau++) if (ovr_e[tau & RM]) must = 1;
        for (tau = w_prev - 4; tau <= n; tau++) if (ovr_e[tau & RM]) may = 1;
        noidle  = !idle_seen;
        exp_set = noidle || must || (exp_count == CMAX);
        exp_clr = !noidle && !may && (exp_count != CMAX);
        if (exp_set)      chk(ovf === 1'b1, $sformatf("OVF clear (no idle slot %0b, ovr %0b)", noidle, must));
        else if (exp_clr) chk(ovf === 1'b0, "OVF set with idle slots and no overload");
        else              ambiguous++;
        // Where the nominal edge fell in the transfer cycle (coverage).
        a = 7;
        for (int j = 6; j >= 0; j--)           // the latest phi1 fall wins
            if (p1a(n_next - j - 1) && !p1a(n_next - j) && n_next - j - 1 > r0) a = j;
        align_cov[a]++;
        if (nwin < NREC) begin
            rec_ovf[nwin] = ovf; rec_noidle[nwin] = noidle; rec_ovr_must[nwin] = must;
            rec_ovr_may[nwin] = may; rec_rq[nwin] = range_q; rec_count[nwin] = count;
            rec_late[nwin] = late; rec_align[nwin] = a; rec_t[nwin] = n * 50.0;
            rec_tw[nwin] = tw_cur;
        end
        nwin++;
        // The range of the next window: the pin, if it held still over the synchroniser.
        route_known = (n * 50.0 - t_pin > 250.0);
        route_exp   = range_pin;
        h_count = count; h_ticks = ticks; h_ovf = ovf; h_rq = range_q;
        // The next window's length is read at the first rising edge after the WIN tick;
        // until then the next nominal edge assumes tw as it stands.
        kwin++; w_prev = n; n_nom = n_next;
        reload_due = 1; reload_after = n + 2; n_next = n_nom + 2 * longint'(tw);
        rises_l = 0; rises_h = 0; idle_seen = 0; missing = 0;
    endtask

    task automatic sample_tick(input longint n);
        int  i, ip;
        bit  outs_known, win_rise, rise_l, rise_h, in_reset;
        i = n & RM; ip = (n - 1) & RM;
        s_p1l[i] = (phi1_l === 1'b1); s_p2l[i] = (phi2_l === 1'b1);
        s_p1h[i] = (phi1_h === 1'b1); s_p2h[i] = (phi2_h === 1'b1);
        s_win[i] = (win === 1'b1);
        s_rst[i] = rst_touched || !rst_n; rst_touched = 0;
        outs_known = ((^{phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count, ticks}) !== 1'bx);
        if (n >= 2) chk(outs_known, $sformatf("an output is unknown: %b%b%b%b %b%b%b %h %h", phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count, ticks));
        in_reset = !running || n <= r0;
        if (in_reset) begin
            if (n >= 2) chk({phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q} === 7'b0 && count === '0
                            && ticks === '0, "in reset: a phase, WIN, OVF, RANGE_Q, COUNT or TICKS not clear");
            return;
        end
        if (reload_due && n >= reload_after && rise_e[i]) begin
            reload_due = 0; tw_cur = tw_e[i]; n_next = n_nom + 2 * longint'(tw_cur);
        end
        // Never both arrays out of their idle phase.
        chk(p1a(n) || (s_p1l[i] && !s_p2l[i]) || (s_p1h[i] && !s_p2h[i]),
            "both arrays out of phi1 at once");
        // After a phi1 fall (outside reset) phi2 rises at the next tick.
        if (s_p1l[(n - 2) & RM] && !s_p1l[ip] && !s_rst[ip] && !s_rst[i] && n - 2 > r0)
            chk(s_p2l[i], "low array: phi1 fell and phi2 did not rise a tick later");
        if (s_p1h[(n - 2) & RM] && !s_p1h[ip] && !s_rst[ip] && !s_rst[i] && n - 2 > r0)
            chk(s_p2h[i], "high array: phi1 fell and phi2 did not rise a tick later");
        win_rise = s_win[i] && !s_win[ip];
        if (s_win[i] && s_win[ip]) chk(0, "WIN wider than one tick");
        if (win_rise) process_win(n);
        else chk(count === h_count && ticks === h_ticks && ovf === h_ovf && range_q === h_rq,
                 "COUNT, TICKS, OVF or RANGE_Q changed away from a WIN");
        rise_l = s_p2l[i] && !s_p2l[ip];
        rise_h = s_p2h[i] && !s_p2h[ip];
        rises_l += rise_l; rises_h += rise_h;
        // Decision slot: phi1 high for the two ticks before; idle if phi1 stays high.
        if (p1a(n - 2) && p1a(n - 1) && n - 2 > r0 && p1a(n)) idle_seen = 1;
        if (!missing && n > n_next + 7) begin
            chk(0, "no WIN within 7 ticks of the nominal edge"); missing = 1;
        end
    endtask

    // ================================================================ phase checker
    real t1f[2] = '{0.0, 0.0}, t1r[2] = '{0.0, 0.0}, t2r[2] = '{0.0, 0.0}, t2f[2] = '{0.0, 0.0};
    bit  p2_since[2] = '{0, 0}, rst_since[2] = '{0, 0};
    int  phase_edges = 0;
    always @(negedge rst_n) begin rst_since[0] = 1; rst_since[1] = 1; end

    task automatic phase_ev(input int a, input int ph, input logic v);
        real t;
        bit  on_edge;
        logic p1, p2;
        string arr;
        t = $realtime;
        if (t < 100.0) return;                           // power-up: X to 0
        arr = a ? "high" : "low";
        p1 = a ? phi1_h : phi1_l;
        p2 = a ? phi2_h : phi2_l;
        on_edge = ($rtoi(t * 100.0 + 0.5) % 5000) == 0;  // on a multiple of 50 ns
        phase_edges++;
        chk(v !== 1'bx && v !== 1'bz, {arr, ": a phase went unknown"});
        chk(!(p1 === 1'b1 && p2 === 1'b1), {arr, ": phi1 and phi2 high together"});
        if (ph == 2 && v === 1'b1) begin                 // phi2 rises
            chk(on_edge && rst_n === 1'b1, {arr, ": phi2 rose off a clock edge or in reset"});
            chk(t - t1f[a] == 50.0, $sformatf("%s: phi2 rose %0.1f ns after phi1 fell", arr, t - t1f[a]));
            t2r[a] = t; p2_since[a] = 1;
        end else if (ph == 2) begin                      // phi2 falls
            if (rst_n === 1'b1)
                chk(on_edge && t - t2r[a] == 150.0, $sformatf("%s: transfer %0.1f ns", arr, t - t2r[a]));
            else
                chk(t - t2r[a] <= 150.0, {arr, ": phi2 held past 3 ticks in reset"});
            t2f[a] = t;
        end else if (v === 1'b1) begin                   // phi1 rises
            chk(on_edge, {arr, ": phi1 rose off a clock edge"});
            if (p2_since[a]) begin
                chk(t - t2f[a] >= 50.0, $sformatf("%s: phi1 rose %0.1f ns after phi2 fell", arr, t - t2f[a]));
                if (!rst_since[a])
                    chk(t - t2f[a] == 50.0, $sformatf("%s: recharge gap %0.1f ns", arr, t - t2f[a]));
            end
            t1r[a] = t;
        end else begin                                   // phi1 falls
            if (rst_n === 1'b1) begin
                chk(on_edge, {arr, ": phi1 fell off a clock edge"});
                chk(t - t1r[a] >= 100.0, $sformatf("%s: phi1 high only %0.1f ns", arr, t - t1r[a]));
            end
            t1f[a] = t; p2_since[a] = 0; rst_since[a] = !rst_n;
        end
    endtask
    always @(phi1_l) #0 phase_ev(0, 1, phi1_l);
    always @(phi2_l) #0 phase_ev(0, 2, phi2_l);
    always @(phi1_h) #0 phase_ev(1, 1, phi1_h);
    always @(phi2_h) #0 phase_ev(1, 2, phi2_h);

    // ================================================================ helpers
    task automatic do_reset(input real hold_ns);
        rst_n = 1'b0;
        #(hold_ns);
        rst_n = 1'b1;
    endtask
    // Waits for k WINs; a WIN that does not come within two window lengths is a miss, and
    // the test goes on (a controller that stops making WINs must not hang the bench).
    function automatic real tw_wait();         // the longest window in play, in clocks
        return (real'(tw) > real'(tw_cur)) ? real'(tw) : real'(tw_cur);
    endfunction
    task automatic wait_wins(input int k);
        repeat (k) begin
            fork
                @(posedge win);
                #(2.0 * (2.0 * tw_wait() + 14.0) * 50.0);
            join_any
            disable fork;
            if (win !== 1'b1) chk(0, "no WIN within two window lengths");
        end
        #2;                                  // let the bench's own WIN processing run
    endtask
    // Reset on a quiet grid point (25 ns off the clock), with tw changed in reset.
    task automatic restart(input int new_tw, input bit rng);
        @(posedge clk); #25;
        rst_n = 1'b0; #1;
        tw = 24'(new_tw); range_pin = rng;
        #499; rst_n = 1'b1;
    endtask

    // ================================================================ tests
    int lat_worst_ns100, lat_best_ns100;

    // Power-up: flops at X, RST_N low from time 0; the clock runs.
    task automatic t_powerup();
        real t_known;
        test_begin("powerup");
        drive_cmp(0);
        t_known = -1.0;
        while ($realtime < 1000.0) begin
            if (t_known < 0 && ((^{phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count, ticks}) !== 1'bx))
                t_known = $realtime;
            #1;
        end
        chk(t_known >= 0 && t_known <= 150.0, $sformatf("outputs known only at %0.0f ns", t_known));
        #10 rst_n = 1'b1;                          // off the clock edges
        #2000;
        chk(phi1_l === 1'b1 && phi1_h === 1'b1 && phi2_l === 1'b0 && phi2_h === 1'b0,
            "after release both arrays not in phi1");
        test_end($sformatf("outputs known %0.0f ns after power-up (the first clock edge at 50 ns)", t_known));
    endtask

    // Phase order and gaps on all four phases: the loop at several inputs, both ranges.
    task automatic t_phase();
        real fr[5] = '{0.1, 0.5, 0.9, 0.99, 1.1};
        int  e0;
        test_begin("phase");
        e0 = phase_edges;
        restart(100, 0);
        for (int r = 0; r < 2; r++) begin
            range_pin = r[0];
            for (int k = 0; k < 5; k++) begin
                integ_start(fr[k]);
                wait_wins(2);
            end
        end
        test_end($sformatf("%0d phase edges checked, inputs 0.1 to 1.1 of full scale, both ranges",
                           phase_edges - e0));
    endtask

    // Latency from a cmp rise to the phi2 rise, the cmp edge stepped over a whole clock
    // period in 0.25 ns steps, the controller idle before each (R9).
    task automatic t_latency();
        real tc, lat, worst, best;
        int  n;
        test_begin("latency");
        restart(200, 0);
        drive_cmp(0);
        worst = 0.0; best = 1.0e9; n = 0;
        for (int r = 0; r < 2; r++) begin
            range_pin = r[0];
            wait_wins(1);                                // the range takes effect at a WIN
            for (int k = (r == 1) ? 4 : 1; k <= 400; k += (r == 1) ? 4 : 1) begin   // high range: 1 ns steps
                @(posedge clk);
                #(300.0 + k * 0.25);                     // offset k/4 ns past a rising edge
                cmp_force = 1'b1; tc = $realtime;
                fork
                    @(posedge phi2_l or posedge phi2_h);
                    #400;
                join_any
                disable fork;
                lat = $realtime - tc;
                chk(lat > 0.0 && lat <= 200.0 && (phi2_l === 1'b1 || phi2_h === 1'b1),
                    $sformatf("latency %0.2f ns at offset %0.2f ns", lat, k * 0.25));
                if (lat > worst) worst = lat;
                if (lat < best) best = lat;
                n++;
                cmp_force = 1'b0;
                #1000;                                   // the transfer ends; the FSM idles
            end
        end
        lat_worst_ns100 = $rtoi(worst * 100.0 + 0.5);
        lat_best_ns100  = $rtoi(best * 100.0 + 0.5);
        test_end($sformatf("%0d cmp edges: latency worst %0.2f ns, best %0.2f ns (limit 200 ns)",
                           n, worst, best));
    endtask

    // Window edges over all phase alignments (R3).
    task automatic t_edge();
        int c0[8], miss_cov;
        string cov;
        test_begin("edge");
        foreach (align_cov[j]) c0[j] = align_cov[j];
        // Every slot taken: 2*tw = 400 = 1 (mod 7), so each window's nominal edge falls one
        // tick further into the cycle: all seven alignments in seven windows.
        restart(200, 0);
        drive_cmp(1);
        wait_wins(9);
        // Idle: every tick legal, no lateness.
        cmp_force = 0;
        wait_wins(3);
        // The loop at mid scale with other window lengths (2*tw = 4 and 6 mod 7), both ranges.
        restart(37, 0);  integ_start(0.6);  wait_wins(12);
        restart(101, 1); integ_start(0.85); wait_wins(8);
        restart(200, 1); integ_start(0.3);  wait_wins(3);
        miss_cov = 0; cov = "";
        for (int j = 0; j < 8; j++) begin
            cov = {cov, $sformatf(" %0d", align_cov[j] - c0[j])};
            if (align_cov[j] == c0[j]) miss_cov++;
        end
        chk(miss_cov == 0, $sformatf("%0d alignments not covered", miss_cov));
        test_end($sformatf("edges at cycle tick 0..6, idle:%s; latest WIN %0d ticks; OVF ambiguous %0d",
                           cov, late_max, ambiguous));
    endtask

    // OVF clear at 95% and set at 105% of full scale (R4), both ranges.
    task automatic t_ovf();
        int w0, set95, n95, set105, n105;
        test_begin("ovf");
        set95 = 0; n95 = 0; set105 = 0; n105 = 0;
        for (int r = 0; r < 2; r++) begin
            // 95%: bursts, but idle slots in every window.
            restart(200, r[0]); integ_start(0.95);
            w0 = nwin; wait_wins(6);
            for (int k = w0 + 1; k < nwin; k++) begin
                // Clear, unless COUNT saturated (only a narrowed copy can saturate).
                chk(rec_ovf[k] == (rec_count[k] == CMAX), $sformatf("OVF set at 95%% in window %0d", k - w0 + 1));
                set95 += rec_ovf[k]; n95++;
            end
            // 105% with the overload detector held low: the idle-slot rule alone.
            restart(200, r[0]); integ_start(1.05); ovr_forced = 1; ovr_force = 0;
            w0 = nwin; wait_wins(6);
            for (int k = w0 + 1; k < nwin; k++) begin
                chk(rec_ovf[k] == 1, $sformatf("OVF clear at 105%% in window %0d", k - w0 + 1));
                set105 += rec_ovf[k]; n105++;
            end
            // 105% with the overload detector live.
            restart(200, r[0]); integ_start(1.05);
            w0 = nwin; wait_wins(4);
            for (int k = w0 + 1; k < nwin; k++) begin
                chk(rec_ovf[k] == 1, $sformatf("OVF clear at 105%% (ovr live) in window %0d", k - w0 + 1));
                set105 += rec_ovf[k]; n105++;
            end
        end
        test_end($sformatf("OVF set in %0d of %0d windows at 95%%, %0d of %0d at 105%%",
                           set95, n95, set105, n105));
    endtask

    // Partial-window overload (second review, case 1): OVF set for a window in which ovr
    // pulses and for each later window while it is high, clear again after.
    task automatic t_ovr();
        int  w0, kp, ks, set_in, n_in;
        bit  clear_after;
        string after;
        test_begin("ovr");
        // the high range: with the model, the low range's 31 mV steps take VINT to VOVR too slowly
        restart(200, 1); integ_start(0.5);
        wait_wins(2);
        // A 200 ns pulse in mid window.
        kp = nwin;
        #(10000.0); ovr_pulse = 1'b1; #200; ovr_pulse = 1'b0;
        wait_wins(2);
        chk(rec_ovf[kp] == 1, "OVF clear for the window with a 200 ns ovr pulse");
        chk(rec_ovf[kp + 1] == 0, "OVF set for the window after the ovr pulse");
        // A 1 us burst at 5x full scale: VINT well above VOVR for part of a window.
        w0 = nwin;
        #(5000.0); frac_extra = 4.5; #1000; frac_extra = 0.0;
        wait_wins(4);
        // A long overload, 1.3x full scale for 50 us: ovr high over several windows.
        ks = nwin;
        #(7000.0); frac_extra = 0.8; #50000; frac_extra = 0.0;
        wait_wins(6);
        // Each window that saw ovr is flagged; after the last, the first quiet one is clear.
        set_in = 0; n_in = 0; clear_after = 0;
        for (int k = w0; k < nwin; k++) begin
            if (rec_ovr_must[k]) begin
                chk(rec_ovf[k] == 1, $sformatf("OVF clear in window %0d with ovr high", k - w0));
                set_in += rec_ovf[k]; n_in++;
            end
        end
        for (int k = nwin - 1; k > ks; k--)
            if (!rec_ovr_may[k] && rec_ovr_may[k - 1]) begin
                chk(rec_ovf[k] == 0 && !rec_noidle[k], "OVF set in the first window after the overload");
                clear_after = 1;
            end
        chk(clear_after, "no quiet window after the long overload");
        after = clear_after ? "clear" : "no quiet window";
        chk(n_in >= 4, $sformatf("only %0d windows saw ovr", n_in));
        test_end($sformatf("OVF %0d in the pulse's window, %0d in the next; %0d of %0d windows with ovr flagged; %s after",
                           rec_ovf[kp], rec_ovf[kp + 1], set_in, n_in, after));
    endtask

    // RANGE changes at every tick of the cycle (R5): routing only at WIN, no cut transfer,
    // each transfer on its array and in its window, RANGE_Q names the window's array.
    task automatic t_range();
        int  cov[7], ncov, tick_in_cycle;
        longint nt, lastfall;
        real t_to;
        string s;
        test_begin("range");
        foreach (cov[j]) cov[j] = 0;
        // Every slot taken; the pin toggles at 20 ticks before the nominal edge to 1 after,
        // one tick later each window, so the toggle lands on every tick of the cycle.
        restart(200, 0);
        drive_cmp(1);
        wait_wins(1);
        for (int j = 0; j < 22; j++) begin
            nt = n_next;
            t_to = (nt - 20 + j) * 50.0 + 10.0 - $realtime;
            if (t_to > 2.0 * (2.0 * tw_wait() + 14.0) * 50.0)
                chk(0, "the next nominal edge is out of reach: WINs come too often");
            else if (t_to > 0.0)
                #(t_to);
            range_pin = ~range_pin;
            lastfall = -1;
            for (longint m = tick_at($realtime) - 8; m < tick_at($realtime); m++)
                if (p1a(m - 1) && !p1a(m)) lastfall = m;    // the latest phi1 fall wins
            if (lastfall >= 0) begin
                tick_in_cycle = int'(tick_at($realtime - 10.0) - lastfall) % 7;
                cov[tick_in_cycle]++;
            end
            wait_wins(1);
        end
        // The loop at 0.8 of full scale, the pin toggled at varied points in the window.
        integ_start(0.8);
        for (int j = 0; j < 14; j++) begin
            #(1000.0 + j * 1370.0 + 3.0);
            range_pin = ~range_pin;
            wait_wins(1);
        end
        wait_wins(1);
        ncov = 0; s = "";
        for (int j = 0; j < 7; j++) begin
            s = {s, $sformatf(" %0d", cov[j])};
            if (cov[j] > 0) ncov++;
        end
        chk(ncov == 7, "range toggles did not cover every tick of the cycle");
        test_end($sformatf("36 range changes; toggles at cycle tick 0..6:%s", s));
    endtask

    // RST_N at every tick of the cycle, long and short (R5): phi2 drops first, phi1 rises a
    // tick or more later, nothing cut out of order, counters clear, the grid restarts.
    task automatic t_reset();
        int  cov[7], ncov;
        real hold, tf;
        string s;
        test_begin("reset");
        foreach (cov[j]) cov[j] = 0;
        restart(20, 0);
        drive_cmp(1);
        wait_wins(1);
        for (int h = 0; h < 2; h++) begin
            for (int j = 0; j < 14; j++) begin
                hold = h ? 12.0 : 300.0;
                range_pin = j[0];                     // the first window after release uses it
                #400;
                @(negedge phi1_l or negedge phi1_h);  // a decision tick that starts a transfer
                tf = $realtime;
                #(j * 25.0 + 5.0);
                cov[(j * 25 + 5) / 50]++;
                rst_n = 1'b0;
                #1;
                chk(phi2_l === 1'b0 && phi2_h === 1'b0 && win === 1'b0 && count === '0 && ovf === 1'b0,
                    $sformatf("1 ns into reset at tick %0d: phi2, WIN, COUNT or OVF not clear", (j * 25 + 5) / 50));
                #(hold - 1.0);
                rst_n = 1'b1;
                wait_wins(2);                          // the first windows after release are checked
            end
        end
        ncov = 0; s = "";
        for (int j = 0; j < 7; j++) begin
            s = {s, $sformatf(" %0d", cov[j])};
            if (cov[j] > 0) ncov++;
        end
        chk(ncov == 7, "resets did not cover every tick of the cycle");
        test_end($sformatf("28 resets (300 ns and 12 ns) at cycle tick 0..6:%s", s));
    endtask

    // Window lengths changed at every window (R28). Each case restarts the controller with the
    // first length of its list, then loads the next at each WIN: at WIN's rise, at WIN's fall
    // (as the d_cosim top does) or in mid-window. The checkers above place each edge and check
    // each TICKS on the lengths as the controller must read them; here the bench checks that
    // reading against the list: the window a WIN opens has the length loaded at that WIN, and
    // one loaded in mid-window goes to the window after.
    localparam int TWS_RISE = 0, TWS_FALL = 1, TWS_MID = 2;
    int tws_late[8], tws_windows = 0, tws_mid_moves = 0;
    int lens[$], m[$];                            // the case's list; the record each WIN closes
    // (module-level queues: Icarus 13 crashes on a queue local to or passed to an automatic task)

    task automatic tws_case(input int mode, input bit rng);
        int  k;
        real dt;
        restart(lens[0], rng);
        m = {};
        for (int j = 0; j < lens.size(); j++) begin
            fork
                @(posedge win);
                #(2.0 * (2.0 * tw_wait() + 14.0) * 50.0);
            join_any
            disable fork;
            if (win !== 1'b1) begin chk(0, "no WIN within two window lengths"); return; end
            m.push_back(nwin);                    // the record this WIN closes
            if (j + 1 < lens.size()) begin
                if (mode == TWS_RISE) tw = 24'(lens[j + 1]);
                else if (mode == TWS_FALL) begin @(negedge win); tw = 24'(lens[j + 1]); end
                else begin
                    #210;                         // past the reload (3 ticks after WIN at most), off the edges
                    dt = tw_cur * 50.0 - 210.0;   // to the middle of the window
                    if (dt > 0.0) #(dt);
                    tw = 24'(lens[j + 1]);
                    if (j > 0 && lens[j + 1] != lens[j]) tws_mid_moves++;
                end
            end
        end
        #2;
        // record m[0] is the first window, lens[0]; record m[j] + 1 the window WIN j opens:
        // lens[j + 1], loaded at that WIN (in mid-window mode lens[j], loaded during the window
        // before), the list's last after its end
        chk(m.size() > 0 && rec_tw[m[0]] == lens[0], "the first window did not run the length set in reset");
        for (int j = 0; j < m.size(); j++) begin
            k = (mode == TWS_MID) ? j : (j + 1 < lens.size()) ? j + 1 : lens.size() - 1;
            if (m[j] + 1 < nwin) begin
                chk(rec_tw[m[j] + 1] == lens[k], $sformatf("window opened by WIN %0d of the list ran %0d clocks, not %0d",
                                                           j, rec_tw[m[j] + 1], lens[k]));
                tws_late[rec_late[m[j] + 1]]++;
                tws_windows++;
            end
        end
    endtask

    task automatic t_tws();
        int ncov;
        string cov;
        test_begin("tws");
        foreach (tws_late[j]) tws_late[j] = 0;
        // every slot taken: lengths 8 to 14 clocks (2*tw = 2, 4, 6, 1, 3, 5, 0 mod 7) and longer
        drive_cmp(1);
        lens = '{200, 8, 9, 10, 11, 12, 13, 14, 8, 8, 15, 16, 17, 18, 19, 20, 21, 8, 37, 8, 101, 9, 200, 8, 12};
        tws_case(TWS_FALL, 0);
        lens = '{13, 8, 200, 10, 9, 14, 12, 11, 8, 8, 30, 8};
        tws_case(TWS_RISE, 1);
        // in mid-window, among them 8 while 100 clocks run past their 8th and 9 in an 8-clock window
        lens = '{8, 100, 8, 9, 14, 8, 200, 11, 8, 13, 13};
        tws_case(TWS_MID, 0);
        // idle: every tick legal
        drive_cmp(0);
        lens = '{9, 8, 10, 8, 11};
        tws_case(TWS_FALL, 0);
        // the loop at 0.7 of full scale, both ranges
        integ_start(0.7);
        lens = '{200, 100, 8, 37, 9, 150, 200, 8, 60, 14, 200};
        tws_case(TWS_FALL, 0);
        lens = '{120, 8, 200, 9, 60, 8, 200};
        tws_case(TWS_MID, 1);
        ncov = 0; cov = "";
        for (int j = 0; j < 7; j++) begin
            cov = {cov, $sformatf(" %0d", tws_late[j])};
            if (tws_late[j] > 0) ncov++;
        end
        chk(ncov == 7, "the changing windows' WINs did not cover every lateness 0 to 6 ticks");
        test_end($sformatf("%0d windows of changing length (8 to 200 clocks); WIN 0..6 ticks late:%s; %0d mid-window changes",
                           tws_windows, cov, tws_mid_moves));
    endtask

    // ================================================================ main
    initial begin
        #20_000_000;                            // the product's run ends near 3.4 ms
        $display("bench time-out at %0.0f ns", $realtime);
        $fatal(1, "time-out");
    end

    initial begin
        t_powerup();
        t_phase();
        t_latency();
        t_edge();
        t_ovf();
        t_ovr();
        t_range();
        t_reset();
        t_tws();
        $display("windows = %0d", nwin);
        $display("windows_saturated = %0d", sat_windows);
        $display("latency_worst_ns = %0.2f", lat_worst_ns100 / 100.0);
        $display("latency_best_ns = %0.2f", lat_best_ns100 / 100.0);
        $display("win_late_max_ticks = %0d", late_max);
`ifdef ADDCFC_TB_MODEL
        $display("model_transfers = %0d", u.n_inj_l + u.n_inj_h);
        $display("model_vint_min_v = %0.4f", vint_min);
        $display("model_vint_max_v = %0.4f", vint_max);
`endif
        $display("failures = %0d", fails);
        $display("checks = %0d", checks);
        $finish;
    end
endmodule
