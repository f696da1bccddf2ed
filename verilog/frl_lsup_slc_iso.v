// written by frlevel: frlevel verilog frl_lsup_slc_iso
`timescale 1ns/1ps
`celldefine
module frl_lsup_slc_iso (A, EN, Y, VDDL, VDDH, VSS, IOVSS);
    input A;
    input EN;
    output Y;
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;

    assign Y = A & EN;

    specify
        (A => Y) = (2.525, 2.726);
        (EN => Y) = (2.573, 3.369);
    endspecify
endmodule
`endcelldefine
