* the diode-connected PMOS of frl_case_diode; its recipe gives it a group of its own,
* whose VDDH well holds no PMOS sourced from VDDH, which the build refuses
.SUBCKT frl_case_diode_apart A Y VDDL VDDH VSS IOVSS
MN1 N1 A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MN2 Y N1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MP1 N2 A VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1
MP2 N1 N1 N2 VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1
MP3 Y N1 VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ENDS
