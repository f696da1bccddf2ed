Characterisation
================

``frlevel char CELL CORNER`` characterises the netlist that ``signoff extract`` writes,
``build/extracted/CELL.spice``, at one corner of ``corners.tcl``, and leaves the tables in
``build/char/CORNER/CELL.json``. The Liberty writer reads that file (doc/views.rst).
The input and output pins and their rails come from ``cells/CELL/liberty.tcl``, so
frl_lsdn's A is driven at VDDH and every other input at VDDL. ``make`` extracts and
characterises every converter of ``signoff/cells.toml`` at tt, ss and ff before it writes
the views.

Runs
----

The extracted transistors and capacitors are flattened into each deck, as for
``frlevel size``, with the corner's MOS models, temperature and supplies. VSS and IOVSS
are at 0 V. Each deck sits in its own folder under ``build/char/CORNER/CELL/`` beside a
``.spiceinit`` that copies the kit's and adds ``set num_threads=1``, and the runs go in
parallel across processes, as many as ``nproc`` gives (``-j N`` fewer). ``make`` passes
``CHARFLAGS`` to every characterisation, so ``make update CHARFLAGS="-j 2"`` holds it to
two runs at once.

.. list-table::
   :header-rows: 1

   * - folder
     - stimulus
     - figures
   * - ``states``
     - the input held at 0 and at its rail, ``op`` each
     - output level, current from VDDL and VDDH
   * - ``rise_SLEW``, ``fall_SLEW``
     - a DC operating point with the input at its starting level, then a straight ramp
       at 0.2 ns whose 10 % to 90 % time is SLEW, then 20 ns to settle; one transient for
       each load, 10 ps maximum step
     - delay, output slew, output level at the end, charge from VDDL, VDDH and the input
       source over the whole transient

Each edge starts from the DC state with the input at its starting level, and the input
is a straight ramp. This is the start and the driver waveform of signoff's arcs check.

The delay runs from the input's first 50% crossing to the output's. The output slew runs
between the output's 10% and 90% crossings nearest its first 50% crossing, in the edge's
own direction: for a rising output the last rising crossing of 10% before it and the first
rising crossing of 90% after it, and the mirror for a falling one, whose direction the
output's level at time 0 gives. A fast input edge couples onto a lightly loaded output
before the edge itself: for frl_lsdn at ss, 20 ps and 2 fF, Y rises to 0.118 V, above 10%
of 1.08 V, some 20 ps after A's edge, and falls back before its real edge, so the first
crossings of each level after time 0 gave 0.965 ns where the edge takes 0.375 ns.

The step is finer than the benches' 20 ps because the output slew is read from two
crossings. On frl_lsup_dcvs at ff, with a 20 ps input slew and 5 fF, the falling output
slew was 98.8 ps at a 20 ps step, 95.4 ps at 10 ps, 94.5 ps at 5 ps and 94.4 ps at 2 ps.
The 20 ps figure was 4.4 % above signoff's arcs run of the same point (94.65 ps).

The grid is the six input slews 0.02, 0.05, 0.1, 0.2, 0.5 and 1 ns (10 % to 90 % of the
input rail) by the six loads 2, 5, 10, 30, 60 and 100 fF. It holds the datasheet point
of 0.1 ns and 30 fF, so the Verilog delays are table entries. ``frl_lsup_dcvs_x4``, whose
output is four times as strong, states its own loads in its ``liberty.tcl``: 2, 10, 30,
120, 250 and 400 fF, with 120 fF, the load of its target, as a point. Its tables take
templates of their own in each library (the manual's Views chapter).

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50 % of its rail to output at 50 % of its rail
   * - output slew
     - 10 % to 90 % of the output rail, in either order, so a falling output is measured
       the same way
   * - function
     - ``A`` when the output is below 10 % of its rail with A low and above 90 % with A
       high, ``!A`` the other way round; any other pair of levels stops the command
   * - internal energy
     - per supply and edge: the supply voltage times the charge it gives over the
       transient, less the leakage of the starting state up to the input's 50 % point and
       of the final state after it, and, on the output's supply when the output rises,
       less the load's :math:`C V^2`
   * - input capacitance
     - charge from the input source over the rail, at 0.1 ns and 30 fF, rising and
       falling
   * - leakage
     - per supply and input state, the supply voltage times its DC current

The command stops when a run fails, a figure is missing or not a number, or the output
ends more than 10 % of its rail away from where the edge should leave it.
Leakage counts only VDDL and VDDH. With A held high the A source itself delivers current
into the cell's gates, 37 pW at tt and 182 pW at ff for frl_lsup_dcvs, which the
library does not list, because it comes from the driving cell's supply.

Results
-------

The tables below give each cell at the datasheet point, an input slew of 0.1 ns and a
load of 30 fF. Every figure is read from the cell's group in the corner's library, so a
table is refilled from ``lib/`` after ``make update``.

.. list-table::
   :header-rows: 1

   * - figure
     - source in the library
   * - tpLH, tpHL
     - ``cell_rise`` and ``cell_fall`` of Y at index 0.1 and 0.03 (third row, fourth
       column)
   * - rise slew, fall slew
     - ``rise_transition`` and ``fall_transition`` at the same entry
   * - C of A
     - ``rise_capacitance`` of A
   * - leakage
     - the ``leakage_power`` values on VDDL and VDDH summed, for ``when : "!A"`` (A low)
       and ``when : "A"`` (A high)

Figures of frl_lsup_dcvs and frl_lsdn from ``make views`` at commit 0a1e7e0, 2026-12-20,
on the extracted netlists that ``signoff extract`` wrote from that commit's layouts. The
committed libraries in ``lib/`` hold the same tables.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - tpLH (ps)
     - tpHL (ps)
     - rise slew (ps)
     - fall slew (ps)
     - C of A (fF)
     - leakage, A low / high (pW)
   * - frl_lsup_dcvs
     - tt
     - 547
     - 548
     - 659
     - 227
     - 21.9
     - 82.9 / 124.1
   * - frl_lsup_dcvs
     - ss
     - 1036
     - 1040
     - 1065
     - 365
     - 21.0
     - 411.3 / 1338
   * - frl_lsup_dcvs
     - ff
     - 350
     - 342
     - 445
     - 159
     - 23.2
     - 180.7 / 57.7
   * - frl_lsdn
     - tt
     - 853
     - 825
     - 745
     - 495
     - 9.9
     - 611.3 / 299.8
   * - frl_lsdn
     - ss
     - 1314
     - 1324
     - 1184
     - 885
     - 9.7
     - 204.9 / 3801
   * - frl_lsdn
     - ff
     - 555
     - 527
     - 453
     - 313
     - 10.2
     - 2470 / 49.3

frl_lsup_slc's figures are from ``make update`` with all eight cores on the tree of
commit 3576047, 2026-12-20, ngspice-45, on the netlist that ``signoff extract`` wrote
from that tree's layout. Every edge starts from a DC state, so tpLH is the one after A
was held low indefinitely and tpHL the one after A was held high indefinitely: both are
slower than after 20 ns (1875/1958 ps at tt on the sizing bench), design review
finding 5.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - tpLH (ps)
     - tpHL (ps)
     - rise slew (ps)
     - fall slew (ps)
     - C of A (fF)
     - leakage, A low / high (pW)
   * - frl_lsup_slc
     - tt
     - 2142
     - 2192
     - 1763
     - 531
     - 20.2
     - 82.1 / 124.3
   * - frl_lsup_slc
     - ss
     - 3804
     - 3814
     - 2908
     - 901
     - 19.5
     - 478.8 / 1460
   * - frl_lsup_slc
     - ff
     - 1216
     - 1249
     - 1072
     - 337
     - 21.1
     - 180.6 / 56.7

The rising output slew of frl_lsup_slc, 1763 ps at tt into 30 fF, is 3.3 times its
falling slew: the output PMOS is 1.35 um wide and its gate, N4, falls only to a diode
drop above N2. A stronger output stage is the cell frl_lsup_slc_x4, not built yet.

Each characterisation is 13 ngspice runs (the DC states and twelve edges of six
transients each). The times below are from ``.ci/run`` on fresh clones of commit
8335a01, once with all eight cores of the machine, so all 13 runs of a cell went at
once, and once held to two cores with ``taskset -c 0,1``, the CI machine of the plan.

.. list-table:: Wall time of ``frlevel char``, seconds, eight cores and two cores
   :header-rows: 1

   * - cell
     - tt
     - ss
     - ff
   * - frl_lsup_dcvs
     - 7.4 / 22.6
     - 7.4 / 24.0
     - 7.6 / 22.8
   * - frl_lsdn
     - 4.5 / 15.9
     - 4.3 / 14.9
     - 4.8 / 15.0

frl_lsup_slc took 9.9, 9.1 and 8.9 s at tt, ss and ff with eight cores, in the
``make update`` of commit 3576047 (frl_lsup_dcvs 6.8, 6.9 and 7.2 s in the same run).

One-point checks
----------------

Signoff's arcs check re-simulates points of the delay and slew tables, and compares the
pin capacitance, the leakage of each state and each pin's energy summed over the
supplies within a factor of 1.35. It does not check how leakage and internal energy
are split between VDDL and VDDH. ``./frlevel onepoint CELL CORNER`` checks these figures in
``build/char/CORNER/CELL.json`` at one point of the table, an input slew of 0.1 ns and a
load of 0.03 pF. The leakage and the energy are compared with a second ngspice
simulation of the same extracted netlist. The library that ``./frlevel liberty CORNER``
wrote (``build/lib/LIBRARY.lib``, named by ``corners.tcl``) is checked at the heaviest
load of the cell's grid, the last entry of ``loads_pf``: its ``cell_rise``,
``cell_fall``, ``rise_transition`` and ``fall_transition`` of the arc A to Y at an input
slew of 0.1 ns are compared with a timing run on the same netlist, and the same four
figures at the grid's fastest slew and lightest load (0.02 ns and 2 fF) with a second timing
run, where the input edge couples most onto the output. The input capacitance
is compared with a hand figure from gate areas and wiring. ``-json FILE`` reads another
file and ``-j N`` limits the number of concurrent runs. The command prints one row per
figure and exits with 1 if any row fails.

The supply voltages, process and temperature come from ``corners.tcl``. A file whose
``process``, ``vddl``, ``vddh`` or ``temp`` differs from the corner fails before any run,
as does a file for another cell or corner than the one asked for.

Second simulation
~~~~~~~~~~~~~~~~~

Four single-threaded runs are written under ``build/onepoint/CORNER/CELL/``. The
extracted transistors and capacitors are flattened into each deck, as for
``frlevel size``. Y is loaded with 0.03 pF, and in the timing run with the heaviest load
of the grid (0.1 pF for most cells, 0.4 pF for frl_lsup_dcvs_x4).

.. list-table::
   :header-rows: 1

   * - run
     - stimulus
     - figure
   * - ``leakage_low``, ``leakage_high``
     - supplies and A ramp from 0 over 1 ns, A to 0 or to its rail, and are held for
       1 us; gear integration, 5 ns steps
     - the supply current averaged from 0.5 to 1 us, times the supply voltage; the two
       quarters of that window must agree within 1% (plus 1 fA), or the run fails as
       unsettled
   * - ``toggle``
     - A toggles with a 10 ns period from a settled low, ramps of 0.125 ns (0.1 ns from
       10 to 90%); trapezoidal integration, 5 ps maximum step
     - charge from each supply over one whole period (11 to 21 ns), and charge from the
       A source over its rising half (11 to 16 ns) and falling half (16 to 21 ns)
   * - ``timing``, ``timing_light``
     - A rises at 1 ns from the operating point with A low, ramps of 0.125 ns (0.025 ns in
       ``timing_light``), and falls 20 ns later; trapezoidal integration, 5 ps maximum step
       (10 ps in ``timing_light``, the characterisation's own, so that it checks how the
       tables read an edge: 10 ps reads the fastest output edges up to 1.2% slow against
       5 ps, frl_lsup_dcvs_x4's falling edge at 2 fF at tt 87.7 against 86.6 ps)
     - delay from 50% of A to 50% of Y and the 10% to 90% transition of Y, for each edge
       of Y, from the crossings of 10% and 90% nearest that edge's 50% crossing in its own
       direction

A supply current is ``-i(source)``, because ngspice gives a source's current as
positive when it flows into the source. The internal energy per supply over one period
is

.. math::

   E = V \cdot Q - \frac{P_{low} + P_{high}}{2} \cdot T - C_{load} V_{out}^2

where the last term applies only on the output's supply. Over a whole period every
node returns to its starting voltage, so this equals the sum of the rising-edge and
falling-edge internal energies that the characterisation gives (each edge less leakage,
and the rising edge less the load's :math:`C V^2`). The input capacitance of each edge
is the charge from the A source over the input rail.

Leakage runs use gear integration because trapezoidal integration rings. On a 1 us
hold at 20 ps steps the VDDH current showed spikes of 6 nA either way around a true
value of 0.78 pA, and two ways of averaging the same 50 ns window gave 0.78 and 1.15 pA.
Gear integration with 5 ns steps gave 0.7766 pA, the operating-point figure to within
0.01%. The energy runs use a 5 ps step after this study on the extracted
``frl_lsup_dcvs`` at tt (``frlevel::onepoint::simulate`` with the step and period
changed):

.. list-table::
   :header-rows: 1

   * - maximum step
     - period
     - VDDL energy (fJ)
     - VDDH energy (fJ)
     - C rise (fF)
     - C fall (fF)
     - wall time
   * - 20 ps
     - 10 ns
     - 17.429
     - 498.194
     - 21.901
     - 21.839
     - 0.9 s
   * - 5 ps
     - 10 ns
     - 17.611
     - 497.666
     - 21.919
     - 21.922
     - 1.5 s
   * - 5 ps
     - 20 ns
     - 17.610
     - 497.666
     - 21.919
     - 21.922
     - 2.9 s
   * - 1 ps
     - 10 ns
     - 17.600
     - 497.696
     - 21.924
     - 21.925
     - 5.9 s

At a 20 ps step the VDDL energy is 1.0% low with trapezoidal integration. A
hand-written deck with the same stimulus and gear integration at 20 ps gave 16.82 fJ,
4.5% low, which is most of the 5% tolerance, so a characterisation run at 20 ps must not
use gear integration.

The timing run starts from an operating point, as every edge of the characterisation
does, and the 20 ns that A is held high equal the characterisation's settle time, so the
falling edge also starts from a settled cell. When ``function`` is ``!A``, Y rises on the
falling edge of A. With its step set to the characterisation's 10 ps, the timing deck of
``./frlevel onepoint frl_lsup_dcvs tt`` (commit 994e1dd with changes) gave the library's
four figures at 0.1 pF to within one unit in the sixth digit. At a 5 ps step they lie within 0.03% of the library's, at 20 ps within
0.14%.

Comparison
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - passes when
   * - leakage with A low and with A high, VDDL and VDDH
     - the file's figure lies within 5% of the second run's
   * - energy, rise plus fall, VDDL and VDDH
     - the file's sum of ``rise_energy_pj`` and ``fall_energy_pj`` at the point lies
       within 5% of the second run's
   * - function
     - Y at the end of the two leakage runs gives the file's ``function``
   * - toggled as
     - Y at the end of each half period of the toggle run gives the same function
   * - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
     - the library's figure at 0.1 ns and the heaviest load lies within 1% of the timing
       run's, and at the fastest slew and lightest load within 1% of the second timing
       run's
   * - input capacitance, rise and fall, from the file and from the second run
     - 0.6 to 1.4 times the hand figure

The difference is taken over the second run's figure, and the largest is printed. A
second-run figure of zero cannot be compared and fails, except that two figures both
within 1e-21 (W or J) of zero agree: frl_lsdn draws nothing from VDDH, which passes
through it, and ngspice gives its VDDH leakage and energy as 1e-25 or less, while any
figure that a device draws is ten orders of magnitude above that bound. The file is read through the
Liberty writer's reader, so it is refused for the same faults as there (doc/views.rst):
a missing file or key, invalid JSON, a garbled or non-finite number, a table of the wrong
shape, or a cell, corner or rail that disagrees with ``corners.tcl`` and
``liberty.tcl``. The check also fails when the grid has no 0.1 ns slew or 0.03 pF load,
and when a run fails, leaves out a figure, prints one that is not a number or has not
settled. The library is read with the reader of ``frlevel verilog`` and fails when it is
missing or lacks the cell, a single timing group from A on pin Y or one of the four
tables, when a table has no 0.1 ns slew or no point at the heaviest load (a load inside
the table is not interpolated), and on a number that cannot be read.

The timing tolerance of 1% is far above the step effect and still fails a table
read from the wrong slew. For ``frl_lsup_dcvs`` at tt and 0.1 pF, the rows for 0.05 and
0.2 ns lie 1.7% and 3.6% from the 0.1 ns row in ``cell_rise`` and 1.3% and 2.4% in
``cell_fall``, while the transitions barely depend on the input slew. Rise and fall
differ by a factor of 1.6 in delay and 4.1 in transition, so exchanged edges fail every
row by 37% or more.

Input capacitance by hand
~~~~~~~~~~~~~~~~~~~~~~~~~

The hand figure is the gate area of every transistor whose gate is on A in the CDL,
times the oxide capacitance per area of its model, plus the sum of the capacitors on A
in the extracted netlist. The area is ``w * l * m``, because the kit's ``w`` is the
total width over all ``ng`` fingers. The oxide capacitance is
:math:`C_{ox} = 3.9 \cdot 8.854 \times 10^{-12} / t_{ox}`, with :math:`t_{ox}` the
``toxo`` of the model card in ``sg13g2_moslv_parm.lib`` or ``sg13g2_moshv_parm.lib``
times the corner's factor in ``cornerMOSlv.lib`` or ``cornerMOShv.lib`` (1.0 at tt, 1.04
at ss, 0.96 at ff). For ``frl_lsup_dcvs`` at tt, as sized before the study (MN1 5 um;
the study's set has MN1 5.5 um, 2.475 um2 and 11.509 fF by the same rule, which the test
``onepoint-hand`` works):

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W x L (um2)
     - tox (nm)
     - Cox (fF/um2)
     - C (fF)
   * - MN0
     - sg13_lv_nmos
     - 1 x 0.13 = 0.13
     - 2.2404
     - 15.413
     - 2.004
   * - MP0
     - sg13_lv_pmos
     - 3 x 0.13 = 0.39
     - 1.9704
     - 17.525
     - 6.835
   * - MN1
     - sg13_hv_nmos
     - 5 x 0.45 = 2.25
     - 7.4256
     - 4.650
     - 10.463
   * - wiring on A
     -
     -
     -
     -
     - 6.564
   * - total
     -
     -
     -
     -
     - 25.865

The wiring is the sum of the 11 capacitors on A, mostly to VSS (3.392 fF) and VDDL
(1.830 fF) from the A column, which runs the height of the converter.

The band follows from a one-off run on the extracted netlist that gave each gate on A
its own source with the toggle run's ramp, once in the cell and once with each
transistor alone, its drain and source on its bulk:

.. list-table:: Charge over VDDL on the rising edge, tt
   :header-rows: 1

   * - part
     - hand (fF)
     - alone (fF)
     - in the cell (fF)
   * - MN0
     - 2.004
     - 1.275
     - 1.725
   * - MP0
     - 6.835
     - 2.772
     - 3.713
   * - MN1
     - 10.463
     - 7.138
     - 9.614
   * - wiring
     - 6.564
     -
     - 6.867
   * - total
     - 25.865
     -
     - 21.919

Alone, a gate takes 0.41 (thin-oxide PMOS) to 0.68 (thick-oxide NMOS) of its hand figure
over a 0 to VDDL swing. Below threshold only depletion charge moves, and in the thin
oxide the inversion layer and the gate's own depletion add series capacitance. In the
cell the drains of MN1 (H_N, 3.3 V) and of the input inverter (A_N) swing against A, so
their overlap capacitance counts several times over (Miller), which adds 3.9 fF on the
gates. The couplings of A to A_N and H_N, less the one to Y, add 0.3 fF on the wiring.
With no Miller charge at all the ratio would be (11.18 + 6.56) / 25.87 = 0.69. The
drain-side overlap of a thick-oxide gate is about 12% of its area (54 nm of 450 nm), so
even a drain swinging 3.3 V against a 1.2 V input raises a device's ratio by about 0.33,
and no device here can come much above 1.0. The band of 0.6 to 1.4 holds every ratio
measured (0.837 to 0.866 below) and still fails a figure that is half or twice what it
should be (0.42 to 0.43, 1.67 to 1.73). A band up to 1.6 would catch a doubled figure by
only 4 to 8%.

Measured figures
~~~~~~~~~~~~~~~~

``./frlevel onepoint frl_lsup_dcvs tt`` on the characterisation of the extracted
``frl_lsup_dcvs`` at tt (``make views`` and the check at commit 0a1e7e0, 2026-12-20,
ngspice-45, signoff 1.6c). ``make check`` runs the same command in CI.

.. list-table:: frl_lsup_dcvs at tt, extracted, slew 0.1 ns, load 0.03 pF
   :header-rows: 1

   * - figure
     - supply
     - characterisation
     - second run
     - difference
   * - leakage, A low
     - VDDL
     - 80.355 pW
     - 80.355 pW
     - 0.00 %
   * - leakage, A low
     - VDDH
     - 2.563 pW
     - 2.563 pW
     - 0.00 %
   * - leakage, A high
     - VDDL
     - 122.802 pW
     - 122.802 pW
     - 0.00 %
   * - leakage, A high
     - VDDH
     - 1.342 pW
     - 1.342 pW
     - 0.00 %
   * - internal energy, rise plus fall
     - VDDL
     - 17.707 fJ
     - 17.611 fJ
     - +0.55 %
   * - internal energy, rise plus fall
     - VDDH
     - 497.634 fJ
     - 497.666 fJ
     - -0.01 %

The VDDH supply delivered 824.4 fJ per period in the second run, of which 326.7 fJ is
the load's :math:`C V^2`. The input capacitance of A was 21.911 fF rising and 21.960 fF
falling in the characterisation and 21.919 and 21.922 fF in the second run, 0.85 of the
hand figure of 25.865 fF. With a 20 ps step the characterisation's VDDL energy was
1.0 % below the second run's (17.428 fJ), the step effect that the study above shows.

``./frlevel onepoint frl_lsup_dcvs tt`` at commit 994e1dd with changes, on the
characterisation and the library of ``make views`` (ngspice-45), gave these timing rows:

.. list-table:: frl_lsup_dcvs at tt, extracted, slew 0.1 ns, load 0.1 pF
   :header-rows: 1

   * - figure
     - library
     - timing run
     - difference
   * - ``cell_rise``
     - 1.1077 ns
     - 1.1078 ns
     - -0.01 %
   * - ``cell_fall``
     - 0.6903 ns
     - 0.6902 ns
     - +0.01 %
   * - ``rise_transition``
     - 1.8389 ns
     - 1.8388 ns
     - +0.00 %
   * - ``fall_transition``
     - 0.4496 ns
     - 0.4495 ns
     - +0.03 %

The same command at the same commit, run in a copy of the tree on the characterisation
of ``make views`` and the libraries that ``frlevel liberty`` wrote from it, gave timing
differences of at most 0.06% for frl_lsup_dcvs at ss and ff, frl_lsup_idcvs at tt and ss
and frl_lsdn at tt.

At ss and ff the same netlist gave 21.029 and 21.016 fF (0.837 of 25.123 fF) and
23.088 and 23.054 fF (0.866 and 0.864 of 26.670 fF) in the second run, on placeholder
characterisation files. The leakage and energy split at ss and ff was not compared.
