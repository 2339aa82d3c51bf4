// logic_case_syntax: a bench that does not compile.
module logic_case_syntax;
    initial begin
        $display("failures = 0")
        $finish;
    end
endmodule
