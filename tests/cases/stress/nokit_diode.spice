* frl_case_stress with a diode of another kit
.subckt frl_case_stress A Y VDDL VDDH VSS IOVSS
X1 p A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
X3 q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X4 IOVSS q nokit_diode l=1u w=1u
.ends frl_case_stress
