* frl_slice_guard: the pad ring's tap bands across a slice, no devices
* the n-tap band under its NWell ties to VDDH and the p-tap band to IOVSS, the slice's only
* substrate tap; the two ties state them, as the kit's pads hold the same bands
.SUBCKT frl_slice_guard VDDL VDDH VSS IOVSS
Xtap_iovss IOVSS sub! ptap1 w=10u l=75.17u
.ENDS
