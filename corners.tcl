# process, supplies and temperature of each corner
corner tt process tt vddl 1.20 vddh 3.30 temp 25 res typ cap typ library frlevel_typ_1p20V_3p30V_25C
corner ss process ss vddl 1.08 vddh 3.00 temp 125 res wcs cap wcs library frlevel_slow_1p08V_3p00V_125C
corner ff process ff vddl 1.32 vddh 3.60 temp -40 res bcs cap bcs library frlevel_fast_1p32V_3p60V_m40C

# supplies as signoff names them: corner parameter, or a fixed voltage
bias VDDL vdd VDDH vddh VSS 0 IOVSS 0

# study conditions beside the corners
condition tt_vddl_low corner tt vddl 1.08
condition ss_cold corner ss temp -20
condition sf_wide_cold corner ss process sf vddl 1.08 vddh 3.60 temp -40
condition sf_wide_hot corner ss process sf vddl 1.08 vddh 3.60 temp 125
