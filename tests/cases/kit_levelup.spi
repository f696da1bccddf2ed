* a kit-style netlist: the level-up of the kit's IO library with one port renamed, and a cell
* with a resistor, which the sizing bench cannot take
.subckt case_levelup vdd iovdd vss i out
Xn_i_inv i_n i vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp_i_inv i_n i vdd vdd sg13_lv_pmos l=0.13um w=4.75um
.ends case_levelup
.subckt case_resistor vdd iovdd vss i o
Xr i o rppd w=0.5e-6 l=2e-6
.ends case_resistor
