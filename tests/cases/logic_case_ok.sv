// logic_case_ok: a bench that prints its figure, a count of 3, and its 7 checks, and ends.
module logic_case_ok;
    initial begin
        $display("FAIL case: a failed check");
        $display("failures = 3");
        $display("checks = 7");
        $finish;
    end
endmodule
