# frl_strip

frl_strip is an array of the pad ring: every slice of the library beside the kit's pad cells, each converter both ways round.

## Ports

| port | kind | description |
|---|---|---|
| pad_in | signal | Xin.pad (sg13g2_IOPadIn) |
| pad_out | signal | Xout.pad (sg13g2_IOPadOut4mA) |
| A1m | signal | X1m.A (frl_lsup_dcvs) |
| Y1m | signal | X1m.Y (frl_lsup_dcvs) |
| A2 | signal | X2.A (frl_lsup_slc) |
| Y2 | signal | X2.Y (frl_lsup_slc) |
| A2m | signal | X2m.A (frl_lsup_slc) |
| Y2m | signal | X2m.Y (frl_lsup_slc) |
| A3 | signal | X3.A (frl_lsup_idcvs) |
| Y3 | signal | X3.Y (frl_lsup_idcvs) |
| A3m | signal | X3m.A (frl_lsup_idcvs) |
| Y3m | signal | X3m.Y (frl_lsup_idcvs) |
| A4 | signal | X4.A (frl_lsup_dlim) |
| Y4 | signal | X4.Y (frl_lsup_dlim) |
| A4m | signal | X4m.A (frl_lsup_dlim) |
| Y4m | signal | X4m.Y (frl_lsup_dlim) |
| A5 | signal | X5.A (frl_lsup_slc_iso) |
| EN5 | signal | X5.EN (frl_lsup_slc_iso) |
| Y5 | signal | X5.Y (frl_lsup_slc_iso) |
| A5m | signal | X5m.A (frl_lsup_slc_iso) |
| EN5m | signal | X5m.EN (frl_lsup_slc_iso) |
| Y5m | signal | X5m.Y (frl_lsup_slc_iso) |
| A6 | signal | X6.A (frl_lsup_dcvs_x4) |
| Y6 | signal | X6.Y (frl_lsup_dcvs_x4) |
| A6m | signal | X6m.A (frl_lsup_dcvs_x4) |
| Y6m | signal | X6m.Y (frl_lsup_dcvs_x4) |
| A7m | signal | X7m.A (frl_lsdn) |
| Y7m | signal | X7m.Y (frl_lsdn) |
| VDDL | power | core supply, on the ring's vdd tracks |
| VDDH | power | IO supply, on the ring's iovdd tracks |
| VSS | ground | core ground, on the ring's vss tracks |
| IOVSS | ground | IO ground, on the ring's iovss tracks |

## Instances

Left to right, each by its abutment box.

| instance | cell | mirrored |
|---|---|---|
| Xin | sg13g2_IOPadIn | no |
| Xguard_in | frl_slice_guard | no |
| X1 | frl_lsup_dcvs | no |
| X1m | frl_lsup_dcvs | yes |
| X2 | frl_lsup_slc | no |
| X2m | frl_lsup_slc | yes |
| X3 | frl_lsup_idcvs | no |
| X3m | frl_lsup_idcvs | yes |
| X4 | frl_lsup_dlim | no |
| X4m | frl_lsup_dlim | yes |
| X5 | frl_lsup_slc_iso | no |
| X5m | frl_lsup_slc_iso | yes |
| X6 | frl_lsup_dcvs_x4 | no |
| X6m | frl_lsup_dcvs_x4 | yes |
| X7 | frl_lsdn | no |
| X7m | frl_lsdn | yes |
| Xfill | frl_slice_fill | no |
| Xguard_out | frl_slice_guard | no |
| Xout | sg13g2_IOPadOut4mA | no |
| Xend | sg13g2_Filler2000 | no |

## Area

The array is 340 um wide and 180 um tall.

## Run

The figures are signoff's values in build/sim/cells/spec/values.csv, kept by the rows of signoff/cells.toml. The tree was at commit cec3e7f, with changes that are not committed.
