`timescale 1ns/1ps
// addcfc_cg: clock gate for rising-edge flops.
//
// A latch open while clk is low carries the enable into the high phase; gclk = clk & en_l.
// The enable may change only while clk is low, so gclk has whole pulses and no glitch:
// the function of the kit's integrated clock gate (sg13g2_lgcp_1, 'latch_posedge'), which
// synthesis instantiates. For falling-edge flops it is used on the inverted clock.
// A flop clocked at 10 MHz draws about 0.55 uW (OpenSTA, typical 1.2 V library); the
// gates stop the counters and the window registers between their loads (logic budget
// 50 uW).
module addcfc_cg (
    input  logic clk,
    input  logic en,      // sampled just before each rising edge of clk
    output logic gclk
);
`ifdef SYNTHESIS
    // Synthesis (the flow, flow/): the kit's integrated clock gate itself, so that the
    // flow times one gating cell and never a discrete latch and an AND on the clock (R18).
    sg13g2_lgcp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
    // Simulation (Icarus, d_cosim): the same function, behavioural.
    logic en_l;

    always_latch
        if (!clk) en_l = en;

    assign gclk = clk & en_l;
`endif
endmodule
