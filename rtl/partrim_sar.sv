// partrim_sar: trim search of partrim, and the pin/search mux of the trim word.
//
// TEST low: the search is held in reset (asynchronously), TRIM follows TRIM_PIN, TSRCH = 0,
// CODE = 0, DONE = 0. TEST high: the reset is released by a two-flop synchroniser on CLK
// (CLK itself is never gated), then TSRCH = 1 and TRIM is the search register. The register
// leaves reset holding b4's trial (code 16), so the largest step of the search (from the pins'
// code to 16) settles during the 8 clocks of wait, with the comparator. Then it decides b4 down to
// b0: four clocks after the trial bit is set, at the rising edge, it samples CMP (1: VREF - h
// above VTGT, so the bit is cleared) and sets the next trial bit on that same edge. DONE rises on the edge that
// decides b0; CODE takes the result on that edge; both hold while TEST is high.
// 2 (synchroniser) + 8 (wait) + 5 x 4 (decisions) = 30 clocks from TEST's rise.
// The rounding is analog: TSRCH lowers VREF by half a step while the search runs, so a plain
// successive approximation keeps the code nearest the target.
`timescale 1ns / 1ps
`default_nettype none

module partrim_sar (
    input  wire       TEST,      // test mode, high = search; low = reset
    input  wire       CLK,       // tester clock, 20 kHz at most
    input  wire       CMP,       // comparator: 1 when VREF (lowered by h) is above VTGT
    input  wire [4:0] TRIM_PIN,  // trim word from the pins (normal mode)
    output wire [4:0] TRIM,      // trim word to the reference
    output wire       TSRCH,     // half-step offset of VREF while searching
    output wire [4:0] CODE,      // the code found
    output wire       DONE       // the search has ended
);
    // reset release: two flops, both cleared while TEST is low
    logic sync1, run;
    always_ff @(posedge CLK or negedge TEST)
        if (!TEST) begin
            sync1 <= 1'b0;
            run   <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            run   <= sync1;
        end

    logic       waiting;   // settling wait before b4
    logic [2:0] wcnt;      // 8 clocks of wait
    logic [1:0] sub;       // 4 clocks a decision
    logic [4:0] ptr;       // one-hot: the trial bit
    logic [4:0] sar;       // search register
    logic [4:0] code_q;
    logic       done_q;
    logic [4:0] kept;      // the register with the trial bit decided

    assign kept = CMP ? (sar & ~ptr) : sar;

    always_ff @(posedge CLK or negedge run)
        if (!run) begin
            waiting <= 1'b1;
            wcnt    <= 3'd0;
            sub     <= 2'd0;
            ptr     <= 5'd0;
            sar     <= 5'b10000;   // b4's trial, settling through the wait
            code_q  <= 5'd0;
            done_q  <= 1'b0;
        end else if (waiting) begin
            wcnt <= wcnt + 3'd1;
            if (wcnt == 3'd7) begin
                waiting <= 1'b0;
                ptr     <= 5'b10000;
                sar     <= 5'b10000;
            end
        end else if (!done_q) begin
            sub <= sub + 2'd1;
            if (sub == 2'd3) begin
                ptr <= ptr >> 1;
                sar <= kept | (ptr >> 1);
                if (ptr[0]) begin
                    done_q <= 1'b1;
                    code_q <= kept;
                end
            end
        end

    assign TRIM  = run ? sar : TRIM_PIN;
    assign TSRCH = run;
    assign CODE  = code_q;
    assign DONE  = done_q;
endmodule

`default_nettype wire
