// logic_case_ok: a bench that prints its figure, a count of 3, and ends.
module logic_case_ok;
    initial begin
        $display("FAIL case: a failed check");
        $display("failures = 3");
        $finish;
    end
endmodule
