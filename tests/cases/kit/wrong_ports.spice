* made-up level-up with a port the bench has no place for
.subckt sg13g2_LevelUp vdd iovdd vss i o en
X1 vss i i_n vss sg13_lv_nmos w=2.75u l=0.13u
.ends
