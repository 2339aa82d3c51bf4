// logic_case_hang: a bench that never ends.
module logic_case_hang;
    reg clk = 1'b0;
    always #5 clk = ~clk;
endmodule
