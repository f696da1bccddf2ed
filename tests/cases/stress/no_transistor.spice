* frl_case_stress with its wiring only
.subckt frl_case_stress A Y VDDL VDDH VSS IOVSS
Cw0 A VSS 1.5e-15
.ends frl_case_stress
