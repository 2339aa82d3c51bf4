// logic_case_dut: T of partrim_logic against the thermometer of TRIM_PIN 3 with TEST low, 31 checks.
`timescale 1ns / 1ps
module logic_case_dut;
    reg        test, clk = 1'b0, cmp = 1'b0;
    reg  [4:0] pins = 5'd3;
    wire [31:1] t;
    wire [4:0] code;
    wire       tsrch, done;
    integer    failures = 0, checks = 0;

    partrim_logic dut (.TEST(test), .CLK(clk), .CMP(cmp), .TRIM_PIN(pins), .T(t), .TSRCH(tsrch),
                       .CODE(code), .DONE(done));

    initial begin
        test = 1'b0;   // an x-to-0 edge: reset
        #1;
        for (int k = 1; k <= 31; k++) begin
            checks++;
            if (t[k] !== (k <= 3)) begin
                failures++;
                $display("FAIL T[%0d] %b", k, t[k]);
            end
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end
endmodule
