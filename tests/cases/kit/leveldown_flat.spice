* sg13g2_LevelDown with the bench's ports, flattened from leveldown.spi
.subckt sg13g2_LevelDown A Y VDDL VDDH VSS IOVSS
Xn_hvinv VSS padres padres_n VSS sg13_hv_nmos l=0.45um w=2.65um
Xp_hvinv VDDL padres padres_n VDDL sg13_hv_pmos l=0.45um w=4.65um
Xn_lvinv Y padres_n VSS VSS sg13_lv_nmos l=0.13um w=2.75um
Xp_lvinv Y padres_n VDDL VDDL sg13_lv_pmos l=0.13um w=4.75um
X.Xsecondprot.XR A padres VSS rppd l=2.0um w=1.0um
X.Xsecondprot.XDN IOVSS padres dantenna l=3.1um w=0.64um
X.Xsecondprot.XDP padres VDDH dpantenna l=0.64um w=4.98um
.ends
