// ============================================================================
// yt_buf_x1_tb.v  Truth table of the yt_buf_x1 functional model
// ============================================================================
`timescale 1ns/1ps
module yt_buf_x1_tb;
    reg  a;
    wire y, y_n;
    integer errors;

    yt_buf_x1 dut (.A(a), .A_N(~a), .Y(y), .Y_N(y_n));

    initial begin
        errors = 0;
        a = 1'b0; #1;
        if (y !== 1'b0 || y_n !== 1'b1) errors = errors + 1;
        a = 1'b1; #1;
        if (y !== 1'b1 || y_n !== 1'b0) errors = errors + 1;
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
