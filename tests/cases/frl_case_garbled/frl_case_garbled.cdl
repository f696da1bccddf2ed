* a width with a unit that the CDL reader does not know
.SUBCKT frl_case_garbled A Y VDDL VDDH VSS IOVSS
MN1 Y A VSS VSS sg13_hv_nmos w=1x l=0.6u ng=1 m=1
MP1 Y A VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ENDS
