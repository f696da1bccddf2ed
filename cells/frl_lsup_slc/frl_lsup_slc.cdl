* frl_lsup_slc: split-control level shifter from VDDL to VDDH, Y follows A
* thin-oxide devices are only the input inverter on VDDL; the pull-downs, whose drains
* see VDDH less a diode drop, are thick-oxide devices driven at VDDL
* n1 and n2 are the pull-down nodes, n3 and n4 the nodes above the diodes; the output
* PMOS takes n4 and the output NMOS takes n2
.SUBCKT frl_lsup_slc A Y VDDL VDDH VSS IOVSS
MN0 A_N A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP0 A_N A VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 m=1
MN1 N1 A_N VSS VSS sg13_hv_nmos w=3.5u l=0.45u ng=1 m=1
MN2 N2 A VSS VSS sg13_hv_nmos w=3.5u l=0.45u ng=1 m=1
MP1 N3 N4 VDDH VDDH sg13_hv_pmos w=0.63u l=0.5u ng=1 m=1
MP2 N4 N3 VDDH VDDH sg13_hv_pmos w=0.63u l=0.5u ng=1 m=1
MP3 N1 N1 N3 VDDH sg13_hv_pmos w=3u l=0.5u ng=1 m=1
MP4 N2 N2 N4 VDDH sg13_hv_pmos w=3u l=0.5u ng=2 m=1
MN5 Y N2 VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=2 m=1
MP5 Y N4 VDDH VDDH sg13_hv_pmos w=1.35u l=0.5u ng=1 m=1
.ENDS
