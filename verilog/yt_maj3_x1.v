// yt_maj3_x1.v  written by gen/yt.tcl, do not edit
`timescale 1ns/1ps
`celldefine
module yt_maj3_x1 (
`ifdef USE_POWER_PINS
    VBN, VBP, VDD, VSS,
`endif
    A, A_N, B, B_N, C, C_N, Y, Y_N
);
`ifdef USE_POWER_PINS
    inout VBN, VBP, VDD, VSS;
`endif
    input  A, A_N, B, B_N, C, C_N;
    output Y, Y_N;
    assign Y   = (A & B) | (A & C) | (B & C);
    assign Y_N = !Y;
endmodule
`endcelldefine
