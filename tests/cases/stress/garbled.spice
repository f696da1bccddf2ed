* frl_case_stress with a MOSFET line, which the extractor never writes
.subckt frl_case_stress A Y VDDL VDDH VSS IOVSS
X1 p A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
M2 Y p VDDH VDDH sg13_hv_pmos w=2u l=0.45u
X3 q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends frl_case_stress
