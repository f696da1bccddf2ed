* frl_lsup_idcvs: dcvs level shifter with interrupted loads from VDDL to VDDH, Y follows A
* thin-oxide devices are only the input inverter on VDDL; the pull-downs, whose drains see VDDH,
* are thick-oxide devices driven at VDDL, and MP4 and MP5, whose gates swing to VDDL under a
* source on VDDH, are thick-oxide devices at 0.5 um
* MP4 (gate A) interrupts the H_N-side load MP1 while MN1 pulls H_N down, and MP5 (gate A_N)
* interrupts the H-side load MP2 in the same way
.SUBCKT frl_lsup_idcvs A Y VDDL VDDH VSS IOVSS
MN0 A_N A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP0 A_N A VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 m=1
MN1 H_N A VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=2 m=1
MN2 H A_N VSS VSS sg13_hv_nmos w=2.35u l=0.45u ng=1 m=1
MP4 I_N A VDDH VDDH sg13_hv_pmos w=3.0u l=0.5u ng=1 m=1
MP1 H_N H I_N VDDH sg13_hv_pmos w=0.8u l=0.5u ng=1 m=1
MP5 I A_N VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
MP2 H H_N I VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
MN3 Y H_N VSS VSS sg13_hv_nmos w=2.1u l=0.6u ng=1 m=1
MP3 Y H_N VDDH VDDH sg13_hv_pmos w=1.1u l=0.5u ng=1 m=1
.ENDS
