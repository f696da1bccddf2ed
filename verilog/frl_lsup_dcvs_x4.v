// written by frlevel: frlevel verilog frl_lsup_dcvs_x4
`timescale 1ns/1ps
`celldefine
module frl_lsup_dcvs_x4 (A, Y, VDDL, VDDH, VSS, IOVSS);
    input A;
    output Y;
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;

    assign Y = A;

    specify
        (A => Y) = (0.304, 0.419);
    endspecify
endmodule
`endcelldefine
