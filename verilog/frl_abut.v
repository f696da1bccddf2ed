// written by frlevel: frlevel verilog frl_abut
`timescale 1ns/1ps
module frl_abut (pad, p2c, A1, Y1, A2, Y2, A3, Y3, A4, Y4, VDDL, VDDH, VSS, IOVSS);
    input pad;
    output p2c;
    input A1;
    output Y1;
    input A2;
    output Y2;
    input A3;
    output Y3;
    input A4;
    output Y4;
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;

    // the substrate ties Xtap_vss, Xtap_iovss of the CDL have no Verilog model and are left out
    sg13g2_IOPadIn Xpad (.iovdd(VDDH), .iovss(IOVSS), .vdd(VDDL), .vss(VSS), .pad(pad), .p2c(p2c));
    frl_lsup_dcvs X1 (.A(A1), .Y(Y1), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .IOVSS(IOVSS));
    frl_lsup_dcvs X2 (.A(A2), .Y(Y2), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .IOVSS(IOVSS));
    frl_lsdn X3 (.A(A3), .Y(Y3), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .IOVSS(IOVSS));
    frl_lsdn X4 (.A(A4), .Y(Y4), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .IOVSS(IOVSS));
    sg13g2_Filler2000 Xfill (.iovdd(VDDH), .iovss(IOVSS), .vdd(VDDL), .vss(VSS));
endmodule
