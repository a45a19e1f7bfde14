`timescale 1ns/1ps
// addcfc_tws: a simulation run's window lengths for the controller's tw pin (not synthesised).
//
// The list comes from the plusarg +tws=L0:L1:L2:... (clocks, decimal, two entries or more) or
// +tw=N (the list N). tw is L0 from time 0 and Lk from the fall of the k-th WIN (k >= 1),
// which opens window k; after the list's end it holds the last entry. Each entry must be 8
// to 2^24-1 clocks (doc/interfaces.md); a malformed list or an entry out of range stops the
// run with a message naming the entry. The entries are not separated by commas: ngspice
// splits a d_cosim sim_args string at its commas and passes only "+tws=L0" on, so a list of
// one entry is refused too.
module addcfc_tws #(
    parameter int TW = 0          // the list when no plusarg is given; 0: a plusarg is required
) (
    input  logic        win,
    output logic [23:0] tw
);
    int lens[$];
    int nfall = 0;
    logic win_was = 1'b0;

    // parse S, the value of plusarg ARG, into lens
    function automatic void parse(input string s, input string arg);
        int    start, idx;
        longint v;
        string e;
        start = 0;
        idx = 0;
        for (int i = 0; i <= s.len(); i++) begin
            if (i == s.len() || s[i] == ":") begin
                e = s.substr(start, i - 1);
                if (i == start)
                    $fatal(1, "addcfc_tws: +%s=%s: entry %0d is empty", arg, s, idx);
                v = 0;
                for (int j = 0; j < e.len(); j++) begin
                    if (e[j] == ",")
                        $fatal(1, "addcfc_tws: +%s=%s: entry %0d ('%s') holds a comma: separate the entries with ':'", arg, s, idx, e);
                    if (e[j] < "0" || e[j] > "9")
                        $fatal(1, "addcfc_tws: +%s=%s: entry %0d ('%s') is not a decimal number of clocks", arg, s, idx, e);
                    if (v <= 24'hFFFFFF) v = v * 10 + (e[j] - "0");
                end
                if (v < 8)
                    $fatal(1, "addcfc_tws: +%s=%s: entry %0d (%s) is under 8 clocks", arg, s, idx, e);
                if (v > 24'hFFFFFF)
                    $fatal(1, "addcfc_tws: +%s=%s: entry %0d (%s) is over 2^24-1 clocks", arg, s, idx, e);
                lens.push_back(int'(v));
                idx++;
                start = i + 1;
            end
        end
    endfunction

    initial begin : plusargs
        string s;
        bit    has_list, has_one;
        has_list = $value$plusargs("tws=%s", s);
        if (has_list) begin
            parse(s, "tws");
            if (lens.size() < 2)
                $fatal(1, "addcfc_tws: +tws=%s has one entry: a list has two or more, separated by ':' (for one length give +tw=N; through d_cosim a list separated by commas arrives cut at its first comma)", s);
        end
        has_one = $value$plusargs("tw=%s", s);
        if (has_one && has_list) $fatal(1, "addcfc_tws: give +tws or +tw, not both");
        if (has_one) parse(s, "tw");
        if (!has_list && !has_one) begin
            if (TW == 0) $fatal(1, "addcfc_tws: the window lengths are missing (+tws=L0:L1:... or +tw=N)");
            parse($sformatf("%0d", TW), "tw");
        end
        tw = 24'(lens[0]);
    end

    // a WIN's fall opens the next window: its length, or the list's last
    always @(win) begin
        if (win_was === 1'b1 && win === 1'b0) begin
            nfall++;
            tw = 24'(lens[(nfall < lens.size()) ? nfall : lens.size() - 1]);
        end
        win_was = win;
    end
endmodule
