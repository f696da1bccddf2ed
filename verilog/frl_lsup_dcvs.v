// written by frlevel: frlevel verilog frl_lsup_dcvs
`timescale 1ns/1ps
`celldefine
module frl_lsup_dcvs (A, Y, VDDL, VDDH, VSS, IOVSS);
    input A;
    output Y;
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;

    assign Y = A;

    specify
        (A => Y) = (0.855, 0.850);
    endspecify
endmodule
`endcelldefine
