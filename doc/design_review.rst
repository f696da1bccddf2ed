Design review
=============

The findings below come from the plan's design review, made before any cell was drawn.
Each one names the case that fails, how serious it is, what was changed, and the test or
run that covers it. A test that does not exist
yet is marked *planned*, and the item stands in ``signoff/pending`` until it does.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One well policy for every thick-oxide PMOS breaks the down-converter. With its well
       on VDDH, the VDDL-sourced PMOS of frl_lsdn conducts 9 nA/um instead of 13.9 uA/um,
       its inner node stays near -0.2 V and Y never falls; with VDDL up before VDDH the
       source junction is forward biased.
     - serious
     - Every NWell is tied to the supply of the PMOS sources it holds. frl_lsdn has only
       VDDL wells; VDDH passes through it on the rails.
     - The CDL gives both PMOS of frl_lsdn their bulk on VDDL; ``frlevel build`` stops on
       a well that is not on its PMOS's source, and the lvs item of
       ``signoff run signoff/cells.toml`` matches the extracted wells to the CDL. Its
       logic check switches frl_lsdn at tt, ss and ff. The ``states`` run of
       ``frlevel bench`` holds VDDH at 0 with VDDL on, and ``lsdn_powerseq_vddh_off``
       bounds the current from VDDL at 1 uA: 0.0019 uA at ff in the CI run of commit
       e1ca88b.
   * - 2
     - The fault "split-control gates on one node" escapes the static-current row: the
       mirror it forms leaks 1 to 2 pA from VDDH at tt, far under the 1 nA limit, and the
       logic stays correct.
     - serious
     - The fault is planted in both CDL and layout, rebuilt as layout only, and caught by
       the arcs check against the committed Liberty.
     - ``[[fault]]`` slc_gates_one_node_simulated in ``signoff/cells.toml``, with
       ``fails = "arcs"``. On the extracted netlist (``./frlevel size frl_lsup_slc`` on
       the patched copy) tpLH falls from 1875 to 602 ps at tt, the falling edge's VDDH
       charge rises from 109.7 to 183.8 fC, and the VDDH current with A low stays at
       0.001 nA. The layout-only form, slc_gates_one_node, is caught by lvs.
   * - 3
     - Stress limits equal to the fast corner's supplies fail every good cell: the input
       inverter overshoots to 1.34 V on a 1.32 V supply at ff, and ripple puts VDDH at
       3.78 V.
     - serious
     - The thin-oxide limit is the process specification's 1.65 V between any two
       terminals in a transient and 1.32 V in DC states. Ripple benches run at tt and ss
       only. Thick-oxide devices whose gate reaches VDDH are drawn 0.6 um (NMOS) and
       0.5 um (PMOS) long.
     - The CDL lengths of both cells, held by lvs. ``python/stress.py`` checks every run
       of ``frlevel bench``; ``tests/test_stress.py`` has transient cases at 1.64 V and
       1.66 V and DC cases at 1.31 V and 1.33 V. The rows ``*_stress_transient`` and
       ``*_stress_dc`` of ``signoff/cells.toml`` hold every converter at tt, ss and ff;
       the CI run of commit e1ca88b gave at most 1.504 V in a transient
       (frl_lsdn, ff) and 1.32 V, the fast corner's VDDL, in DC states. Ripple runs are
       made at tt and ss only.
   * - 4
     - "VDDL 10% low" at ss would be 0.972 V, 19% under nominal, where the first DCVS
       takes 6 to 10 ns or sticks; and ss was only run hot.
     - serious
     - VDDL low means 1.08 V at tt. The slow corner already sits at 1.08 V and is also run
       at -20 C for every up-converter.
     - The sizing runs of ``doc/sizing.rst`` on the extracted netlists at tt with VDDL at
       1.08 V and at ss at -20 C. ``frlevel bench`` runs VDDL at 1.08 V at tt only
       (``vddl_low``); the rows ``top_mismatch_vddl_low`` and ``*_mismatch_vddl_low`` judge
       it, and the mismatch and function rows at ss carry ``at = {temp = [-20, 125]}``.
       In the CI run of commit e1ca88b the worst mismatch of frl_lsup_dcvs over
       these is 1.24% (ss, -20 C).
   * - 5
     - The split-control converter's delay depends on how long A was held, because n2
       recharges through the diode's subthreshold current: 129 ps of spread at tt with a
       clean supply.
     - serious
     - A history bench reports the spread, which counts in the jitter figure. The ripple
       bench starts from a settled periodic state, and characterisation from the state
       that signoff's arcs check uses. A keeper that defines the high level of N1 and N2
       was tried and not kept (Earlier sizing runs, frl_lsup_slc, The two weaknesses).
     - ``./frlevel size frl_lsup_slc -history``: the spread of tpLH after 20 ns, 2 us
       and from the DC state is 266 ps at tt and 990 ps at ss_cold on the extracted
       netlist (commit 597d08c). Signoff's arcs check of frl_lsup_slc, which starts
       from the DC state as characterisation does, passes within 5%. The ``history`` run
       of ``frlevel bench`` gives each edge's spread, which ``jitter_total_pct`` adds to
       the ripple jitter, and ``mismatch_history_pct``. The ripple run discards four
       periods. In the CI run of commit e1ca88b frl_lsup_slc's spread is
       266.3 ps (rise) at tt and 990.0 ps at ss, -20 C; the stretch row
       ``slc_mismatch_history_ss`` misses with 11.3% at -20 C, listed in
       ``signoff/pending``.
   * - 6
     - In the split-control converter the device turning off leads on the rising edge
       only. On a falling A both output devices conduct for 0.35 to 0.9 ns.
     - moderate
     - The falling-edge crowbar charge is a reported figure, and the diode is sized
       against the output NMOS gate.
     - The Qfall column of ``./frlevel size``: 109.7 fC at tt on the extracted
       frl_lsup_slc, with diodes of 2, 3 and 4 um and MN5 of 2 and 3.25 um run against
       it (``doc/sizing.rst``). tpHL is 1.04 times tpLH at tt. The bench figure
       ``crowbar_fall_fc`` gives 109.7 fC at tt and 101.9 fC at ss in the CI run of commit
       e1ca88b.
   * - 7
     - The 5% jitter target lies 2 to 5 times below every figure measured so far.
     - moderate
     - 5% stays as a stretch row, with every miss listed. The binding row for the chosen
       topology is "no worse than the kit's level-up in the same bench".
     - Planned: goal rows comparing the chosen cell with the kit cell.
   * - 8
     - CI does not fit in 60 minutes if benches run twice and the central cells are signed
       off twice.
     - moderate
     - Comparison and datasheets read signoff's ``spec/values.csv``, so every bench runs
       once, and ``library.toml`` lists only the cells that ``central.toml`` does not.
       The second configuration benched the kit's level-up and the DCVS again, and
       finding 25 replaced both files by one.
     - The CI log of each landing, which records the wall time.
   * - 9
     - Agreement of ``.meas`` with a second reader of the same points says nothing about
       resolution, and the time step was unstated: a 50 ps step moved jitter from 60.1
       to 67.0 ps.
     - moderate
     - Every bench uses a 20 ps maximum step, a no-ripple run must stay under 0.5 ps
       peak-to-peak, one test halves the step, and each run measures and writes its raw
       file from a ``.control`` block.
     - Every deck of ``frlevel bench`` has a 20 ps maximum step and measures and writes
       its raw file from a ``.control`` block. The rows ``*_jitter_floor`` bound the floor
       at 0.5 ps (0 ps for every converter in the CI run of commit e1ca88b).
       ``tests/test_step.py`` halves the step of the ripple run on the extracted
       frl_lsup_dcvs at tt and bounds the change at 0.5 ps (0.09 ps on a jitter, 0.39 ps
       on a mean delay); it halves to 9.99 ps, because ngspice stops at 10 ps exactly.
       ``python/raw.py`` measures every delay again, and the ``*_meas_numpy`` rows hold it
       to ``.meas`` within 0.05 ps or 0.1%.
   * - 10
     - frl_lsdn couples its 3.3 V input edge onto the thin-oxide gate: the inner node swings
       from -0.31 to 1.46 V at tt and to 1.58 V at ff with a 100 ps edge.
     - serious
     - Held to the 1.65 V limit of finding 3 at the fastest characterised slew; the second
       stage is sized to keep the margin.
     - ``./frlevel size frl_lsdn`` reports the largest thin-oxide voltage of the extracted
       netlist at ff with 20 ps edges: 1.560 V, and 1.588 V on the CDL, which has no wiring
       on the inner node. The ``fast`` run of ``frlevel bench`` drives A with the fastest
       characterised slew (20 ps from 10% to 90%) into 2 fF at every corner, and the
       stress check reads it: 1.504 V at ff in the CI run of commit e1ca88b,
       under ``lsdn_stress_transient``'s 1.65 V.
   * - 11
     - A fault whose build fails is no catch: ``signoff extract`` stops on a mismatch and
       characterisation of an inverted cell fails.
     - moderate
     - Fault builds regenerate the layout only. "Guard-ring contact removed" removes every
       contact of the ring, the only tap of its well.
     - Each ``[[fault]]`` entry of ``signoff/cells.toml`` builds with ``./frlevel
       build`` alone: dcvs_inputs_exchanged (logic), slc_gates_one_node (lvs),
       slc_gates_one_node_simulated (arcs), guard_ring_contact_removed (lvs), whose
       patch leaves every contact out of frl_lsup_slc's VDDH ring, the only tap of the
       well of MP1 to MP5, and iso_clamp_removed (logic).
   * - 12
     - LVS of a strip of slices and pad cells cannot tell VSS from IOVSS: the pad cells tap
       the substrate from both grounds.
     - minor
     - Stated here and in the strip's documentation. Each slice is also signed off alone,
       where VSS is its only substrate tap.
     - None. The abutment array ``frl_abut`` has the same property: its schematic states
       the pad cells' two ``ptap1`` ties, so VSS and IOVSS are one net in its LVS.

The review also found three things sound: the isolation cell with VDDL off holds Y near
0 V at every corner, the converters fit a 10 um slice with 1.24 um keep-outs, and the
kit's level-up and one split-control sizing still switch at ss, 125 C with VDDL 10% low.
Case 5 below questions the first of these for a cell that starts with Y high; the built
``frl_lsup_slc_iso`` holds it when EN falls first (Y at most 0.2 uV with VDDL off, at tt,
ss and ff) and fails it when VDDL collapses with EN high.

Findings after the first cells
------------------------------

The first two cells were built, extracted with ``signoff extract`` and run through a
second implementation of the sizing bench, which reproduced the CDL figures within 1 ps
and showed that the extracted netlists do not keep them.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Sizes chosen on the CDL do not hold after extraction. The first frl_lsup_dcvs gave
       565/576 ps (1.9%) on its CDL and 783/1067 ps (30.7%) extracted at tt, with 7.0 fF
       of wiring on H_N, 5.1 fF on H and 3.0 fF between them from two pairs of parallel
       Metal2 columns. A sweep of 64 width sets on that layout found nothing under 14.8%
       worst over the four target conditions.
     - serious
     - Sizes are chosen on the netlist that ``signoff extract`` writes, and the recipe keeps
       H and H_N short and apart: one column of H_N clear of both columns of H, MN2 next to
       the cross-coupled pair, the load rows between the Metal3 rails.
     - ``./frlevel size CELL`` builds, extracts and benches the extracted netlist, and
       prints the wiring of every net; its tests cover the wiring sums against a netlist
       worked by hand and the failing steps. The runs of 2026-12-20 in the manual's
       Level-converter sizing chapter give frl_lsup_dcvs 2.91 fF on H, 3.53 fF on H_N,
       0.20 fF between them and a worst mismatch of 1.2% extracted. frl_lsdn, whose first sizing put 1.681 V
       across a thin-oxide device once extracted, has a thick-oxide output PMOS, a worst
       mismatch of 3.5% and 1.560 V at ff.

Findings after the split-control cell
-------------------------------------

The three central cells were extracted and run through a second bench with VDDH ripple,
which is finding 14; findings 15 to 19 came from a reading of the study that it led to.
Finding P1 came from the first sign-off run with the kit's level-up benched beside it.
It is the project's own and has no number in the plan's review, whose findings 20 to 24
concern the later cells and 25 the sign-off configurations.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Rivals sized for mismatch alone are compared on accidents of sizing. Under 5% VDDH
       ripple at 15.5 MHz frl_lsup_dcvs showed 43.8/5.7 ps peak-to-peak at tt, frl_lsup_slc
       498/432 ps and the kit's level-up 43.9/11.8 ps, and the DCVS's and the kit's tpLH
       move with VDDH in opposite senses (-133 and +133 ps/V).
     - serious
     - Each topology is compared at its own least-jitter sizing, chosen by one rule from a
       sweep of width sets on extracted netlists, and the static pair (VDDH 3.135 and
       3.465 V, threshold held at 1.65 V) is the jitter figure's second simulation.
     - ``frlevel sweep`` and its tables of both up-converters (Level-converter sizing,
       section Study); the bench's ``pair_*`` figures at tt in every CI run, and the test
       ``bench-static-pair``, which holds each edge's static change within 15% and 1 ps of
       its ripple jitter on the extracted DCVS.
   * - 15
     - A fallback to the least-mismatch set, should no set reach 5%, drops jitter, stress
       and static limits from the choice.
     - serious
     - With no set at 5%, the same choice is made among the gated sets within 2 points of
       the least worst mismatch, and the miss is reported.
     - ``select-no-set-at-target`` (sets at 7.00, 8.90 and 9.01% compete within 9.00%).
   * - 16
     - ``frlevel build`` and ``signoff extract`` write one file a cell name, so two
       workers on one cell can bench each other's netlist with no error.
     - serious
     - Each set is built, extracted and benched in a copy of the project tree of its own,
       and its row records the SHA-256 of the netlist benched, read before and after the
       benches.
     - ``sweep-parallel``: two sets of one cell at once, each row's checksum that of its
       own tree's netlist, which carries its own width, and the two checksums differ.
   * - 17
     - The selection figure left out the history spread, which the split-control cell has
       and a keeper variant would remove.
     - serious
     - A set's jitter is its ripple jitter plus history spread, edge by edge, with history
       run at tt and at ss at -20 C and 125 C.
     - ``select-history-counts``; the sweep tables' ``history_*`` columns at tt, ss and
       ssm20.
   * - 18
     - The gate left out binding rows, including those against the kit's level-up, and the
       sweep ran no DRC, so a set that breaks a keep-out could be adopted.
     - serious
     - The gate reads every binding ``[[spec]]`` row of ``signoff/cells.toml`` that judges
       the cell or ``$top``, at the sweep's benches, and compares mismatch, jitter and
       energy at tt and ss with the kit's level-up, benched in the same sweep. Signoff's
       drc runs on a set before it is adopted.
     - ``select-binding-row``, ``select-versus-kit``, ``select-own-rows-only``,
       ``select-drc-no-layout``; the rows at ff are not run in the sweep, which the
       selection report lists.
   * - 19
     - One ripple frequency decided, and numerical scatter ranked the sets.
     - serious
     - A set's jitter is the worst over tt and ss and over ripple at 15.5, 165.5 and
       615.5 MHz; jitters within the step-halving bound of 0.5 ps are tied, and the tie
       goes to the lower energy.
     - ``select-jitter-worst-frequency``, ``select-tie-first-cheaper``,
       ``select-tie-second-cheaper``, ``select-tie-just-outside``.
   * - P1
     - The rule compared the kit's level-up with a set on the study's jitter figure only,
       while the goal of the sign-off run compares the bench's own edge jitter (15.5 MHz
       ripple and history spread). The first selected DCVS set, base-87, moves 57.0 ps on
       its rising edge at tt against the kit's 51.4 ps, and the goal failed.
     - serious
     - The rule compares both figures with the kit's at tt and ss. Set base-84 (46.5 ps at
       tt) was adopted in place of base-87.
     - ``select-versus-kit-bench-jitter``, ``select-versus-kit-bench-history``; the goals
       ``versus_kit_jitter_tt_ps`` and ``_ss_ps`` of every sign-off run.

Findings on the later cells
---------------------------

The plan's section on the later cells was read by one reviewer before any of them was
drawn, with single-device ngspice runs and one kit pad read and written in Magic. A
finding whose cell is not built yet is marked *planned*, with the cell whose work
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Thin-oxide decoupling in the fill slice breaks the static limit: a thin-oxide gate
       on VDDL draws 0.39 nA per um2 at tt (1.41 at ff), so 2.6 um2 (32 fF) reaches 1 nA;
       a thick-oxide ring tapped on IOVSS would also join VSS and IOVSS in extraction.
     - serious
     - All decoupling is thick-oxide, only VSS taps the substrate, and the fill slice has
       static rows at tt and ss.
     - frl_slice_fill holds two thick-oxide MOS capacitors and no thin-oxide device, and
       only its NMOS group's ring on VSS taps the substrate. Its bench (``fill``) bounds
       the static current of each supply at 1 nA at tt and 50 nA at ss
       (``fill_static_*``), and ``tests/fill.test`` holds the capacitance of each supply
       within 20 % of the gate area times the thick oxide's Cox: 1187.2 fF against
       1190.4 fF on VDDH and 318.6 fF against 297.6 fF on VDDL at tt, in
       ``signoff sim signoff/cells.toml fill`` on the tree after commit 6a2e47d.
   * - 21
     - An up-converter's Y has no legal sink among the kit's pads: ``c2p`` of
       ``sg13g2_IOPadOut4mA`` drives thin-oxide devices on vdd, and no check judges
       which supply a pin is on, so a strip with Y on ``c2p`` would pass.
     - serious
     - The strip chains ``p2c``, an up-converter, frl_lsdn and ``c2p``; other
       up-converter outputs are labelled pins. A level check reads the Liberty ranges and
       the strip's netlist. The bench load of 30 fF stands for thick-oxide gates.
     - ``frlevel levels frl_strip`` in ``make check``: the strip's chain passes at tt, ss
       and ff, and in ``tests/levels.test`` a copy with frl_lsup_dcvs's Y on ``c2p``
       fails at every corner, as do a driver 2 uV above its sink's rail, a missing
       library and an input with no range. The kit's ``input_voltage`` groups state
       1.2 V at every corner, so a kit pin's range is taken from the rail of its
       ``related_power_pin`` (the manual's Checks of the project chapter).
   * - 22
     - Magic's rewrite of ``sg13g2_IOPadIn`` gives 3 pSD.a errors at its edge and drops
       EXTBlock.
     - serious for the strip
     - Kit cells are read with ``gds readonly true``, as the array builder already does.
     - The drc items of frl_abut and frl_strip in every sign-off run of
       ``signoff/cells.toml``, and ``tests/test_strip.py``, which builds the strip and
       compares each kit cell of its GDS with the kit's on every layer, and finds a
       Metal1 box added to the filler.
   * - 23
     - Goals in a second configuration would name figures that only the central run
       produces, the stronger output would be fixed to the DCVS before the four
       topologies are ranked, and "when the central run passes" never holds while a
       'tool:' row leaves it OPEN.
     - serious
     - ``signoff/library.toml`` benches the kit's level-up and the chosen topology in its
       own run, the chosen topology is set once in ``signoff/top.toml``, which both
       configurations include, the stronger output is built after the ranking, and
       ``make check`` runs ``library.toml`` when the central run exits 0.
     - Replaced by the fix of finding 25. ``signoff/cells.toml`` benches the kit's
       level-up and every converter once, so the goals ``versus_idcvs_jitter_tt_ps`` and
       ``_ss_ps`` and ``idcvs_versus_kit_*`` see their figures in the run that judges
       them. ``top`` is set in its ``[vars]`` and in no other configuration
       (``corners-top-once``), and ``corners-include`` with its failing cases still
       covers the reader's includes. The stronger output follows the ranking of four
       topologies in ``results/comparison.md``. Up to commit 6a46363 the fix stood as
       written, and in ``.ci/run`` on a clean clone of commit ad140f9 the central run
       ended SIGNOFF OPEN with its 'tool:' rows open and exit 0, and the library run
       followed and ended SIGNOFF OPEN with the rows that ``signoff/pending`` listed.
   * - 24
     - The guard slice's bench cannot fail: its extraction holds rails only, so a band
       without contacts or off the pads' heights passes drc, lvs, lef and original.
     - moderate
     - The guard slice's stated check is the project's own band check on its GDS and on
       the strip's extraction.
     - ``python/bands.py`` in ``make check``, on the guard slice's GDS against the kit's
       input pad, output pad and filler at both edges, and on the strip's connectivity,
       each band on VDDH or IOVSS. In ``tests/bands.test`` copies without the p-tap
       band's contacts, with every band 1 um higher and with the n-tap band's vias
       removed fail; ``tests/test_bands.py`` holds each limit.

The diode-limited converter on these findings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``frl_lsup_dlim`` (set base-43) was built after these findings were written; its runs
bear on three of them.

- Finding 20: its thin-oxide gates are only the input inverter's (0.52 um2, as in the
  other up-converters), so its static current from VDDL is the same 0.102 nA at tt and
  1.13 nA at ss that the DCVS draws, within the static rows, in the runs of
  ``./frlevel bench frl_lsup_dlim -only states`` at commit d5aa39e and in ``signoff run
  signoff/library.toml`` on the same sources, whose only failed item outside the
  'tool:' rows and the goals that ``signoff/pending`` lists was the power-sequence row at
  ff. Its decoupling question belongs to the fill slice.
- Finding 21: its Y is a VDDH signal like every up-converter's; its Liberty gives
  ``output_voltage_range (3, 3.6)`` and its input range 1.08 to 1.32 V, which the level
  check planned with frl_strip reads, and its bench load of 30 fF stands for thick-oxide
  gates as for the others.
- Finding 23: its goals (``versus_dlim_jitter_tt_ps`` and ``_ss_ps``, and
  ``dlim_versus_kit_*``) named only rows of ``signoff/library.toml``, which benched the
  kit's level-up and the chosen topology in the same run. They are now goals of
  ``signoff/cells.toml`` (finding 25), and the four up-converter topologies are ranked
  (``results/comparison.md``) before the stronger output is built.

Findings 22 and 24 concern the strip and the guard slice and were not run for this
cell.

Finding on the sign-off configurations
--------------------------------------

Once the interrupted DCVS, the diode-limited converter and the isolation cell were
signed off by a second configuration, that configuration showed a fault of its own. It
was found by reading the two configurations, signoff's manual and a CI run on a clean
clone.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Two configurations over one library leave its ``listed`` item open in both runs.
       Signoff judges a library only in a configuration that lists every cell it holds
       (its manual, section models, the ``[library]`` key ``cells``), and each corner's
       one library held the cells of ``signoff/central.toml`` and of
       ``signoff/library.toml``, so each run reported the other's cells unchecked at tt,
       ss and ff. The item stood as a 'tool:' row, though signoff works as its manual
       says. The second run also benched the kit's level-up and the DCVS again, 11.4 of
       CI's 32.9 min at commit 6a46363.
     - serious
     - One configuration, ``signoff/cells.toml``, lists every cell of the library with
       every bench, row, goal, fault and rebuilt view of the two. Each converter and the
       kit's level-up are benched once, every goal sees them in the same run, and the
       chosen topology is a ``[vars]`` entry of that file. ``signoff/kit.toml`` still
       benches the kit's level-down on its schematic. The two 'tool:' rows and the test
       that stood in for them (``liberty-listed-project``) went.
     - The liberty group's ``listed`` items at tt, ss and ff, which passed (liberty 108
       of 108 items) in ``signoff run signoff/cells.toml`` of ``.ci/run`` on a clean
       clone of commit ab44281 with an empty HOME. That run ended SIGNOFF OPEN on the
       rows that ``signoff/pending`` lists, none of them a 'tool:' row of the libraries,
       and CI took 21 min 57 s on eight cores against 32 min 53 s at commit 6a46363.

Faults found in use
-------------------

Two faults were filed as reports after release, each with a case that now stays in the
project.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30

   * - #
     - Failing case, in at most 40 words
     - Covered by
   * - 26
     - frl_lsup_dcvs matched its edges only at 30 fF from an ideal ramp: as frl_strip drives
       and loads it, mismatch reached 19.1%. The output stage is now matched in drive and A
       regenerated by two inverters.
     - Rows ``top_strip_mismatch_*`` (``benches/dcvs_strip.sp``).
   * - 27
     - The characterisation took an output slew from the first 10% and 90% crossings, so
       a coupled bump on frl_lsdn's lightly loaded Y at ss made two slews 2.6 and 2.8 times
       too long.
     - ``frlevel onepoint frl_lsdn ss`` at the fastest slew and lightest load.

Cases from the second review
----------------------------

A second reading of the plan raised five cases. Each is kept here with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Case
     - Rule taken into the plan
     - State
   * - 1
     - Every corner moves both supplies together, so no run combines low VDDL with high
       VDDH, the worst case for an up-converter: a weak pull-down against a strong load,
       which the Liberty voltage ranges still allow.
     - Every up-converter must switch within 10 ns at VDDL 1.08 V, VDDH 3.60 V, slow NMOS
       with fast PMOS, at -40 C and 125 C. ``corners.tcl`` states the two conditions.
     - Held in the schematic: ``./frlevel size frl_lsup_dcvs`` switches at both
       conditions (774/891 ps at -40 C, 1033/1134 ps at 125 C). The binding row on the
       extracted netlists is not built yet; listed as ``frlevel:target:function_wide``.
   * - 2
     - The only binding jitter row compares the chosen topology with the kit's level-up,
       so a chosen cell with more jitter than a matched rival still passes; and a row in
       percent rewards a slower cell.
     - Jitter is compared in ps. The chosen topology's jitter at tt and ss must be no
       greater than that of any rival that meets the mismatch target, as goal rows.
     - The goals ``versus_dcvs_jitter_*`` and ``versus_slc_jitter_*`` hold the chosen
       topology's jitter in ps to that of each up-converter at tt and ss, whether or not the
       rival meets the mismatch target, which is stricter than the rule.
   * - 3
     - The function row binds only the chosen topology, so a released DCVS or
       down-converter that sticks at ss, -20 C would reach a release.
     - The function row (both edges within 10 ns at ss, -20 C and 125 C) is binding for
       every released logic cell; only performance rows are stretch for rivals.
     - The rows ``*_function_ss`` hold ``slowest_edge_ns`` of every converter to 10 ns at
       ss, -20 C and 125 C: 1.04 ns (frl_lsup_dcvs), 4.15 ns (frl_lsup_slc) and 1.40 ns
       (frl_lsdn) in the CI run of commit e1ca88b.
   * - 4
     - The delay definition does not fix how long A was held, which moves the
       split-control mismatch by twice the limit.
     - Mismatch is judged as the worst over the three history conditions (20 ns, 2 us and
       a DC start), and characterisation and the delay benches state one hold time.
     - ``mismatch_history_pct`` of ``frlevel bench``, binding for the chosen topology
       (``top_mismatch_history_tt`` and ``_ss``) and stretch for the others. The benches
       and characterisation still hold A for different times (20 ns and a DC start).
   * - 5
     - Once VDDL collapses, every pull-down driven at VDDL is off, so the isolation cell
       cannot pull Y low; a PMOS clamp gated by EN conducts at EN = 1.2 V from 3.3 V.
     - The isolation cell needs a clamp powered from VDDH that acts at EN = 0 without
       VDDL and meets the static limit. Its bench ramps VDDL, A and EN down from Y high and
       requires Y low.
     - ``frl_lsup_slc_iso`` is built without such a clamp, and its rows run the case.
       The collapse run ramps VDDL, A and EN down together over 1 us from Y high: Y is
       still at VDDH (100 %) 10 us later at tt, ss and ff, while VDDH delivers 2.2 pA at
       tt and 85 pA at ss. The row ``iso_sequence_collapse_y`` misses, and
       ``signoff/pending`` lists the miss with the plan's reason (section Later cells): a
       detector of a missing VDDL would draw more than the static limit from VDDH. The
       datasheet states the sequencing rule that avoids the case: EN falls before VDDL goes
       down, and VDDL is up before EN rises. With EN low first, the power-down run holds Y
       at 0.2 uV at most over the 10 us with VDDL off, and VDDH delivers at most 0.66 nA
       (ss); the power-up run with EN low holds Y under 4 uV. ``signoff sim
       signoff/library.toml frl_lsup_slc_iso`` at commit 214ce05.
