`timescale 1ns/1fs
// addcfc_model_tb: the board around the real-number model, as the transistor benches have it
// (spice/bench_sources.spice): the 10 MHz clock with its first rising edge at 25 ns, RST_N
// released at 290 ns, the RANGE pin, and the chamber current from a PWL file. It writes the run
// as a table in the form of ngspice's wrdata (one header line, then rows; tcl/cfc.tcl reads it):
// two rows at each event, one just before it (1 ps) and one at it, so that every step of a logic
// or analog signal is a step in the table too. Logic columns are at VDDD, gate drives at VDDA.
//
// Plusargs (SI units): the model's parameters (model/addcfc_model.sv), and
//   +pwl=FILE   the chamber current, lines "t i" (s, A), times increasing
//   +out=FILE   the table          +tstop=T   the run's end (s)
//   +range=0|1  the RANGE pin
//   +tws=L0:L1:...  the window lengths in clocks, window k from the k-th WIN's fall, or +tw=N
//               for every window (rtl/addcfc_tws.sv); one of them is required
//   +vdda=V +vddd=V                the levels of the table's gate-drive and logic columns
module addcfc_model_tb;
    logic        clk = 1'b0, rst_n, range;
    logic [23:0] tw;
    real         i_ch = 0.0;
    logic        win, ovf, range_q, phi1_l, phi2_l, phi1_h, phi2_h, cmp, ovr;
    logic        g1a_l, g1b_l, g2a_l, g2b_l, g1a_h, g1b_h, g2a_h, g2b_h;
    logic [23:0] count;
    logic [25:0] ticks;

    addcfc_model u (.*);
    addcfc_tws u_tws (.win(win), .tw(tw));

    localparam real DT = 0.001;   // ns: the row just before an event

    function automatic string sarg(input string name);
        string s;
        if (!$value$plusargs({name, "=%s"}, s)) $fatal(1, "model bench: +%s is missing", name);
        return s;
    endfunction
    function automatic real rarg(input string name);
        real v;
        if ($sscanf(sarg(name), "%g", v) != 1) $fatal(1, "model bench: +%s is not a number", name);
        return v;
    endfunction

    real tstop, vdda, vddd;
    int  fo;
    initial begin
        int r;
        tstop = rarg("tstop");
        vdda = rarg("vdda");
        vddd = rarg("vddd");
        r = int'(rarg("range"));
        if (r != 0 && r != 1) $fatal(1, "model bench: +range must be 0 or 1");
        range = r[0];
        fo = $fopen(sarg("out"), "w");
        if (fo == 0) $fatal(1, "model bench: cannot write %s", sarg("out"));
        $fwrite(fo, "time vin vint vth cmp ovr win ovf range_q count ticks g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h ich\n");
    end

    // the board's clock and reset
    initial begin
        #25;
        forever begin clk = 1'b1; #50; clk = 1'b0; #50; end
    end
    // RST_N low from 1 ps (an edge, so that the controller's asynchronous clears act), high at 290 ns
    initial begin #(DT) rst_n = 1'b0; #(290.0 - DT) rst_n = 1'b1; end

    // ------------------------------------------------------------------ the chamber current
    // Constant between points; a sloped piece of the PWL is cut into pieces of at most 10 ns,
    // each at its mean, so that the charge of every piece is exact.
    real pt[$], pi[$];
    initial begin
        int fd, k, m;
        real t, i;
        fd = $fopen(sarg("pwl"), "r");
        if (fd == 0) $fatal(1, "model bench: cannot read %s", sarg("pwl"));
        while ($fscanf(fd, "%g %g\n", t, i) == 2) begin
            if (pt.size() > 0 && t <= pt[$]) $fatal(1, "model bench: the PWL's time %g does not increase", t);
            pt.push_back(t);
            pi.push_back(i);
        end
        if (!$feof(fd)) $fatal(1, "model bench: the PWL file has a line that is not 't i'");
        $fclose(fd);
        if (pt.size() == 0) $fatal(1, "model bench: the PWL file is empty");
        i_ch = pi[0];
        for (k = 0; k + 1 < pt.size(); k++) begin
            if (pt[k] * 1e9 > $realtime) #(pt[k] * 1e9 - $realtime);
            if (pi[k + 1] == pi[k]) begin
                i_ch = pi[k];
            end else begin
                m = int'($ceil((pt[k + 1] - pt[k]) / 10e-9));
                if (m < 1) m = 1;
                for (int p = 0; p < m; p++) begin
                    real ta, tb2;
                    ta = pt[k] + (pt[k + 1] - pt[k]) * p / m;
                    tb2 = pt[k] + (pt[k + 1] - pt[k]) * (p + 1) / m;
                    if (ta * 1e9 > $realtime) #(ta * 1e9 - $realtime);
                    i_ch = pi[k] + (pi[k + 1] - pi[k]) * ((ta + tb2) / 2.0 - pt[k]) / (pt[k + 1] - pt[k]);
                end
            end
        end
        if (pt[$] * 1e9 > $realtime) #(pt[$] * 1e9 - $realtime);
        i_ch = pi[$];
    end

    // ------------------------------------------------------------------ the table
    // A snapshot after each event: the logic levels and the model's line (VINT and V_IN are
    // straight between events). It is written when the next event comes, with a row 1 ps before
    // that event from the same line.
    bit  have = 1'b0;
    real p_t, p_t0, p_q0, p_j, p_s, p_ich;
    logic [18:0] p_bits;   // cmp ovr win ovf range_q g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h
    logic [23:0] p_count;
    logic [25:0] p_ticks;
    real last_row = -1.0;
    longint rows = 0;

    task automatic put_row(input real t_ns);
        real q, vint, vin, ts;
        if (t_ns <= last_row) return;
        ts = t_ns * 1e-9;
        q = p_q0 - p_j * (ts - p_t0);
        vint = u.vint_of(q, p_s);
        vin = u.vin_of(q, p_s);
        $fwrite(fo, "%.15e %.12e %.12e %.12e %g %g %g %g %g %0d %0d %g %g %g %g %g %g %g %g %.12e\n",
            ts, vin, vint, u.vth,
            p_bits[12] * vddd, p_bits[11] * vddd, p_bits[10] * vddd, p_bits[9] * vddd, p_bits[8] * vddd,
            p_count, p_ticks,
            p_bits[7] * vdda, p_bits[6] * vdda, p_bits[5] * vdda, p_bits[4] * vdda,
            p_bits[3] * vdda, p_bits[2] * vdda, p_bits[1] * vdda, p_bits[0] * vdda, p_ich);
        last_row = t_ns;
        rows++;
    endtask

    task automatic snapshot();
        p_t = $realtime;
        p_t0 = u.t0; p_q0 = u.q0; p_j = u.j; p_s = u.s; p_ich = i_ch;
        p_bits = {6'b0, cmp, ovr, win, ovf, range_q, g1a_l, g1b_l, g2a_l, g2b_l, g1a_h, g1b_h, g2a_h, g2b_h};
        p_count = count;
        p_ticks = ticks;
    endtask

    task automatic on_event();
        if (!u.started || $realtime < DT) return;
        if (!have) begin
            snapshot();
            have = 1'b1;
        end else if ($realtime > p_t) begin
            put_row(p_t);
            if ($realtime - p_t > 2.0 * DT) put_row($realtime - DT);
            snapshot();
        end else begin
            snapshot();
        end
    endtask

    always @(u.ev, cmp, ovr, win, ovf, range_q, count, ticks, g1a_l, g1b_l, g2a_l, g2b_l,
             g1a_h, g1b_h, g2a_h, g2b_h, i_ch)
        on_event();

    // the end: the last row at tstop, a summary for the runner
    initial begin
        #0;
        #(tstop * 1e9);
        on_event();
        put_row(p_t);
        if (tstop * 1e9 > p_t) put_row(tstop * 1e9);
        $fclose(fo);
        $display("model_rows = %0d", rows);
        $display("model_transfers_l = %0d", u.n_inj_l);
        $display("model_transfers_h = %0d", u.n_inj_h);
        $display("model_done = 1");
        $finish;
    end
endmodule
