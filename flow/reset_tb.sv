`timescale 1ns/1ps
// reset_tb: the routed controller (the flow's netlist, 6_final.v, on the kit's sg13g2_stdcell
// Verilog models) through reset, in Icarus (design review R17). The flow bench (flow/bench.sh)
// compiles it with the netlist and prints what it prints.
//
// The clock runs at 10 MHz from the start; RANGE, CMP, OVR and TW are driven, RST_N is low
// for 8 clocks, then high for 500 clocks (two and a half 200-clock windows), while CMP follows
// a plain comparator model: high for 3 clocks in every 5 (one transfer decision in most slots).
// From the fourth clock of reset on, every output bit is sampled a quarter clock after each
// edge. Prints:
//   reset_x_outputs = N   output bits that were ever X or Z from the fourth clock of reset on
//   reset_x_in_reset = N  output bits X or Z at the end of reset
//   reset_windows = N     WIN pulses seen after release (a run that never leaves reset shows 0)
//   reset_phi2_pulses = N phi2 pulses seen after release, both arrays
module reset_tb;
    localparam real T = 100.0;      // 10 MHz
    logic        clk = 1'b0, rst_n = 1'b0, range_i = 1'b1, cmp = 1'b0, ovr = 1'b0;
    logic [23:0] tw = 24'd200;
    wire         phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q;
    wire  [23:0] count;
    wire  [25:0] ticks;

    addcfc_ctrl dut (.clk(clk), .rst_n(rst_n), .range(range_i), .cmp(cmp), .ovr(ovr), .tw(tw),
                     .phi1_l(phi1_l), .phi2_l(phi2_l), .phi1_h(phi1_h), .phi2_h(phi2_h),
                     .win(win), .ovf(ovf), .range_q(range_q), .count(count), .ticks(ticks));

    always #(T/2) clk = ~clk;

    wire [56:0] outs = {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count, ticks};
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
        repeat (500) @(posedge clk);
        #(T/2);
        $display("reset_x_outputs = %0d", ones(ever_x));
        $display("reset_x_in_reset = %0d", n_in_reset);
        $display("reset_windows = %0d", n_win);
        $display("reset_phi2_pulses = %0d", n_phi2);
        if (ones(ever_x) != 0)
            for (int i = 56; i >= 0; i--)
                if (ever_x[i]) $display("    unknown: output bit %0d of {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count, ticks}", i);
        $finish;
    end
endmodule
