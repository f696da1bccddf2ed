Benches
=======

``frlevel bench CELL`` measures the figures that the topology study rests on, on the
netlist that ``signoff extract`` writes. Signoff runs it as a ``[[bench]]`` command of
``signoff/cells.toml``, once for each converter at every corner and condition that a
``[[spec]]`` row names: tt, ss at 125 C and at -20 C, and ff. The command reads the
extracted netlist from ``$SIGNOFF_NETLIST`` and the models, temperature and parameters
from ``$SIGNOFF_HEADER``, takes VDDL from ``$SIGNOFF_VDD`` and VDDH from
``$SIGNOFF_VDDH``, works in ``$SIGNOFF_DIR/bench`` and prints every figure as
``name = number``. It exits non-zero when ngspice fails, when a run writes no raw file,
or when the second reader or the stress check cannot run. A measure that finds no
crossing is not a failed simulation: its figure is left out, so the row that needs it
fails.

Outside signoff, ``-corner CORNER`` takes the corner of ``corners.tcl``, the netlist of
``build/extracted`` (``-netlist`` another) and the folder ``build/bench/CELL/CORNER``
(``-dir`` another). ``-only RUN,...`` makes some runs alone, ``-step PS`` sets another
maximum step and ``-j N`` runs N decks at once. ``-temp C`` sets another temperature,
``-ripple N,...`` adds ripple runs at (N + 0.618034) times 25 MHz, which the study uses
with N = 0, 6 and 24, and a kit converter is benched from the file that ``frlevel kit``
has written in ``build/kit`` (see Kit converters below). ``-load FF`` puts another load
on Y, in fF, in every run that has the bench's 30 fF, signoff included:
``signoff/cells.toml`` benches ``frl_lsup_dcvs_x4`` a second time with ``-load 120``, the
load of its target. Under signoff the runs are made
one after another, because signoff gives each bench command one core.

Fill slice
----------

``benches/fill.sp`` is a plain deck that signoff runs on the extracted ``frl_slice_fill``
at every corner. With both supplies at the corner, it takes the static current of each
at 0.9 us, then steps VDDH up by 50 mV over 1 us and VDDL likewise 2 us later. The charge
that each supply delivers over its step and the 0.9 us after it, over 50 mV, is its
capacitance. Only the gates of the two MOS capacitors and the junctions that the
extracted netlist holds draw current, and the kit's thick-oxide models have no gate
current, so the static rows read the numerical floor of the run. The NWell's junction to
the substrate is not in the extracted netlist.

On ``signoff sim signoff/cells.toml fill`` (the tree after commit 6a2e47d with changes),
VDDH gave 1187.2 fF at tt and VDDL 318.6 fF, against 1190.4 fF and 297.6 fF from the
gate areas (256 and 64 um2) times the thick oxide's 4.650 fF per um2 at tt (``toxo`` of
the kit's model card). ``tests/fill.test`` runs the same bench and holds each supply
within 20 % of its hand figure.

The chosen converter in the strip
---------------------------------

``benches/dcvs_strip.sp`` is a plain deck that signoff runs at tt, at ss at 125 C and
-20 C, and at tt with VDDL at 1.08 V, the conditions of the chosen topology's mismatch
target. It benches ``frl_lsup_dcvs`` as ``frl_strip`` wires its X1: A (the strip's p2c)
is driven by the kit input pad's receiver, and Y (h1) drives ``frl_lsdn``, both cells on
the netlists that ``signoff extract`` writes. The receiver is ``sg13g2_IOPadIn`` without
its two ESD diodes, which is its ``sg13g2_LevelDown``: the secondary protection's rppd
resistor and the thick-oxide and thin-oxide inverters on VDDL. The two antenna diodes of
that protection are left out as well, as for the kit's level-down in Kit converters below;
all four diodes are reverse biased while the pad stays within its rails. The deck holds
the receiver's devices as the kit's netlist gives them, in a subcircuit of its own name,
because signoff looks up every instantiated cell name in its configuration.

Two chains run in one transient, one with pad edges of 125 ps and one with 1.25 ns, each
from 0 to VDDH. The pad starts low from a DC state and toggles at 1, 21, 41 and 61 ns, and
each chain gives tpLH and tpHL of the cell, from p2c at half VDDL to h1 at half VDDH,
after 20 ns low and 20 ns high. ``mismatch_pct`` is the worse chain's mismatch, which the
rows ``top_strip_mismatch_*`` hold to 5%. The maximum step is 10 ps: at 20 ps ngspice 45
stopped the transient with "timestep too small" at its last point.

Two capacitors add the wiring that the strip puts on the two nets beyond what the
extracted cells hold: 8.9 fF on p2c and 7.4 fF on h1. They come from a flat Magic
extraction of ``build/gds/frl_strip.gds`` as ``make build`` wrote it at commit fd27a9c
(the kit's Magic rc file, ``flatten``, ``extract all``, ``ext2spice cthresh 0``): p2c
carries 15.46 fF there, of which the extracted ``frl_lsup_dcvs`` holds 6.61 fF on A, and
h1 carries 20.10 fF, of which 7.38 fF lie on the converter's Y and 5.32 fF on
``frl_lsdn``'s A. The p2c figure includes the wiring inside the kit's pad, which the
receiver's netlist does not hold. The same extraction of the strip with the present
``frl_lsup_dcvs``, whose A now drives one inverter, gives 8.80 fF and 7.39 fF (13.19 fF on
p2c less 4.39 fF on A; 20.59 fF on h1 less 7.88 fF and 5.32 fF), within 0.1 fF of the
capacitors.

Kit converters
--------------

The kit's ``sg13g2_LevelUp`` and ``sg13g2_LevelDown`` are benched like the project's
cells, on a flat subcircuit with the bench's ports.

.. list-table::
   :header-rows: 1

   * - cell
     - A
     - Y
     - VDDL
     - VDDH
     - VSS
     - IOVSS
     - A's rail
   * - ``sg13g2_LevelUp``
     - ``i``
     - ``o``
     - ``vdd``
     - ``iovdd``
     - ``vss``
     - unused
     - VDDL
   * - ``sg13g2_LevelDown``
     - ``pad``
     - ``core``
     - ``vdd``
     - ``iovdd``
     - ``vss``
     - ``iovss``
     - VDDH

``frlevel kit CELL`` writes ``build/kit/CELL.spice`` from signoff's extraction of the
kit's layout and, where that extraction fails, from the kit's schematic. It fails for
``sg13g2_LevelDown``, because signoff finds vss and iovss shorted through the substrate,
so that cell is benched on its schematic. With ``-corner`` the bench reads the file as it
is. Under signoff, ``$SIGNOFF_NETLIST`` has the kit's own port names (for
``sg13g2_LevelDown`` it is the kit's schematic), and the bench writes the renamed, flat
copy to ``$SIGNOFF_DIR/bench/CELL.spice`` and simulates that.

Flattening opens every instance of a subcircuit that the same netlist defines, at any
depth. An instance's inner nets and devices are named after it with a dot, as ngspice
names them (``Xsecondprot.n1``, ``X.Xsecondprot.XR``). The substrate terminal ``sub!``
of the kit's resistors is tied to VSS. An instance of a subcircuit that the netlist does
not define, or of a device model that frlevel does not know, stops the bench. The known
models are the four MOS models, ``rppd``, ``rsil`` and ``rhigh`` (three nets) and
``dantenna`` and ``dpantenna`` (two nets). With ``-corner``, a cell that holds resistors
gets ``cornerRES.lib`` at the corner's ``res`` and a cell that holds diodes gets
``cornerDIO.lib`` at its process.

ngspice 45 stops the transient runs of the whole ``sg13g2_LevelDown`` schematic at tt
and ss with "Timestep too small" on the ``darea`` diode inside ``dantenna``, once A has
settled at 0 V. The same happens with that diode alone behind a resistor. It needs the
model's ``tt``, ``rs`` and breakdown parameters together, and no integration or tolerance
option avoids it. The flat copy therefore leaves out the two antenna diodes of the cell's
secondary protection (``XDN`` and ``XDP``) and says so in its second line. Both are
reverse biased while A stays within its rails, so only their junction capacitance on
``padres`` is lost. At ff, where the whole schematic runs, leaving them out shortens tpLH
from 52.3 to 51.7 ps and tpHL from 283.9 to 274.7 ps, and the energy by 0.1% (runs
``history`` and ``states`` of this commit's bench). A test bounds that change to 5% at
ff. Figures of ``sg13g2_LevelDown`` therefore read a few percent fast.

Runs
----

Every deck instantiates the cell as ``xdut a y vddl vddh vss iovss CELL`` with ideal
supplies, VSS and IOVSS at 0 V, and 30 fF on Y through a 0 V source, so that the load's
charge is measured. A is an ideal ramp at its rail: VDDL for the up-converters, VDDH for
frl_lsdn. The ramp takes 125 ps from rail to rail, 100 ps from 10 % to 90 %. Each deck
has its own folder beside a ``.spiceinit`` that copies the kit's and adds
``set num_threads=1``, measures from a ``.control`` block and writes its raw file there,
because ``ngspice -b -r`` refuses ``.meas``. The maximum step is 20 ps.

.. list-table::
   :header-rows: 1

   * - run
     - stimulus
     - corners
   * - ``history``
     - A rises from a DC state at 1 ns, then toggles every 20 ns to 61 ns; at tt and ss it
       is then held low for 2 us, rises, is held high for 2 us and falls
     - all; the holds at tt and ss
   * - ``high_start``
     - A falls from a DC state at 1 ns
     - all
   * - ``ripple``
     - A at 25 MHz; VDDH is the corner's VDDH plus a sine of 5 % of it at 0.618034 times
       25 MHz; edges 5 to 36 are measured, the first four periods settle
     - tt, ss
   * - ``ripple_nN``
     - the ripple run with the sine at (N + 0.618034) times 25 MHz, with ``-ripple``
     - tt, ss
   * - ``floor``
     - the ripple run with the sine off
     - tt, ss
   * - ``pair_low``, ``pair_high``
     - the first 80 ns of ``history`` with VDDH held at 5 % below and above the corner's,
       3.135 and 3.465 V at tt and 2.85 and 3.15 V at ss; the output threshold stays at
       half the corner's VDDH (up-converters only)
     - tt, ss
   * - ``pair_low_mid``, ``pair_mid``, ``pair_high_mid``
     - the same with VDDH held at 2.5 % below, at and 2.5 % above the corner's
     - tt, ss
   * - ``vddl_low``
     - the first 80 ns of ``history`` with VDDL at 1.08 V, the ``tt_vddl_low`` condition of
       ``corners.tcl``
     - tt
   * - ``fast``
     - A rises at 1 ns and falls at 11 ns in 25 ps (20 ps from 10 % to 90 %, the fastest
       characterised slew) into 2 fF, 5 ps maximum step
     - all
   * - ``states``
     - ``op`` with A low and high, then with VDDL at 0 and with VDDH at 0, A at every level
       that the supply still on can drive
     - all
   * - ``fo4``
     - four of the kit's ``sg13g2_inv_1`` in a chain, each loaded by the next and three
       more, at the corner's VDDL and temperature; the third is measured
     - all

The ripple and history runs are made at tt and ss only, because 5 % ripple on the fast
corner's 3.6 V would exceed the thick-oxide rating. The output threshold stays at half
of the corner's nominal output rail while VDDH moves.

A cell with an isolation enable, ``frl_lsup_slc_iso``, has EN, an ideal source at VDDL,
beside A (``xdut a en y ...``). Every run above holds EN high, the ``states`` run takes
each of its states again with EN low (names ending ``_disabled``; with VDDL at 0 only EN
low, since EN is driven from VDDL), and three power-sequence runs follow, all from a DC
state with A high and with a 1 ns maximum step:

.. list-table::
   :header-rows: 1

   * - run
     - stimulus
     - read
   * - ``sequence_down``
     - EN low; VDDL, and A with it, held at the corner's VDDL for 1 us, ramped to 0 over
       1 us and held at 0 for 10 us
     - Y's highest level and the largest current from VDDH over the 10 us, and both at
       their end
   * - ``sequence_up``
     - the same with 2 us at 0, then VDDL and A ramped back over 1 us with EN low, and 2 us
       more
     - Y's highest level from the start of the ramp up to the end
   * - ``sequence_collapse``
     - EN high, so Y high; VDDL, A and EN ramped down together over 1 us and held at 0 for
       10 us
     - Y and the current from VDDH at the end of the 10 us

The figures are Y in V and as a share of the corner's VDDH
(``sequence_down_y_pct``, ``sequence_up_y_pct``, ``sequence_collapse_y_pct``) and the
currents in uA. The static figures with both supplies on are the worst over the four
states of A and EN, and ``powerseq_vddl_off_ua`` is the one state with VDDL off, A and EN
low. The stress check reads the three runs too.

Figures
-------

Delays run from A at half its rail to Y at half its rail. Currents are those drawn from
the supply. Energies and charges come from ``.meas ... integ`` over the second period of
``history``, from 0.5 ns before its falling edge to 0.5 ns before the next.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``tplh_ps``, ``tphl_ps``
     - tpLH and tpHL after A was held for 20 ns
   * - ``mismatch_ps``, ``mismatch_pct``
     - tpLH minus tpHL, and its magnitude over their mean
   * - ``slowest_edge_ns``
     - the slowest edge of ``history`` and ``high_start``, for the function rows
   * - ``tplh_dc_ps``, ``tphl_dc_ps``, ``tplh_2us_ps``, ``tphl_2us_ps``
     - each edge from a DC state and after a 2 us hold
   * - ``history_lh_ps``, ``history_hl_ps``, ``history_ps``
     - the spread of each edge over the DC start, 20 ns and 2 us, and the larger
   * - ``mismatch_history_pct``
     - the worst mismatch over the three holds
   * - ``jitter_rise_ps``, ``jitter_fall_ps``, ``jitter_ps``
     - peak-to-peak of tpLH over the 32 rising edges of ``ripple``, of tpHL over the 32
       falling edges, and the larger
   * - ``jitter_tplh_mean_ps``, ``jitter_tphl_mean_ps``, ``jitter_pct``
     - the mean delays under ripple, and the larger peak-to-peak over their mean
   * - ``jitter_total_ps``, ``jitter_total_pct``
     - each edge's peak-to-peak plus its history spread, the larger, and over the mean
   * - ``jitter_nN_rise_ps``, ``jitter_nN_fall_ps``, ``jitter_nN_ps``, ``jitter_total_nN_ps``
     - the same figures for the ripple at (N + 0.618034) times 25 MHz
   * - ``pair_tplh_low_ps``, ``pair_tplh_high_ps``, ``pair_tphl_low_ps``, ``pair_tphl_high_ps``
     - each edge after 20 ns with VDDH held low and high
   * - ``pair_rise_ps``, ``pair_fall_ps``, ``pair_rise_slope_ps_per_v``, ``pair_fall_slope_ps_per_v``
     - each edge's change between the two, as a magnitude, and signed over the change of
       VDDH
   * - ``static_rise_ps``, ``static_fall_ps``
     - each edge's peak-to-peak over the five VDDH levels of the pair runs; the second
       simulation of ``jitter_rise_ps`` and ``jitter_fall_ps``, which holds where the delay
       turns with VDDH inside the ripple's range and the pair's change does not
   * - ``floor_rise_ps``, ``floor_fall_ps``, ``jitter_floor_ps``
     - the same peak-to-peak in ``floor``, and the larger
   * - ``tplh_vddl_low_ps``, ``tphl_vddl_low_ps``, ``mismatch_vddl_low_pct``
     - delays and mismatch after 20 ns with VDDL at 1.08 V
   * - ``delay_change_vddl_low_pct``
     - the larger change of an edge's delay against nominal VDDL, as a magnitude
   * - ``crowbar_rise_fc``, ``crowbar_fall_fc``
     - charge from the output's supply on each edge beyond C times the rail taken by the
       load (VDDH for the up-converters, VDDL for frl_lsdn)
   * - ``static_STATE_SUPPLY_na``, ``static_vddl_na``, ``static_vddh_na``
     - current from each supply with A low and high, and the worse state's magnitude
   * - ``energy_fj``
     - energy from VDDL and VDDH over the period, less the leakage power of the two states
       over 40 ns, halved
   * - ``energy_noload_fj``
     - ``energy_fj`` less C times the output rail squared over 2
   * - ``load_energy_fj``
     - the output rail times the load's charge on the rising edge, over 2, from the
       current of the load's source
   * - ``powerseq_vddl_off_ua``, ``powerseq_vddh_off_ua``
     - the largest current from the supply still on, with VDDL or VDDH at 0, in the DC
       state: the figure holds after the supply now off has been up. With VDDH up first and
       VDDL still off, an up-converter without an enable draws far more than 1 uA from VDDH,
       and Y is undefined until VDDL comes up; no bench runs that start
   * - ``fo4_ps``, ``tplh_fo4``, ``tphl_fo4``
     - the mean of the kit inverter's two FO4 delays, and tpLH and tpHL over it
   * - ``converter_width_um``, ``converter_height_um``, ``converter_area_um2``
     - the box of the converter's rings and wells, which ``frlevel build`` writes to
       ``build/area/CELL.area``
   * - ``slice_area_um2``
     - width times height of the slice frame
   * - ``meas_numpy_diff_ps``, ``meas_numpy_excess``, ``meas_numpy_compared``
     - the second reader's largest difference from ``.meas``, the largest difference over
       the one allowed, and the number of delays and spreads compared
   * - ``lv_transient_max_v``, ``lv_dc_max_v``
     - the stress check's largest voltage between two terminals of a thin-oxide device
   * - ``hv_transient_max_v``, ``hv_dc_max_v``, ``hv_vgs_max_v``
     - the same for the thick-oxide devices, and their largest gate-source voltage

Second reader
-------------

``python/raw.py`` reads ngspice raw files, binary and ASCII, and finds each crossing by
linear interpolation between the two samples that straddle it, counting a sample at the
level as ngspice's ``.meas`` does. The bench writes every measure of its decks to
``measures.json`` (raw file, vector, level, edge and start time of trigger and target),
and the reader recomputes every delay and every spread (both jitters, the floor and the
history of each edge). Each pair must agree within 0.05 ps or 0.1 % of the delay,
whichever is larger. A delay that one reader finds and the other does not stops the
bench. The power-sequence runs' levels and currents are read a second time the same way:
the reader takes the largest or least sample over the window, with the values at the
window's ends interpolated, or the value at its end, and each must agree with ``.meas``
within 0.1 % or 1 uV (a level) or 1 pA (a current), whichever is larger; their excess
counts in ``meas_numpy_excess``. A test (``bench-iso-sequence-hand``) holds the collapse
run's Y to VDDH by hand, since the latch holds Y at the rail with no load current, and
the power-down run's current at the end of its hold to the ``states`` run's operating
point in the same state, within a factor of 1.6.

The agreement shows only that the two readers take the same points. The resolution of
the points is bounded by the floor and by the step-halving test, ``tests/test_step.py``,
which runs ``ripple`` on the extracted frl_lsup_dcvs at tt at 20 ps and at 9.99 ps and
requires both jitters and both mean delays to move by at most 0.5 ps. A 10 ps step
stops ngspice 45 with "timestep too small" at the breakpoint of the falling edge at
61 ns, hence 9.99 ps.

.. list-table::
   :header-rows: 1

   * - ripple run, frl_lsup_dcvs, tt
     - jitter rise
     - jitter fall
     - mean tpLH
     - mean tpHL
   * - 20 ps step
     - 43.657 ps
     - 5.193 ps
     - 549.073 ps
     - 548.480 ps
   * - 9.99 ps step
     - 43.667 ps
     - 5.104 ps
     - 549.380 ps
     - 548.870 ps

Stress check
------------

``python/stress.py`` reads the transistors of the cell's subcircuit in the extracted
netlist and the raw files of every run but ``fo4``. The kit's resistors and diodes are
read and left out. Ports map to the bench's top nets
and inner nets to ``xdut.NET``. For every pair of terminals of every thin-oxide device
it takes the largest voltage, and fails if it exceeds 1.65 V in a transient or 1.32 V in
an operating point. It prints the largest thin-oxide and thick-oxide voltages and where
each thin-oxide worst lies. It exits 1 over a limit, which the bench passes on for the
rows to judge, and 2 when it cannot run (an unreadable netlist line, a net missing from
a raw file, no transient), which stops the bench.

One-point checks
----------------

Figures that signoff does not simulate again are compared at one point, frl_lsup_dcvs
at tt, by ``bench-onepoint`` and ``bench-fo4-ring`` in ``tests/bench.test``:

- ``load_energy_fj``, from the simulated current into the load, against 30 fF times
  3.3 V squared over 2 by hand (163.35 fJ), within 1 %,
- each ``static_STATE_SUPPLY_na`` from the operating points against the settled current
  of a 1 us transient with gear integration on the same netlist, the leakage run of
  ``frlevel onepoint``, within 5 %,
- ``energy_noload_fj`` against half the energy of a 10 ns toggle with a 5 ps step, less
  leakage and the load, the toggle run of ``frlevel onepoint``, within 5 %,
- ``fo4_ps`` against a ring of five ``sg13g2_inv_1``, each loaded by three more, whose
  period over ten stage delays gives the mean FO4 delay, within 2 %,
- ``jitter_rise_ps`` and ``jitter_fall_ps`` against ``static_rise_ps`` and
  ``static_fall_ps``, edge by edge, within 15 % of the ripple figure and 1 ps, by
  ``bench-static-pair`` (the DCVS at tt) and ``bench-static-pair-idcvs`` (the interrupted
  DCVS at tt and ss): at 15.5 MHz the ripple is slow against the delays, so an edge's
  peak-to-peak is close to its peak-to-peak over five VDDH levels from 3.135 to 3.465 V
  held still. A factor of 2 or an exchange of the edges, whose figures differ eightfold
  on the DCVS, exceeds it.

The delays and jitters have the second reader, and ``tests/bench.test`` works the
arithmetic of every figure by hand on made-up run values, with unequal values in both
orders wherever a worst or a largest is taken.

Results
-------

The figures of frl_lsup_dcvs below are those of ``make`` on the sources of commit 83d1f81
(``signoff sim`` of the same benches, eight cores), with set base-84 of the study. Those of
frl_lsup_slc and frl_lsdn are from the spec check of ``signoff run signoff/central.toml``
in the CI run of commit d6fcf06 on a clean clone, and the run of 83d1f81 gave the same
figures. ss is 125 C unless -20 C is stated. The up-converters have the sets that the
study selected (Level-converter sizing, section Study), frl_lsdn the sizes of that
chapter.

.. list-table::
   :header-rows: 1

   * - figure
     - frl_lsup_dcvs tt
     - frl_lsup_dcvs ss
     - frl_lsup_slc tt
     - frl_lsup_slc ss
     - frl_lsdn tt
     - frl_lsdn ss
   * - tpLH / tpHL, ps
     - 533.7 / 538.1
     - 996.6 / 1023.0
     - 1840.0 / 1967.4
     - 3260.8 / 3487.3
     - 853.0 / 824.0
     - 1313.6 / 1322.4
   * - mismatch, %
     - 0.82
     - 2.62 (-20 C 3.99)
     - 6.69
     - 6.71 (-20 C 1.95)
     - 3.46
     - 0.67 (-20 C 1.38)
   * - history spread rise / fall, ps
     - 0 / 0
     - 0 / 0 (-20 C 0 / 0)
     - 258.7 / 233.2
     - 447.1 / 339.8 (-20 C 969.2 / 672.9)
     - 0 / 0
     - 0 / 0 (-20 C 0 / 0)
   * - jitter p-p rise / fall, ps
     - 46.54 / 4.18
     - 28.61 / 24.93
     - 499.36 / 428.91
     - 786.21 / 726.61
     - 0 / 0
     - 0 / 0
   * - jitter with history, %
     - 8.66
     - 2.83
     - 39.30
     - 36.12
     - 0
     - 0
   * - jitter floor, ps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - static pair change rise / fall, ps
     - 46.7 / 3.7
     -
     - 448.8 / 360.5
     -
     -
     -
   * - VDDL 1.08 V: tpLH / tpHL, ps; change
     - 665.9 / 676.6; 25.7 %
     -
     - 2049.7 / 2088.3; 11.4 %
     -
     - 1041.5 / 1073.1; 30.2 %
     -
   * - crowbar rise / fall, fC
     - 83.9 / 69.2
     - 86.3 / 65.3
     - 116.0 / 103.6
     - 110.9 / 96.8
     - -0.3 / 44.4
     - -0.1 / 39.1
   * - static VDDL / VDDH, nA
     - 0.102 / 0.00084
     - 1.130 / 0.073
     - 0.102 / 0.00053
     - 1.130 / 0.091
     - 0.509 / 0
     - 3.519 / 0
   * - energy per transition, without the load, fJ
     - 424.6, 261.2
     - 369.3, 234.3
     - 535.7, 372.3
     - 454.6, 319.6
     - 48.0, 26.4
     - 38.5, 21.0
   * - power sequence, VDDL off / VDDH off, uA
     - 1.6e-06 / 1.0e-04
     - 1.3e-04 / 1.1e-03
     - 5.0e-07 / 1.0e-04
     - 1.2e-04 / 1.1e-03
     - 0 / 5.1e-04
     - 0 / 1.9e-04
   * - delay in FO4 (FO4 78.4 ps at tt, 121.3 ps at ss)
     - 6.81 / 6.86
     - 8.22 / 8.43
     - 23.46 / 25.09
     - 26.88 / 28.75
     - 10.88 / 10.51
     - 10.83 / 10.90
   * - thin-oxide transient / DC, V
     - 1.312 / 1.200
     - 1.213 / 1.080
     - 1.298 / 1.200
     - 1.199 / 1.080
     - 1.381 / 1.200
     - 1.264 / 1.080
   * - converter area, um2
     - 194.24
     -
     - 231.77
     -
     - 149.05
     -

At ff the largest thin-oxide voltages are 1.404 V (frl_lsup_dcvs), 1.396 V
(frl_lsup_slc) and 1.504 V (frl_lsdn, in ``fast``), and 1.32 V, the supply itself, in
the operating points. The largest thick-oxide voltage is 4.07 V, on frl_lsup_slc at ff,
where an inner node undershoots below VSS while VDDH is at 3.6 V. Every ``.meas`` delay
agreed with the second reader within 0.001 ps.

On the sizes before the study (CI run of commit e1ca88b), frl_lsup_dcvs reproduced the
jitter that the plan's Study section gives for the same netlist (43.8 / 5.7 ps at tt,
22.4 / 23.8 ps at ss) within 0.6 ps, and frl_lsup_slc (498.4 / 432.2 and 781.0 /
734.4 ps) within 3.3 ps. frl_lsdn shows no jitter because its
A is an ideal source at the nominal VDDH and VDDH reaches nothing else in the cell. The
floor is 0 ps because the circuit repeats each period exactly and ngspice takes the same
steps after each breakpoint.

Rows
----

``signoff/cells.toml`` names the chosen topology as ``top`` in its ``[vars]``. The rows
on the mismatch of ``top`` (after 20 ns at tt and at ss, -20 C and 125 C; with VDDL at
1.08 V; the worst over the three holds) are binding. Function at ss, -20 C and 125 C,
static current, power sequence, thin-oxide stress, jitter floor and the agreement of the
two readers are binding for every converter. Mismatch, jitter with the history spread, and the delay
change at VDDL 1.08 V are stretch rows of every cell. A stretch row that a cell misses is
listed in ``signoff/pending`` with its figure. The later converters have the same rows as
the DCVS, and the kit's level-up is benched in the same run, so the goals see the figures
of every cell. The chosen topology's jitter at tt and ss must be no greater than that of
each up-converter of the topology study, and the later converters' mismatch, jitter and
energy against the kit's level-up are computed and recorded.
