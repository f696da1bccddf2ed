* frl_strip: every slice of the library beside the kit's pad cells, each converter both ways round
* the signal chain runs from the input pad's p2c through frl_lsup_dcvs and frl_lsdn to the
* output pad's c2p, a core-level input; every other up-converter's Y is a pin of the strip
* the kit's pad cells tap the substrate from vss and from iovss, which their netlist leaves
* out, and so does the guard slice from IOVSS; the ptap1 ties state it, so VSS and IOVSS are
* one net here
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

.SUBCKT frl_strip pad_in pad_out A1m Y1m A2 Y2 A2m Y2m A3 Y3 A3m Y3m A4 Y4 A4m Y4m A5 EN5 Y5 A5m EN5m Y5m
+ A6 Y6 A6m Y6m A7m Y7m VDDL VDDH VSS IOVSS
*.PININFO pad_in:I pad_out:O
Xin VSS VDDL IOVSS VDDH p2c pad_in sg13g2_IOPadIn
Xguard_in VDDL VDDH VSS IOVSS frl_slice_guard
X1 p2c h1 VDDL VDDH VSS IOVSS frl_lsup_dcvs
X1m A1m Y1m VDDL VDDH VSS IOVSS frl_lsup_dcvs
X2 A2 Y2 VDDL VDDH VSS IOVSS frl_lsup_slc
X2m A2m Y2m VDDL VDDH VSS IOVSS frl_lsup_slc
X3 A3 Y3 VDDL VDDH VSS IOVSS frl_lsup_idcvs
X3m A3m Y3m VDDL VDDH VSS IOVSS frl_lsup_idcvs
X4 A4 Y4 VDDL VDDH VSS IOVSS frl_lsup_dlim
X4m A4m Y4m VDDL VDDH VSS IOVSS frl_lsup_dlim
X5 A5 EN5 Y5 VDDL VDDH VSS IOVSS frl_lsup_slc_iso
X5m A5m EN5m Y5m VDDL VDDH VSS IOVSS frl_lsup_slc_iso
X6 A6 Y6 VDDL VDDH VSS IOVSS frl_lsup_dcvs_x4
X6m A6m Y6m VDDL VDDH VSS IOVSS frl_lsup_dcvs_x4
X7 h1 c2p VDDL VDDH VSS IOVSS frl_lsdn
X7m A7m Y7m VDDL VDDH VSS IOVSS frl_lsdn
Xfill VDDL VDDH VSS IOVSS frl_slice_fill
Xguard_out VDDL VDDH VSS IOVSS frl_slice_guard
Xout VSS VDDL IOVSS VDDH c2p pad_out sg13g2_IOPadOut4mA
Xend VSS VDDL IOVSS VDDH sg13g2_Filler2000
Xtap_vss VSS sub! ptap1 w=4.61u l=4.61u
Xtap_iovss IOVSS sub! ptap1 w=73.145u l=73.145u
.ENDS
