# frl_lsdn

frl_lsdn is a down-converter slice of the pad ring. Its schematic describes it as a level shifter from VDDH to VDDL. A is driven from 0 to VDDH, and Y swings from 0 to VDDL, following A.

## Ports

| port | direction | rail or kind | description |
|---|---|---|---|
| A | input | VDDH | data input, 0 to VDDH |
| Y | output | VDDL | output, 0 to VDDL, following A |
| VDDL | power | primary power | core supply, on the ring's vdd tracks, 1.20 V at tt |
| VDDH | power | primary power | IO supply, on the ring's iovdd tracks, 3.30 V at tt |
| VSS | ground | primary ground | core ground, on the ring's vss tracks, the one net that taps the substrate |
| IOVSS | ground | primary ground | IO ground, on the ring's iovss tracks |

## Measured

The benches drive A with a 100 ps ramp (10% to 90%) and load Y with 30 fF. VDDL and VDDH are tt 1.20 and 3.30 V, ss 1.08 and 3.00 V, ff 1.32 and 3.60 V. "Not run" marks a figure that the bench does not measure at that corner, and "not recorded" one that it measures but no row of the signoff configurations keeps.

| figure | unit | tt, 25 C | ss, 125 C | ff, -40 C | ss, -20 C |
|---|---|---|---|---|---|
| tpLH | ps | 853.044 | 1313.58 | 555.043 | not recorded |
| tpHL | ps | 824.014 | 1322.445 | 525.807 | not recorded |
| mismatch, share of the mean delay | % | 3.462 | 0.673 | not recorded | 1.377 |
| edge jitter with history spread | ps | 0.0 | 0.0 | not run | not recorded |
| edge jitter, share of the mean delay | % | 0.0 | 0.0 | not run | not recorded |
| static current from VDDL | nA | 0.509378 | 3.51942 | 1.87132 | not recorded |
| static current from VDDH | nA | 0.0 | 0.0 | 0.0 | not recorded |
| energy per transition | fJ | 48.0376 | 38.535 | 59.2372 | not recorded |
| current from VDDH, VDDL off after it was up (DC) | uA | 0.0 | 0.0 | 0.0 | not recorded |
| current from VDDL, VDDH off | uA | 0.000509378 | 0.000189739 | 0.00187132 | not recorded |
| slowest edge over the three holds | ns | 0.853 | 1.3224 | 0.555 | 1.3976 |

The rise and fall delays of A to Y in frlevel_typ_1p20V_3p30V_25C.lib and frlevel_slow_1p08V_3p00V_125C.lib differ by at most 5% of their mean, the mismatch target, over the unbroken run of table points around each bench's point. At 30 fF it holds for input slews from 50 to 200 ps, and at 100 ps for the load of 30 fF alone. An input slew is the 10% to 90% time of a straight ramp on A, so the measured mismatch, from the benches' ramp, holds for a driver whose edge on A lies in that range; a slower edge, from a weaker driver or a longer wire, moves the delays apart.

## Liberty

Delays are those of the arc A to Y at 100 ps input slew and 30 fF load, a point of every table. Leakage is cell_leakage_power, the mean over the input states summed over the supplies.

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| library |  | frlevel_typ_1p20V_3p30V_25C.lib | frlevel_slow_1p08V_3p00V_125C.lib | frlevel_fast_1p32V_3p60V_m40C.lib |
| area | um2 | 1800 | 1800 | 1800 |
| A capacitance | fF | 9.92 | 9.73 | 10.20 |
| A to Y, Y rising | ps | 853.4 | 1314.0 | 555.3 |
| A to Y, Y falling | ps | 825.2 | 1323.6 | 526.9 |
| leakage | pW | 455.546 | 2002.94 | 1259.7 |

## Area

The slice is 10 um wide and 180 um tall (1800 um2). The converter, the bounding box of its devices, wells and rings, takes 149.05 um2 of it.

## Run

The measured figures are signoff's values in build/sim/cells/spec/values.csv, kept by the rows of signoff/cells.toml, and were simulated on the netlist extracted from the layout. The Liberty figures are read from lib/frlevel_typ_1p20V_3p30V_25C.lib, lib/frlevel_slow_1p08V_3p00V_125C.lib, lib/frlevel_fast_1p32V_3p60V_m40C.lib. The tree was at commit cec3e7f, with changes that are not committed.
