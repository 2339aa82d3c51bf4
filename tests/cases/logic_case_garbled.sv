// logic_case_garbled: a bench whose figure line holds no count.
module logic_case_garbled;
    initial begin
        $display("failures = x");
        $finish;
    end
endmodule
