* frl_abut: the kit's input pad, each converter both ways round and the kit's filler, abutted
* the pad is the array's input, although the kit models it as inout
* the kit's pad cells tap the substrate from vss and from iovss, which their netlist leaves
* out; the two ptap1 ties state it, so VSS and IOVSS are one net here
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

.SUBCKT frl_abut pad p2c A1 Y1 A2 Y2 A3 Y3 A4 Y4 VDDL VDDH VSS IOVSS
*.PININFO pad:I
Xpad VSS VDDL IOVSS VDDH p2c pad sg13g2_IOPadIn
X1 A1 Y1 VDDL VDDH VSS IOVSS frl_lsup_dcvs
X2 A2 Y2 VDDL VDDH VSS IOVSS frl_lsup_dcvs
X3 A3 Y3 VDDL VDDH VSS IOVSS frl_lsdn
X4 A4 Y4 VDDL VDDH VSS IOVSS frl_lsdn
Xfill VSS VDDL IOVSS VDDH sg13g2_Filler2000
Xtap_vss VSS sub! ptap1 w=4.61u l=4.61u
Xtap_iovss IOVSS sub! ptap1 w=73.145u l=73.145u
.ENDS
