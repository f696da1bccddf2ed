// written by frlevel: frlevel verilog frl_slice_fill
`celldefine
module frl_slice_fill (VDDL, VDDH, VSS, IOVSS);
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;
endmodule
`endcelldefine
