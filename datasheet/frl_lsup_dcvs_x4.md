# frl_lsup_dcvs_x4

frl_lsup_dcvs_x4 is an up-converter slice of the pad ring. Its schematic describes it as a dcvs level shifter from VDDL to VDDH with four times the output of frl_lsup_dcvs. A is driven from 0 to VDDL, and Y swings from 0 to VDDH, following A.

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
| tpLH | ps | 304.259 | 627.398 | 188.159 | not recorded |
| tpHL | ps | 418.921 | 804.885 | 262.279 | not recorded |
| mismatch, share of the mean delay | % | 31.71 | 24.784 | not recorded | 22.231 |
| edge jitter with history spread | ps | 6.351 | 40.536 | not run | not recorded |
| edge jitter, share of the mean delay | % | 1.753 | 5.652 | not run | not recorded |
| static current from VDDL | nA | 0.20467 | 2.25924 | 0.271262 | not recorded |
| static current from VDDH | nA | 0.00267884 | 0.244706 | 0.00302615 | not recorded |
| energy per transition | fJ | 882.0788 | 784.9716 | 1044.7451 | not recorded |
| current from VDDH, VDDL off after it was up (DC) | uA | 7.63032e-06 | 0.000538975 | 2.36386e-06 | not recorded |
| current from VDDL, VDDH off | uA | 0.00020467 | 0.00225924 | 0.000271262 | not recorded |
| slowest edge over the three holds | ns | 0.4189 | 0.8049 | 0.2623 | 0.6099 |

The rise and fall delays of A to Y in frlevel_typ_1p20V_3p30V_25C.lib and frlevel_slow_1p08V_3p00V_125C.lib differ by at most 5% of their mean, the mismatch target, over the unbroken run of table points around each bench's point. At 30 fF and 100 ps the tables miss it. At 120 fF it holds for input slews from 50 to 200 ps, and at 100 ps for the load of 120 fF alone. An input slew is the 10% to 90% time of a straight ramp on A, so the measured mismatch, from the benches' ramp, holds for a driver whose edge on A lies in that range; a slower edge, from a weaker driver or a longer wire, moves the delays apart.

The current from VDDH with VDDL off is the DC state after VDDL has been up. A start with VDDH up first and VDDL still off is not that state: every pull-down is driven from VDDL and so is off, nothing sets the cell's state, it draws far more than 1 uA from VDDH, and Y is undefined until VDDL comes up. Bring VDDL up before or with VDDH, or use frl_lsup_slc_iso with EN low where Y must stay defined while VDDL is missing.

## Measured at 120 fF

The same benches with Y loaded by 120 fF.

| figure | unit | tt, 25 C | ss, 125 C | ff, -40 C | ss, -20 C |
|---|---|---|---|---|---|
| tpLH | ps | 487.73 | 907.654 | not recorded | not recorded |
| tpHL | ps | 497.378 | 927.445 | not recorded | not recorded |
| mismatch, share of the mean delay | % | 1.959 | 2.157 | not recorded | not recorded |
| edge jitter with history spread | ps | 39.029 | 25.04 | not run | not recorded |
| edge jitter, share of the mean delay | % | not recorded | not recorded | not run | not recorded |
| static current from VDDL | nA | not recorded | not recorded | not recorded | not recorded |
| static current from VDDH | nA | not recorded | not recorded | not recorded | not recorded |
| energy per transition | fJ | 1365.2754 | 1179.0231 | not recorded | not recorded |
| current from VDDH, VDDL off after it was up (DC) | uA | not recorded | not recorded | not recorded | not recorded |
| current from VDDL, VDDH off | uA | not recorded | not recorded | not recorded | not recorded |
| slowest edge over the three holds | ns | not recorded | 0.9274 | not recorded | 0.7006 |

## Liberty

Delays are those of the arc A to Y at 100 ps input slew and 30 and 120 fF load, a point of every table. Leakage is cell_leakage_power, the mean over the input states summed over the supplies.

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| library |  | frlevel_typ_1p20V_3p30V_25C.lib | frlevel_slow_1p08V_3p00V_125C.lib | frlevel_fast_1p32V_3p60V_m40C.lib |
| area | um2 | 1800 | 1800 | 1800 |
| A capacitance | fF | 59.10 | 56.00 | 62.96 |
| A to Y, Y rising | ps | 304.5 | 628.1 | 187.9 |
| A to Y, Y falling | ps | 419.4 | 805.8 | 261.3 |
| A to Y, Y rising at 120 fF | ps | 488.1 | 908.3 | 315.0 |
| A to Y, Y falling at 120 fF | ps | 497.7 | 928.2 | 316.4 |
| leakage | pW | 215.979 | 2022.9 | 243.283 |

## Area

The slice is 10 um wide and 180 um tall (1800 um2). The converter, the bounding box of its devices, wells and rings, takes 277.49 um2 of it.

## Run

The measured figures are signoff's values in build/sim/cells/spec/values.csv, kept by the rows of signoff/cells.toml, and were simulated on the netlist extracted from the layout. The Liberty figures are read from lib/frlevel_typ_1p20V_3p30V_25C.lib, lib/frlevel_slow_1p08V_3p00V_125C.lib, lib/frlevel_fast_1p32V_3p60V_m40C.lib. The tree was at commit cec3e7f, with changes that are not committed.
