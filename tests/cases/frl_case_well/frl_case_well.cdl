* a thick-oxide inverter on VDDL whose PMOS well is on VDDH, which the build refuses
.SUBCKT frl_case_well A Y VDDL VDDH VSS IOVSS
MN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MP1 Y A VDDL VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ENDS
