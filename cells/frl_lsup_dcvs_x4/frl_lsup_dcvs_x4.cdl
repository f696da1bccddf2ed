* frl_lsup_dcvs_x4: dcvs level shifter from VDDL to VDDH with four times the output of frl_lsup_dcvs, Y follows A
* MN3 and MP3 are four times the widths of frl_lsup_dcvs's, folded in four fingers; the inner devices are
* scaled for the larger gate load on H_N, at the set of cells/frl_lsup_dcvs_x4/sweep.tcl that doc/sizing.rst names
* thin-oxide devices are only the input inverter on VDDL, and the pull-downs whose drains see VDDH are thick-oxide devices driven at VDDL
.SUBCKT frl_lsup_dcvs_x4 A Y VDDL VDDH VSS IOVSS
MN0 A_N A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MP0 A_N A VDDL VDDL sg13_lv_pmos w=6u l=0.13u ng=2 m=1
MN1 H_N A VSS VSS sg13_hv_nmos w=19.5u l=0.45u ng=6 m=1
MN2 H A_N VSS VSS sg13_hv_nmos w=6.3u l=0.45u ng=3 m=1
MP1 H_N H VDDH VDDH sg13_hv_pmos w=2.25u l=0.5u ng=1 m=1
MP2 H H_N VDDH VDDH sg13_hv_pmos w=0.9u l=0.5u ng=1 m=1
MN3 Y H_N VSS VSS sg13_hv_nmos w=8.4u l=0.6u ng=4 m=1
MP3 Y H_N VDDH VDDH sg13_hv_pmos w=4.4u l=0.5u ng=4 m=1
.ENDS
