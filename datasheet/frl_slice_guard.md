# frl_slice_guard

frl_slice_guard is a slice of the pad ring: the pad ring's tap bands across a slice, no devices.

The n-tap band under its NWell ties to VDDH and the p-tap band to IOVSS, the slice's only substrate tap; the two ties state them, as the kit's pads hold the same bands.

## Ports

| port | kind | description |
|---|---|---|
| VDDL | power | core supply, on the ring's vdd tracks |
| VDDH | power | IO supply, on the ring's iovdd tracks |
| VSS | ground | core ground, on the ring's vss tracks |
| IOVSS | ground | IO ground, on the ring's iovss tracks |

## Area

The slice is 10 um wide and 180 um tall.

## Run

The figures are signoff's values in build/sim/cells/spec/values.csv, kept by the rows of signoff/cells.toml. The tree was at commit cec3e7f, with changes that are not committed.
