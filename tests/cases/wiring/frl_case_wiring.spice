* an inverter in the form that signoff extract writes; sums worked by hand:
* A 1 + 0.5 + 2 + 1 + 2.5 = 7.0 fF, Y 2 + 1 + 2.9 + 4 = 9.9 fF, n1 2.5 + 2.9 = 5.4 fF,
* VSS 1.5 fF, VDDH 4 fF; couplings between signal nets A-Y 3.0, n1-Y 2.9, A-n1 2.5 fF,
* so the largest is A to Y, written in both orders, and VDDH-Y is larger but a supply
.subckt frl_case_wiring A Y VDDL VDDH VSS IOVSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.6u pre_layout=0
X1 Y A VDDH VDDH sg13_hv_pmos ad=0.2p pd=2.2u as=0.2p ps=2.2u
+ w=2u l=0.5u pre_layout=0
Cw0 A VSS 1e-15
Cw1 A VSS 0.5f
Cw2 A Y 2e-15
Cw3 Y A 1e-15
Cw4 A n1 2.5e-15
Cw5 n1 Y 2.9e-15
Cw6 VDDH Y 4e-15
.ends frl_case_wiring
