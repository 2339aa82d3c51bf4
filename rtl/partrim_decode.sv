// partrim_decode: 5-to-31 thermometer decoder of the trim word; slice k is on when the code is at least k.
`timescale 1ns / 1ps
`default_nettype none

module partrim_decode (
    input  wire [4:0]  TRIM,   // trim word
    output wire [31:1] T       // slice enables, one more a code
);
    for (genvar k = 1; k <= 31; k++) begin : g_slice
        assign T[k] = (TRIM >= 5'(k));
    end
endmodule

`default_nettype wire
