* frl_lsup_dcvs: dcvs level shifter from VDDL to VDDH, Y follows A
* thin-oxide devices are only the two input inverters on VDDL, and the pull-downs whose drains see VDDH are thick-oxide devices driven at VDDL
* A drives only the first inverter, so both pull-downs see edges that the cell regenerates: MN2 takes A_N, MN1 takes A_B after the second inverter
* the output inverter's pull-up MP3 and pull-down MN3 are matched in drive, so both delays grow alike with the load on Y; the weak MP4 of the second inverter delays the rising output by as much as MP1's charge of H_N delays the falling one
.SUBCKT frl_lsup_dcvs A Y VDDL VDDH VSS IOVSS
MN0 A_N A VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
MP0 A_N A VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 m=1
MN4 A_B A_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MP4 A_B A_N VDDL VDDL sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
MN1 H_N A_B VSS VSS sg13_hv_nmos w=4.6u l=0.45u ng=2 m=1
MN2 H A_N VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=2 m=1
MP1 H_N H VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
MP2 H H_N VDDH VDDH sg13_hv_pmos w=0.22u l=0.5u ng=1 m=1
MN3 Y H_N VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1 m=1
MP3 Y H_N VDDH VDDH sg13_hv_pmos w=1.8u l=0.5u ng=2 m=1
.ENDS
