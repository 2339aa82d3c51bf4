// partrim_sar: trim search of partrim, and the pin/search mux of the trim word.
// TEST low holds the search in reset and passes TRIM_PIN; TEST high releases it through two flops
// on CLK and runs a successive approximation, b4 to b0, each trial given its own settling wait
// (sized for VREF's time constant at the slow corner and the highest clock); DONE rises with b0.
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
    // clocks each trial settles before its decision: tau 0.26 ms (ss, 0 C), 50 us clocks,
    // 0.2 mV left of the trial's jump; b4 also waits out the start-up's ~1 ms tail
    localparam logic [5:0] W4 = 6'd62;  // 16 LSB, 3.1 ms
    localparam logic [5:0] W3 = 6'd26;  // 8 LSB, 5.0 tau
    localparam logic [5:0] W2 = 6'd22;  // 4 LSB, 4.2 tau
    localparam logic [5:0] W1 = 6'd18;  // 2 LSB, 3.5 tau
    localparam logic [5:0] W0 = 6'd15;  // 1 LSB, 2.9 tau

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

    logic [4:0] ptr;       // one-hot: the trial bit
    logic [4:0] sar;       // search register
    logic [5:0] cnt;       // clocks left of the trial's wait
    logic [4:0] code_q;
    logic       done_q;
    logic [4:0] kept;      // the register with the trial bit decided
    logic [5:0] wnext;     // wait of the next trial

    assign kept = CMP ? (sar & ~ptr) : sar;

    assign wnext = ptr[4] ? W3 - 6'd1 :
                   ptr[3] ? W2 - 6'd1 :
                   ptr[2] ? W1 - 6'd1 : W0 - 6'd1;

    always_ff @(posedge CLK or negedge run)
        if (!run) begin
            ptr    <= 5'b10000;    // b4's trial from the release
            sar    <= 5'b10000;
            cnt    <= W4 - 6'd1;
            code_q <= 5'd0;
            done_q <= 1'b0;
        end else if (!done_q) begin
            if (cnt != 6'd0) begin
                cnt <= cnt - 6'd1;
            end else begin
                ptr <= ptr >> 1;
                sar <= kept | (ptr >> 1);
                cnt <= wnext;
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
