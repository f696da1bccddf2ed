# Converter comparison

This document compares the project's level converters with the kit's, from the bench figures in build/sim/cells/spec/values.csv and build/sim/kit/spec/values.csv, judged by the rows of signoff/cells.toml and signoff/kit.toml. It was written at commit eb3c3b9 with changes in the work tree. The figures of frl_lsup_dcvs, frl_lsup_slc, frl_lsdn, frl_lsup_idcvs, frl_lsup_dlim, frl_lsup_slc_iso, frl_lsup_dcvs_x4 and sg13g2_LevelUp were measured on the extracted layout, and those of sg13g2_LevelDown on the kit schematic.

## Figures

Conditions are tt (25 C), ss (125 C) and tt with VDDL 10% low (1.08 V). The difference is tpLH minus tpHL, and the mismatch is its magnitude as a percentage of their mean. The bench runs neither the ripple nor the static and energy runs with VDDL low.

| cell | condition | tpLH (ps) | tpHL (ps) | difference (ps) | mismatch (%) | jitter (ps) | jitter (%) | static VDDL (nA) | static VDDH (nA) | energy (fJ) | area (um2) | netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| frl_lsup_dcvs | tt | 854.3 | 848.3 | 5.961 | 0.7 | 13.09 | 1.536 | 0.1617 | 0.0008163 | 432.3 | 231.3 | extracted layout |
| frl_lsup_dcvs | ss | 1605 | 1636 | -31.21 | 1.926 | 84.9 | 5.235 | 1.577 | 0.07782 | 372.8 | 231.3 | extracted layout |
| frl_lsup_dcvs | tt, VDDL low | 1146 | 1140 | 6.475 | 0.566 | not run | not run | not run | not run | not run | 231.3 | extracted layout |
| frl_lsup_slc | tt | 1840 | 1967 | -127.4 | 6.693 | 758.1 | 39.3 | 0.1023 | 0.0005319 | 535.7 | 231.8 | extracted layout |
| frl_lsup_slc | ss | 3261 | 3487 | -226.5 | 6.713 | 1233 | 36.12 | 1.13 | 0.09112 | 454.6 | 231.8 | extracted layout |
| frl_lsup_slc | tt, VDDL low | 2050 | 2088 | -38.58 | 1.865 | not run | not run | not run | not run | not run | 231.8 | extracted layout |
| frl_lsdn | tt | 853 | 824 | 29.03 | 3.462 | 0 | 0 | 0.5094 | 0 | 48.04 | 149.1 | extracted layout |
| frl_lsdn | ss | 1314 | 1322 | -8.865 | 0.673 | 0 | 0 | 3.519 | 0 | 38.53 | 149.1 | extracted layout |
| frl_lsdn | tt, VDDL low | 1042 | 1073 | -31.55 | 2.984 | not run | not run | not run | not run | not run | 149.1 | extracted layout |
| frl_lsup_idcvs | tt | 548.9 | 558.9 | -9.985 | 1.803 | 45.95 | 8.276 | 0.1023 | 0.0008391 | 441.5 | 224 | extracted layout |
| frl_lsup_idcvs | ss | 1027 | 996.9 | 29.83 | 2.948 | 20.19 | 1.991 | 1.13 | 0.0727 | 380.8 | 224 | extracted layout |
| frl_lsup_idcvs | tt, VDDL low | 683.6 | 651.3 | 32.24 | 4.83 | not run | not run | not run | not run | not run | 224 | extracted layout |
| frl_lsup_dlim | tt | 669.4 | 705.8 | -36.38 | 5.29 | 89.93 | 13.05 | 0.1023 | 0.001456 | 1383 | 299 | extracted layout |
| frl_lsup_dlim | ss | 1418 | 1340 | 77.7 | 5.633 | 184.4 | 13.35 | 1.13 | 0.1781 | 1164 | 299 | extracted layout |
| frl_lsup_dlim | tt, VDDL low | 942.6 | 870.5 | 72.13 | 7.957 | not run | not run | not run | not run | not run | 299 | extracted layout |
| frl_lsup_slc_iso | tt | 2345 | 2523 | -178.4 | 7.329 | 748.8 | 30.39 | 0.2047 | 0.0008848 | 654.3 | 316.6 | extracted layout |
| frl_lsup_slc_iso | ss | 4779 | 4529 | 250.1 | 5.375 | 1201 | 25.49 | 2.259 | 0.1077 | 578.3 | 316.6 | extracted layout |
| frl_lsup_slc_iso | tt, VDDL low | 2709 | 2719 | -9.911 | 0.365 | not run | not run | not run | not run | not run | 316.6 | extracted layout |
| frl_lsup_dcvs_x4 | tt | 304.3 | 418.9 | -114.7 | 31.71 | 6.351 | 1.753 | 0.2047 | 0.002679 | 882.1 | 277.5 | extracted layout |
| frl_lsup_dcvs_x4 | ss | 627.4 | 804.9 | -177.5 | 24.78 | 40.54 | 5.652 | 2.259 | 0.2447 | 785 | 277.5 | extracted layout |
| frl_lsup_dcvs_x4 | tt, VDDL low | 438.6 | 532.7 | -94.07 | 19.37 | not run | not run | not run | not run | not run | 277.5 | extracted layout |
| sg13g2_LevelUp | tt | 607.9 | 690.5 | -82.59 | 12.72 | 51.41 | 7.912 | 0.1584 | 0.000706 | 470.9 | 95.19 | extracted layout |
| sg13g2_LevelUp | ss | 1472 | 1388 | 84.32 | 5.896 | 166.4 | 11.62 | 1.761 | 0.09136 | 436.6 | 95.19 | extracted layout |
| sg13g2_LevelUp | tt, VDDL low | 1063 | 930 | 132.8 | 13.33 | not run | not run | not run | not run | not run | 95.19 | extracted layout |
| sg13g2_LevelDown | tt | 79.43 | 419.2 | -339.8 | 136.3 | 0 | 0 | 0.2507 | 0 | 45.24 | 221.4 | kit schematic |
| sg13g2_LevelDown | ss | 121.4 | 641.1 | -519.7 | 136.3 | 0 | 0 | 1.792 | 0 | 37.38 | 221.4 | kit schematic |
| sg13g2_LevelDown | tt, VDDL low | 87.22 | 571.4 | -484.1 | 147 | not run | not run | not run | not run | not run | 221.4 | kit schematic |

## Targets

Every row of the configurations with a bound is a target of the converter it names. A row is binding, or a stretch target, as its configuration marks it. The table lists each cell and condition over a bound, or with no value, and the rows that judge it.

| figure | bound | cell | condition | value | rows |
|---|---|---|---|---|---|
| mismatch_pct | at most 5 % | frl_lsup_slc | tt | 6.693 | slc_mismatch_tt (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_slc | ss | 6.713 | slc_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_dcvs_x4 | tt | 31.71 | dcvs_x4_mismatch_tt (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_dcvs_x4 | ss at -20 C | 22.23 | dcvs_x4_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_dcvs_x4 | ss | 24.78 | dcvs_x4_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_dlim | tt | 5.29 | dlim_mismatch_tt (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_dlim | ss at -20 C | 9.941 | dlim_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_dlim | ss | 5.633 | dlim_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_slc_iso | tt | 7.329 | iso_mismatch_tt (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_slc_iso | ss at -20 C | 5.118 | iso_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | frl_lsup_slc_iso | ss | 5.375 | iso_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | sg13g2_LevelUp | tt | 12.72 | kitup_mismatch_tt (stretch) |
| mismatch_pct | at most 5 % | sg13g2_LevelUp | ss at -20 C | 18.26 | kitup_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | sg13g2_LevelUp | ss | 5.896 | kitup_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | sg13g2_LevelDown | tt | 136.3 | kitdown_mismatch_tt (stretch) |
| mismatch_pct | at most 5 % | sg13g2_LevelDown | ss at -20 C | 155.1 | kitdown_mismatch_ss (stretch) |
| mismatch_pct | at most 5 % | sg13g2_LevelDown | ss | 136.3 | kitdown_mismatch_ss (stretch) |
| mismatch_vddl_low_pct | at most 5 % | frl_lsup_dcvs_x4 | tt | 19.37 | dcvs_x4_mismatch_vddl_low (stretch) |
| mismatch_vddl_low_pct | at most 5 % | frl_lsup_dlim | tt | 7.957 | dlim_mismatch_vddl_low (stretch) |
| mismatch_vddl_low_pct | at most 5 % | sg13g2_LevelUp | tt | 13.33 | kitup_mismatch_vddl_low (stretch) |
| mismatch_vddl_low_pct | at most 5 % | sg13g2_LevelDown | tt | 147 | kitdown_mismatch_vddl_low (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_slc | tt | 6.693 | slc_mismatch_history_tt (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_slc | ss at -20 C | 9.158 | slc_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_slc | ss | 6.713 | slc_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_dcvs_x4 | tt | 31.71 | dcvs_x4_mismatch_history_tt (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_dcvs_x4 | ss at -20 C | 22.23 | dcvs_x4_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_dcvs_x4 | ss | 24.78 | dcvs_x4_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_dlim | tt | 10.59 | dlim_mismatch_history_tt (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_dlim | ss at -20 C | 9.941 | dlim_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_dlim | ss | 5.633 | dlim_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_slc_iso | tt | 8.308 | iso_mismatch_history_tt (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_slc_iso | ss at -20 C | 5.118 | iso_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | frl_lsup_slc_iso | ss | 6.178 | iso_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | sg13g2_LevelUp | tt | 12.72 | kitup_mismatch_history_tt (stretch) |
| mismatch_history_pct | at most 5 % | sg13g2_LevelUp | ss at -20 C | 18.26 | kitup_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | sg13g2_LevelUp | ss | 5.896 | kitup_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | sg13g2_LevelDown | tt | 136.3 | kitdown_mismatch_history_tt (stretch) |
| mismatch_history_pct | at most 5 % | sg13g2_LevelDown | ss at -20 C | 155.1 | kitdown_mismatch_history_ss (stretch) |
| mismatch_history_pct | at most 5 % | sg13g2_LevelDown | ss | 136.3 | kitdown_mismatch_history_ss (stretch) |
| powerseq_vddl_off_ua | at most 1 uA | frl_lsup_dlim | ff | 170.1 | dlim_powerseq_vddl_off (binding) |
| jitter_total_pct | at most 5 % | frl_lsup_dcvs | ss | 5.235 | dcvs_jitter (stretch) |
| jitter_total_pct | at most 5 % | frl_lsup_slc | tt | 39.3 | slc_jitter (stretch) |
| jitter_total_pct | at most 5 % | frl_lsup_slc | ss | 36.12 | slc_jitter (stretch) |
| jitter_total_pct | at most 5 % | frl_lsup_dcvs_x4 | ss | 5.652 | dcvs_x4_jitter (stretch) |
| jitter_total_pct | at most 5 % | frl_lsup_idcvs | tt | 8.276 | idcvs_jitter (stretch) |
| jitter_total_pct | at most 5 % | frl_lsup_dlim | tt | 13.05 | dlim_jitter (stretch) |
| jitter_total_pct | at most 5 % | frl_lsup_dlim | ss | 13.35 | dlim_jitter (stretch) |
| jitter_total_pct | at most 5 % | frl_lsup_slc_iso | tt | 30.39 | iso_jitter (stretch) |
| jitter_total_pct | at most 5 % | frl_lsup_slc_iso | ss | 25.49 | iso_jitter (stretch) |
| jitter_total_pct | at most 5 % | sg13g2_LevelUp | tt | 7.912 | kitup_jitter (stretch) |
| jitter_total_pct | at most 5 % | sg13g2_LevelUp | ss | 11.62 | kitup_jitter (stretch) |
| delay_change_vddl_low_pct | at most 30 % | frl_lsup_dcvs | tt | 34.37 | dcvs_vddl_low_change (stretch) |
| delay_change_vddl_low_pct | at most 30 % | frl_lsdn | tt | 30.23 | lsdn_vddl_low_change (stretch) |
| delay_change_vddl_low_pct | at most 30 % | frl_lsup_dcvs_x4 | tt | 44.15 | dcvs_x4_vddl_low_change (stretch) |
| delay_change_vddl_low_pct | at most 30 % | frl_lsup_dlim | tt | 40.81 | dlim_vddl_low_change (stretch) |
| delay_change_vddl_low_pct | at most 30 % | sg13g2_LevelUp | tt | 74.84 | kitup_vddl_low_change (stretch) |
| delay_change_vddl_low_pct | at most 30 % | sg13g2_LevelDown | tt | 36.3 | kitdown_vddl_low_change (stretch) |
| sequence_collapse_y_pct | at most 10 % | frl_lsup_slc_iso | tt | 100 | iso_sequence_collapse_y (binding) |
| sequence_collapse_y_pct | at most 10 % | frl_lsup_slc_iso | ss | 100 | iso_sequence_collapse_y (binding) |
| sequence_collapse_y_pct | at most 10 % | frl_lsup_slc_iso | ff | 100 | iso_sequence_collapse_y (binding) |

Every cell meets slowest_edge_ns at most 10 ns, static_vddl_na at most 1 nA, static_vddh_na at most 1 nA, static_vddl_na at most 50 nA, static_vddh_na at most 50 nA, powerseq_vddh_off_ua at most 1 uA, lv_transient_max_v at most 1.65 V, lv_dc_max_v at most 1.32 V, jitter_floor_ps at most 0.5 ps, meas_numpy_excess at most 1, sequence_down_y_pct at most 10 %, sequence_down_vddh_ua at most 1 uA and sequence_up_y_pct at most 10 %.

### Against the kit

Each up-converter is compared with the kit's level-up, and each down-converter with its level-down, as the goals of the configurations compute it. Mismatch at ss is the worse of 125 C and -20 C on both sides. Mismatch, jitter and energy are binding for the chosen topology and stretch targets for the others, and delay and area are stretch targets for every cell. Every mismatch here is that of the benches' drive, a ramp of 100 ps (10% to 90%) on the input: a slower edge, from a weaker driver, moves the delays apart, and each datasheet's Liberty section gives the input slews and loads over which its cell's mismatch stays within the target.

| cell | kit cell | figure | condition | cell's value | kit's value | worse | kind |
|---|---|---|---|---|---|---|---|
| frl_lsup_dcvs | sg13g2_LevelUp | mismatch_pct | tt | 0.7 | 12.72 | sg13g2_LevelUp | binding |
| frl_lsup_dcvs | sg13g2_LevelUp | mismatch_pct | ss | 1.926 | 18.26 | sg13g2_LevelUp | binding |
| frl_lsup_dcvs | sg13g2_LevelUp | jitter_total_ps | tt | 13.09 | 51.41 | sg13g2_LevelUp | binding |
| frl_lsup_dcvs | sg13g2_LevelUp | jitter_total_ps | ss | 84.9 | 166.4 | sg13g2_LevelUp | binding |
| frl_lsup_dcvs | sg13g2_LevelUp | energy_fj | tt | 432.3 | 470.9 | sg13g2_LevelUp | binding |
| frl_lsup_dcvs | sg13g2_LevelUp | energy_fj | ss | 372.8 | 436.6 | sg13g2_LevelUp | binding |
| frl_lsup_dcvs | sg13g2_LevelUp | tplh_ps | tt | 854.3 | 607.9 | frl_lsup_dcvs | stretch |
| frl_lsup_dcvs | sg13g2_LevelUp | tphl_ps | tt | 848.3 | 690.5 | frl_lsup_dcvs | stretch |
| frl_lsup_dcvs | sg13g2_LevelUp | converter_area_um2 | tt | 231.3 | 95.19 | frl_lsup_dcvs | stretch |
| frl_lsup_slc | sg13g2_LevelUp | mismatch_pct | tt | 6.693 | 12.72 | sg13g2_LevelUp | stretch |
| frl_lsup_slc | sg13g2_LevelUp | mismatch_pct | ss | 6.713 | 18.26 | sg13g2_LevelUp | stretch |
| frl_lsup_slc | sg13g2_LevelUp | jitter_total_ps | tt | 758.1 | 51.41 | frl_lsup_slc | stretch |
| frl_lsup_slc | sg13g2_LevelUp | jitter_total_ps | ss | 1233 | 166.4 | frl_lsup_slc | stretch |
| frl_lsup_slc | sg13g2_LevelUp | energy_fj | tt | 535.7 | 470.9 | frl_lsup_slc | stretch |
| frl_lsup_slc | sg13g2_LevelUp | energy_fj | ss | 454.6 | 436.6 | frl_lsup_slc | stretch |
| frl_lsup_slc | sg13g2_LevelUp | tplh_ps | tt | 1840 | 607.9 | frl_lsup_slc | stretch |
| frl_lsup_slc | sg13g2_LevelUp | tphl_ps | tt | 1967 | 690.5 | frl_lsup_slc | stretch |
| frl_lsup_slc | sg13g2_LevelUp | converter_area_um2 | tt | 231.8 | 95.19 | frl_lsup_slc | stretch |
| frl_lsdn | sg13g2_LevelDown | mismatch_pct | tt | 3.462 | 136.3 | sg13g2_LevelDown | stretch |
| frl_lsdn | sg13g2_LevelDown | mismatch_pct | ss | 1.377 | 155.1 | sg13g2_LevelDown | stretch |
| frl_lsdn | sg13g2_LevelDown | jitter_total_ps | tt | 0 | 0 | neither | stretch |
| frl_lsdn | sg13g2_LevelDown | jitter_total_ps | ss | 0 | 0 | neither | stretch |
| frl_lsdn | sg13g2_LevelDown | energy_fj | tt | 48.04 | 45.24 | frl_lsdn | stretch |
| frl_lsdn | sg13g2_LevelDown | energy_fj | ss | 38.53 | 37.38 | frl_lsdn | stretch |
| frl_lsdn | sg13g2_LevelDown | tplh_ps | tt | 853 | 79.43 | frl_lsdn | stretch |
| frl_lsdn | sg13g2_LevelDown | tphl_ps | tt | 824 | 419.2 | frl_lsdn | stretch |
| frl_lsdn | sg13g2_LevelDown | converter_area_um2 | tt | 149.1 | 221.4 | sg13g2_LevelDown | stretch |
| frl_lsup_idcvs | sg13g2_LevelUp | mismatch_pct | tt | 1.803 | 12.72 | sg13g2_LevelUp | stretch |
| frl_lsup_idcvs | sg13g2_LevelUp | mismatch_pct | ss | 2.948 | 18.26 | sg13g2_LevelUp | stretch |
| frl_lsup_idcvs | sg13g2_LevelUp | jitter_total_ps | tt | 45.95 | 51.41 | sg13g2_LevelUp | stretch |
| frl_lsup_idcvs | sg13g2_LevelUp | jitter_total_ps | ss | 20.19 | 166.4 | sg13g2_LevelUp | stretch |
| frl_lsup_idcvs | sg13g2_LevelUp | energy_fj | tt | 441.5 | 470.9 | sg13g2_LevelUp | stretch |
| frl_lsup_idcvs | sg13g2_LevelUp | energy_fj | ss | 380.8 | 436.6 | sg13g2_LevelUp | stretch |
| frl_lsup_idcvs | sg13g2_LevelUp | tplh_ps | tt | 548.9 | 607.9 | sg13g2_LevelUp | stretch |
| frl_lsup_idcvs | sg13g2_LevelUp | tphl_ps | tt | 558.9 | 690.5 | sg13g2_LevelUp | stretch |
| frl_lsup_idcvs | sg13g2_LevelUp | converter_area_um2 | tt | 224 | 95.19 | frl_lsup_idcvs | stretch |
| frl_lsup_dlim | sg13g2_LevelUp | mismatch_pct | tt | 5.29 | 12.72 | sg13g2_LevelUp | stretch |
| frl_lsup_dlim | sg13g2_LevelUp | mismatch_pct | ss | 9.941 | 18.26 | sg13g2_LevelUp | stretch |
| frl_lsup_dlim | sg13g2_LevelUp | jitter_total_ps | tt | 89.93 | 51.41 | frl_lsup_dlim | stretch |
| frl_lsup_dlim | sg13g2_LevelUp | jitter_total_ps | ss | 184.4 | 166.4 | frl_lsup_dlim | stretch |
| frl_lsup_dlim | sg13g2_LevelUp | energy_fj | tt | 1383 | 470.9 | frl_lsup_dlim | stretch |
| frl_lsup_dlim | sg13g2_LevelUp | energy_fj | ss | 1164 | 436.6 | frl_lsup_dlim | stretch |
| frl_lsup_dlim | sg13g2_LevelUp | tplh_ps | tt | 669.4 | 607.9 | frl_lsup_dlim | stretch |
| frl_lsup_dlim | sg13g2_LevelUp | tphl_ps | tt | 705.8 | 690.5 | frl_lsup_dlim | stretch |
| frl_lsup_dlim | sg13g2_LevelUp | converter_area_um2 | tt | 299 | 95.19 | frl_lsup_dlim | stretch |
| frl_lsup_slc_iso | sg13g2_LevelUp | mismatch_pct | tt | 7.329 | 12.72 | sg13g2_LevelUp | stretch |
| frl_lsup_slc_iso | sg13g2_LevelUp | mismatch_pct | ss | 5.375 | 18.26 | sg13g2_LevelUp | stretch |
| frl_lsup_slc_iso | sg13g2_LevelUp | jitter_total_ps | tt | 748.8 | 51.41 | frl_lsup_slc_iso | stretch |
| frl_lsup_slc_iso | sg13g2_LevelUp | jitter_total_ps | ss | 1201 | 166.4 | frl_lsup_slc_iso | stretch |
| frl_lsup_slc_iso | sg13g2_LevelUp | energy_fj | tt | 654.3 | 470.9 | frl_lsup_slc_iso | stretch |
| frl_lsup_slc_iso | sg13g2_LevelUp | energy_fj | ss | 578.3 | 436.6 | frl_lsup_slc_iso | stretch |
| frl_lsup_slc_iso | sg13g2_LevelUp | tplh_ps | tt | 2345 | 607.9 | frl_lsup_slc_iso | stretch |
| frl_lsup_slc_iso | sg13g2_LevelUp | tphl_ps | tt | 2523 | 690.5 | frl_lsup_slc_iso | stretch |
| frl_lsup_slc_iso | sg13g2_LevelUp | converter_area_um2 | tt | 316.6 | 95.19 | frl_lsup_slc_iso | stretch |
| frl_lsup_dcvs_x4 | sg13g2_LevelUp | mismatch_pct | tt | 31.71 | 12.72 | frl_lsup_dcvs_x4 | stretch |
| frl_lsup_dcvs_x4 | sg13g2_LevelUp | mismatch_pct | ss | 24.78 | 18.26 | frl_lsup_dcvs_x4 | stretch |
| frl_lsup_dcvs_x4 | sg13g2_LevelUp | jitter_total_ps | tt | 6.351 | 51.41 | sg13g2_LevelUp | stretch |
| frl_lsup_dcvs_x4 | sg13g2_LevelUp | jitter_total_ps | ss | 40.54 | 166.4 | sg13g2_LevelUp | stretch |
| frl_lsup_dcvs_x4 | sg13g2_LevelUp | energy_fj | tt | 882.1 | 470.9 | frl_lsup_dcvs_x4 | stretch |
| frl_lsup_dcvs_x4 | sg13g2_LevelUp | energy_fj | ss | 785 | 436.6 | frl_lsup_dcvs_x4 | stretch |
| frl_lsup_dcvs_x4 | sg13g2_LevelUp | tplh_ps | tt | 304.3 | 607.9 | sg13g2_LevelUp | stretch |
| frl_lsup_dcvs_x4 | sg13g2_LevelUp | tphl_ps | tt | 418.9 | 690.5 | sg13g2_LevelUp | stretch |
| frl_lsup_dcvs_x4 | sg13g2_LevelUp | converter_area_um2 | tt | 277.5 | 95.19 | frl_lsup_dcvs_x4 | stretch |

## Recommendation

frl_lsup_dcvs is recommended for the pad-ring slices. It meets every binding target of the chosen topology, with a study jitter of 136.847 ps (set base-08, ss, 165.5 MHz), a worst mismatch of 1.926% over tt, ss at both temperatures and tt with VDDL low, a slowest edge of 1.636 ns at ss, a bench jitter of 13.09 ps at tt and 84.9 ps at ss with the ripple at 15.5 MHz, against 51.41 ps and 166.4 ps for sg13g2_LevelUp, and an energy of 432.3 fJ at tt against 470.9 fJ. frl_lsup_idcvs also meets them, with a study jitter of 137.076 ps (45.95 ps on the bench at 15.5 MHz). Its study jitter is within 0.5 ps of frl_lsup_dcvs's, so the two are tied, and the tie goes to the lower energy at tt in the sweep, frl_lsup_dcvs's 432.3 fJ against 441.5 fJ. frl_lsup_slc, with a study jitter of 1755.365 ps (1233 ps on the bench at 15.5 MHz), misses energy_fj at ss (454.6 against sg13g2_LevelUp's 436.6), energy_fj at tt (535.7 against sg13g2_LevelUp's 470.9), jitter_total_ps at ss (1233 against sg13g2_LevelUp's 166.4), jitter_total_ps at tt (758.1 against sg13g2_LevelUp's 51.41), mismatch_history_pct at ss (6.713 %, at most 5 %), mismatch_history_pct at ss at -20 C (9.158 %, at most 5 %), mismatch_history_pct at tt (6.693 %, at most 5 %), mismatch_pct at ss (6.713 %, at most 5 %) and mismatch_pct at tt (6.693 %, at most 5 %). frl_lsup_dlim, with a study jitter of 201.282 ps (184.4 ps on the bench at 15.5 MHz), misses energy_fj at ss (1164 against sg13g2_LevelUp's 436.6), energy_fj at tt (1383 against sg13g2_LevelUp's 470.9), jitter_total_ps at ss (184.4 against sg13g2_LevelUp's 166.4), jitter_total_ps at tt (89.93 against sg13g2_LevelUp's 51.41), mismatch_history_pct at ss (5.633 %, at most 5 %), mismatch_history_pct at ss at -20 C (9.941 %, at most 5 %), mismatch_history_pct at tt (10.59 %, at most 5 %), mismatch_pct at ss (5.633 %, at most 5 %), mismatch_pct at ss at -20 C (9.941 %, at most 5 %), mismatch_pct at tt (5.29 %, at most 5 %), mismatch_vddl_low_pct at tt (7.957 %, at most 5 %) and powerseq_vddl_off_ua at ff (170.1 uA, at most 1 uA). frl_lsup_dcvs is the top of signoff/cells.toml. frl_lsup_slc_iso is an isolation cell, a ranked topology with an enable at that topology's selected set, and so is compared with the kit's level-up above but not ranked. frl_lsup_dcvs_x4 is a stronger drive of the chosen topology, built after the ranking, and so is compared with the kit's level-up above and with frl_lsup_dcvs under Stronger output, but not ranked.

The up-converters are ranked by the study's rule. The first key is the number of the cell's own binding rows missed, which bind every converter, the second the number of binding targets missed, those of the chosen topology included, and the third the study's jitter of the set that frlevel select chose from the cell's sweep in results/sweep. That jitter is each edge's ripple peak-to-peak plus its history spread, the worst over tt and ss and over the ripple at 15.5, 165.5 and 615.5 MHz. Jitters within 0.5 ps are tied, and a tie goes to the lower energy at tt in the sweep. The bench's jitter, with the ripple at 15.5 MHz only, is shown beside the study's and does not rank.

| rank | cell | own rows missed | binding targets missed | selected set | study jitter (ps) | worst at | bench jitter tt / ss (ps) | energy at tt, sweep (fJ) |
|---|---|---|---|---|---|---|---|---|
| 1 | frl_lsup_dcvs | 0 | 0 | base-08 | 136.847 | ss, 165.5 MHz | 13.09 / 84.9 | 432.3 |
| 2 | frl_lsup_idcvs | 0 | 0 | base-59 | 137.076 | ss, 615.5 MHz | 45.95 / 20.19 | 441.5 |
| 3 | frl_lsup_slc | 0 | 9 | base-18 | 1755.365 | ss, 15.5 MHz | 758.1 / 1233 | 535.7 |
| 4 | frl_lsup_dlim | 1 | 12 | base-43 | 201.282 | ss, 165.5 MHz | 89.93 / 184.4 | 1383 |

The selected set of each up-converter, in the order of the ranking, and the kit's level-up from the sweep table of frl_lsup_dcvs, at tt and ss, as the sweep benched them. The mismatch is that after 20 ns and after the DC start and 2 us holds, at ss the worse of 125 C and -20 C. The jitter at each ripple frequency is the worse edge's peak-to-peak plus its history spread, the study's figure at that frequency. The static currents are the worse input state's.

| cell | set | corner | tpLH / tpHL (ps) | mismatch (%) | jitter at 15.5 / 165.5 / 615.5 MHz (ps) | static VDDL / VDDH (nA) | energy (fJ) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| frl_lsup_dcvs | base-08 | tt | 854.3 / 848.3 | 0.7 | 13.09 / 29.84 / 76.15 | 0.1617 / 0.0008163 | 432.3 | 231.3 |
| frl_lsup_dcvs | base-08 | ss | 1605 / 1636 | 1.926 | 84.9 / 136.8 / 108.7 | 1.577 / 0.07782 | 372.8 | 231.3 |
| frl_lsup_idcvs | base-59 | tt | 548.9 / 558.9 | 1.803 | 45.95 / 48.67 / 65.89 | 0.1023 / 0.0008391 | 441.5 | 224 |
| frl_lsup_idcvs | base-59 | ss | 1027 / 996.9 | 2.948 | 20.19 / 67.29 / 137.1 | 1.13 / 0.0727 | 380.8 | 224 |
| frl_lsup_slc | base-18 | tt | 1840 / 1967 | 6.693 | 758.1 / 771.9 / 403.4 | 0.1023 / 0.0005319 | 535.7 | 231.8 |
| frl_lsup_slc | base-18 | ss | 3261 / 3487 | 9.158 | 1755 / 1715 / 1202 | 1.13 / 0.09112 | 454.6 | 231.8 |
| frl_lsup_dlim | base-43 | tt | 669.4 / 705.8 | 10.59 | 89.93 / 98.14 / 107.8 | 0.1023 / 0.001456 | 1383 | 299 |
| frl_lsup_dlim | base-43 | ss | 1418 / 1340 | 9.941 | 184.4 / 201.3 / 182.9 | 1.13 / 0.1781 | 1164 | 299 |
| sg13g2_LevelUp | kit, from frl_lsup_dcvs.csv | tt | 607.9 / 690.5 | 12.72 | 51.41 / 52.15 / 95.01 | 0.1584 / 0.000706 | 470.9 | 95.19 |
| sg13g2_LevelUp | kit, from frl_lsup_dcvs.csv | ss | 1472 / 1388 | 18.26 | 166.4 / 195.6 / 229.9 | 1.761 / 0.09136 | 436.6 | 95.19 |

Each up-converter that ranks below frl_lsup_dcvs is set beside it in the table below. The difference is the cell's value less frl_lsup_dcvs's, so a positive difference is a loss on every figure, and the worse column names the cell that loses it. The study jitter is that of the cell's selected set, and the jitter at tt and at ss is the bench's. The worst mismatch is the largest of tt, ss at both temperatures and tt with VDDL low, with the condition that gives it.

| cell | figure | cell's value | frl_lsup_dcvs's value | difference | worse |
|---|---|---|---|---|---|
| frl_lsup_idcvs | study jitter (ps) | 137.076 | 136.847 | +0.229 | frl_lsup_idcvs |
| frl_lsup_idcvs | jitter at tt (ps) | 45.95 | 13.09 | +32.86 | frl_lsup_idcvs |
| frl_lsup_idcvs | jitter at ss (ps) | 20.19 | 84.9 | -64.7 | frl_lsup_dcvs |
| frl_lsup_idcvs | worst mismatch (%) | 4.83 (tt, VDDL low) | 1.926 (ss) | +2.904 | frl_lsup_idcvs |
| frl_lsup_idcvs | energy at tt (fJ) | 441.5 | 432.3 | +9.188 | frl_lsup_idcvs |
| frl_lsup_idcvs | area (um2) | 224 | 231.3 | -7.3 | frl_lsup_dcvs |
| frl_lsup_slc | study jitter (ps) | 1755.365 | 136.847 | +1619 | frl_lsup_slc |
| frl_lsup_slc | jitter at tt (ps) | 758.1 | 13.09 | +745 | frl_lsup_slc |
| frl_lsup_slc | jitter at ss (ps) | 1233 | 84.9 | +1148 | frl_lsup_slc |
| frl_lsup_slc | worst mismatch (%) | 6.713 (ss) | 1.926 (ss) | +4.787 | frl_lsup_slc |
| frl_lsup_slc | energy at tt (fJ) | 535.7 | 432.3 | +103.4 | frl_lsup_slc |
| frl_lsup_slc | area (um2) | 231.8 | 231.3 | +0.45 | frl_lsup_slc |
| frl_lsup_dlim | study jitter (ps) | 201.282 | 136.847 | +64.43 | frl_lsup_dlim |
| frl_lsup_dlim | jitter at tt (ps) | 89.93 | 13.09 | +76.84 | frl_lsup_dlim |
| frl_lsup_dlim | jitter at ss (ps) | 184.4 | 84.9 | +99.52 | frl_lsup_dlim |
| frl_lsup_dlim | worst mismatch (%) | 9.941 (ss at -20 C) | 1.926 (ss) | +8.015 | frl_lsup_dlim |
| frl_lsup_dlim | energy at tt (fJ) | 1383 | 432.3 | +950.5 | frl_lsup_dlim |
| frl_lsup_dlim | area (um2) | 299 | 231.3 | +67.68 | frl_lsup_dlim |

## Stronger output

frl_lsup_dcvs_x4 is frl_lsup_dcvs with a stronger output. Its delays at every load that a bench gives it are set against those of frl_lsup_dcvs at 30 fF, which its target bounds to within 15% at tt and ss.

| figure | condition | frl_lsup_dcvs at 30 fF | frl_lsup_dcvs_x4 at 30 fF | frl_lsup_dcvs_x4 at 120 fF | over frl_lsup_dcvs at 30 fF |
|---|---|---|---|---|---|
| tpLH (ps) | tt | 854.3 | 304.3 | 487.7 | 0.571 |
| tpLH (ps) | ss | 1605 | 627.4 | 907.7 | 0.566 |
| tpHL (ps) | tt | 848.3 | 418.9 | 497.4 | 0.586 |
| tpHL (ps) | ss | 1636 | 804.9 | 927.4 | 0.567 |
| mismatch (%) | tt | 0.7 | 31.71 | 1.959 |  |
| mismatch (%) | ss | 1.926 | 24.78 | 2.157 |  |
| jitter (ps) | tt | 13.09 | 6.351 | 39.03 |  |
| jitter (ps) | ss | 84.9 | 40.54 | 25.04 |  |
| energy (fJ) | tt | 432.3 | 882.1 | 1365 | 3.158 |
| energy (fJ) | ss | 372.8 | 785 | 1179 | 3.162 |
| area (um2) | tt | 231.3 | 277.5 |  |  |

In lib/frlevel_typ_1p20V_3p30V_25C.lib (tt, 100 ps input slew, loads from 2 to 100 fF, the range of both grids), frl_lsup_dcvs_x4 is faster than frl_lsup_dcvs on Y rising at every load from 2 fF and on Y falling at every load from 2 fF.

In lib/frlevel_slow_1p08V_3p00V_125C.lib (ss, 100 ps input slew, loads from 2 to 100 fF, the range of both grids), frl_lsup_dcvs_x4 is faster than frl_lsup_dcvs on Y rising at every load from 2 fF and on Y falling at every load from 2 fF.

## Strip

The strip's drc and lvs, from build/signoff/cells/report.json:

| check | item | status | text | check's time (s) |
|---|---|---|---|---|
| drc | frl_strip | pass | no violation | 60.8 |
| lvs | frl_strip | fail | Xout/Xnclamp/XDGATE is dantenna area=0.3072 in the schematic and area=0.6084 in the layout; Xout/Xpclamp/XDGATE is dpantenna area=0.3072 in the schematic and area=0.2304 in the layout | 22.7 |

## Published figures

The paper "SLC: Split-Control Level Converter for Dense and Stable Wide-Range Voltage Conversion" (Kim, Lee, Sylvester and Blaauw) gives these figures in Table I of section III, Measurements and Comparisons, for a conversion from 0.3 V to 2.5 V in 130 nm CMOS. They are context and no pass marks, because the conversion here is from 1.2 V to 3.3 V in SG13G2.

| figure | SLC | SLC against the conventional DCVS |
|---|---|---|
| delay | 58.78 ns (3.37 FO4 at 25 C) | 2.3 times faster |
| static power | 724 pW | 9.9 times lower |
| energy per transition | 191 fJ | 5.9 times lower |
| area | 71.94 um2 | 35% smaller |
| delay with VDDL 10% low | 5.6% longer | the DCVS delay grows 7.7 times |

The delays measured here at tt, in FO4 of the kit's sg13g2_inv_1 at the same VDDL and temperature, and the delay change with VDDL 10% low are:

| cell | tpLH (FO4) | tpHL (FO4) | delay change, VDDL low (%) |
|---|---|---|---|
| frl_lsup_dcvs | 10.89 | 10.82 | 34.37 |
| frl_lsup_slc | 23.46 | 25.09 | 11.4 |
| frl_lsdn | 10.88 | 10.51 | 30.23 |
| frl_lsup_idcvs | 6.998 | 7.126 | 24.54 |
| frl_lsup_dlim | 8.536 | 8.999 | 40.81 |
| frl_lsup_slc_iso | 29.89 | 32.17 | 15.55 |
| frl_lsup_dcvs_x4 | 3.879 | 5.341 | 44.15 |
| sg13g2_LevelUp | 7.751 | 8.804 | 74.84 |
| sg13g2_LevelDown | 1.013 | 5.345 | 36.3 |

## Level shifters in the kit

The kit's SPICE netlists were searched for level-shifting cells, by name (a subcircuit name that contains level, lvl, shift or translat, in any case) and by structure, each subcircuit flattened through its instances. An up-shifter is a cross-coupled PMOS pair, each gate on the other's drain and both sources on one net, whose drains are pulled to ground by NMOS gated by other nets. A down-shifter is a thick-oxide input inverter whose PMOS supply also feeds thin-oxide PMOS and whose output drives thin-oxide gates. A cell whose only such structure lies inside one of its instances is listed as holding that cell.

sg13g2_stdcell (84 subcircuits in sg13g2_stdcell.spice) has no level-shifting cell, by name or by structure.

sg13g2_io (60 subcircuits in sg13g2_io.spi) has 3 level-shifting cells (sg13g2_LevelUp, sg13g2_LevelDown and sg13g2_LevelUpInv), 1 more found by name only (sg13g2_GateLevelUpInv) and 13 cells that hold one.

Each view names the cell as a subcircuit (spice, cdl), a GDS structure, a LEF macro, a Liberty cell, a Verilog module, or a line of the cell list in the library's doc folder.

| cell | library | found by | spice | cdl | gds | lef | lib | verilog | cell list |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_LevelUp | sg13g2_io | name, structure (up-shifter) | yes | yes | yes | no | 0 of 7 | no | yes |
| sg13g2_LevelDown | sg13g2_io | name, structure (down-shifter) | yes | yes | yes | no | 0 of 7 | no | yes |
| sg13g2_LevelUpInv | sg13g2_io | name, structure (up-shifter) | yes | yes | yes | no | 0 of 7 | no | yes |
| sg13g2_GateLevelUpInv | sg13g2_io | name, holds sg13g2_LevelUpInv | yes | yes | yes | no | 0 of 7 | no | yes |
| sg13g2_GateDecode | sg13g2_io | holds sg13g2_LevelUp | yes | yes | yes | no | 0 of 7 | no | yes |
| sg13g2_IOPadIn | sg13g2_io | holds sg13g2_LevelDown | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_IOPadOut4mA | sg13g2_io | holds sg13g2_LevelUpInv | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_IOPadOut16mA | sg13g2_io | holds sg13g2_LevelUpInv | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_IOPadOut30mA | sg13g2_io | holds sg13g2_LevelUpInv | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_IOPadTriOut4mA | sg13g2_io | holds sg13g2_LevelUp | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_IOPadTriOut16mA | sg13g2_io | holds sg13g2_LevelUp | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_IOPadTriOut30mA | sg13g2_io | holds sg13g2_LevelUp | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_IOPadInOut4mA | sg13g2_io | holds sg13g2_LevelDown, sg13g2_LevelUp | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_IOPadInOut16mA | sg13g2_io | holds sg13g2_LevelDown, sg13g2_LevelUp | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_IOPadInOut30mA | sg13g2_io | holds sg13g2_LevelDown, sg13g2_LevelUp | yes | yes | yes | yes | 7 of 7 | yes | yes |
| sg13g2_Gallery | sg13g2_io | holds sg13g2_LevelDown, sg13g2_LevelUp, sg13g2_LevelUpInv | yes | no | no | no | 0 of 7 | no | no |
