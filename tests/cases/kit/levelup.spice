* made-up level-up in the form of signoff's extraction
.subckt sg13g2_LevelUp vdd iovdd vss i o
X0 iovdd lvld_n lvld iovdd sg13_hv_pmos w=0.3u l=0.45u
X1 vss i i_n vss sg13_lv_nmos w=2.75u l=0.13u
Cw0 i i_n 1.0564e-15
.ends
