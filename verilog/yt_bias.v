// yt_bias.v  written by gen/yt.tcl, do not edit
`timescale 1ns/1ps
`celldefine
module yt_bias (
`ifdef USE_POWER_PINS
    VBN, VBP, VDD, VSS,
`endif
    IREF, VREF
);
`ifdef USE_POWER_PINS
    inout VBN, VBP, VDD, VSS;
`endif
    input  IREF, VREF;
endmodule
`endcelldefine
