* frl_slice_fill: decoupling on both supplies, all of it thick-oxide MOS capacitance
* a thin-oxide gate draws tunnelling current, 0.39 nA per um2 at tt, which would pass the
* static limit at 2.6 um2; the thick-oxide gates draw none in the kit's models
.SUBCKT frl_slice_fill VDDL VDDH VSS IOVSS
MC1 VSS VDDL VSS VSS sg13_hv_nmos w=16u l=4u ng=4 m=1
MC2 VDDH IOVSS VDDH VDDH sg13_hv_pmos w=64u l=4u ng=16 m=1
.ENDS
