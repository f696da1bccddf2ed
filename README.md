# frlevel

frlevel builds level-converter slices for the IHP SG13G2 pad ring, extracts them,
characterises them and compares the up-converter topologies. The question it answers is
which topology gives matched rise and fall delays and the least edge jitter when VDDH is
noisy, measured on the netlist extracted from the layout. Every slice is also a library
cell: a Magic layout, a LEF abstract and, as the work goes on, Liberty at three corners,
a Verilog model and a one-page datasheet.

A slice is 10 um wide and 180 um tall, the size of the kit's `sg13g2_Filler2000`, and
carries the pad ring's rails on Metal3 to TopMetal2, so that it abuts the kit's pad cells.
Its signal pins reach the core-side edge on Metal2 as a pad's `c2p` does.

## Cells

| cell | function | state |
|---|---|---|
| frl_lsup_dcvs | DCVS up-converter, A at VDDL to Y at VDDH | drawn, DRC and LVS in sign-off |
| frl_lsdn | down-converter, A at VDDH to Y at VDDL | drawn, DRC and LVS in sign-off |
| frl_abut | abutment array: kit input pad, both converters each way round, kit filler | DRC and LVS in sign-off |

The other cells of the plan are listed in `signoff/pending` until they are built.

| port | direction | level |
|---|---|---|
| A | input | 0 to VDDL; 0 to VDDH on frl_lsdn |
| Y | output | 0 to VDDH; 0 to VDDL on frl_lsdn |
| VDDL | power | core supply, the ring's `vdd`, 1.2 V |
| VDDH | power | IO supply, the ring's `iovdd`, 3.3 V |
| VSS | ground | core ground, the ring's `vss`, the only substrate tap of a slice |
| IOVSS | ground | the ring's `iovss`, passed through on the upper metals |

## Use

    make            # builds every cell: build/mag, build/gds, build/lef
    make check      # unit tests, then sign-off of signoff/central.toml
    make extract    # the extracted netlists that characterisation reads

`./frlevel build CELL` builds one cell from `cells/CELL/CELL.cdl` and the layout recipe
`cells/CELL/layout.tcl`. `doc/layout.rst` describes how a recipe places a cell.

`./frlevel size CELL` builds the cell, extracts it with `signoff extract`, prints the
wiring capacitance of each net of the extracted netlist and benches that netlist at every
corner and study condition of `corners.tcl`. `-schematic` benches the CDL instead, for
comparison. `./frlevel size sg13g2_LevelUp` benches the kit's level-up on the same bench,
extracted from the kit's layout (or from the kit's netlist with `-schematic`).
`doc/sizing.rst` gives the bench and the figures that chose the sizes.

`./frlevel liberty CORNER` writes `build/lib/LIBRARY.lib`, LIBRARY being the corner's
`library` in `corners.tcl`, for every cell with a `cells/CELL/liberty.tcl`, from its
characterisation `build/char/CORNER/CELL.json` and its LEF. `./frlevel verilog CELL`
writes `build/verilog/CELL.v`: a converter's model with `specify` delays from the
typical library, or an array's netlist of kit cells and converters. `doc/views.rst`
gives the attributes of both views.

`./frlevel onepoint CELL CORNER` checks `build/char/CORNER/CELL.json` at one table point
(0.1 ns, 0.03 pF): leakage and internal energy of each supply against a second
simulation of the extracted netlist, within 5%, and the input capacitance of A against a
hand figure from gate areas and wiring. `doc/characterisation.rst` describes it.

## Requirements

- `signoff`, the machine's sign-off command. It is the project's sign-off: the project
  writes no check of its own where signoff makes one. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending
  list, and is not a sign-off.
- Magic and Netgen, KLayout with its Python module, ngspice, Tcl 8.6 with tcllib, and
  python3 (3.11 or newer, for `tomllib`). The tests also need OpenSTA (`sta`), Yosys and
  Icarus Verilog.
- `PDK_ROOT` naming the folder that holds `ihp-sg13g2`.

`.ci/run` installs the Debian packages it needs, runs `make check` and prints the pending
list last.

## Pending list

`signoff/pending` holds every figure not yet met, and every cell, bench, fault and target
of the plan not built yet, one row each with its reason. Signoff prints the rows it
covers; CI prints the whole file. No release is cut while it holds a row.

## What is checked

Signoff judges the layouts in the kit's KLayout DRC deck, matches them to their CDL with
Magic and Netgen, checks the LEF against the layout, and extracts the netlists. The unit
tests (`make test`, tcltest) cover the template reader against the kit's LEF, the corner
settings against signoff's limits file, the build's handling of bad input, the sizing
bench's arithmetic and failing steps, the wiring sums against a netlist whose sums
were worked by hand, the Liberty and Verilog writers on made-up characterisation (read
by OpenSTA, Yosys and Icarus Verilog) and the delay reader against tables worked by
hand. Characterisation, benches and the comparison are not built yet; `signoff/pending`
lists them.

were worked by hand, and the one-point check's limits, readers and hand figures, with
its second simulation run on the extracted DCVS. `tests/faults/` holds the deliberate
faults that signoff plants in a copy. Delays, Liberty, benches and the comparison are not built yet;
`signoff/pending` lists them.
