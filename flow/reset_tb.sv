`timescale 1ns/1ps
// reset_tb: the routed controller (the flow's netlist, 6_final.v, on the kit's sg13g2_stdcell
// Verilog models, zero delay) through reset, in Icarus (design review R17), beside the RTL. The
// flow bench (flow/bench.sh) renames the netlist's module addcfc_ctrl_routed, compiles it with
// rtl/ (behavioural clock gates) and this bench, and prints what it prints.
//
// The clock runs at 10 MHz from the start; RANGE, CMP, OVR and TW are driven, RST_N is low
// for 8 clocks, then high for 500 clocks, while CMP follows a plain comparator model: high for
// 3 clocks in every 5 (one transfer decision in most slots). TW is 200 through reset, 120 from
// 100 clocks after release and 8 from 250 (each set in mid-window, for the window after: R28),
// so the run holds windows of 200, 120 and 8 clocks.
// From the fourth clock of reset on, every output bit is sampled a quarter clock after each
// edge. Prints:
//   reset_x_outputs = N   output bits that were ever X or Z from the fourth clock of reset on
//   reset_x_in_reset = N  output bits X or Z at the end of reset
//   reset_windows = N     WIN pulses seen after release (a run that never leaves reset shows 0)
//   reset_phi2_pulses = N phi2 pulses seen after release, both arrays
//   reset_rtl_mismatches = N  samples at which the routed netlist's outputs differ from the
//                         RTL's, from the fourth clock of reset on
module reset_tb;
    localparam real T = 100.0;      // 10 MHz
    logic        clk = 1'b0, rst_n = 1'b0, range_i = 1'b1, cmp = 1'b0, ovr = 1'b0;
    logic [23:0] tw = 24'd200;
    wire         phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q;
    wire  [23:0] count;
    wire  [25:0] ticks;

    wire         r_phi1_l, r_phi2_l, r_phi1_h, r_phi2_h, r_win, r_ovf, r_range_q;
    wire  [23:0] r_count;
    wire  [25:0] r_ticks;

    addcfc_ctrl_routed dut (.clk(clk), .rst_n(rst_n), .range(range_i), .cmp(cmp), .ovr(ovr), .tw(tw),
                     .phi1_l(phi1_l), .phi2_l(phi2_l), .phi1_h(phi1_h), .phi2_h(phi2_h),
                     .win(win), .ovf(ovf), .range_q(range_q), .count(count), .ticks(ticks));
    addcfc_ctrl ref_rtl (.clk(clk), .rst_n(rst_n), .range(range_i), .cmp(cmp), .ovr(ovr), .tw(tw),
                     .phi1_l(r_phi1_l), .phi2_l(r_phi2_l), .phi1_h(r_phi1_h), .phi2_h(r_phi2_h),
                     .win(r_win), .ovf(r_ovf), .range_q(r_range_q), .count(r_count), .ticks(r_ticks));

    always #(T/2) clk = ~clk;

    wire [56:0] outs = {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count, ticks};
    wire [56:0] r_outs = {r_phi1_l, r_phi2_l, r_phi1_h, r_phi2_h, r_win, r_ovf, r_range_q, r_count, r_ticks};
    int          n_mismatch = 0;
    logic [56:0] ever_x = '0;
    logic        sampling = 1'b0;
    int          n_win = 0, n_phi2 = 0, n_in_reset = 0;

    // The comparator: high 3 clocks in every 5, changing away from the clock edges.
    initial begin
        #(T/3);
        forever begin
            cmp = 1'b1; #(3*T);
            cmp = 1'b0; #(2*T);
        end
    end

    always @(clk) if (sampling) begin
        #(T/4);
        for (int i = 0; i < 57; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) ever_x[i] = 1'b1;
        if (outs !== r_outs) begin
            if (n_mismatch < 5) $display("    mismatch at %0.1f ns: routed %h, RTL %h", $realtime, outs, r_outs);
            n_mismatch++;
        end
    end
    always @(posedge win)    if (rst_n) n_win++;
    always @(posedge phi2_l) if (rst_n) n_phi2++;
    always @(posedge phi2_h) if (rst_n) n_phi2++;

    function automatic int ones(input logic [56:0] v);
        int n = 0;
        for (int i = 0; i < 57; i++) n += (v[i] === 1'b1);
        return n;
    endfunction

    initial begin
        repeat (3) @(posedge clk);
        sampling = 1'b1;
        repeat (5) @(posedge clk);
        #(T/4);
        for (int i = 0; i < 57; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n_in_reset++;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (100) @(posedge clk);
        #(T/3) tw = 24'd120;
        repeat (150) @(posedge clk);
        #(T/3) tw = 24'd8;
        repeat (250) @(posedge clk);
        #(T/2);
        $display("reset_x_outputs = %0d", ones(ever_x));
        $display("reset_x_in_reset = %0d", n_in_reset);
        $display("reset_windows = %0d", n_win);
        $display("reset_phi2_pulses = %0d", n_phi2);
        $display("reset_rtl_mismatches = %0d", n_mismatch);
        if (ones(ever_x) != 0)
            for (int i = 56; i >= 0; i--)
                if (ever_x[i]) $display("    unknown: output bit %0d of {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count, ticks}", i);
        $finish;
    end
endmodule
