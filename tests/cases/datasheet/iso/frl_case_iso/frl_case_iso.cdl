* frl_case_iso: made-up isolation level shifter from VDDL to VDDH, Y = A and EN
.SUBCKT frl_case_iso A EN Y VDDL VDDH VSS IOVSS
MN0 A_N A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP0 A_N A VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 m=1
MN6 EN_N EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP6 EN_N EN VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 m=1
MN1 N1 A_N VSS VSS sg13_hv_nmos w=3.5u l=0.45u ng=2 m=1
MN7 N1 EN_N VSS VSS sg13_hv_nmos w=3.5u l=0.45u ng=2 m=1
MN2 N2 A N5 VSS sg13_hv_nmos w=7u l=0.45u ng=2 m=1
MN8 N5 EN VSS VSS sg13_hv_nmos w=7u l=0.45u ng=2 m=1
MP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.63u l=0.5u ng=1 m=1
MP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.63u l=0.5u ng=1 m=1
MN5 Y N2 VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=2 m=1
MP5 Y N2 VDDH VDDH sg13_hv_pmos w=1.35u l=0.5u ng=1 m=1
.ENDS
