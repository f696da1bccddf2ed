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
| frl_lsup_dcvs | DCVS up-converter, A at VDDL to Y at VDDH | layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| frl_lsup_slc | split-control up-converter, A at VDDL to Y at VDDH | layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| frl_lsdn | down-converter, A at VDDH to Y at VDDL | layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| frl_lsup_idcvs | interrupted DCVS up-converter, A at VDDL to Y at VDDH | layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| frl_lsup_dlim | diode-limited up-converter with extra pull-downs, A at VDDL to Y at VDDH | layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| frl_lsup_slc_iso | split-control up-converter with an isolation enable, Y = A and EN at VDDH, EN low clamps Y low | layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| frl_lsup_dcvs_x4 | frl_lsup_dcvs with a four times stronger output, for loads up to 400 fF | layout, LEF, Liberty at tt, ss and ff, Verilog, datasheet |
| frl_slice_guard | the pads' iovdd n-tap and iovss p-tap bands across a slice, no devices | layout, LEF, Verilog of its supplies |
| frl_slice_fill | thick-oxide MOS decoupling, VDDH to IOVSS and VDDL to VSS | layout, LEF, Verilog of its supplies |
| frl_abut | abutment array: kit input pad, frl_lsup_dcvs and frl_lsdn each way round, kit filler | layout, structural Verilog |
| frl_strip | every slice beside the kit's input and output pads, each converter both ways round, the chain from pad to pad joined above the cells | layout, structural Verilog |

The first three converters are the cells of the first release, and the cells of the plan
not built yet are listed in `signoff/pending`. Every converter is in the same Liberty
library of each corner. `signoff/cells.toml` signs off every cell of the library, benches
the kit's `sg13g2_LevelUp` beside them, and names the chosen up-converter, whose rows are
binding, as `top` in its `[vars]`. `results/comparison.md` compares the converters with the
kit's own level converters and gives the recommendation for the pad-ring slices, and
`datasheet/CELL.md` is each cell's datasheet.

| port | direction | level |
|---|---|---|
| A | input | 0 to VDDL; 0 to VDDH on frl_lsdn |
| EN | input | 0 to VDDL, frl_lsup_slc_iso only; low clamps Y low |
| Y | output | 0 to VDDH; 0 to VDDL on frl_lsdn |
| VDDL | power | core supply, the ring's `vdd`, 1.2 V |
| VDDH | power | IO supply, the ring's `iovdd`, 3.3 V |
| VSS | ground | core ground, the ring's `vss`, the only substrate tap of a slice |
| IOVSS | ground | the ring's `iovss`, passed through on the upper metals |

## Use

    make            # builds, extracts and characterises every cell, writes the views in build/,
                    # runs the benches, then results/comparison.md and datasheet/
    make temps      # the benches at tt from -20 C to 100 C, then results/temperature.md
    make update     # copies the views just built into lef/, lib/ and verilog/
    make update CHARFLAGS="-j 2"    # the same, two ngspice runs at a time
    make check      # unit tests, the views, then one sign-off run of signoff/cells.toml
    make interrupt  # the interrupted DCVS's load path with MP4's gate at VDDL and at VSS
    make extract    # only the layouts and the extracted netlists
    make levels     # the strip's levels from pad to pad against each cell's Liberty
    make bands      # the guard slice's tap bands against the kit's pads

| step | command | writes |
|---|---|---|
| build | `./frlevel build CELL` | `build/mag/CELL.mag`, `build/gds/CELL.gds`, `build/lef/CELL.lef` |
| size | `./frlevel size CELL` | delays, currents and wiring at every corner and study condition |
| characterise | `./frlevel char CELL CORNER` | `build/char/CORNER/CELL.json` |
| Liberty | `./frlevel liberty CORNER` | `build/lib/LIBRARY.lib`, one library of the converters |
| Verilog | `./frlevel verilog CELL` | `build/verilog/CELL.v` |
| one-point check | `./frlevel onepoint CELL CORNER` | a table of the check's figures, exit 1 on a miss |
| bench | `./frlevel bench CELL` | the study's figures as `name = number`; signoff runs it |
| kit converter | `./frlevel kit CELL` (`sg13g2_LevelUp`, `sg13g2_LevelDown`) | `build/kit/CELL.spice`, flat with the bench's ports, `build/area/CELL.area` |
| sweep | `./frlevel sweep CELL` | `results/sweep/CELL.csv`, one row a width set of `cells/CELL/sweep.tcl` |
| selection | `./frlevel select CELL` | the study's choice from the sweep table, `results/sweep/CELL.selection.txt` |
| comparison | `./frlevel compare` | `results/comparison.md` from signoff's `spec/values.csv` and the sweep tables |
| datasheet | `./frlevel datasheet CELL` | `datasheet/CELL.md` from the same values and the committed Liberty |
| temperature | `./frlevel temps` | `results/temperature.md` from the benches of `make temps` |
| level check | `./frlevel levels CELL` | the levels of an array's nets, exit 1 on a miss (doc/checks.rst) |
| band check | `python3 python/bands.py GDS CELL WIDTH KIT_GDS PAD ...` | the tap bands at both edges against the pads', exit 1 on a miss |

`./frlevel build CELL` builds one cell from `cells/CELL/CELL.cdl` and the layout recipe
`cells/CELL/layout.tcl` (doc/layout.rst). `./frlevel size CELL` builds the cell, extracts
it with `signoff extract` and benches the extracted netlist; `-schematic` benches the
CDL for comparison, and `./frlevel size sg13g2_LevelUp` benches the kit's level-up
(doc/sizing.rst).

`./frlevel char CELL CORNER` characterises the extracted netlist on a grid of six input
slews by six loads, with the pins and rails of `cells/CELL/liberty.tcl`
(doc/characterisation.rst). `./frlevel liberty CORNER` writes the library of that
corner, named by `corners.tcl`, from the characterisation and the LEF. `./frlevel
verilog CELL` writes a converter's model with `specify` delays from the typical library,
or an array's netlist of kit cells and converters (doc/views.rst). `./frlevel onepoint
CELL CORNER` compares the split of leakage and internal energy between VDDL and VDDH with
a second simulation, within 5%, the library's delays and output transitions at the
heaviest load of the grid and at its fastest slew and lightest load with two timing runs,
within 1%, and the input capacitance of A with a hand figure from gate areas and wiring.
`make check` runs it on frl_lsup_dcvs and frl_lsup_dcvs_x4 at tt and on frl_lsdn at ss.

`./frlevel bench CELL` runs the benches of the topology study on the extracted netlist:
delays and mismatch, edge jitter under 5% VDDH ripple, VDDL at 1.08 V, the history of
each edge, crowbar charge, static current, energy per transition, both power-sequence
orders, the jitter floor, delay in FO4 of the kit's `sg13g2_inv_1`, area, and the
thin-oxide stress check of every run (doc/benches.rst). Signoff runs it at each corner
as a `[[bench]]` command, and the `[[spec]]` rows of the configuration that lists the
cell judge its figures; `-corner CORNER` runs it alone. A NumPy reader (`python/raw.py`) measures every
delay and jitter again from the raw files, and `python/stress.py` is the stress check.

`./frlevel sweep CELL` builds, extracts and benches every width set that
`cells/CELL/sweep.tcl` lists, each in a copy of the project tree of its own under
`build/sweep/CELL/`, with the kit's level-up in the same run, and writes one row a set
with a checksum of the netlist benched. `./frlevel select CELL` applies the study's rule
to that table: the binding rows of the configuration that lists the cell and the
comparison with the kit's level-up gate the sets, worst mismatch at most 5%, then the least jitter, with ties
inside 0.5 ps going to the lower energy. `-adopt` runs signoff's drc on the winner and
copies its CDL and recipe into `cells/CELL/`. `make sweeps` runs every up-converter, for
hours, and is not part of `make check`; `make plots` draws each topology's front, the
waveforms of one edge and the jitter histogram of each converter into `build/plots/`
(it installs matplotlib if missing). The manual's Level-converter sizing chapter, section
Study, gives the result.

`make bench` runs the `[[bench]]` entries of `signoff/cells.toml` for the seven converters,
`frl_lsup_dcvs_x4` once more with 120 fF on Y, `frl_lsup_dcvs` as `frl_strip` uses it
(`benches/dcvs_strip.sp`: A from the kit input pad's receiver, Y on `frl_lsdn`), the fill
slice, the abutment array and the kit's `sg13g2_LevelUp` in one
`signoff sim` into `build/sim/cells`, as `signoff run` would, and the kit's `sg13g2_LevelDown` through `signoff/kit.toml` on its schematic, which
signoff cannot extract, into `build/sim/kit`. Exit status 1 of the `signoff/cells.toml`
run is accepted, because frl_lsup_dlim and frl_lsup_slc_iso miss binding rows that
`signoff/pending` lists. The reports fail on any figure that a bench did not give.
`./frlevel compare` reads the `spec/values.csv` that the two runs leave: a table of every
converter beside the kit's `sg13g2_LevelUp` and `sg13g2_LevelDown` at tt, ss and tt with
VDDL at 1.08 V, the cells that miss each target, the comparison with the kit, the
recommendation, which ranks the up-converters by the study's rule on the selected set of
each one's sweep table (`results/sweep/`, `-sweeps` names another folder), the paper's
130 nm figures as context, and a search of the kit's standard-cell and IO netlists for
level shifters. `./frlevel datasheet CELL` reads the values in `build/sim/cells`, and
`./frlevel temps` those that `make temps` leaves in `build/sim/temps` and
`build/sim/temps_kit`. `-values` and `-configs` name others. The manual's chapter
Comparison with the kit gives the method.

The committed views in `lef/`, `lib/` and `verilog/` are generated by these commands and
copied by `make update`. Signoff judges the committed views and compares them with the
ones just built.

## Requirements

- `signoff`, the machine's sign-off command. It is the project's sign-off: the project
  writes no check of its own where signoff makes one. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending
  list, and is not a sign-off.
- Magic and Netgen, KLayout with its Python module, ngspice, Tcl 8.6 with tcllib, and
  python3 (3.11 or newer, for `tomllib`) with NumPy. The tests also need OpenSTA (`sta`),
  Yosys, Icarus Verilog, pytest and matplotlib.
- `PDK_ROOT` naming the folder that holds `ihp-sg13g2`.

`.ci/run` installs the Debian and Python packages it needs, runs `make check` and prints
the pending list last.

## Pending list

`signoff/pending` holds every figure not yet met, and every cell, bench, fault and target
of the plan not built yet, one row each with its reason. Signoff prints the rows it
covers; CI prints the whole file. No release is cut while it holds a row.

## What is checked

Signoff judges the layouts in the kit's KLayout DRC deck, matches them to their CDL with
Magic and Netgen, checks the LEF against the layout, extracts the netlists, simulates
every cell's logic against its Verilog and Liberty function, reads the libraries with
OpenSTA and Yosys, re-simulates points of the delay and slew tables, the pin
capacitance, leakage and energy, runs the benches of the converters and of the
kit's `sg13g2_LevelUp` at tt, ss (125 C and -20 C) and ff, judges their figures by the
`[[spec]]` rows, the chosen topology against the kit's level-up and every other
up-converter by `[[goal]]` formulas and `frl_lsup_dcvs_x4` at 120 fF against the chosen
topology at 30 fF by more of them, and plants the faults of `tests/faults/` in a copy.
All of this is one run of `signoff/cells.toml`, in which every goal sees the figures of
every cell and of the kit's level-up. Each fault is rebuilt with `./frlevel build` alone
and must fail the check named:

| fault | what the patch changes | caught by |
|---|---|---|
| dcvs_inputs_exchanged | A_B and A_N, the regenerated edges of A, exchanged on frl_lsup_dcvs's pull-downs, in CDL and so layout | logic |
| slc_gates_one_node | frl_lsup_slc's output PMOS gate on N2 in the layout recipe only | lvs |
| slc_gates_one_node_simulated | the same in the CDL, and so in the layout | arcs, against the committed Liberty |
| guard_ring_contact_removed | no contact on frl_lsup_slc's VDDH n+ ring, its well's only tap | lvs |
| iso_clamp_removed | frl_lsup_slc_iso's clamp of n1 on EN_N (MN7) left out, in CDL and layout | logic |

The unit tests (`make test`, tcltest) cover the template reader against the kit's LEF,
the corner settings against signoff's limits file, the configuration reader's includes
(the chosen topology set in `signoff/cells.toml` alone, a missing, garbled or
self-including file and a key set twice), the build's handling of bad input,
the sizing bench's arithmetic, the wiring sums against a netlist whose sums were worked
by hand, the characterisation's arithmetic and readers, the Liberty and Verilog writers
on made-up characterisation (read by OpenSTA, Yosys and Icarus Verilog), the indexes
of the Liberty templates for one characterisation grid and for two, Yosys's `abc` map of a small
netlist over the kit's standard cells of the corner beside each committed library (a copy
whose templates lack their indexes must fail), the delay
reader against tables worked by hand, and the one-point check's limits, readers and
hand figures, with its second simulation run on the extracted DCVS, and the bench's
arithmetic on made-up runs, its options and failures, and its one-point checks on the
extracted DCVS (the load's energy against C VDDH squared, the static current against a
settled transient, the energy against a toggle run, the FO4 delay against a ring of kit
inverters), and the static levels against the ripple jitter of the extracted DCVS at tt
and of the extracted interrupted DCVS at tt and ss. The interrupted DCVS's DC deck is run
against its CDL's widths and against the square and linear laws of its threshold. The
sweep's tests cover its grids, the committed set, two sets of one cell built and benched
at once with their own checksums, and a set whose build fails; the selection rule's
tests cover each of its steps with sets on either side of every limit. The pytest files
cover the raw-file reader against waveforms whose crossings were worked by hand and
against ngspice's `.meas`, cut-short and garbled raw files, the stress check at cases
just past each limit, one ripple run at half the time step, and the plots' readers and
fits on made-up tables and waveforms. The kit's converters are flattened and renamed
from cases of both kinds, and the level-down without its antenna diodes is run against
the whole schematic at ff. The reader of signoff's values, the comparison, the
datasheet and the temperature report are tested on small configurations and values
with a value on either side of each bound, winners in both orders, and missing or
garbled files, the load from which a stronger drive is faster on tables worked by hand,
and the kit search on a made-up kit.

`make test` runs one process a test file (tcltest or pytest), as many at once as `nproc`
gives, the slowest files first. Each file's output is kept in `build/tests/` and printed
when the file ends. `tests/counts.tcl` then sums the counts of every file and fails when a
file has failed cases or its output holds no count, as after a crash. The sum's own cases
are in `tests/counts.test`.
