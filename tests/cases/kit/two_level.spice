* made-up level-down whose protection holds an inner net and a clamp with one of its own
.subckt case_clamp top bottom
XD1 bottom knee dantenna l=1u w=1u
XD2 knee top dantenna l=1u w=1u
.ends case_clamp
.subckt case_ring conn
.ends case_ring
.subckt case_protection iovdd iovss pad core
XR1 pad mid sub! rppd l=1.0um w=1.0um
XR2 mid core sub! rppd l=1.0um w=1.0um
Xclamp mid iovss case_clamp
Xring iovss case_ring
.ends case_protection
.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
Xn_lvinv core padres vss vss sg13_lv_nmos l=0.13um w=2.75um
Xprot iovdd iovss pad padres case_protection
Cw0 padres vss 1e-15
.ends sg13g2_LevelDown
