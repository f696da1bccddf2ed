* the wiring case cut short: its subcircuit has no .ends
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
