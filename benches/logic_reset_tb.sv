// logic_reset_tb: reset test of partrim_logic, RTL or routed netlist, in Icarus: no output x or z after reset.
// Prints "reset_unknowns = N", "reset_points = N" and an UNKNOWN line for each; +list also names each case.
`timescale 1ns / 1ps
`default_nettype none

module logic_reset_tb;
    parameter real TCLK = 50000.0;   // ns, 20 kHz
    localparam real HALF = TCLK / 2.0;
    localparam int  N = 5;
    // 0 CLK stopped low, 1 CLK stopped high, 2 CLK running, 3 CLK running and CMP unknown,
    // 4 searches broken off by TEST
    logic       test [N];
    logic       clk  [N];
    logic       cmp  [N];
    logic [4:0] pins [N];
    wire  [4:0] trim [N];
    wire  [4:0] code [N];
    wire        tsrch [N];
    wire        done [N];
    wire [31:1] t [N];

    `include "logic_code_of.svh"

    for (genvar i = 0; i < N; i++) begin : g_dut
        partrim_logic dut (.TEST(test[i]), .CLK(clk[i]), .CMP(cmp[i]), .TRIM_PIN(pins[i]), .T(t[i]),
                           .TSRCH(tsrch[i]), .CODE(code[i]), .DONE(done[i]));
        assign trim[i] = code_of(t[i]);
    end

    int    unknowns = 0, points = 0, ncases = 0, fail0;
    int    unk [N];
    string cname = "start";
    string iname [N] = '{"TEST low from time 0, CLK stopped low", "TEST low from time 0, CLK stopped high",
                         "TEST low from time 0, CLK running", "TEST low from time 0, CLK running, CMP unknown",
                         "TEST low from time 0, CLK stopped low, later searches"};
    bit    listing;

    function automatic int bad_bits(input logic [31:0] v, input int w);
        bad_bits = 0;
        for (int k = 0; k < w; k++)
            if (v[k] === 1'bx || v[k] === 1'bz) bad_bits++;
    endfunction

    function automatic string side(input real dt);
        if (dt < 0.0) return $sformatf("%0.0f ns before", -dt);
        return $sformatf("%0.0f ns after", dt);
    endfunction

    task automatic report(input int i, input string when, input string name, input string value);
        unknowns++;
        unk[i]++;
        $display("UNKNOWN %s, %s: %s %s", cname, when, name, value);
    endtask

    // every output of instance i known
    task automatic known(input int i, input string when);
        points++;
        if (bad_bits(trim[i], 5) != 0) report(i, when, "TRIM", $sformatf("%b", trim[i]));
        if (bad_bits(tsrch[i], 1) != 0) report(i, when, "TSRCH", $sformatf("%b", tsrch[i]));
        if (bad_bits(code[i], 5) != 0) report(i, when, "CODE", $sformatf("%b", code[i]));
        if (bad_bits(done[i], 1) != 0) report(i, when, "DONE", $sformatf("%b", done[i]));
        if (bad_bits({1'b0, t[i]}, 31) != 0) report(i, when, "T", $sformatf("%b", t[i]));
    endtask

    task automatic all_known(input string when);
        for (int i = 0; i < N; i++) begin
            cname = iname[i];
            known(i, when);
        end
    endtask

    task automatic open(input string name);
        cname = name; fail0 = unknowns; ncases++;
    endtask

    task automatic close();
        if (listing) $display("case %s: %s", cname, unknowns == fail0 ? "pass" : "FAIL");
    endtask

    // instances 2 and 3: free-running CLK from time 0
    always #(HALF) clk[2] = ~clk[2];
    always #(HALF) clk[3] = ~clk[3];

    // instance 4: one period; TEST high 12.5 us before its rising edge if rise, set to val at dt
    // ns from that edge if act
    task automatic cycle4(input bit rise, input bit act, input real dt, input logic val);
        real lead;
        lead = HALF;
        if (rise) begin
            #(HALF / 2.0) test[4] = 1'b1;
            lead = HALF / 2.0;
        end
        if (act && dt < 0.0) begin
            #(lead + dt) test[4] = val;
            #(-dt) clk[4] = 1'b1;
        end else
            #(lead) clk[4] = 1'b1;
        if (act && dt >= 0.0) begin
            #(dt) test[4] = val;
            #(HALF - dt) clk[4] = 1'b0;
        end else
            #(HALF) clk[4] = 1'b0;
    endtask

    always @(negedge test[4]) #0.1 known(4, "0.1 ns after TEST fell");

    int  falls [6] = '{1, 2, 3, 64, 100, 145};
    real dts [4] = '{-5.0, -1.0, 1.0, 5.0};
    string where;

    initial begin
        listing = $test$plusargs("list");
        // TEST low from time 0 (an x-to-0 edge) at every instance
        for (int i = 0; i < N; i++) begin
            test[i] = 1'b0;
            cmp[i] = (i == 3) ? 1'bx : 1'b0;
            pins[i] = 5'(7 * i + 3);
            unk[i] = 0;
        end
        clk[0] = 1'b0; clk[1] = 1'b1; clk[2] = 1'b0; clk[3] = 1'b0; clk[4] = 1'b0;

        #0.1 all_known("0.1 ns");
        #(1.0e3 - 0.1) all_known("1 us");
        for (int k = 1; k <= 80; k++) begin
            #(HALF / 2.0 - 1.0e3 / 80.0);
            all_known($sformatf("%.1f us", $realtime * 1e-3));
        end
        // pins moving with TEST low
        for (int c = 0; c < 32; c++) begin
            for (int i = 0; i < N; i++) pins[i] = 5'(c);
            #1 all_known($sformatf("TRIM_PIN %0d", c));
        end
        ncases += N;
        if (listing)
            for (int i = 0; i < N; i++)
                $display("case %s: %s", iname[i], unk[i] == 0 ? "pass" : "FAIL");

        // searches broken off by TEST, in the low phase or next to a CLK edge
        foreach (falls[j])
            for (int d = -1; d < 4; d++) begin
                if (d < 0) where = "in the low phase after";
                else where = side(dts[d]);
                open($sformatf("TEST falls %s clock %0d of a search", where, falls[j]));
                cmp[4] = 1'b0;
                repeat (4) cycle4(1'b0, 1'b0, 0.0, 1'b0);
                for (int k = 1; k <= falls[j]; k++) begin
                    cmp[4] = k[2] ^ k[0];
                    cycle4(k == 1, k == falls[j] && d >= 0, (d >= 0) ? dts[d] : 0.0, 1'b0);
                end
                if (d < 0) #(HALF / 2.0) test[4] = 1'b0;
                for (int k = 0; k < 3; k++) begin
                    #(HALF / 2.0) known(4, "CLK low after TEST fell");
                    #(HALF / 2.0) clk[4] = 1'b1;
                    #(HALF / 2.0) known(4, "CLK high after TEST fell");
                    #(HALF / 2.0) clk[4] = 1'b0;
                end
                cmp[4] = 1'bx;
                #(1.0e6) known(4, "CLK stopped 1 ms after TEST fell, CMP unknown");
                close();
            end

        if (listing) $display("%0d cases, %0d check points", ncases, points);
        $display("reset_points = %0d", points);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule

`default_nettype wire
