// partrim_logic: the trim search and the trim decoder as the chip joins them, for the OpenROAD flow.
`timescale 1ns / 1ps
`default_nettype none

module partrim_logic (
    input  wire        TEST,
    input  wire        CLK,
    input  wire        CMP,
    input  wire [4:0]  TRIM_PIN,
    output wire [31:1] T,
    output wire        TSRCH,
    output wire [4:0]  CODE,
    output wire        DONE
);
    wire [4:0] trim;

    partrim_sar u_sar (
        .TEST     (TEST),
        .CLK      (CLK),
        .CMP      (CMP),
        .TRIM_PIN (TRIM_PIN),
        .TRIM     (trim),
        .TSRCH    (TSRCH),
        .CODE     (CODE),
        .DONE     (DONE)
    );

    partrim_decode u_decode (
        .TRIM (trim),
        .T    (T)
    );
endmodule

`default_nettype wire
