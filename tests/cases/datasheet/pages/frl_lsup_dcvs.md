# frl_lsup_dcvs

frl_lsup_dcvs is an up-converter slice of the pad ring. Its schematic describes it as a dcvs level shifter from VDDL to VDDH. A is driven from 0 to VDDL, and Y swings from 0 to VDDH, following A.

## Ports

| port | direction | rail or kind | description |
|---|---|---|---|
| A | input | VDDL | data input, 0 to VDDL |
| Y | output | VDDH | output, 0 to VDDH, following A |
| VDDL | power | primary power | core supply, on the ring's vdd tracks, 1.20 V at tt |
| VDDH | power | primary power | IO supply, on the ring's iovdd tracks, 3.30 V at tt |
| VSS | ground | primary ground | core ground, on the ring's vss tracks, the one net that taps the substrate |
| IOVSS | ground | primary ground | IO ground, on the ring's iovss tracks |

## Measured

The benches drive A with a 100 ps ramp (10% to 90%) and load Y with 30 fF. VDDL and VDDH are tt 1.20 and 3.30 V, ss 1.08 and 3.00 V, ff 1.32 and 3.60 V. "Not run" marks a figure that the bench does not measure at that corner, and "not recorded" one that it measures but no row of the signoff configurations keeps.

| figure | unit | tt, 25 C | ss, 125 C | ff, -40 C | ss, -20 C |
|---|---|---|---|---|---|
| tpLH | ps | 511.1 | 922.2 | 333.3 | not recorded |
| tpHL | ps | 499.4 | 988.5 | 301.6 | not recorded |
| mismatch, share of the mean delay | % | 2.3 | 3.6 | not recorded | 4.4 |
| edge jitter with history spread | ps | 57.5 | 53.25 | not run | not recorded |
| edge jitter, share of the mean delay | % | 11.3 | 5.5 | not run | not recorded |
| static current from VDDL | nA | 0.1023 | 1.13 | not recorded | not recorded |
| static current from VDDH | nA | 0.00087 | 0.0746 | not recorded | not recorded |
| energy per transition | fJ | 421.5 | 364.75 | 498.25 | not recorded |
| current from VDDH, VDDL off after it was up (DC) | uA | 1.6e-06 | 0.000127 | 5.3e-07 | not recorded |
| current from VDDL, VDDH off | uA | 0.000102 | 0.00113 | 0.000135 | not recorded |
| slowest edge over the three holds | ns | not recorded | 1.0279 | not recorded | 0.7851 |

The rise and fall delays of A to Y in frlevel_typ_1p20V_3p30V_25C.lib and frlevel_slow_1p08V_3p00V_125C.lib differ by at most 5% of their mean, the mismatch target, over the unbroken run of table points around each bench's point. At 30 fF and 100 ps the tables miss it. An input slew is the 10% to 90% time of a straight ramp on A, so the measured mismatch, from the benches' ramp, holds for a driver whose edge on A lies in that range; a slower edge, from a weaker driver or a longer wire, moves the delays apart.

The current from VDDH with VDDL off is the DC state after VDDL has been up. A start with VDDH up first and VDDL still off is not that state: every pull-down is driven from VDDL and so is off, nothing sets the cell's state, it draws far more than 1 uA from VDDH, and Y is undefined until VDDL comes up. Bring VDDL up before or with VDDH, or use frl_lsup_slc_iso with EN low where Y must stay defined while VDDL is missing.

## Liberty

Delays are those of the arc A to Y at 100 ps input slew and 30 fF load, a point of every table. Leakage is cell_leakage_power, the mean over the input states summed over the supplies.

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| library |  | frlevel_typ_1p20V_3p30V_25C.lib | frlevel_slow_1p08V_3p00V_125C.lib | frlevel_fast_1p32V_3p60V_m40C.lib |
| area | um2 | 1800 | 1800 | 1800 |
| A capacitance | fF | 23.10 | 22.20 | 24.40 |
| A to Y, Y rising | ps | 512.3 | 934.5 | 321.1 |
| A to Y, Y falling | ps | 498.7 | 987.6 | 301.2 |
| leakage | pW | 101.5 | 880.25 | 117.75 |

## Area

The slice is 10 um wide and 180 um tall (1800 um2). The converter, the bounding box of its devices, wells and rings, takes 194.24 um2 of it.

## Run

The measured figures are signoff's values in values.csv, kept by the rows of signoff/case.toml, and were simulated on the netlist extracted from the layout. The Liberty figures are read from lib/frlevel_typ_1p20V_3p30V_25C.lib, lib/frlevel_slow_1p08V_3p00V_125C.lib, lib/frlevel_fast_1p32V_3p60V_m40C.lib. The tree was at commit 874bc82, without changes.
