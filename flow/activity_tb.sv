`timescale 1ns/1ps
// activity_tb: switching activity of a gate-level controller for its power (flow/bench.sh on
// the routed netlist, flow/logic_power.sh on the synthesised one), in Icarus with the kit's
// sg13g2_stdcell Verilog models (zero delay).
//
// 10 MHz clock; high range, TW = 200 (20 us windows); reset for 8 clocks, 20 clocks to settle,
// then 2000 clocks (200 us, ten windows) dumped to activity.vcd with CMP held high: a transfer
// at every decision slot (one every 7 ticks, 57 in 20 us), the most the controller can make,
// so that the power read from this activity bounds the converting channel's (the power bench
// runs at 9 uA, about 45 transfers in 20 us). OVR stays low.
module activity_tb;
    localparam real T = 100.0;
    logic        clk = 1'b0, rst_n = 1'b0, range_i = 1'b1, cmp = 1'b1, ovr = 1'b0;
    logic [23:0] tw = 24'd200;
    wire         phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q;
    wire  [23:0] count;
    wire  [25:0] ticks;
    int          n_win = 0;

    addcfc_ctrl dut (.clk(clk), .rst_n(rst_n), .range(range_i), .cmp(cmp), .ovr(ovr), .tw(tw),
                     .phi1_l(phi1_l), .phi2_l(phi2_l), .phi1_h(phi1_h), .phi2_h(phi2_h),
                     .win(win), .ovf(ovf), .range_q(range_q), .count(count), .ticks(ticks));

    always #(T/2) clk = ~clk;
    always @(posedge win) n_win++;

    initial begin
        repeat (8) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (20) @(posedge clk);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        n_win = 0;
        repeat (2000) @(posedge clk);
        $dumpoff;
        $display("activity_windows = %0d", n_win);
        $display("activity_last_count = %0d", count);
        $finish;
    end
endmodule
