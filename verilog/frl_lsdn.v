// written by frlevel: frlevel verilog frl_lsdn
`timescale 1ns/1ps
`celldefine
module frl_lsdn (A, Y, VDDL, VDDH, VSS, IOVSS);
    input A;
    output Y;
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;

    assign Y = A;

    specify
        (A => Y) = (0.853, 0.825);
    endspecify
endmodule
`endcelldefine
