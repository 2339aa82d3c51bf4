// flow_final: a routed netlist of partrim_logic as write_verilog gives it, for the tests: 9 buffer and delay cells.
module partrim_logic (CLK,
    CMP,
    DONE,
    TEST,
    TSRCH,
    CODE,
    T,
    TRIM_PIN);
 input CLK;
 input CMP;
 output DONE;
 input TEST;
 output TSRCH;
 output [4:0] CODE;
 output [31:1] T;
 input [4:0] TRIM_PIN;

 wire clknet_0_CLK;
 wire net;
 wire test_b;
 wire cmp_d;
 wire \u_sar.sync1 ;

 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__bufinv_16 clkload0 (.A(clknet_0_CLK));
 sky130_fd_sc_hd__clkdlybuf4s18_1 input1 (.A(TEST),
    .X(test_b));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(CMP),
    .X(cmp_d));
 sky130_fd_sc_hd__dfrtp_1 \u_sar.sync1$_DFF_PN0_  (.D(net),
    .Q(\u_sar.sync1 ),
    .RESET_B(test_b),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__dfrtp_1 \u_sar.TSRCH$_DFF_PN0_  (.D(\u_sar.sync1 ),
    .Q(TSRCH),
    .RESET_B(test_b),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__dfrtp_1 \u_sar.DONE$_DFF_PN0_  (.D(cmp_d),
    .Q(DONE),
    .RESET_B(TSRCH),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__conb_1 \u_sar.sync1$_DFF_PN0__1  (.HI(net));
 sky130_fd_sc_hd__buf_1 output0 (.A(TRIM_PIN[0]),
    .X(CODE[0]));
 sky130_fd_sc_hd__buf_1 output1 (.A(TRIM_PIN[1]),
    .X(CODE[1]));
 sky130_fd_sc_hd__buf_1 output2 (.A(TRIM_PIN[2]),
    .X(CODE[2]));
 sky130_fd_sc_hd__buf_1 output3 (.A(TRIM_PIN[3]),
    .X(CODE[3]));
 sky130_fd_sc_hd__buf_1 output4 (.A(TRIM_PIN[4]),
    .X(CODE[4]));
 sky130_fd_sc_hd__inv_1 _t1_ (.A(TRIM_PIN[1]),
    .Y(T[1]));
 sky130_fd_sc_hd__inv_1 _t2_ (.A(TRIM_PIN[2]),
    .Y(T[2]));
 sky130_fd_sc_hd__inv_1 _t3_ (.A(TRIM_PIN[3]),
    .Y(T[3]));
 sky130_fd_sc_hd__inv_1 _t4_ (.A(TRIM_PIN[4]),
    .Y(T[4]));
 sky130_fd_sc_hd__inv_1 _t5_ (.A(TRIM_PIN[0]),
    .Y(T[5]));
 sky130_fd_sc_hd__inv_1 _t6_ (.A(TRIM_PIN[1]),
    .Y(T[6]));
 sky130_fd_sc_hd__inv_1 _t7_ (.A(TRIM_PIN[2]),
    .Y(T[7]));
 sky130_fd_sc_hd__inv_1 _t8_ (.A(TRIM_PIN[3]),
    .Y(T[8]));
 sky130_fd_sc_hd__inv_1 _t9_ (.A(TRIM_PIN[4]),
    .Y(T[9]));
 sky130_fd_sc_hd__inv_1 _t10_ (.A(TRIM_PIN[0]),
    .Y(T[10]));
 sky130_fd_sc_hd__inv_1 _t11_ (.A(TRIM_PIN[1]),
    .Y(T[11]));
 sky130_fd_sc_hd__inv_1 _t12_ (.A(TRIM_PIN[2]),
    .Y(T[12]));
 sky130_fd_sc_hd__inv_1 _t13_ (.A(TRIM_PIN[3]),
    .Y(T[13]));
 sky130_fd_sc_hd__inv_1 _t14_ (.A(TRIM_PIN[4]),
    .Y(T[14]));
 sky130_fd_sc_hd__inv_1 _t15_ (.A(TRIM_PIN[0]),
    .Y(T[15]));
 sky130_fd_sc_hd__inv_1 _t16_ (.A(TRIM_PIN[1]),
    .Y(T[16]));
 sky130_fd_sc_hd__inv_1 _t17_ (.A(TRIM_PIN[2]),
    .Y(T[17]));
 sky130_fd_sc_hd__inv_1 _t18_ (.A(TRIM_PIN[3]),
    .Y(T[18]));
 sky130_fd_sc_hd__inv_1 _t19_ (.A(TRIM_PIN[4]),
    .Y(T[19]));
 sky130_fd_sc_hd__inv_1 _t20_ (.A(TRIM_PIN[0]),
    .Y(T[20]));
 sky130_fd_sc_hd__inv_1 _t21_ (.A(TRIM_PIN[1]),
    .Y(T[21]));
 sky130_fd_sc_hd__inv_1 _t22_ (.A(TRIM_PIN[2]),
    .Y(T[22]));
 sky130_fd_sc_hd__inv_1 _t23_ (.A(TRIM_PIN[3]),
    .Y(T[23]));
 sky130_fd_sc_hd__inv_1 _t24_ (.A(TRIM_PIN[4]),
    .Y(T[24]));
 sky130_fd_sc_hd__inv_1 _t25_ (.A(TRIM_PIN[0]),
    .Y(T[25]));
 sky130_fd_sc_hd__inv_1 _t26_ (.A(TRIM_PIN[1]),
    .Y(T[26]));
 sky130_fd_sc_hd__inv_1 _t27_ (.A(TRIM_PIN[2]),
    .Y(T[27]));
 sky130_fd_sc_hd__inv_1 _t28_ (.A(TRIM_PIN[3]),
    .Y(T[28]));
 sky130_fd_sc_hd__inv_1 _t29_ (.A(TRIM_PIN[4]),
    .Y(T[29]));
 sky130_fd_sc_hd__inv_1 _t30_ (.A(TRIM_PIN[0]),
    .Y(T[30]));
 sky130_fd_sc_hd__clkinv_1 _t31_ (.A(TSRCH),
    .Y(T[31]));
endmodule
