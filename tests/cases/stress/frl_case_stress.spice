* frl_case_stress, two thin-oxide devices around a thick-oxide one
.subckt frl_case_stress A Y VDDL VDDH VSS IOVSS
X1 p A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
X2 Y p VDDH VDDH sg13_hv_pmos w=2u
+ l=0.45u
X3 q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 p VSS 1.5e-15
R1 q IOVSS 10k
.ends frl_case_stress
