`timescale 1ns/1ps
// addcfc_cosim: the controller as ngspice's d_cosim runs it (Icarus, simulation="ivlng").
//
// d_cosim maps its input node list onto the input ports and its output node list onto the
// output ports, port after port in declaration order, each port MSB first. The vectors
// of doc/interfaces.md are therefore, node for node:
//   vin  = {clk, rst_n, range, cmp, ovr}
//   vout = {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count[23:0], ticks[25:0]}
// vout is carried by two ports, vout_h = vout[56:26] and vout_l = vout[25:0]: ngspice 45's
// Icarus shim (ivlng) keeps each port in one 32-bit word, and a 57-bit port lost its upper
// bits and hung the simulation (doc/design-notes.md). The node list is unchanged.
// The window lengths come from addcfc_tws: TW clocks (200 = 20 us at 10 MHz) unless a run
// gives its list through d_cosim's sim_args without a recompile, e.g.
// sim_args=["build/rtl/addcfc_cosim.vvp" "+tws=200:150:200"] (window k from the k-th WIN's
// fall) or "+tw=100" (every window). A bad list stops the run; ngspice's log shows why.
module addcfc_cosim #(
    parameter int TW = 200
) (
    input  wire [4:0]  vin,
    output wire [30:0] vout_h,    // {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count}
    output wire [25:0] vout_l     // ticks
);
    logic        phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q;
    logic [23:0] count;
    logic [25:0] ticks;
    wire  [56:0] vout;
    logic [23:0] tw;

    addcfc_tws #(.TW(TW)) u_tws (.win(win), .tw(tw));

    addcfc_ctrl u_ctrl (
        .clk    (vin[4]),
        .rst_n  (vin[3]),
        .range  (vin[2]),
        .cmp    (vin[1]),
        .ovr    (vin[0]),
        .tw     (tw),
        .phi1_l (phi1_l),
        .phi2_l (phi2_l),
        .phi1_h (phi1_h),
        .phi2_h (phi2_h),
        .win    (win),
        .ovf    (ovf),
        .range_q(range_q),
        .count  (count),
        .ticks  (ticks)
    );

    assign vout = {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count, ticks};
    assign {vout_h, vout_l} = vout;
endmodule
