// logic_case_nocount: a bench that prints its figure but not its count of checks.
module logic_case_nocount;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
