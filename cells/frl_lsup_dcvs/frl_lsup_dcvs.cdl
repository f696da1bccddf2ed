* frl_lsup_dcvs: dcvs level shifter from VDDL to VDDH, Y follows A
* thin-oxide devices are only the input inverter on VDDL, and the pull-downs whose drains see VDDH are thick-oxide devices driven at VDDL
.SUBCKT frl_lsup_dcvs A Y VDDL VDDH VSS IOVSS
MN0 A_N A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP0 A_N A VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 m=1
MN1 H_N A VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=2 m=1
MN2 H A_N VSS VSS sg13_hv_nmos w=2.35u l=0.45u ng=1 m=1
MP1 H_N H VDDH VDDH sg13_hv_pmos w=0.65u l=0.5u ng=1 m=1
MP2 H H_N VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
MN3 Y H_N VSS VSS sg13_hv_nmos w=2.1u l=0.6u ng=1 m=1
MP3 Y H_N VDDH VDDH sg13_hv_pmos w=1.1u l=0.5u ng=1 m=1
.ENDS
