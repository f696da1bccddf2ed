* a diode-connected PMOS (MP2) between the inner nets N1 and N2, above the pull-down of
* N1; its recipe places it in the VDDH well of MP1, which feeds N2 from VDDH
.SUBCKT frl_case_diode A Y VDDL VDDH VSS IOVSS
MN1 N1 A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MN2 Y N1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MP1 N2 A VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1
MP2 N1 N1 N2 VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1
MP3 Y N1 VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ENDS
