* the least inverter with a PMOS 1 nm off the 5 nm drawing grid, which the build refuses
.SUBCKT frl_case_grid A Y VDDL VDDH VSS IOVSS
MN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MP1 Y A VDDH VDDH sg13_hv_pmos w=2.001u l=0.5u ng=1 m=1
.ENDS
