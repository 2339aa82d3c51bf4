// partrim_sar_cosim: partrim_sar with one input and one output vector, for ngspice's d_cosim
// (whose simulator interfaces take the ports of the top module in order; vectors keep the
// order of the subcircuit's pins). Bit order, first pin first:
//   IN  = {TEST, CLK, CMP, TRIM_PIN4 .. TRIM_PIN0}
//   OUT = {TRIM4 .. TRIM0, TSRCH, CODE4 .. CODE0, DONE}
`timescale 1ns / 1ps
`default_nettype none

module partrim_sar_cosim (
    input  wire [7:0]  IN,
    output wire [11:0] OUT
);
    partrim_sar u_sar (
        .TEST     (IN[7]),
        .CLK      (IN[6]),
        .CMP      (IN[5]),
        .TRIM_PIN (IN[4:0]),
        .TRIM     (OUT[11:7]),
        .TSRCH    (OUT[6]),
        .CODE     (OUT[5:1]),
        .DONE     (OUT[0])
    );
endmodule

`default_nettype wire
