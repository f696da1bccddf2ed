* an unrelated cell first, whose MOSFET line is not read
.subckt frl_case_other A Y
M1 Y A 0 0 nmos
.ends frl_case_other

* frl_case_stress without its thick-oxide device, tied to ground
.subckt frl_case_stress A Y VDDL VDDH VSS IOVSS
X1 p A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
X3 q A 0 0 sg13_lv_nmos w=0.5u l=0.13u
.ends frl_case_stress
