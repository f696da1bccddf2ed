Comparison with the kit
=======================

The project's converters are compared with the kit's own level converters on the same
bench, after extraction where signoff can extract the kit's cell. Signoff's figures are
the only source: ``frlevel compare``, ``frlevel datasheet`` and ``frlevel temps`` read the
``spec/values.csv`` that ``signoff run`` or ``signoff sim`` leaves, with the ``[[spec]]``
rows of the configurations to tell which cell and figure each row holds.

Two configurations are read. ``signoff/cells.toml`` signs off every cell of the library
and benches the kit's level-up beside the converters, and ``signoff/kit.toml`` benches the
kit's level-down. The chosen topology is ``top`` in the ``[vars]`` of
``signoff/cells.toml``, and the comparison names that file where it names the top. A row
that two configurations both hold, as can happen when ``-configs`` names others, is one
row in every table and count. It must have the same figure, bounds, unit, corners,
temperatures and stretch mark in each, and its values must agree, or the report stops.

Kit cells
---------

``frlevel compare`` searches the kit's ``sg13g2_stdcell`` and ``sg13g2_io`` netlists
for level shifters, by name and by structure, and lists every cell found with the views
that name it. The IO library holds three converters, ``sg13g2_LevelUp``,
``sg13g2_LevelUpInv`` and ``sg13g2_LevelDown``, which the kit ships as SPICE, CDL and GDS
only, with no LEF, Liberty or Verilog. ``sg13g2_GateLevelUpInv``, ``sg13g2_GateDecode``
and the IO pads hold them as instances. The standard cells hold none. The report gives
the whole list.

``sg13g2_LevelUp`` is a ``[[cell]]`` of ``signoff/cells.toml`` with the kit's layout
and schematic, so that signoff extracts it and its ``[[bench]]`` runs on the extracted
netlist in every sign-off run, because signoff gives a bench the extracted netlist only
of a cell that the configuration lists. Signoff judges it with the library's cells: it
passes drc, lvs, pex and original, its ``[[cell]]`` names no LEF and no Verilog (the kit
ships neither), and its bench stands in for the logic and arcs checks, as signoff's
notes of every run say. It is benched in the same run as every converter, because a goal
sees only the figures of its own run.

``sg13g2_LevelDown`` cannot be extracted by signoff, which finds vss and iovss shorted
through the substrate in the kit's layout. It is listed in ``signoff/kit.toml`` with no
layout and benched on the kit's schematic by ``signoff sim --schematic``. That file is
never signed off. The bench leaves out the two antenna diodes of the cell's secondary
protection, because ngspice stops on the kit's ``dantenna`` model at tt and ss (the
Benches chapter, section Kit converters, gives the cause and the bound of the change).

Rows and goals
--------------

The rows of each converter and of ``sg13g2_LevelUp`` that have no bound record a figure
for the reports: tpLH and tpHL, mismatch in ps, energy, the slowest edge at every corner,
jitter in ps at tt and at ss, the converter area, the delays with VDDL at 1.08 V, the
delay in FO4 at tt, and the static currents at ff. The kit level-up's own rows of jitter
floor, reader agreement and function at ss are binding, because the comparison is only
sound if the bench resolves that cell and the cell switches. Its targets are stretch
rows, as for a rival. ``sg13g2_LevelDown`` has the same rows in ``signoff/kit.toml``.
``frl_lsup_idcvs``, ``frl_lsup_dlim`` and ``frl_lsup_slc_iso`` have the rows of the DCVS,
as stretch rows where those of the DCVS bind only because it is the chosen topology.
``frl_lsup_slc_iso`` has, besides, the rows of its three power-sequence runs, binding for
Y's level and the current from VDDH.

The ``[[goal]]`` entries of ``signoff/cells.toml`` compare the chosen topology (``top``)
with the kit's level-up and with every up-converter, and ``frl_lsup_idcvs``,
``frl_lsup_dlim`` and ``frl_lsup_slc_iso`` with the kit's level-up:

.. list-table::
   :header-rows: 1

   * - goal
     - formula
     - bound
   * - ``versus_kit_mismatch_tt_pct``, ``_ss_pct``
     - mismatch of ``top`` less that of ``sg13g2_LevelUp``; at ss the worse of -20 C and
       125 C on each side
     - at most 0
   * - ``versus_kit_jitter_tt_ps``, ``_ss_ps``
     - jitter with the history spread, in ps
     - at most 0
   * - ``versus_kit_energy_tt_fj``, ``_ss_fj``
     - energy per transition
     - at most 0
   * - ``versus_dcvs_jitter_*``, ``versus_slc_jitter_*``
     - jitter of ``top`` less that of each up-converter, at tt and ss
     - at most 0
   * - ``versus_idcvs_jitter_tt_ps``, ``_ss_ps``
     - jitter of ``top`` less that of ``frl_lsup_idcvs``, at tt and ss
     - at most 0
   * - ``versus_dlim_jitter_tt_ps``, ``_ss_ps``
     - jitter of ``top`` less that of ``frl_lsup_dlim``, at tt and ss
     - at most 0
   * - ``versus_kit_tplh_tt_ps``, ``versus_kit_tphl_tt_ps``, ``versus_kit_area_um2``
     - delay and converter area against the kit's level-up, a stretch target
     - none, recorded
   * - ``idcvs_versus_kit_mismatch_*``, ``_jitter_*``, ``_energy_*``
     - mismatch, jitter and energy of ``frl_lsup_idcvs`` less those of
       ``sg13g2_LevelUp``, at tt and ss, a stretch target
     - none, recorded
   * - ``dlim_versus_kit_mismatch_*``, ``_jitter_*``, ``_energy_*``
     - mismatch, jitter and energy of ``frl_lsup_dlim`` less those of
       ``sg13g2_LevelUp``, at tt and ss, a stretch target
     - none, recorded
   * - ``iso_versus_kit_mismatch_*``, ``_jitter_*``, ``_energy_*``
     - mismatch, jitter and energy of ``frl_lsup_slc_iso`` less those of
       ``sg13g2_LevelUp``, at tt and ss, a stretch target
     - none, recorded

The jitter goals are stricter than the target, which asks for the least jitter only
among the rivals that meet the mismatch target. Jitter is the bench's edge jitter, with
the ripple at 15.5 MHz. The study's selection figure, the worst over 15.5, 165.5 and
615.5 MHz, is not run in CI.

Recommendation
--------------

``frlevel compare`` ranks the up-converters that the configurations bench by the study's
rule, the one that ``frlevel select`` applies to the width sets of a cell, and recommends
the first. An up-converter whose ``liberty.tcl`` names an isolation enable,
``frl_lsup_slc_iso``, is a variant of a ranked topology (the split-control cell) at that
topology's selected set, so it is compared with the kit's level-up in the tables but not
ranked, and needs no sweep of the study. Each cell is judged against the binding targets of the chosen topology. These
are the cell's own binding rows, the binding rows written for ``top``, and no more
mismatch, jitter or energy than the kit's level-up at tt and ss. The cells are ranked by
the number of their own binding rows missed, which bind every converter, then by the
number of targets missed, then by the study's jitter of the set selected from the cell's
sweep, and then by that set's energy at tt. Jitters within the study's tie bound
are tied, so the lower energy decides between them. The Level-converter sizing chapter,
section Study, defines the jitter figure (the worst over tt, ss and the three ripple
frequencies) and the bound. The bench's own jitter, with the ripple at 15.5 MHz only, is
reported beside the study's and does not rank.

A cell named after ``top`` with ``_x`` and a number, ``frl_lsup_dcvs_x4``, is a stronger
drive of the chosen topology. It is built after the ranking and sized for a heavier load,
so it is compared with the kit's level-up in the tables but not ranked, and its sweep
table is not read.

Each cell's selected set is read from its sweep table ``results/sweep/CELL.csv`` and the
``selected:`` line of ``results/sweep/CELL.selection.txt``, and ``-sweeps`` names another
folder. The selected set must be the committed cell, so its tpLH and tpHL at tt must be
within 0.5 ps of the bench's. A missing table or selection file, a selection that names
no set, a set that the table lacks or that did not run, and delays further apart stop the
command, and nothing is written.

When every cell misses a target, the first is named as the nearest and the command
reports the recommendation as none. The paragraph gives each cell's study jitter and the
bench's, says when the recommended cell and the next are tied and that the tie went to
the lower energy, and ends by naming the file that sets ``top`` and whether the
recommended cell is that topology. A table then lists the cells in rank order with the
number of own rows and of targets missed, the selected set, the study's jitter with the
corner and ripple frequency that give it, the bench's jitter at tt and ss and the energy.

A second table sets each cell's selected set beside the others at tt and ss, in the order
of the ranking, with the kit's level-up last, all from the sweep tables: tpLH and tpHL,
the mismatch after 20 ns and after the DC start and 2 us holds (at ss the worse of 125 C
and -20 C), the jitter at each of the three ripple frequencies (the worse edge's
peak-to-peak plus its history spread), the static currents from VDDL and VDDH, the energy
and the converter area. The kit's row is the one benched in the sweep of the first cell.
A table without exactly one benched row of the kit's level-up, and a selected set without
one of these columns or with a value that is no number, stop the command.

Each up-converter that ranks below the recommended one is set beside it in a table with
these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - taken as
   * - study jitter (ps)
     - the study's jitter of the cell's selected set
   * - jitter at tt, jitter at ss (ps)
     - the bench's edge jitter with the history spread
   * - worst mismatch (%)
     - the largest of tt, ss at 125 C and -20 C, and tt with VDDL at 1.08 V, with the
       condition that gives it
   * - energy at tt (fJ)
     - energy per transition
   * - area (um2)
     - the converter's bounding box

The difference is the cell's value less that of the recommended cell, so a positive
difference is a loss on every figure, and a last column names the cell that is worse.
A figure missing on either side is shown as missing, and the comparison is not written.

Stronger output
---------------

The section Stronger output sets each stronger drive beside ``top`` at tt and ss: tpLH,
tpHL, mismatch, jitter and energy of ``top`` at the bench's 30 fF, of the drive at 30 fF
and at every other load that a ``[[bench]]`` of the configurations gives it with
``-load``, with the drive's delays and energy at that load over those of ``top`` at
30 fF, and both converters' areas. Its last lines give, for the typical and the slow
library in ``lib/``, the load from which each edge of the drive's arc A to Y is faster
than that of ``top`` at the datasheet's 100 ps input slew. Between the load points of the
two tables each delay is linear in the load, so the difference of the two is found at
the points of both grids up to the heavier load of the lighter grid, and the last
crossing from slower to faster is placed on its straight line. A drive faster at 2 fF is
faster at every load, and one still slower at the end of the range is named as such.

Reports
-------

``make`` runs the whole main job: it builds, extracts and characterises every cell,
writes the views, runs the ``[[bench]]`` entries of ``signoff/cells.toml`` and
``signoff/kit.toml`` through ``signoff sim`` into ``build/sim/cells`` and
``build/sim/kit``, and writes ``results/comparison.md`` and ``datasheet/CELL.md``.
``make temps`` runs the same benches at tt from -20 C to 100 C into ``build/sim/temps``
and ``build/sim/temps_kit`` and writes ``results/temperature.md``.

.. list-table::
   :header-rows: 1

   * - command
     - writes
     - from
   * - ``./frlevel compare``
     - ``results/comparison.md``: the table of every converter beside the kit's at tt, ss
       and tt with VDDL at 1.08 V, the cells that miss each target, the comparison with
       the kit, the recommendation with what each other up-converter loses by, the
       paper's figures as context, the strip's drc and lvs items and the kit search
     - ``build/sim/cells/spec/values.csv`` and ``build/sim/kit/spec/values.csv``, read
       with cells.toml and kit.toml, each up-converter's ``results/sweep/CELL.csv`` and
       ``CELL.selection.txt``, and the report of ``signoff run signoff/cells.toml --only
       drc,lvs`` (``make drawn``) in ``build/signoff/cells/report.json``, whose drc and lvs
       items of ``frl_strip`` it names with each check's time; ``-report`` names another
   * - ``./frlevel datasheet CELL``
     - ``datasheet/CELL.md``: function, ports, the measured table at each corner, the
       Liberty summary and area; for a cell with an isolation enable also EN's arc in
       the Liberty summary and a power-sequence section with the sequencing rule and the
       three power-sequence runs; for a cell that a bench loads with ``-load`` a measured
       table at that load too, and the Liberty delays at it
     - ``build/sim/cells/spec/values.csv``, read with cells.toml, and ``lib/*.lib``
   * - ``./frlevel temps``
     - ``results/temperature.md``: each figure over temperature and its spread
     - ``build/sim/temps/spec/values.csv`` and ``build/sim/temps_kit/spec/values.csv``,
       read with cells.toml and kit.toml

``-values`` and ``-configs`` name other files, each a list with commas between the
files, ``-out`` another report, and ``-sweeps`` another folder of sweep tables for
``frlevel compare``. Each report names
the values files it read, the netlist of each cell's figures and the commit of the work
tree. A figure that a report needs and the values lack stops the command, and nothing is
written.

Results
-------

The figures below are those of ``results/comparison.md``, from ``make compare datasheets``
in the work tree at commit eb3c3b9, whose cells ``make views`` had built, extracted and
characterised (11 min 29 s on eight cores, beside ``make temps``), the first run with the
present ``frl_lsup_dcvs``; the changes not yet committed then touched no bench input. It
gave the same figures for every other cell as the run on a clean clone of commit ce53ebc. ss is 125 C unless -20 C is stated. The converters were
measured on their extracted layouts, ``sg13g2_LevelUp`` on its layout extracted by
signoff, and ``sg13g2_LevelDown`` on the kit's schematic without its antenna diodes.

.. list-table::
   :header-rows: 1

   * - cell
     - tpLH / tpHL at tt, ps
     - worst mismatch, %
     - jitter tt / ss, ps
     - energy tt / ss, fJ
     - static VDDL tt / ss, nA
     - area, um2
   * - frl_lsup_dcvs
     - 854.3 / 848.3
     - 1.93 (ss)
     - 13.1 / 84.9
     - 432.3 / 372.8
     - 0.16 / 1.58
     - 231.3
   * - frl_lsup_slc
     - 1840 / 1967
     - 9.16 (history, ss, -20 C)
     - 758.1 / 1233.3
     - 535.7 / 454.6
     - 0.10 / 1.13
     - 231.8
   * - frl_lsup_idcvs
     - 548.9 / 558.9
     - 4.83 (tt, VDDL low)
     - 45.9 / 20.2
     - 441.5 / 380.8
     - 0.10 / 1.13
     - 224.0
   * - frl_lsup_dlim
     - 669.4 / 705.8
     - 10.59 (history, tt)
     - 89.9 / 184.4
     - 1382.8 / 1164.0
     - 0.10 / 1.13
     - 299.0
   * - frl_lsup_slc_iso
     - 2345 / 2523
     - 8.31 (history, tt)
     - 748.8 / 1200.7
     - 654.3 / 578.3
     - 0.20 / 2.26
     - 316.6
   * - frl_lsup_dcvs_x4, 30 fF
     - 304.3 / 418.9
     - 31.71 (tt)
     - 6.4 / 40.5
     - 882.1 / 785.0
     - 0.20 / 2.26
     - 277.5
   * - frl_lsup_dcvs_x4, 120 fF
     - 487.7 / 497.4
     - 2.16 (ss)
     - 39.0 / 25.0
     - 1365.3 / 1179.0
     - not recorded
     - 277.5
   * - sg13g2_LevelUp
     - 607.9 / 690.5
     - 18.26 (ss, -20 C)
     - 51.4 / 166.4
     - 470.9 / 436.6
     - 0.16 / 1.76
     - 95.2
   * - frl_lsdn
     - 853.0 / 824.0
     - 3.46 (tt)
     - 0 / 0
     - 48.0 / 38.5
     - 0.51 / 3.52
     - 149.1
   * - sg13g2_LevelDown
     - 79.4 / 419.2
     - 155.1 (ss, -20 C)
     - 0 / 0
     - 45.2 / 37.4
     - 0.25 / 1.79
     - 221.4

``frl_lsup_dcvs`` is the converter for the pad-ring slices. It meets every binding target
of the chosen topology, its mismatch among them where ``frl_strip`` drives it from the kit's
input pad and loads it with ``frl_lsdn`` (1.43 % at tt, 4.44 % at ss, 3.26 % at ss at -20 C
and 2.60 % with VDDL low), and beats the kit's level-up on mismatch (0.70 % against 12.7 %
at tt), on jitter (13.1 against 51.4 ps at tt, 84.9 against 166.4 ps at ss) and on energy
(432.3 against 470.9 fJ at tt). It is slower than the kit's cell (854.3/848.3 against
607.9/690.5 ps at tt), because its output stage is matched in drive and A passes two
inverters, and it takes 2.4 times the kit cell's area, because its rings and wells keep a
slice's spacings. ``frl_lsup_idcvs`` meets every binding target on the benches too and ties
the DCVS on the study's jitter (137.076 against 136.847 ps, both at ss); the tie goes to the
DCVS's lower energy (432.3 against 441.5 fJ at tt). No bench drives the interrupted DCVS as
the strip would, and it keeps the output stage whose edges the DCVS's matched only at 30 fF.
It has less jitter under the bench's 15.5 MHz ripple at ss (20.2 against 84.9 ps), which
the chosen topology's goals in ``signoff/cells.toml`` hold against it and
``signoff/pending`` lists, and more at tt (45.9 against 13.1 ps).
``frl_lsup_dlim`` ranks last: it misses a
row that binds every converter, drawing 170.1 uA from VDDH at ff with VDDL off, because
with both inputs low no node of it holds a state and n4 floats at 1.57 V; its edges'
history spread (63.8 ps on tpHL at tt, 136.2 ps at ss) gives it 6.9 times the DCVS's
jitter at tt and 2.2 times at ss, its extra pull-downs
fighting fully-on loads take 3.2 times the DCVS's energy, and it is the largest of the
four ranked up-converters (299.0 um2).
``frl_lsup_slc_iso``, the split-control cell with an isolation enable, is not ranked: it
takes the split-control cell's set with its own series pair, and is 27 % slower than
that cell at tt (2345/2523 against 1840/1967 ps) through its longer inner wiring; its
power-sequence rows hold Y low when EN falls before VDDL goes down and miss when VDDL
collapses with EN high (Y stays at VDDH). ``frl_lsup_slc`` meets
no mismatch target and has sixteen times the jitter of the DCVS at tt, because the high
level of its inner nodes follows VDDH only through subthreshold current. The kit's
level-down is fast on the rising edge and slow on the falling one, since its thick-oxide
input stage pulls up from VDDL with 1.2 V of gate drive; ``frl_lsdn`` matches its edges
within 3.5 % at the cost of a slower rising edge.

``frl_lsup_dcvs_x4``, the DCVS with four times the output, keeps the DCVS's earlier
schematic, before its input was regenerated and its output stage matched. It is faster
than the DCVS on both edges at every load of the grids in the typical and the slow library.
At 120 fF its delays are 487.7/497.4 ps at tt and 907.7/927.4 ps at ss, 0.57 to 0.59 of the
DCVS's at 30 fF, under the 0.85 that its goals ask (``signoff/pending``), with 1.96 % and
2.16 % mismatch, and its jitter under the bench's ripple is 39.0 ps at tt and 25.0 ps at ss
against the DCVS's 13.1 and 84.9 ps at 30 fF, for 3.2 times the energy (1365.3 against
432.3 fJ at tt) and 1.20 times the area. At 30 fF its edges are 31.7 % apart, because the
output devices at four times the earlier DCVS's set how each edge grows with the load (the
manual's Level-converter sizing chapter, section frl_lsup_dcvs_x4), so it belongs where a
slice drives 100 fF or more.

Over temperature at tt (``results/temperature.md``, from ``make temps`` in the work tree at
commit eb3c3b9, 13 min 58 s beside ``make compare datasheets``, the first run with the
present ``frl_lsup_dcvs``, which gave the same figures for every other cell as the run on a
clean clone of commit ce53ebc), the DCVS keeps its edges within 4.8 % of each other from
-20 C to 100 C (0.4 % at 40 C, 4.1 % at -20 C and 4.8 % at 100 C), and its jitter stays
between 11.0 and 13.6 ps; the interrupted DCVS keeps them within 2.0 %, and its jitter
grows from 43.2 to 51.5 ps, while the kit's level-up stays between 12.6 and 16.2 % of
mismatch and its jitter grows from 43.6 to 60.3 ps. The split-control cell's mismatch grows from 4.4 % at
-20 C to 10.3 % at 100 C. The diode-limited converter's mismatch stays between 5.1 and
6.2 % and its jitter between 81.3 and 91.9 ps, and the isolation cell's between 6.9 and
7.8 % and between 647.9 and 774.0 ps, and the stronger output's at 30 fF between 31.6
and 32.2 % and between 6.3 and 6.7 ps. The static currents pass 1 nA from 60 C (frl_lsdn) or 80 C
(the up-converters and the kit's cells) upwards; the 1 nA target holds at 25 C only.
