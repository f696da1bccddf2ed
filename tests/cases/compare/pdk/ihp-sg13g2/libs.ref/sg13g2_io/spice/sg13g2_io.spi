* case_inv
.subckt case_inv vdd vss i nq
Xnmos vss i nq vss sg13_lv_nmos l=0.13um w=3.93um
Xpmos vdd i nq vdd sg13_lv_pmos l=0.13um w=4.41um
.ends case_inv

* case_updcvs: the loads written drain first and source first
.subckt case_updcvs vdd iovdd vss i o
Xinput vdd vss i i_n case_inv
Xn_left vss i left_n vss sg13_hv_nmos l=0.45um w=1.9um
Xn_right right i_n vss vss sg13_hv_nmos l=0.45um w=1.9um
Xp_left iovdd right left_n iovdd sg13_hv_pmos l=0.45um w=0.3um
Xp_right right left_n iovdd iovdd sg13_hv_pmos l=0.45um w=0.3um
Xn_out vss left_n o vss sg13_hv_nmos l=0.45um w=1.9um
Xp_out iovdd left_n o iovdd sg13_hv_pmos l=0.45um w=3.9um
.ends case_updcvs

* case_down
.subckt case_down vdd vss iovdd iovss pad core
XR pad padres sub! rppd l=2.0um w=1.0um
XDN iovss padres dantenna l=3.1um w=0.64um
Xn_hv vss padres padres_n vss sg13_hv_nmos l=0.45um w=2.65um
Xp_hv vdd padres padres_n vdd sg13_hv_pmos l=0.45um w=4.65um
Xn_lv core padres_n vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp_lv core padres_n vdd vdd sg13_lv_pmos l=0.13um w=4.75um
.ends case_down

* case_clamp: a thick-oxide inverter on a supply of thin-oxide devices, driving no thin-oxide gate
.subckt case_clamp vdd vss iovss in pad
Xn_inv vss in ngate vss sg13_hv_nmos l=0.5um w=9um
Xp_inv vdd in ngate vdd sg13_hv_pmos l=0.5um w=18um
Xclamp iovss ngate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xsense vdd vss in sense case_inv
.ends case_clamp

* case_pad
.subckt case_pad vss vdd iovss iovdd c2p pad
Xup vdd iovdd vss c2p gate case_updcvs
Xdrive iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xrc vdd vss iovss c2p pad case_clamp
.ends case_pad

* case_LevelBuffer
.subckt case_LevelBuffer vdd vss i o
Xfirst vdd vss i mid case_inv
Xsecond vdd vss mid o case_inv
.ends case_LevelBuffer
