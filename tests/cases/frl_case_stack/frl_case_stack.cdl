* an inverter with two PMOS in series; MP2 has its drain on the port Y, its source on
* the inner net N1 and its well on VDDH, which the build refuses
.SUBCKT frl_case_stack A Y VDDL VDDH VSS IOVSS
MN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MP1 N1 A VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MP2 Y A N1 VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ENDS
