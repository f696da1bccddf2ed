// written by frlevel: frlevel verilog frl_lsup_slc
`timescale 1ns/1ps
`celldefine
module frl_lsup_slc (A, Y, VDDL, VDDH, VSS, IOVSS);
    input A;
    output Y;
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;

    assign Y = A;

    specify
        (A => Y) = (2.099, 2.201);
    endspecify
endmodule
`endcelldefine
