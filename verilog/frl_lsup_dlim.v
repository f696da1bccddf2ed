// written by frlevel: frlevel verilog frl_lsup_dlim
`timescale 1ns/1ps
`celldefine
module frl_lsup_dlim (A, Y, VDDL, VDDH, VSS, IOVSS);
    input A;
    output Y;
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;

    assign Y = A;

    specify
        (A => Y) = (0.693, 0.770);
    endspecify
endmodule
`endcelldefine
