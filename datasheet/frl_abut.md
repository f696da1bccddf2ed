# frl_abut

frl_abut is an array of the pad ring: the kit's input pad, each converter both ways round and the kit's filler, abutted.

## Ports

| port | kind | description |
|---|---|---|
| pad | signal | Xpad.pad (sg13g2_IOPadIn) |
| p2c | signal | Xpad.p2c (sg13g2_IOPadIn) |
| A1 | signal | X1.A (frl_lsup_dcvs) |
| Y1 | signal | X1.Y (frl_lsup_dcvs) |
| A2 | signal | X2.A (frl_lsup_dcvs) |
| Y2 | signal | X2.Y (frl_lsup_dcvs) |
| A3 | signal | X3.A (frl_lsdn) |
| Y3 | signal | X3.Y (frl_lsdn) |
| A4 | signal | X4.A (frl_lsdn) |
| Y4 | signal | X4.Y (frl_lsdn) |
| VDDL | power | core supply, on the ring's vdd tracks |
| VDDH | power | IO supply, on the ring's iovdd tracks |
| VSS | ground | core ground, on the ring's vss tracks |
| IOVSS | ground | IO ground, on the ring's iovss tracks |

## Instances

Left to right, each by its abutment box.

| instance | cell | mirrored |
|---|---|---|
| Xpad | sg13g2_IOPadIn | no |
| X1 | frl_lsup_dcvs | no |
| X2 | frl_lsup_dcvs | yes |
| X3 | frl_lsdn | no |
| X4 | frl_lsdn | yes |
| Xfill | sg13g2_Filler2000 | no |

## Bench abut_pad

The figures of abut_pad.sp, which signoff runs on the extracted netlist.

| figure | unit | tt, 25 C | ss, 125 C | ff, -40 C |
|---|---|---|---|---|
| p2c high share |  | 1.0 | 1.00003 | 1.00052 |
| p2c low share |  | 3.93914e-08 | 5.78371e-07 | 4.00794e-08 |

## Area

The array is 130 um wide and 180 um tall.

## Run

The figures are signoff's values in build/sim/cells/spec/values.csv, kept by the rows of signoff/cells.toml. The tree was at commit cec3e7f, with changes that are not committed.
