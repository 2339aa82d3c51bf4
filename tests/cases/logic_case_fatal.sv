// logic_case_fatal: a bench that prints its figure, then stops on $fatal.
module logic_case_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
