* frl_lsdn: level shifter from VDDH to VDDL, Y follows A, VDDH passes through unused
* the one thin-oxide device, MN2, has its gate on a_n, driven by the thick-oxide first inverter on VDDL and never by a VDDH node
* MP2 is thick-oxide, so a_n dipping below VSS on a fast falling A stresses no thin gate against VDDL, and both edges of Y depend on a thick-oxide PMOS driven at VDDL
.SUBCKT frl_lsdn A Y VDDL VDDH VSS IOVSS
MN1 A_N A VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
MP1 A_N A VDDL VDDL sg13_hv_pmos w=3u l=0.5u ng=1 m=1
MN2 Y A_N VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
MP2 Y A_N VDDL VDDL sg13_hv_pmos w=4.4u l=0.45u ng=2 m=1
.ENDS
