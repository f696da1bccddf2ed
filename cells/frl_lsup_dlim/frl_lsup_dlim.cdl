* frl_lsup_dlim: diode-limited level shifter with extra pull-downs from VDDL to VDDH, Y follows A
* the project's reading of the converter that the paper's section I describes (its figure is
* not in the text copy): per side a pull-down on the lower node (n1, n2), a diode-connected
* PMOS from the upper node (n3, n4) down to it, a load from VDDH to the upper node, and an
* extra pull-down on the upper node driven by the same input
* the loads take the lower nodes crosswise (MP1 takes n2, MP2 takes n1): the paper says that
* n1 and n2, which reach only VDDH less a diode drop, cause near-threshold static current,
* which they do only as the gates of PMOS whose sources are on VDDH
* the output inverter takes n4: the paper says that the slow discharge of n3 and n4 causes
* short-circuit current in the output inverter, and n4, whose pull-downs take A, swings the
* full 0 to VDDH, so Y follows A
* thin-oxide devices are only the input inverter on VDDL; the four pull-downs, whose drains
* see VDDH, are thick-oxide devices driven at VDDL
.SUBCKT frl_lsup_dlim A Y VDDL VDDH VSS IOVSS
MN0 A_N A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP0 A_N A VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 m=1
MN1 N1 A_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=1
MN2 N2 A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=1
MN3 N3 A_N VSS VSS sg13_hv_nmos w=6.6u l=0.45u ng=2 m=1
MN4 N4 A VSS VSS sg13_hv_nmos w=6.6u l=0.45u ng=2 m=1
MP1 N3 N2 VDDH VDDH sg13_hv_pmos w=1.6u l=0.5u ng=2 m=1
MP2 N4 N1 VDDH VDDH sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MP3 N1 N1 N3 VDDH sg13_hv_pmos w=3.5u l=0.5u ng=2 m=1
MP4 N2 N2 N4 VDDH sg13_hv_pmos w=3.5u l=0.5u ng=2 m=1
MN5 Y N4 VSS VSS sg13_hv_nmos w=4.5u l=0.6u ng=2 m=1
MP5 Y N4 VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ENDS
