`timescale 1ns/1ps
// addcfc_ctrl: conversion controller of the addcfc channel. It synchronises the comparator,
// runs one 7-tick transfer (phi1 down, phi2 up for 150 ns, phi1 back, with one-tick gaps) on
// the selected range's array for each decision tick at which VINT stood above VTH, and counts
// the transfers in back-to-back windows of tw clocks whose edges fall only at settled ticks,
// latching COUNT, TICKS, RANGE_Q and OVF there. A tick is either clock edge (50 ns at 10 MHz);
// the timing tables, the window, overflow and reset rules are in doc/interfaces.md.
module addcfc_ctrl (
    input  logic        clk,      // 10 MHz, 1 ns edges; both edges are ticks
    input  logic        rst_n,    // asynchronous assertion, synchronised release
    input  logic        range,    // 0 = low range (1 unit), 1 = high range (32 units)
    input  logic        cmp,      // VINT above VTH (comparator, asynchronous)
    input  logic        ovr,      // VINT above VOVR (overload detector, asynchronous)
    input  logic [23:0] tw,       // window in clocks, 200 = 20 us; 8 to 2^24-1; read once a
                                  // window, just after its WIN (doc/interfaces.md)
    output logic        phi1_l,   // low-range recharge phase
    output logic        phi2_l,   // low-range transfer phase
    output logic        phi1_h,   // high-range recharge phase
    output logic        phi2_h,   // high-range transfer phase
    output logic        win,      // one tick at each window edge: sample VINT here
    output logic        ovf,      // overflow of the window just ended
    output logic        range_q,  // range of the window just ended
    output logic [23:0] count,    // transfers started in the window just ended
    output logic [25:0] ticks     // length of the window just ended, in ticks
);
    // State of the transfer sequence, after each tick. Reset is S_REC0: both phases
    // low, as just after a transfer, so phi1 rises one tick after release and holds two
    // ticks before the first decision. Encoding chosen so that reset is all zeros.
    localparam logic [2:0] S_REC0 = 3'd0,  // d+4: phi2 has fallen, phi1 still low
                           S_REC1 = 3'd1,  // d+5: phi1 high
                           S_WAIT = 3'd2,  // d+6 and idle: phi1 high; next tick decides
                           S_GAP  = 3'd3,  // d:   phi1 has fallen, phi2 not yet up
                           S_X1   = 3'd4,  // d+1: phi2 high
                           S_X2   = 3'd5,  // d+2: phi2 high
                           S_X3   = 3'd6;  // d+3: phi2 high
    // COUNT width: a window of at most 2*(2^24 - 1) ticks holds at most 4.8 M transfers
    // (one per 7 ticks), inside 24 bits; saturation is a guard, not an expected case.
    localparam int CW = 24;

    // ---------------------------------------------------------------- synchronisers
    // Reset: cleared at once by RST_N, released on the second rising edge after it.
    // Every other register is cleared by rst_s_n.
    logic rs1, rst_s_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_s_n, rs1} <= 2'b00;
        else        {rst_s_n, rs1} <= {rs1, 1'b1};

    // RANGE is a static pin, read only at window edges: one two-flop chain suffices.
    // Not reset, so that the range in force from release is the pin's.
    logic rg1, range_s;
    always_ff @(posedge clk) {range_s, rg1} <= {rg1, range};

    // cmp and ovr: two chains each, one from each edge, ORed (R9): <= 100 ns.
    logic cmp_s, ovr_s;
    addcfc_sync u_sync_cmp (.clk(clk), .d(cmp), .q(cmp_s));
    addcfc_sync u_sync_ovr (.clk(clk), .d(ovr), .q(ovr_s));

    // ---------------------------------------------------------------- transfer sequence
    logic [2:0] st, st_nx;
    always_comb
        case (st)
            S_REC0:  st_nx = S_REC1;
            S_REC1:  st_nx = S_WAIT;
            S_WAIT:  st_nx = cmp_s ? S_GAP : S_WAIT;   // the decision
            S_GAP:   st_nx = S_X1;
            S_X1:    st_nx = S_X2;
            S_X2:    st_nx = S_X3;
            S_X3:    st_nx = S_REC0;
            default: st_nx = S_REC0;                   // unused code: leave with phi2 low
        endcase
    addcfc_detff #(.W(3)) u_st (.clk(clk), .rst_n(rst_s_n), .en(1'b1), .d(st_nx), .q(st));

    // A decision tick is one at which phi2 has been low for 3 ticks and does not rise:
    // the only ticks at which a window may end and the routing may change.
    logic slot;
    assign slot = (st == S_WAIT);

    // Tick parity: 1 when the coming edge is a rising one. Release is on a rising edge,
    // so the first running tick is a falling one and par starts at 0.
    logic par;
    addcfc_detff #(.W(1)) u_par (.clk(clk), .rst_n(rst_s_n), .en(1'b1), .d(~par), .q(par));

    // ---------------------------------------------------------------- window grid
    // Nominal edges fall on rising edges, tw_q clocks apart, counted from release by a
    // rising-edge counter of clocks (24 bits: tw is 24 bits). A nominal edge is due at the
    // rising edge that wraps the counter; it stays pending until a decision tick. The upper
    // 20 bits are clocked only when the lower 4 carry (or the counter wraps): a sixteenth
    // of the clock power. The same gate clocks tw_q, the length of the window in progress
    // (below), and so also opens in reset and at the count's restart (clr), where the upper
    // bits load the zeros they hold.
    logic [23:0] grid, grid_nx, tw_q;
    logic        grid_end, grid_hi_en, clk_grid_hi, due, pend, win_nx, pend_nx, clr;
    assign grid_end   = (grid == tw_q - 24'd1);
    assign grid_nx    = grid_end ? '0 : grid + 24'd1;
    assign grid_hi_en = grid_end | (&grid[3:0]) | clr | ~rst_s_n;
    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) grid[3:0] <= '0;
        else          grid[3:0] <= grid_nx[3:0];
    addcfc_cg u_cg_grid (.clk(clk), .en(grid_hi_en), .gclk(clk_grid_hi));
    always_ff @(posedge clk_grid_hi or negedge rst_s_n)
        if (!rst_s_n) grid[23:4] <= '0;
        else          grid[23:4] <= grid_nx[23:4];
    assign due     = par & grid_end;
    assign win_nx  = (pend | due) & slot;
    assign pend_nx = (pend | due) & ~slot;
    addcfc_detff #(.W(1)) u_pend (.clk(clk), .rst_n(rst_s_n), .en(1'b1), .d(pend_nx), .q(pend));
    addcfc_detff #(.W(1)) u_win  (.clk(clk), .rst_n(rst_s_n), .en(1'b1), .d(win_nx),  .q(win));

    // Lateness of this edge, in ticks after its nominal time (0 to 6): from the grid
    // counter, which has counted the clocks since the nominal edge, and the tick parity.
    // It is held in the window registers below, for the next window's TICKS. Held at 0 away
    // from a WIN: it follows the parity at every tick, and its toggles on the window
    // registers' D pins drew about 1 uW with those registers stopped.
    logic [2:0] late_now, late_q;
    assign late_now = (due | ~win_nx) ? 3'd0
                    : par ? {grid[1:0] + 2'd1, 1'b0}   // rising edge: 2, 4, 6
                          : {grid[1:0], 1'b1};         // falling edge: 1, 3, 5

    // TICKS latched at the WIN: 2*tw_q + (lateness of this edge) - (lateness of the previous
    // one), the distance between the two WINs, exactly (26 bits: 2*tw + 6 < 2^26). tw_q
    // still holds the closing window's length here: it reloads after the WIN tick.
    logic [25:0] ticks_nx;
    assign ticks_nx = {1'b0, tw_q, 1'b0} + {23'd0, late_now} - {23'd0, late_q};

    // ---------------------------------------------------------------- routing (R5)
    // The array in use changes only at a window edge, a decision tick: phi2 has been low
    // three ticks, so no transfer is cut and each transfer counts in the window it
    // started in. In reset the register loads the synchronised pin instead of clearing,
    // so the first window runs on the range the pin selects.
    logic route, route_nx, rt_p, rt_n;
    assign route_nx = win_nx ? range_s : route;
    always_ff @(posedge clk) rt_p <= rst_s_n ? (route_nx ^ rt_n) : range_s;
    always_ff @(negedge clk) rt_n <= rst_s_n ? (route_nx ^ rt_p) : 1'b0;
    assign route = rt_p ^ rt_n;

    // Phase outputs, registered (no decoding glitch reaches swdrv). The idle array is
    // held in phi1.
    logic phi1_nx, phi2_nx;
    assign phi1_nx = (st_nx == S_REC1) | (st_nx == S_WAIT);
    assign phi2_nx = (st_nx == S_X1) | (st_nx == S_X2) | (st_nx == S_X3);
    addcfc_detff #(.W(4)) u_phi (.clk(clk), .rst_n(rst_s_n), .en(1'b1),
        .d({route_nx | phi1_nx, ~route_nx & phi2_nx, ~route_nx | phi1_nx, route_nx & phi2_nx}),
        .q({phi1_l, phi2_l, phi1_h, phi2_h}));

    // ---------------------------------------------------------------- count
    // Counted on the first rising edge after the phi2 rise or the one after it (state
    // S_X1 or S_X2 before that edge): exactly once per transfer, one or two ticks after
    // its phi2 rise and at least four ticks before the next window edge. A rising-edge
    // counter needs half the flops of a both-edge one.
    logic [CW-1:0] cnt;
    logic          inc;
    assign inc = (st == S_X1) | (st == S_X2);
    // The count restarts at the first rising edge after the WIN tick has ended, so that
    // it holds still while the COUNT latches are open. No transfer of the new window is
    // counted before then: its phi2 rises at the tick after WIN at the earliest. The
    // counter is clocked only at the edges where it counts or restarts.
    logic clk_cnt;
    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) clr <= 1'b0;
        else          clr <= win_nx | win;
    addcfc_cg u_cg_cnt (.clk(clk), .en(inc | clr), .gclk(clk_cnt));
    always_ff @(posedge clk_cnt or negedge rst_s_n)
        if (!rst_s_n)          cnt <= '0;
        else if (clr)          cnt <= CW'(inc);
        else if (!(&cnt))      cnt <= cnt + 1'b1;       // saturates at all ones

    // Window length (R28): tw_q follows the pin in reset, so that the first window has the
    // pin's value at release, then loads it once a window, at the count's restart. The grid
    // has counted at most 4 clocks of the new window by then (WIN 5 or 6 ticks late), so a
    // length of 8 or more is still ahead of it; a pin change during a window takes effect
    // for the next one. On the grid's gate: on the count's, open at every count, its 24
    // flops and their clock tree drew about 4 uW at full scale.
    always_ff @(posedge clk_grid_hi)
        if (!rst_s_n || clr) tw_q <= tw;

    // COUNT is held in latches open during the WIN tick: a both-edge register would clock
    // 48 flops (about 26 uW) for a value that changes once a window. cnt holds still from
    // four ticks before WIN to the rising edge after the WIN tick, so the latches close on
    // a settled value.
    always_latch
        if (!rst_s_n)  count = '0;
        else if (win)  count = cnt;

    // ---------------------------------------------------------------- overflow (R4)
    // idle_acc: an idle decision slot in this window; the slot at the WIN tick belongs to
    // the new window (the transfer it may start counts there). ovr_acc: the overload
    // detector was high at a tick of this window; the sample at the WIN tick counts in
    // both windows (an overload at the boundary disturbs both).
    logic idle_slot, idle_acc, ovr_acc;
    assign idle_slot = slot & ~cmp_s;
    addcfc_detff #(.W(2)) u_acc (.clk(clk), .rst_n(rst_s_n), .en(1'b1),
        .d(win_nx ? {idle_slot, ovr_s} : {idle_acc | idle_slot, ovr_acc | ovr_s}),
        .q({idle_acc, ovr_acc}));

    // ---------------------------------------------------------------- window registers
    // Loaded only at a WIN (gated clocks): TICKS, the lateness of this edge (for the next
    // TICKS), OVF, and RANGE_Q, the range the window just ended ran on. All read 0 until
    // the first WIN.
    addcfc_detff #(.W(31), .GATED(1'b1)) u_winreg (.clk(clk), .rst_n(rst_s_n), .en(win_nx),
        .d({ticks_nx, late_now, ~idle_acc | (&cnt) | ovr_acc | ovr_s, route}),
        .q({ticks, late_q, ovf, range_q}));
endmodule
