* the least inverter; its recipe starts the second group 0.01 um above where the first leaves room (161.24 um)
.SUBCKT frl_case_top A Y VDDL VDDH VSS IOVSS
MN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MP1 Y A VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ENDS
