# frl_slice_fill

frl_slice_fill is a slice of the pad ring: decoupling on both supplies, all of it thick-oxide MOS capacitance.

A thin-oxide gate draws tunnelling current, 0.39 nA per um2 at tt, which would pass the static limit at 2.6 um2; the thick-oxide gates draw none in the kit's models.

## Ports

| port | kind | description |
|---|---|---|
| VDDL | power | core supply, on the ring's vdd tracks |
| VDDH | power | IO supply, on the ring's iovdd tracks |
| VSS | ground | core ground, on the ring's vss tracks |
| IOVSS | ground | IO ground, on the ring's iovss tracks |

## Bench fill

The figures of fill.sp, which signoff runs on the extracted netlist.

| figure | unit | tt, 25 C | ss, 125 C | ff, -40 C |
|---|---|---|---|---|
| cap vddh ff | fF | 1187.19 | not recorded | not recorded |
| cap vddl ff | fF | 318.576 | not recorded | not recorded |
| static vddh na | nA | 1.01138e-07 | 7.47607e-08 | not recorded |
| static vddl na | nA | 1.38778e-08 | 6.93889e-09 | not recorded |

## Area

The slice is 10 um wide and 180 um tall.

## Run

The figures are signoff's values in build/sim/cells/spec/values.csv, kept by the rows of signoff/cells.toml. The tree was at commit cec3e7f, with changes that are not committed.
