* frl_lsup_slc_iso: split-control level shifter from VDDL to VDDH with an isolation enable,
* Y = A and EN
* the split-control cell frl_lsup_slc at its selected set, with two changes to the latch:
* the pull-down of n1, the side that sets Y low, is two hv NMOS in parallel, MN1 on A_N and
* MN7 on EN_N; the pull-down of n2, the side that sets Y high, is two hv NMOS in series, MN2
* on A above MN8 on EN, joined at n5. EN_N comes from an inverter on VDDL
* with EN low, MN7 holds n1 low, so the latch is driven to Y low whatever A is; once VDDL is
* off, no pull-down conducts, and the latch holds that state from VDDH alone
* the series pair's width was chosen on the extracted netlist (sweep.tcl, the sizing
* chapter): 4.25 um each gave the least mismatch, the worse of tt and ss; the pair at
* twice MN2's width (7 um) keeps tpLH but slows tpHL through n2's larger drain, and at
* MN2's width it halves the pull-down. MN7 takes MN1's width
* thin-oxide devices are only the two input inverters on VDDL; the pull-downs, whose drains
* see VDDH less a diode drop, are thick-oxide devices driven at VDDL
.SUBCKT frl_lsup_slc_iso A EN Y VDDL VDDH VSS IOVSS
MN0 A_N A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP0 A_N A VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 m=1
MN6 EN_N EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP6 EN_N EN VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 m=1
MN1 N1 A_N VSS VSS sg13_hv_nmos w=3.5u l=0.45u ng=2 m=1
MN7 N1 EN_N VSS VSS sg13_hv_nmos w=3.5u l=0.45u ng=2 m=1
MN2 N2 A N5 VSS sg13_hv_nmos w=4.25u l=0.45u ng=2 m=1
MN8 N5 EN VSS VSS sg13_hv_nmos w=4.25u l=0.45u ng=2 m=1
MP1 N3 N4 VDDH VDDH sg13_hv_pmos w=0.63u l=0.5u ng=1 m=1
MP2 N4 N3 VDDH VDDH sg13_hv_pmos w=0.63u l=0.5u ng=1 m=1
MP3 N1 N1 N3 VDDH sg13_hv_pmos w=3u l=0.5u ng=2 m=1
MP4 N2 N2 N4 VDDH sg13_hv_pmos w=3u l=0.5u ng=2 m=1
MN5 Y N2 VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=2 m=1
MP5 Y N4 VDDH VDDH sg13_hv_pmos w=1.35u l=0.5u ng=1 m=1
.ENDS
