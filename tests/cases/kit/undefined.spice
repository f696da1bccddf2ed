* the kit's sg13g2_LevelDown without the subcircuit that its protection instance names
.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
Xn_lvinv core padres vss vss sg13_lv_nmos l=0.13um w=2.75um
Xsecondprot iovdd iovss pad padres sg13g2_SecondaryProtection
.ends sg13g2_LevelDown
