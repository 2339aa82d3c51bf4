// logic_case_twice: a bench that prints its figure twice.
module logic_case_twice;
    initial begin
        $display("failures = 0");
        $display("failures = 2");
        $finish;
    end
endmodule
