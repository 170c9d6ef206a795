// yt_fill.v  written by gen/yt.tcl, do not edit
`timescale 1ns/1ps
`celldefine
module yt_fill (
`ifdef USE_POWER_PINS
    VBN, VBP, VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
    inout VBN, VBP, VDD, VSS;
`endif
endmodule
`endcelldefine
