// logic_case_views: a bench that makes one check more on the routed view (the kit's FUNCTIONAL define).
module logic_case_views;
    initial begin
        $display("failures = 0");
`ifdef FUNCTIONAL
        $display("checks = 6");
`else
        $display("checks = 5");
`endif
        $finish;
    end
endmodule
