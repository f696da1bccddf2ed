# frl_lsup_slc_iso

frl_lsup_slc_iso is an up-converter slice of the pad ring. Its schematic describes it as a split-control level shifter from VDDL to VDDH with an isolation enable. A and EN are driven from 0 to VDDL, and Y swings from 0 to VDDH, the AND of A and EN.

## Ports

| port | direction | rail or kind | description |
|---|---|---|---|
| A | input | VDDL | data input, 0 to VDDL |
| EN | input | VDDL | isolation enable, 0 to VDDL, low clamps Y low |
| Y | output | VDDH | output, 0 to VDDH, the AND of A and EN |
| VDDL | power | primary power | core supply, on the ring's vdd tracks, 1.20 V at tt |
| VDDH | power | primary power | IO supply, on the ring's iovdd tracks, 3.30 V at tt |
| VSS | ground | primary ground | core ground, on the ring's vss tracks, the one net that taps the substrate |
| IOVSS | ground | primary ground | IO ground, on the ring's iovss tracks |

## Measured

The benches drive A with a 100 ps ramp (10% to 90%) and load Y with 30 fF. EN is held high while A is driven, and the static currents are the worst over the states of A and EN. VDDL and VDDH are tt 1.20 and 3.30 V, ss 1.08 and 3.00 V, ff 1.32 and 3.60 V. "Not run" marks a figure that the bench does not measure at that corner, and "not recorded" one that it measures but no row of the signoff configurations keeps.

| figure | unit | tt, 25 C | ss, 125 C | ff, -40 C | ss, -20 C |
|---|---|---|---|---|---|
| tpLH | ps | 2344.523 | 4778.935 | 1302.279 | not recorded |
| tpHL | ps | 2522.897 | 4528.794 | 1452.873 | not recorded |
| mismatch, share of the mean delay | % | 7.329 | 5.375 | not recorded | 5.118 |
| edge jitter with history spread | ps | 748.794 | 1200.679 | not run | not recorded |
| edge jitter, share of the mean delay | % | 30.388 | 25.494 | not run | not recorded |
| static current from VDDL | nA | 0.20467 | 2.25928 | 0.269352 | not recorded |
| static current from VDDH | nA | 0.000884754 | 0.107742 | 0.000801514 | not recorded |
| energy per transition | fJ | 654.3367 | 578.2688 | 754.001 | not recorded |
| current from VDDH, VDDL off after it was up (DC) | uA | 2.60741e-07 | 6.25254e-05 | 7.34622e-07 | not recorded |
| current from VDDL, VDDH off | uA | 0.00020467 | 0.00225928 | 0.000269352 | not recorded |
| slowest edge over the three holds | ns | 2.7258 | 5.135 | 1.5283 | 5.0761 |

The rise and fall delays of A to Y in frlevel_typ_1p20V_3p30V_25C.lib and frlevel_slow_1p08V_3p00V_125C.lib differ by at most 5% of their mean, the mismatch target, over the unbroken run of table points around each bench's point. At 30 fF and 100 ps the tables miss it. An input slew is the 10% to 90% time of a straight ramp on A, so the measured mismatch, from the benches' ramp, holds for a driver whose edge on A lies in that range; a slower edge, from a weaker driver or a longer wire, moves the delays apart.

## Power sequence

EN must fall before VDDL goes down, and VDDL must be up before EN rises, so that Y is held low whenever VDDL is missing.

The power-down run takes EN low, then ramps VDDL and A down over 1 us and holds VDDL off for 10 us. Y and the current from VDDH are taken over the hold. The power-up run, with EN low throughout, ramps VDDL and A down in the same way, holds VDDL off for 2 us and ramps both up again over 1 us. Y is taken from the start of the ramp up until 2 us after it. The collapse run starts with EN and Y high and ramps VDDL, A and EN down together over 1 us. Y and the current from VDDH are taken 10 us after the ramp.

| figure | unit | tt, 25 C | ss, 125 C | ff, -40 C |
|---|---|---|---|---|
| power-down, highest Y over the hold | V | 2.06678e-07 | 2.34808e-07 | 1.5307e-07 |
| power-down, highest Y, share of VDDH | % | 0.0 | 0.0 | 0.0 |
| power-down, largest current from VDDH | uA | 0.000590351 | 0.000658534 | 0.000634811 |
| power-down, current from VDDH at the end | uA | 3.47687e-07 | 7.67527e-05 | 1.00496e-06 |
| power-up, highest Y | V | 3.42595e-06 | 4.58525e-06 | 2.70506e-06 |
| power-up, highest Y, share of VDDH | % | 0.0 | 0.0 | 0.0 |
| collapse, Y at the end | V | 3.3 | 3.0 | 3.6 |
| collapse, Y at the end, share of VDDH | % | 100.0 | 100.0 | 100.0 |
| collapse, current from VDDH at the end | uA | 2.21287e-06 | 8.53673e-05 | 2.30474e-06 |

Y stays high when VDDL, A and EN collapse together, as the collapse run shows at tt, ss and ff. With EN high, every pull-down driven at VDDL is off once VDDL has gone, so the latch holds Y high from VDDH. Clamping Y would take a detector of a missing VDDL, and no such detector draws less from VDDH than the static limit, which is why the sequencing rule stands.

## Liberty

Delays are those of the arcs A to Y and EN to Y at 100 ps input slew and 30 fF load, a point of every table. Leakage is cell_leakage_power, the mean over the input states summed over the supplies.

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| library |  | frlevel_typ_1p20V_3p30V_25C.lib | frlevel_slow_1p08V_3p00V_125C.lib | frlevel_fast_1p32V_3p60V_m40C.lib |
| area | um2 | 1800 | 1800 | 1800 |
| A capacitance | fF | 23.89 | 23.12 | 24.91 |
| EN capacitance | fF | 23.85 | 23.04 | 24.90 |
| A to Y, Y rising | ps | 2525.3 | 5135.7 | 1364.2 |
| A to Y, Y falling | ps | 2726.1 | 4827.6 | 1528.6 |
| EN to Y, Y rising | ps | 2572.5 | 5226.9 | 1391.6 |
| EN to Y, Y falling | ps | 3368.8 | 5829.2 | 1927.3 |
| leakage | pW | 204.927 | 1696.68 | 236.45 |

## Area

The slice is 10 um wide and 180 um tall (1800 um2). The converter, the bounding box of its devices, wells and rings, takes 316.59 um2 of it.

## Run

The measured figures are signoff's values in build/sim/cells/spec/values.csv, kept by the rows of signoff/cells.toml, and were simulated on the netlist extracted from the layout. The Liberty figures are read from lib/frlevel_typ_1p20V_3p30V_25C.lib, lib/frlevel_slow_1p08V_3p00V_125C.lib, lib/frlevel_fast_1p32V_3p60V_m40C.lib. The tree was at commit cec3e7f, with changes that are not committed.
