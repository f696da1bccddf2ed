* frl_lsdn: level shifter from VDDH to VDDL, Y follows A, VDDH passes through unused
* the thin-oxide inverter's gate is driven by the thick-oxide first inverter on VDDL, never by a VDDH node
.SUBCKT frl_lsdn A Y VDDL VDDH VSS IOVSS
MN1 A_N A VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
MP1 A_N A VDDL VDDL sg13_hv_pmos w=8u l=0.5u ng=2 m=1
MN2 Y A_N VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1 m=1
MP2 Y A_N VDDL VDDL sg13_lv_pmos w=1.2u l=1.5u ng=1 m=1
.ENDS
