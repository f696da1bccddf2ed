// written by frlevel: frlevel verilog frl_slice_guard
`celldefine
module frl_slice_guard (VDDL, VDDH, VSS, IOVSS);
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;
endmodule
`endcelldefine
