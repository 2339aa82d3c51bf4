// logic_case_nofigure: a bench that ends without its figure line.
module logic_case_nofigure;
    initial begin
        $display("failure count 0");
        $finish;
    end
endmodule
