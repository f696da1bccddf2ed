Level-converter sizing
======================

The device sizes of ``frl_lsup_dcvs``, ``frl_lsup_slc``, ``frl_lsdn`` and
``frl_lsup_idcvs`` are chosen on the netlist that ``signoff extract`` writes from the layout, because a
few femtofarads of wiring on a converter's inner nodes move its delays by tens of
percent. The CDL figures are given beside the extracted ones for comparison only.
The cells have the pin order ``A Y VDDL VDDH VSS IOVSS``, Y follows A, IOVSS connects to
nothing inside and every NMOS bulk is on VSS.

Unless a table says otherwise, its figures come from ``./frlevel size CELL``
(extracted) and ``./frlevel size CELL -schematic`` (CDL), run on 2026-12-20
with ngspice-45, signoff 1.6c and the SG13G2 models installed under
``$PDK_ROOT/ihp-sg13g2``, on the cells as committed. The tables of
``frl_lsup_dcvs`` and ``frl_lsdn`` were run before the bench reported the supply
charge and the ``-history`` columns, so they give neither; the tables of
``frl_lsup_slc`` name their runs.

Testbench
---------

``./frlevel size CELL`` is run from the repository root. It builds the cell,
extracts it with ``signoff extract`` through the signoff configuration that
lists it, prints the wiring capacitance of every net of
``build/extracted/CELL.spice`` and benches that netlist. ``-schematic`` benches
the transistors of ``cells/CELL/CELL.cdl`` instead, with no layout.
``./frlevel size sg13g2_LevelUp`` runs the kit's level-up on the same bench,
extracted by signoff from the kit's IO layout, or from the kit's IO netlist
with ``-schematic``; its ports i, o, vdd, iovdd and vss take the places of A,
Y, VDDL, VDDH and VSS. ``-history`` adds one rising edge after A was held low
for 2 us, and its columns.

The conditions come from ``corners.tcl``. One ngspice run per condition is
written under ``build/size/CELL/NETLIST/CONDITION/`` and the script prints one
row per condition. Up to ``nproc`` runs go in parallel (``-j N`` lowers the
limit), each single-threaded. Condition names given after the cell restrict
the run to those conditions. A failed build or extraction stops the script
with that step's message. It exits non-zero if an ngspice run fails or a
measurement is missing, and prints ``missing`` in its place. The last line
gives the wall time of each step.

The bench drives A from an ideal source with ramps of 125 ps rail to rail
(100 ps from 10 to 90 %), toggling every 20 ns from a DC operating point with A
low, followed by one pair of 20 ps rail-to-rail edges. The 125 ps edges start
at 1, 21, 41 and 61 ns, the 20 ps edges at 81 and 101 ns, and the run ends at
121 ns. With ``-history``, A stays low for 2 us after the end of the 20 ps
falling edge and then rises once more with a 125 ps ramp, at 2101.02 ns, and
the run ends at 2121 ns. A swings to VDDL for the up-converters and to VDDH
for ``frl_lsdn``. Y is loaded with 30 fF. The maximum time step is 20 ps.

The output supply is VDDH for the up-converters and VDDL for ``frl_lsdn``.
Its charge is the integral of its current over a window that starts with an
edge and ends 0.1 ns before the next one: 41 to 60.9 ns for the second rising
125 ps edge and 61 to 80.9 ns for the second falling one.

.. list-table:: Measurements
   :header-rows: 1

   * - Column
     - Definition
   * - wiring capacitance
     - sum of the capacitors of the extracted netlist that touch the net, in
       fF; junctions are in the transistors' ``ad``, ``as``, ``pd`` and ``ps``
       and not in this sum
   * - largest coupling
     - the pair of nets other than supplies with the largest sum of
       capacitors between them
   * - tpLH, tpHL
     - A crossing half its rail to Y crossing half its rail, on the second
       rising and second falling 125 ps edge
   * - mismatch
     - tpLH - tpHL in ps, and its magnitude in % of (tpLH + tpHL) / 2; the
       tables below give it signed
   * - I(VDDL), I(VDDH)
     - supply current at the DC operating point with A low and with A high
   * - switched
     - yes if Y crosses half its rail within 10 ns of each of the four
       125 ps edges, and of the edge after 2 us with ``-history``, and the
       DC levels of Y are within 10 % of the rails
   * - lv max
     - largest voltage between any two terminals of any thin-oxide device
       over the whole transient, including the 20 ps edges
   * - Qfall
     - charge drawn from the output supply over the falling window, in fC
   * - Qrise over
     - charge drawn from the output supply over the rising window, less the
       charge of the load (30 fF times the output supply's voltage), in fC.
       It is negative if the supply gave less than the load took.
   * - tpLH DC, tpLH 2us
     - tpLH on the first rising edge, from the DC operating point with A
       low, and on the edge after 2 us low (``-history`` only)
   * - history
     - the greatest less the least of tpLH DC, tpLH (after 20 ns low) and
       tpLH 2us, in ps (``-history`` only)
   * - A_N max, min
     - extremes of a non-port net that drives a thin-oxide gate
       (``frl_lsdn`` only)

The delays come from ngspice's ``.meas`` alone. No second reader checks them
yet, which ``signoff/pending`` lists.

.. csv-table:: Conditions
   :header: Condition, MOS models, VDDL (V), VDDH (V), Temperature (C)

   tt, mos_tt, 1.20, 3.30, 25
   ss, mos_ss, 1.08, 3.00, 125
   ff, mos_ff, 1.32, 3.60, -40
   tt_vddl_low, mos_tt, 1.08, 3.30, 25
   ss_cold, mos_ss, 1.08, 3.00, -20
   sf_wide_cold, "mos_sf (slow NMOS, fast PMOS)", 1.08, 3.60, -40
   sf_wide_hot, "mos_sf (slow NMOS, fast PMOS)", 1.08, 3.60, 125

.. csv-table:: Targets
   :header: Quantity, Limit, Conditions

   abs(mismatch), 5 % of the mean delay, "tt, ss, ss_cold, tt_vddl_low"
   switched, yes, all
   static current per supply, "1 nA at tt, 50 nA at ss", "tt, ss"
   voltage across a thin-oxide device, 1.65 V, "all, checked at ff with the 20 ps edges"

Thick-oxide devices whose gate can reach VDDH are at least 0.6 um (NMOS) and
0.5 um (PMOS) long. The thick-oxide pull-downs of ``frl_lsup_dcvs`` have gates
that swing only to VDDL and use 0.45 um.

frl_lsup_dcvs
-------------

A drives only a thin-oxide inverter on VDDL (MN0, MP0), which makes A_N, and a second
thin-oxide inverter (MN4, MP4) makes A_B from A_N. Two thick-oxide pull-downs, MN1 gated
by A_B and MN2 gated by A_N, pull down H_N and H against two cross-coupled thick-oxide
PMOS loads on VDDH. H_N drives the output inverter on VDDH. The rising output follows
both input inverters, one pull-down fight (MN1 against MP1) and the output PMOS. The
falling output follows the first inverter, the other fight (MN2 against MP2), the load
MP1 charging H_N, and the output NMOS.

Three choices make the edges match beyond one load and one input edge:

* The output PMOS MP3 and NMOS MN3 are matched in drive, so that both delays grow alike
  with the load on Y. With MP3 at 1.1 um against MN3 at 2.1 / 0.6 um, tpLH grew by about
  8 ps per fF at tt and tpHL by about 2.5 ps, so the edges met at 30 fF alone.
* Both pull-downs take edges that the cell regenerates, so the edge on A moves both
  delays alike: A drove MN1 directly and the falling output only through the inverter.
* MP4 is weak. It delays the rising output by as much as MP1's charge of H_N delays the
  falling one, and MN4 is strong, so that MN1 lets go of H_N early on a falling edge.
  MN2 against MP2 sets how far the falling output moves with VDDL and temperature
  against the rising one.

.. csv-table:: frl_lsup_dcvs devices (W and L in um)
   :header: Device, Type, W / L, Role

   MN0, sg13_lv_nmos, 1.3 / 0.13, "first input inverter, A to A_N"
   MP0, sg13_lv_pmos, 3 / 0.13, "first input inverter, A to A_N"
   MN4, sg13_lv_nmos, 2 / 0.13, "second input inverter, A_N to A_B"
   MP4, sg13_lv_pmos, 0.2 / 0.13, "second input inverter, A_N to A_B"
   MN1, sg13_hv_nmos, "4.6 / 0.45, 2 fingers", "pull-down of H_N, gate A_B"
   MN2, sg13_hv_nmos, "1.5 / 0.45, 2 fingers", "pull-down of H, gate A_N"
   MP1, sg13_hv_pmos, 0.5 / 0.5, "load of H_N, gate H"
   MP2, sg13_hv_pmos, 0.22 / 0.5, "load of H, gate H_N"
   MN3, sg13_hv_nmos, 0.8 / 0.6, "output inverter, H_N to Y"
   MP3, sg13_hv_pmos, "1.8 / 0.5, 2 fingers", "output inverter, H_N to Y"

The widths were chosen on the netlist that ``signoff extract`` writes, by benching each
candidate at tt, at ss at 125 C and -20 C and at tt with VDDL at 1.08 V, with Y at 2 to
120 fF and A's edge from 25 ps to 1 ns, and with ``benches/dcvs_strip.sp``. The study's
sweep then benched MP4 and MN2 around them, and its rule chose MP4 at 0.2 um, set base-08
(section Study below). A drives 0.56 um2 of
thin-oxide gate and no thick-oxide gate, against 0.98 um2 and 0.86 um2 for the kit's
level-up input. The converter, over its rings and wells, is 7.52 by 30.76 um (231.3 um2,
from ``./frlevel build frl_lsup_dcvs``), and the kit's level-up cell is 4.75 by 20.04 um
(95.2 um2, its bounding box in the kit's IO GDS).

.. csv-table:: frl_lsup_dcvs on signoff's benches, extracted (signoff sim signoff/cells.toml frl_lsup_dcvs dcvs_strip on the tree of commit 6640ffd with the widths above)
   :header: Condition, "tpLH/tpHL at 30 fF (ps)", "Mismatch at 30 fF (%)", "Mismatch in frl_strip's chain (%)", "Energy (fJ)", "Jitter at 15.5 MHz (ps)"

   tt, 854.3/848.3, 0.700, 1.426, 432.3, 13.1
   "ss, 125 C", 1604.6/1635.8, 1.926, 4.443, 372.8, 84.9
   "ss, -20 C", 1404.7/1384.7, 1.437, 3.264, 385.4, 134.0
   "tt, VDDL 1.08 V", 1146.4/1139.9, 0.566, 2.599, not run, not run

The mismatch in frl_strip's chain is the worse of the 125 ps and 1.25 ns pad edges. The
datasheet gives the input slews and loads over which the Liberty's delays keep the
mismatch within 5%. With VDDL at 1.08 V tpLH slows by 34.4% at tt, over the stretch
target of 30%, because both pull-downs and the weak MP4 are driven from VDDL while the
output stage, matched in drive, adds no VDDH-driven share to one edge alone.

The kit's level-up on the same bench (``./frlevel size sg13g2_LevelUp``, its
wiring from signoff's extraction of the kit's layout: 1.17 fF on lvld and
2.24 fF on lvld_n) gives the figures below. On signoff's bench at tt it takes
607.9/690.5 ps, against 866.4/848.3 ps for ``frl_lsup_dcvs``, whose matched output
stage and second input inverter make both edges slower than the kit's.

.. csv-table:: sg13g2_LevelUp on the same bench (tpLH/tpHL in ps, signed mismatch in %)
   :header: Condition, Kit netlist, Mismatch, Extracted, Mismatch

   tt, 619/709, -13.6, 608/690, -12.7
   ss, 1446/1366, +5.7, 1472/1388, +5.9
   ff, 337/469, -32.9, 324/447, -31.8
   tt_vddl_low, 1041/914, +13.0, 1063/930, +13.3
   ss_cold, 1253/1026, +19.9, 1268/1056, +18.3
   sf_wide_cold, 1535/1504, +2.1, 1603/1511, +5.9
   sf_wide_hot, 1700/1906, -11.4, 1798/1905, -5.8

Earlier runs, for sizes and a schematic of this cell before the present ones, are in the
chapter Earlier sizing runs.


frl_lsup_slc
------------

The split-control converter of the paper's section II. A thin-oxide inverter on
VDDL makes A_N. Two thick-oxide pull-downs, gated by A_N and A, pull down N1 and
N2. Above each pull-down a diode-connected thick-oxide PMOS (MP3, MP4) limits the
current from N3 and N4, and a cross-coupled thick-oxide PMOS pair (MP1, MP2) on
VDDH takes N3 and N4 as its gates, so it turns fully off. The output PMOS MP5 takes
N4 and the output NMOS MN5 takes N2. On a rising A, N2 falls at once and turns MN5
off; N4 then falls through MP4 against MP2 and turns MP5 on. On a falling A, N1
falls, N3 follows through MP3 against MP1, N4 rises through MP2, and N2 follows N4
through MP4 one diode drop lower, so MN5 turns on while MP5 is still on (the
crowbar of design review finding 6). The diodes' wells are on VDDH with the rest
of the converter's thick-oxide PMOS: their sources and drains are inner nets that
the VDDH devices charge (``doc/layout.rst``).

.. csv-table:: frl_lsup_slc devices (W and L in um)
   :header: Device, Type, W / L, First guess, Role

   MN0, sg13_lv_nmos, 1 / 0.13, 1 / 0.13, "input inverter, A to A_N"
   MP0, sg13_lv_pmos, 3 / 0.13, 3 / 0.13, "input inverter, A to A_N"
   MN1, sg13_hv_nmos, 3.5 / 0.45, 2 / 0.45, "pull-down of N1, gate A_N"
   MN2, sg13_hv_nmos, 3.5 / 0.45, 2 / 0.45, "pull-down of N2, gate A"
   MP1, sg13_hv_pmos, 0.63 / 0.5, 0.6 / 0.5, "VDDH to N3, gate N4"
   MP2, sg13_hv_pmos, 0.63 / 0.5, 0.6 / 0.5, "VDDH to N4, gate N3"
   MP3, sg13_hv_pmos, 3 / 0.5, 0.6 / 0.5, "diode, N3 to N1"
   MP4, sg13_hv_pmos, "3 / 0.5, 2 fingers", 0.6 / 0.5, "diode, N4 to N2"
   MN5, sg13_hv_nmos, "2.5 / 0.6, 2 fingers (3.25 before the study)", 1 / 0.6, "output NMOS, gate N2"
   MP5, sg13_hv_pmos, 1.35 / 0.5, 2 / 0.5, "output PMOS, gate N4"

The widths are set base-18 of the study (section Study below), which narrows MN5 from
3.25 um; the figures of the rest of this section are those of the sizing before the
study.

The only thin-oxide devices are the input inverter on VDDL. The pull-downs' drains
reach VDDH less a diode drop, so they are thick-oxide devices driven at VDDL, as in
``frl_lsup_dcvs``; their gates swing only to VDDL and use 0.45 um. Every other
thick-oxide gate reaches VDDH, or VDDH less a diode drop, and is drawn at 0.5 um
(PMOS) and 0.6 um (NMOS). The total gate area is 9.93 um2, against 6.09 um2 in
``frl_lsup_dcvs``. The converter, over its rings and wells, is 7.52 by 30.82 um
(231.8 um2, from ``./frlevel build frl_lsup_slc``), against 194.2 um2.

Layout
~~~~~~

.. code-block:: tcl

   column VSS 2.19
   column A 2.60
   column A_N 3.30
   column N1 3.71 6.84
   column N2 4.12 5.61
   column N3 4.53 6.43
   column N4 5.20
   column Y 6.02
   column VDDH 7.25
   column VDDL 7.66

   group input_p pmos {MP0} -top 158.3
   group input_n nmos {MN0}
   group pulldown nmos {MN1 MN5 MN2}
   group load pmos {MP3 MP1 MP2 MP4 MP5}

   bridge N1 MP3
   bridge N3 MP1
   bridge N2 MP4

A diode's gate and drain are one net, so N1 and N2 each take a column left of the
diffusion they gate and one right of it. MP1's drain on N3 lies right of N4's gate
column, so N3 has a second column too. That makes thirteen columns 0.41 um apart or more;
right of VDDL a VSS column would lie outside the thick-oxide NMOS ring, so VSS
takes the column left of A, where it joins only the NMOS groups' rings to the VSS
rail. One VDDH well holds MP1 to MP5; its n+ ring is the
well's only tap. Wiring on the extracted netlist of the present sizing: A 7.70,
A_N 3.24, N1 4.61, N2 6.46, N3 3.25, N4 2.94 and Y 9.04 fF; the largest coupling
between signal nets is N2 to N4, 1.02 fF.

Earlier runs, which chose the sizes above, are in the chapter Earlier sizing runs.

Results
~~~~~~~

.. csv-table:: frl_lsup_slc delays (tpLH/tpHL in ps after A was held 20 ns, signed mismatch in %), commit 597d08c
   :header: Condition, CDL, CDL mismatch, Extracted, Extracted mismatch

   tt, 1401/1428, -1.9, 1875/1958, -4.3
   ss, 2459/2522, -2.5, 3336/3475, -4.1
   ff, 848/852, -0.5, 1117/1157, -3.5
   tt_vddl_low, 1559/1510, +3.2, 2105/2079, +1.2
   ss_cold, 2269/2163, +4.8, 3156/3034, +3.9
   sf_wide_cold, 1349/1153, +15.7, 1878/1602, +15.9
   sf_wide_hot, 1757/1590, +10.0, 2405/2194, +9.2

.. csv-table:: frl_lsup_slc extracted charge, history, static currents (nA) and thin-oxide stress (V), commit 597d08c
   :header: Condition, "Qfall, Qrise over (fC)", "tpLH DC, 2 us (ps)", History (ps), "A low I(VDDL), I(VDDH)", "A high I(VDDL), I(VDDH)", lv max

   tt, "109.7, 117.6", "2142, 1975", 266, "0.067, 0.001", "0.102, 0.000", 1.304
   ss, "102.0, 112.7", "3803, 3660", 467, "0.190, 0.091", "1.130, 0.080", 1.200
   ff, "122.6, 125.2", "1216, 1152", 98, "0.135, 0.001", "0.043, 0.000", 1.409
   tt_vddl_low, "112.8, 125.0", "2474, 2242", 370, "0.052, 0.001", "0.091, 0.000", 1.189
   ss_cold, "92.9, 112.7", "4146, 3413", 990, "0.007, 0.000", "0.000, 0.000", 1.215
   sf_wide_cold, "132.2, 160.5", "2366, 2016", 488, "0.037, 0.000", "0.008, 0.000", 1.194
   sf_wide_hot, "143.9, 158.6", "2693, 2638", 288, "0.611, 0.246", "14.754, 0.180", 1.184

Every target condition meets 5 %: the worst is 4.3 % at tt. The static currents are
at most 0.10 nA at tt and 1.13 nA at ss, and the largest thin-oxide voltage is
1.409 V. The CDL rows came from ``./frlevel size frl_lsup_slc -schematic -history``.

Beside ``frl_lsup_dcvs`` on the same bench, extracted: the split-control converter
is 3.4 to 3.6 times slower at tt (1875/1958 against 547/548 ps), its worst target mismatch
is 4.3 % against 1.2 %, it is 19 % larger (231.8 against 194.2 um2) and has 63 %
more gate area, and its tpLH depends on the time A was held by 266 ps at tt and
990 ps at ss_cold. Its static currents are the same within 0.01 nA at tt.


frl_lsdn
--------

A thick-oxide inverter on VDDL (MN1, MP1) turns A into A_N, and a second
inverter on VDDL (MN2, MP2) drives Y. VDDH is a port only. Every PMOS has its
source and well on VDDL. A_N falls through MN1, whose gate reaches VDDH, and
rises through MP1, whose gate drive is only VDDL. MN2 is the one thin-oxide
device. MP2 is a thick-oxide PMOS, whose gate, like MP1's, sees only the
VDDL swing (so 0.45 um long), which makes both edges of Y depend on a
thick-oxide PMOS driven at VDDL and puts no thin gate between A_N and VDDL.

.. csv-table:: frl_lsdn devices (W and L in um)
   :header: Device, Type, W / L, First sizing, Role

   MN1, sg13_hv_nmos, 0.3 / 0.6, 0.3 / 0.6, "first inverter, A to A_N"
   MP1, sg13_hv_pmos, 3 / 0.5, 2 / 0.5, "first inverter, A to A_N"
   MN2, sg13_lv_nmos, 1 / 1, 2.5 / 0.3, "second inverter, A_N to Y"
   MP2, sg13_hv_pmos, "4.4 / 0.45, 2 fingers", "1 / 0.8, sg13_lv_pmos", "second inverter, A_N to Y"

The total gate area is 4.66 um2 (2.73 um2 in the first sizing). The converter
is 7.52 by 19.82 um (149.0 um2, from ``./frlevel build frl_lsdn``); the first
layout was 7.52 by 22.80 um (171.5 um2). The kit's ``sg13g2_LevelDown`` is
7.97 by 27.78 um (221.4 um2) in the kit's IO GDS, including its secondary
protection. The recipe stacks the two PMOS groups above the pad wells that
cross the slice near y = 148 um, then the two NMOS groups, and moves the A_N
column from 0.92 to 1.60 um away from the A column.

.. csv-table:: frl_lsdn wiring capacitance (fF, sum of C lines of the extracted netlist)
   :header: Net, First layout and sizing, Present

   A, 6.68, 5.32
   a_n, 4.36, 4.52
   Y, 4.06, 5.79
   A to a_n, 1.17, 0.46
   A to Y, 0.24, 0.25
   largest coupling, "A to a_n, 1.17", "Y to a_n, 0.58"

Results
~~~~~~~

.. csv-table:: frl_lsdn delays (tpLH/tpHL in ps, signed mismatch in %)
   :header: Condition, CDL, CDL mismatch, Extracted, Extracted mismatch

   tt, 786/770, +2.1, 853/824, +3.5
   ss, 1205/1219, -1.2, 1314/1322, -0.7
   ff, 516/500, +3.3, 555/526, +5.4
   tt_vddl_low, 958/996, -3.9, 1042/1073, -3.0
   ss_cold, 1270/1254, +1.3, 1398/1379, +1.4
   sf_wide_cold, 830/910, -9.2, 902/979, -8.2
   sf_wide_hot, 896/1010, -11.9, 964/1079, -11.3

.. csv-table:: frl_lsdn extracted static currents (nA) and thin-oxide stress (V)
   :header: Condition, "A low I(VDDL), I(VDDH)", "A high I(VDDL), I(VDDH)", Switched, lv max, "A_N max, min"

   tt, "0.509, 0.000", "0.250, 0.000", yes, 1.415, "1.374, -0.258"
   ss, "0.190, 0.000", "3.519, 0.000", yes, 1.276, "1.249, -0.235"
   ff, "1.871, 0.000", "0.037, 0.000", yes, 1.560, "1.501, -0.286"
   tt_vddl_low, "0.277, 0.000", "0.238, 0.000", yes, 1.292, "1.244, -0.255"
   ss_cold, "0.050, 0.000", "0.003, 0.000", yes, 1.265, "1.224, -0.223"
   sf_wide_cold, "0.084, 0.000", "0.002, 0.000", yes, 1.302, "1.248, -0.268"
   sf_wide_hot, "0.500, 0.000", "6.548, 0.000", yes, 1.316, "1.284, -0.283"

Every target is met on the extracted netlist: the worst mismatch of the four
target conditions is 3.5 % (tt), the static currents are at most 0.51 nA at
tt and 3.5 nA at ss, and the largest thin-oxide voltage is 1.560 V, at ff with
the 20 ps edges, across MN2. The extracted netlist is extracted once, with
typical capacitance, and ff is benched on it. Less capacitance on A_N raises
the stress, so the CDL, which has no wiring at all, bounds it: 1.588 V, still
within 1.65 V.

.. csv-table:: frl_lsdn first layout and sizing (tpLH/tpHL in ps, signed mismatch in %), run on 2026-12-19 and again on 2026-12-20
   :header: Condition, CDL, CDL mismatch, Extracted, Extracted mismatch, "Extracted lv max (V)"

   tt, 910/719, +23.4, 1019/895, +12.9, 1.537
   ss, 1402/1094, +24.7, 1576/1396, +12.2, 1.388
   ff, 634/456, +32.7, 707/550, +25.1, 1.681
   tt_vddl_low, 1031/987, +4.4, 1150/1256, -8.8, 1.413
   ss_cold, 1063/1402, -27.5, 1189/1809, -41.4, 1.380
   sf_wide_cold, 838/962, -13.7, 935/1223, -26.7, 1.435
   sf_wide_hot, 1150/848, +30.2, 1289/1072, +18.4, 1.451

The first sizing broke the thin-oxide limit once extracted: at ff the 3.6 V
edge of A coupled onto A_N (-0.361 to 1.640 V) and put 1.681 V across the
thin-oxide PMOS. Its mismatch at ss_cold grew from 27.5 % to 41.4 %.

Earlier runs, which chose the sizes above, are in the chapter Earlier sizing runs.

Study
-----

Each up-converter is compared at its own least-jitter sizing after extraction, chosen by
one rule from a sweep of width sets, never at a sizing chosen for mismatch alone.
``./frlevel sweep CELL`` builds, extracts and benches every set of
``cells/CELL/sweep.tcl``, each in a copy of the project tree of its own, and the kit's
level-up in the same run (extracted by signoff from the kit's IO layout). Every set is
benched by ``frlevel bench`` three times: at tt with ripple at 15.5, 165.5 and
615.5 MHz, VDDL at 1.08 V and the static pair; at ss, 125 C with the same ripples; and
at ss, -20 C for the delays and the history. The table ``results/sweep/CELL.csv`` has one
row a set, with the SHA-256 of the netlist benched, and names its run in its first
line.

.. csv-table:: Width sets (um; devices not named keep the cell's widths)
   :header: Cell, Variant, Widths, Sets

   frl_lsup_dcvs, base, "MP4 0.17, 0.18, 0.2; MN2 1.45, 1.5, 1.55", 9
   frl_lsup_slc, base, "MP3 = MP4 1.5, 2.25, 3; MN5 2.5, 3.25, 4.5, 5.5; MN1 = MN2 2.5, 3.5", 24
   frl_lsup_slc, keeper, "MK1 = MK2 0.6, 1.2, 2.0; MP3 = MP4 1.5, 3; MN5 2.5, 3.25, 4.5, 5.5", 24

The DCVS sets span the two widths that balance its edges at every corner: MP4, the weak
pull-up of the second input inverter, which delays the rising output alone, and MN2,
which sets how far the falling output moves with VDDL and temperature.
The split-control sets span the diodes against the output NMOS with the pull-downs, and
a variant with a cross-coupled keeper (``cells/frl_lsup_slc/sweep/keeper.cdl`` and its
recipe): MK1 ties N1 to N3 while N2 is low and MK2 ties N2 to N4 while N1 is low, so
that the released pull-down node has a defined high level. MP3 and MN1 of the
split-control cell take one finger and fit up to about 3.0 and 3.8 um.

The rule is ``frlevel select CELL``. A set's jitter is the worst over tt and ss and over
the three ripple frequencies of each edge's peak-to-peak plus its history spread (at ss
the larger of 125 C and -20 C), in ps. Its worst mismatch is the largest of the history
mismatch at tt, ss and ss at -20 C and the mismatch at VDDL 1.08 V. The gate is every
binding ``[[spec]]`` row of ``signoff/cells.toml`` that judges the cell or ``$top``, at
the sweep's benches (the rows at ff are not run in the sweep), and mismatch, jitter and
energy at tt and ss no worse than the kit's level-up. Jitter is compared twice: as the
set's jitter figure at each corner, and as the bench's own edge jitter (15.5 MHz ripple
and the history spread of the same bench), which the goals of the signoff configuration
judge in every sign-off run. Among the gated sets with a worst
mismatch of at most 5 %, the least jitter wins, and jitters within 0.5 ps, the
step-halving bound, tie and go to the lower energy. With no set at 5 %, the same choice
is made among the gated sets within 2 points of the least worst mismatch. A topology none
of whose sets meets the rows of the chosen topology is ranked on the rows binding for
every converter, and cannot be the chosen topology. Signoff's drc runs on a set before
``-adopt`` copies its CDL and recipe into the cell.

The tables below come from ``results/sweep/frl_lsup_dcvs.csv`` (9 sets and the kit's
level-up, from the tree of commit 6640ffd with the present schematic and recipe, 356 s on
six workers) and
``results/sweep/frl_lsup_slc.csv`` (48 sets and the kit's level-up, from the tree of
commit 30d8b2a with the sweep's present column list, 3088 s on eight workers, six of
them from the 7th to the 24th minute), with their selection reports beside them. Jitter is
ripple peak-to-peak plus history spread, the worse edge, in ps and in % of the mean delay.

.. csv-table:: Selected sets beside the sizing before the study and the kit's level-up (widths in um, extracted)
   :header: Cell, Set, Widths, tt tpLH/tpHL (ps), Worst mismatch (%), "Jitter tt, ps (%)", "Jitter ss, ps (%)", "Energy tt, ss (fJ)", Area (um2)

   frl_lsup_dcvs, "base-08, selected", "MP4 0.2, MN2 1.5", 854/848, 1.93, 76.1 (9.0), 136.8 (8.4), "432.3, 372.8", 231.32
   frl_lsup_dcvs, "base-05, before", "MP4 0.18, MN2 1.5", 866/848, 2.90, 76.2 (9.0), 136.8 (8.4), "432.9, 373.9", 231.32
   frl_lsup_slc, "base-18, selected", "MP3 = MP4 3, MN5 2.5, MN1 = MN2 3.5", 1840/1967, 9.16, 771.9 (40.0), 1755.4 (51.4), "535.7, 454.6", 231.77
   frl_lsup_slc, "base-20, before", "MP3 = MP4 3, MN5 3.25, MN1 = MN2 3.5", 1875/1958, 11.29, 782.1 (40.3), 1770.2 (51.4), "548.4, 465.0", 231.77
   frl_lsup_slc, "keeper-21, least jitter", "MK1 = MK2 2.0, MP3 = MP4 3, MN5 2.5", 1814/2398, 28.26, 564.3 (26.5), 1118.5 (29.4), "821.3, 697.6", 261.55
   sg13g2_LevelUp, kit, extracted from the kit's layout, 608/690, 18.26, 95.0 (14.6), 229.9 (16.1), "470.9, 436.6", 95.19

.. csv-table:: Ripple peak-to-peak rise/fall (ps) at each frequency, and with the history spread over the mean delay (%)
   :header: Cell, Set, Corner, 15.5 MHz, 165.5 MHz, 615.5 MHz

   frl_lsup_dcvs, base-08, tt, "10.2/13.1 (1.5)", "24.0/29.8 (3.5)", "58.0/76.1 (9.0)"
   frl_lsup_dcvs, base-08, ss, "19.8/84.9 (5.2)", "76.3/136.8 (8.4)", "60.9/108.7 (6.6)"
   frl_lsup_dcvs, base-05, tt, "9.6/13.1 (1.5)", "24.3/29.8 (3.5)", "58.5/76.2 (9.0)"
   frl_lsup_dcvs, base-05, ss, "21.1/84.9 (5.2)", "79.1/136.8 (8.4)", "55.2/108.8 (6.6)"
   frl_lsup_slc, base-18, tt, "499.4/428.9 (39.3)", "513.2/480.4 (40.0)", "113.5/170.2 (20.9)"
   frl_lsup_slc, base-18, ss, "786.2/726.6 (51.4)", "745.6/750.5 (50.2)", "233.1/239.7 (35.2)"
   frl_lsup_slc, base-20, tt, "498.0/432.6 (39.3)", "515.8/485.2 (40.3)", "112.7/168.7 (20.7)"
   frl_lsup_slc, base-20, ss, "780.2/731.2 (51.4)", "750.2/758.6 (50.5)", "221.2/236.3 (35.2)"
   sg13g2_LevelUp, kit, tt, "51.4/5.3 (7.9)", "52.1/31.7 (8.0)", "54.8/95.0 (14.6)"
   sg13g2_LevelUp, kit, ss, "166.4/118.1 (11.6)", "170.2/195.6 (13.7)", "112.8/229.9 (16.1)"

.. csv-table:: Static pair at tt: tpLH/tpHL (ps) with VDDH held at 3.135 and 3.465 V, threshold 1.65 V, beside the ripple peak-to-peak at 15.5 MHz
   :header: Cell, Set, VDDH 3.135 V, VDDH 3.465 V, Change rise/fall, Ripple rise/fall, tpLH slope (ps/V)

   frl_lsup_dcvs, base-08, 861.2/843.7, 851.4/856.4, 9.8/12.7, 10.2/13.1, -30
   frl_lsup_dcvs, base-05, 873.0/843.6, 863.7/856.4, 9.2/12.7, 9.6/13.1, -28
   frl_lsup_slc, base-18, 2096.5/2169.3, 1647.7/1808.8, 448.8/360.5, 499.4/428.9, -1360
   frl_lsup_slc, base-20, 2130.8/2162.0, 1684.3/1797.8, 446.5/364.2, 498.0/432.6, -1353
   sg13g2_LevelUp, kit, 582.9/694.0, 634.5/691.7, 51.6/2.3, 51.4/5.3, +156

frl_lsup_dcvs. All 9 sets were built, extracted and benched, and all meet every binding
row at the sweep's benches. Three sets, those with MN2 at 1.5 um, share the least jitter,
136.8 ps, set by the falling edge at ss under the 165.5 MHz ripple, within 0.5 ps of each
other, so the tie goes to the lowest energy: base-08 (MP4 0.2, MN2 1.5 um), with 432.3 fJ
at tt, a worst mismatch of 1.93 % and 13.1 ps at 15.5 MHz at tt. MN2 moves the jitter
more than MP4 does, because the falling edge's change with VDDH comes from MN2, gated at
VDDL, fighting MP2 on VDDH: MN2 at 1.45 um gives 147.9 ps and at 1.55 um a worst mismatch
of 6.5 to 8.0 %.

frl_lsup_slc. All 48 sets ran. No set meets the rows of the chosen topology: every set
has more jitter and more energy than the kit's level-up at tt and ss, and four base sets
with 1.5 um diodes and 2.5 um pull-downs miss the function row at ss, -20 C. The cell is
ranked on the rows binding for every converter, and cannot be the chosen topology. No
set reaches 5 %: the least worst mismatch is 9.16 %, set by the history mismatch at ss,
-20 C, so the sets within 11.16 % competed, and base-18 (MN5 2.5 um) won with 1755 ps
against 1770 ps before the study. The keeper variant lowers the jitter to 1118 ps with
2 um keepers (keeper-21), mostly by shortening the history spread (378 against 969 ps
at ss, -20 C), but slows tpHL, so its
worst mismatch is at least 12.1 % and its energy 698 to 992 fJ.

What the faster ripple adds, read from the raw files of the selected sets by ``python3
python/plots.py ripple``, which fits each edge's delay against VDDH at the moment A
crosses its threshold and at the moment Y crosses 1.65 V: at 15.5 MHz both fits hold
(DCVS tpLH at tt: -174 ps/V, r = -0.997 against VDDH at A), so the jitter is the static
pair's change. At 165.5 MHz VDDH moves by up to 0.09 V within one 550 ps DCVS delay;
VDDH at A no longer explains the delay (tpLH r = -0.88, tpHL r = -0.13), VDDH at the
output's crossing does (tpLH r = -0.996), and the falling edge, which moves by 3.9 ps
between the static VDDH levels, reaches 14.7 ps. At 615.5 MHz the falling edge follows VDDH
at Y's crossing with -129 ps/V (r = -0.998), ten times its static slope, so its jitter
reaches 42.6 ps at tt; at ss, where the delay is 0.62 of the ripple period, both edges
follow VDDH at A's crossing with positive slopes (+432 and +335 ps/V), and the rising
edge reaches 133.0 ps. The split-control cell's delays (1.8 to 2.0 ns at tt) are longer
than the 1.62 ns period at 615.5 MHz, so each edge averages the ripple and its jitter
falls from 499/429 ps at 15.5 MHz to 114/170 ps. The kit's level-up shows the same
dynamic part on its falling edge (5.3 ps at 15.5 MHz, 95.0 ps at 615.5 MHz at tt).

The topology chosen for the pad-ring slices is therefore ``frl_lsup_dcvs``, now with set
base-08 of its present sweep, the only one of these two whose selected set meets every
binding row; the
interrupted DCVS, studied later (section frl_lsup_idcvs), ties it and loses the tie on
energy, and the diode-limited converter (section frl_lsup_dlim) misses a row that binds
every converter. ``top`` in the ``[vars]`` of ``signoff/cells.toml`` names it. The
sweeps are not part of CI, which benches the committed sizes only; the rule's tests run
in ``make check``.

frl_lsup_idcvs
--------------

The interrupted DCVS is the DCVS with one thick-oxide PMOS in series with each
cross-coupled load, between VDDH and the load. MP4, gated by A, feeds MP1 on the
H_N side through the node I_N, and MP5, gated by A_N, feeds MP2 on the H side
through I. While A rises and MN1 pulls H_N down against MP1, MP4's gate is at
VDDL, so its VGS is VDDL - VDDH (-2.1 V at tt) instead of -3.3 V and the load
that MN1 fights is weaker. Once A has settled low, MP4's gate is at VSS and the
load pulls H_N fully to VDDH. MP4 and MP5 see VDDH across their oxide when
their gate is low, so they are 0.5 um long. MP1 and MP2 have both source and
drain on inner nets and take the well of the load group, which MP4, MP5 and
MP3 tie to VDDH.

.. csv-table:: frl_lsup_idcvs devices (W and L in um), set base-59 of the study
   :header: Device, Type, W / L, First sizing, Role

   MN0, sg13_lv_nmos, 1 / 0.13, 1 / 0.13, "input inverter, A to A_N"
   MP0, sg13_lv_pmos, 3 / 0.13, 3 / 0.13, "input inverter, A to A_N"
   MN1, sg13_hv_nmos, "5.5 / 0.45, 2 fingers", "5.5 / 0.45, 2 fingers", "pull-down of H_N, gate A"
   MN2, sg13_hv_nmos, 2.35 / 0.45, 2.35 / 0.45, "pull-down of H, gate A_N"
   MP4, sg13_hv_pmos, 3 / 0.5, 2 / 0.5, "series PMOS of the H_N side, gate A"
   MP1, sg13_hv_pmos, 0.8 / 0.5, 1 / 0.5, "load of H_N, gate H"
   MP5, sg13_hv_pmos, 0.6 / 0.5, 0.6 / 0.5, "series PMOS of the H side, gate A_N"
   MP2, sg13_hv_pmos, 0.3 / 0.5, 0.3 / 0.5, "load of H, gate H_N"
   MN3, sg13_hv_nmos, 2.1 / 0.6, 2.1 / 0.6, "output NMOS, gate H_N"
   MP3, sg13_hv_pmos, 1.1 / 0.5, 1.1 / 0.5, "output PMOS, gate H_N"

The first sizing took the DCVS's set base-84 and added MP4 and MP5. Seven sets
picked before the sweep were benched on the extracted netlist with a scratch
script that is not committed: with MP4 at 1.3 um and MP1 at 0.65 um the mismatch
was 21.3 % at tt, because the series stack slowed H_N's rise and so tpHL, and
MP4 at 2 um with MP1 at 1 um balanced the edges (0.5 % at tt), which became the
first sizing.
The total gate area is 8.21 um2 (6.09 um2 in the DCVS). A drives 0.52 um2 of
thin-oxide gate and 3.98 um2 of thick-oxide gate (MN1 and MP4), so its pin
capacitance in the typical library is 31.3 fF against the DCVS's 22.9 fF. The converter is
7.52 by 29.79 um (224.0 um2, from ``./frlevel build frl_lsup_idcvs``), two rows
taller than the DCVS.

Layout
~~~~~~

The recipe is the DCVS's with two more columns, I_N at 5.10 um and I at 5.55 um,
between H_N and Y, and two more rows in the load group, which reads MP4, MP1,
MP2, MP5 and MP3 from the top. MP4's drain and MP1's source meet on the I_N
column, and MP5's drain and MP2's source on the I column, so both series nodes
stay short.

.. csv-table:: frl_lsup_idcvs wiring capacitance (fF, sum of C lines of the extracted netlist), set base-59
   :header: Net, Wiring

   A, 8.88
   a_n, 6.29
   h, 3.23
   h_n, 4.74
   i, 0.76
   i_n, 1.49
   Y, 8.28
   largest coupling, "A to a_n, 1.71"

Load interruption at tt
~~~~~~~~~~~~~~~~~~~~~~~

The plan estimates from the square law that the interruption leaves about 0.3 of
the load's current. ``make interrupt`` runs ``benches/idcvs_interrupt.sp``, a DC
deck of MP4 in series with MP1 at the cell's widths, at tt: H (MP1's gate) at
VSS, as it is while MN1 starts to pull H_N down, H_N held at VDDH/2, and MP4's
gate at VSS and then at VDDL. A lone copy of MP4 with its drain at VDDH/2 gives
the device's own ratio, and a 1/0.5 um thick-oxide PMOS its threshold (|VGS| at
100 nA times W/L, with |VDS| of 1.65 V).

.. csv-table:: Current of the H_N-side load path and of MP4 alone with MP4's gate at VDDL over the same with its gate at VSS, tt, H_N at 1.65 V
   :header: Widths, "Path at VSS, VDDL (uA)", Path ratio, "MP4 at VSS, VDDL (uA)", MP4 ratio

   "first sizing, MP4 2, MP1 1 um (before the sweep)", "117.2, 94.0", 0.802, "330.0, 135.0", 0.409
   "set base-59, MP4 3, MP1 0.8 um", "110.7, 98.6", 0.891, "485.6, 198.3", 0.408

The threshold is 0.633 V, so the square law gives ((3.3 - 1.2 - 0.633) / (3.3 -
0.633))^2 = 0.303 for MP4 alone, and a fully velocity-saturated device would keep
the first power, 0.550. MP4 alone keeps 0.41, between the two, which
``interrupt-hand`` (``tests/interrupt.test``) holds. In the cell the interruption
is weaker still, because MP1 in series limits the current when MP4 is fully on:
the path keeps 0.80 of its current at the first sizing and 0.89 at the selected
set.

Results
~~~~~~~

.. csv-table:: frl_lsup_idcvs delays, set base-59 (tpLH/tpHL in ps, signed mismatch in %), commit cf33fdf
   :header: Condition, CDL, CDL mismatch, Extracted, Extracted mismatch

   tt, 475/452, +5.0, 549/559, -1.8
   ss, 887/784, +12.4, 1027/997, +2.9
   ff, 308/295, +4.3, 354/357, -1.1
   tt_vddl_low, 596/515, +14.7, 684/651, +4.8
   ss_cold, 669/589, +12.8, 766/750, +2.1
   sf_wide_cold, 628/466, +29.6, 707/598, +16.8
   sf_wide_hot, 909/654, +32.7, 1055/843, +22.3

.. csv-table:: frl_lsup_idcvs extracted charge, history, static currents (nA) and thin-oxide stress (V), set base-59, commit cf33fdf
   :header: Condition, "Qfall, Qrise over (fC)", History (ps), "A low I(VDDL), I(VDDH)", "A high I(VDDL), I(VDDH)", lv max

   tt, "72.1, 89.7", 0, "0.067, 0.001", "0.102, 0.000", 1.339
   ss, "65.4, 92.5", 0, "0.190, 0.073", "1.130, 0.042", 1.245
   ff, "80.9, 93.1", 0, "0.135, 0.001", "0.043, 0.000", 1.435
   tt_vddl_low, "73.8, 102.4", 0, "0.052, 0.001", "0.091, 0.000", 1.225
   ss_cold, "64.5, 87.2", 0, "0.007, 0.000", "0.000, 0.000", 1.251
   sf_wide_cold, "85.0, 138.5", 0, "0.037, 0.000", "0.008, 0.000", 1.232
   sf_wide_hot, "85.0, 149.3", 0, "0.611, 0.246", "14.754, 0.129", 1.222

The rows come from ``./frlevel size frl_lsup_idcvs -history`` and its
``-schematic`` form. Every target condition meets 5 % on the extracted netlist,
the worst being 4.8 % at tt with VDDL at 1.08 V. The CDL reaches 5.0 % at tt and
misses it at the other three, so the sizes hold only with the wiring. tpLH does not depend on how long A
was held, as in the DCVS. Both wide conditions switch.

Study
~~~~~

The width sets of ``cells/frl_lsup_idcvs/sweep.tcl`` span the series PMOS MP4
(1, 1.5, 2 and 3 um) against the load MP1 (0.8, 1 and 1.3 um), the pull-down MN1
(4.5 and 5.5 um) and the output PMOS MP3 (0.9, 1.1 and 1.4 um); MP5 and MP2 keep
the first sizing's widths. All 72 sets and the kit's level-up were built,
extracted and benched (``results/sweep/frl_lsup_idcvs.csv``, commit f8c0dfc,
4956 s on six workers). Twelve sets meet every binding row of
``signoff/library.toml`` and the comparison with the kit's level-up, and one of
them, base-59, has a worst mismatch of at most 5 % (4.83 %, at tt with VDDL at
1.08 V). The rule selects it (``results/sweep/frl_lsup_idcvs.selection.txt``),
and signoff's drc passed on its layout before it was adopted.

.. csv-table:: Selected sets and the kit's level-up (widths in um, extracted; jitter is the study's figure, the worse edge's ripple peak-to-peak plus history spread over the three ripple frequencies)
   :header: Cell, Set, Widths, tt tpLH/tpHL (ps), Worst mismatch (%), "Jitter tt, ps (%)", "Jitter ss, ps (%)", "Energy tt, ss (fJ)", Area (um2)

   frl_lsup_idcvs, base-59, "MP4 3, MP1 0.8, MN1 5.5, MP3 1.1", 549/559, 4.83, 65.9 (11.9), 137.1 (13.5), "441.5, 380.8", 224.02
   frl_lsup_dcvs, base-08, "MP4 0.2, MN2 1.5", 854/848, 1.93, 76.1 (9.0), 136.8 (8.4), "432.3, 372.8", 231.32
   sg13g2_LevelUp, kit, extracted from the kit's layout, 608/690, 18.26, 95.0 (14.6), 229.9 (16.1), "470.9, 436.6", 95.19

.. csv-table:: Ripple peak-to-peak rise/fall (ps) at each frequency, and with the history spread over the mean delay (%)
   :header: Cell, Set, Corner, 15.5 MHz, 165.5 MHz, 615.5 MHz

   frl_lsup_idcvs, base-59, tt, "45.9/12.7 (8.3)", "48.7/20.1 (8.8)", "65.9/48.5 (11.9)"
   frl_lsup_idcvs, base-59, ss, "20.2/8.3 (2.0)", "67.3/48.2 (6.6)", "137.1/99.0 (13.5)"
   frl_lsup_dcvs, base-08, tt, "10.2/13.1 (1.5)", "24.0/29.8 (3.5)", "58.0/76.1 (9.0)"
   frl_lsup_dcvs, base-08, ss, "19.8/84.9 (5.2)", "76.3/136.8 (8.4)", "60.9/108.7 (6.6)"
   sg13g2_LevelUp, kit, tt, "51.4/5.3 (7.9)", "52.1/31.7 (8.0)", "54.8/95.0 (14.6)"
   sg13g2_LevelUp, kit, ss, "166.4/118.1 (11.6)", "170.2/195.6 (13.7)", "112.8/229.9 (16.1)"

.. csv-table:: Static slope of tpLH with VDDH (ps/V), VDDH held at the corner's less and plus 5 %, output threshold at half the corner's VDDH
   :header: Cell, Set, tt (3.135 and 3.465 V), ss (2.85 and 3.15 V)

   frl_lsup_idcvs, base-59, -139.8, -51.7
   frl_lsup_dcvs, base-08, -29.8, +57.7
   sg13g2_LevelUp, kit, +156.4, +556.9

The slopes at tt come from the sweep tables; those at ss from
``./frlevel bench CELL -corner ss -only pair_low,pair_high`` on the extracted
netlists of commit cf33fdf (the kit's level-up at commit ebdfc01, with the same netlist;
frl_lsup_dcvs from its bench's pair runs in signoff sim on the tree of commit 6640ffd
with the widths of base-08). The static peak-to-peak over five VDDH levels, the second
simulation of the 15.5 MHz jitter, gives 46.1/12.6 ps at tt and 17.2/6.1 ps at ss
for base-59, against 45.9/12.7 and 20.2/8.3 ps under ripple
(``bench-static-pair-idcvs``). At ss the delay turns with VDDH inside the ripple's
range: tpLH is 1042.1 ps at 2.85 V, 1026.6 ps at 3.15 V and lower between them,
so the two ends alone (15.5 ps) miss part of it.

The interruption does what the plan expects of it at ss, and not at tt. Among the
sets with MP4 at 1 um, the strongest interruption of the grid, the 15.5 MHz rising
jitter at ss stays between 10.8 and 81.2 ps, where the sets with MP4 at 3 um reach
421 ps; but tpLH's static slope at tt stays between -207 and -77 ps/V, because
the weaker load leaves the output stage's speed-up with VDDH alone. The sets
whose slope at tt crosses zero (base-51, base-63 and base-67, +4.7, +0.2 and
+1.0 ps/V) have 183 to 376 ps of jitter at ss and 15.5 MHz and a worst mismatch of
31 to 68 %, as the DCVS's sets that null the slope at tt do. The selected set has
the widest MP4 of the grid, whose path keeps 0.89 of the load's current, so it is
nearly a DCVS: its study jitter of 137.076 ps is 0.012 ps above the DCVS's
137.064 ps, a tie inside the 0.5 ps bound, and the tie goes to the DCVS's lower
energy (424.6 against 441.5 fJ at tt). The interrupted DCVS is 15 % larger,
takes 4 % more energy and has a worse worst mismatch (4.83 against 3.99 %). Under
the bench's 15.5 MHz ripple it has 0.6 ps less jitter at tt and 8.4 ps less at
ss, which the goals ``versus_idcvs_jitter_tt_ps`` and ``_ss_ps`` of
``signoff/cells.toml`` hold against the chosen topology and which
``signoff/pending`` lists. The chosen topology stays ``frl_lsup_dcvs``.

Read from the raw files of ``make plots`` by ``python3 python/plots.py ripple``, the
selected set's edges follow VDDH as the DCVS's do: at 15.5 MHz tpLH fits VDDH at A's
crossing with -140 ps/V (r = -0.995), and at 615.5 MHz the falling edge follows VDDH at
Y's crossing with -145 ps/V (r = -0.977) against the DCVS's -128 ps/V, so the series
PMOS changes neither the quasi-static slope nor the dynamic part at tt.

frl_lsup_dlim
-------------

The diode-limited converter is the project's reading of the converter that the paper
describes in its section I, with diode current limiters and extra pull-downs; the
paper's figure is not in its text copy. Each side has a pull-down on its lower node
(MN1 on n1, gate A_N; MN2 on n2, gate A), a diode-connected PMOS from its upper node
down to the lower one (MP3 from n3 to n1, MP4 from n4 to n2), a load from VDDH to the
upper node (MP1 on n3, MP2 on n4) and an extra pull-down on the upper node driven by the
same input (MN3 on n3, MN4 on n4), so that n3 and n4 discharge fully. The loads take
the lower nodes crosswise, MP1 the gate n2 and MP2 the gate n1: the paper says that n1
and n2, which reach only VDDH less a diode drop, cause near-threshold static current,
which they can only as gates of PMOS whose sources are on VDDH. The output inverter
(MN5, MP5) takes n4, which swings from 0 to VDDH, since the paper says that the slow
discharge of the upper nodes causes short-circuit current in the output inverter. The
thin-oxide devices are only the input inverter on VDDL; the four pull-downs, whose
drains see VDDH, are thick-oxide devices driven at VDDL. The CDL's comment states the
same reading.

On a rising A, MN2 pulls n2 down against MP2 and the diode MP4 in series, so MP1 turns
on and n3 and, through MP3, n1 rise; MN4 pulls n4 down against MP2, which n1 turns off
as it rises, and Y rises. On a falling A, MN1 pulls n1 down against the diode's current,
MP2 turns on and charges n4, and Y falls, while MN3 pulls n3 down against MP1 until n2
has risen through MP4. n1 and n2 reach their high level, VDDH less a diode drop, only
through the diode's subthreshold current, as the split-control cell's lower nodes do.

.. csv-table:: frl_lsup_dlim devices (W and L in um), set base-43 of the study
   :header: Device, Type, W / L, First sizing, Role

   MN0, sg13_lv_nmos, 1 / 0.13, 1 / 0.13, "input inverter, A to A_N"
   MP0, sg13_lv_pmos, 3 / 0.13, 3 / 0.13, "input inverter, A to A_N"
   MN1, sg13_hv_nmos, "2 / 0.45, 2 fingers", "3 / 0.45, 2 fingers", "pull-down of n1, gate A_N"
   MN2, sg13_hv_nmos, "2 / 0.45, 2 fingers", "3 / 0.45, 2 fingers", "pull-down of n2, gate A"
   MN3, sg13_hv_nmos, "6.6 / 0.45, 2 fingers", "6.6 / 0.45, 2 fingers", "extra pull-down of n3, gate A_N"
   MN4, sg13_hv_nmos, "6.6 / 0.45, 2 fingers", "6.6 / 0.45, 2 fingers", "extra pull-down of n4, gate A"
   MP1, sg13_hv_pmos, "1.6 / 0.5, 2 fingers", "2.4 / 0.5, 2 fingers", "load of n3, gate n2"
   MP2, sg13_hv_pmos, 1.2 / 0.5, 1.2 / 0.5, "load of n4, gate n1"
   MP3, sg13_hv_pmos, "3.5 / 0.5, 2 fingers", "3.5 / 0.5, 2 fingers", "diode from n3 to n1"
   MP4, sg13_hv_pmos, "3.5 / 0.5, 2 fingers", "3.5 / 0.5, 2 fingers", "diode from n4 to n2"
   MN5, sg13_hv_nmos, "4.5 / 0.6, 2 fingers", "4.5 / 0.6, 2 fingers", "output NMOS, gate n4"
   MP5, sg13_hv_pmos, 2 / 0.5, 2 / 0.5, "output PMOS, gate n4"

The first sizing was found on the extracted netlist with about twenty width sets run by
a scratch script that is not committed. With the sides alike (MP1 = MP2), the rising
edge slows more from tt to ss than the falling one (tpLH 2.0 to 2.3 times, tpHL 1.8
times), because it waits for the VDDL-driven MN4 to overcome MP2, so the signed mismatch
at tt and at ss lay 20 to 25 points apart, and no output stage brought both within 5 %.
A stronger MP1, which charges n1 through MP3 and so turns MP2 off sooner on a rising A,
narrowed the gap to 5 to 10 points: MP1 2.4 um with MN5 4.5 um gave 622/654 ps at tt and
1254/1255 ps at ss, which became the first sizing (set base-48 of the sweep). The total
gate area of set base-43 is 16.86 um2 (6.09 um2 in the DCVS), 0.52 um2 of it thin-oxide.
The converter is 7.52 by 39.76 um (299.0 um2, from ``./frlevel build frl_lsup_dlim``),
the largest of the four up-converters.

Layout
~~~~~~

n4, which gates the output stage, takes the leftmost inner column (3.71 um) so that the
output devices' fingers fit; n1, n2 and n3 follow at 4.12, 4.53 and 5.20 um. n4, n1 and
n2 each need a second column right of the diffusions that their other gates start
(5.61, 6.84 and 6.43 um), joined to the first by a bridge under MP2, MP3 and MP4. The
pull-down group holds MN1, MN3, MN5, MN4 and MN2 from the top, and the load group MP3,
MP1, MP2, MP4 and MP5, in one VDDH well.

.. csv-table:: frl_lsup_dlim wiring capacitance (fF, sum of C lines of the extracted netlist), set base-43
   :header: Net, Wiring

   A, 9.75
   a_n, 4.95
   n1, 11.08
   n2, 7.36
   n3, 5.01
   n4, 10.47
   Y, 11.12
   largest coupling, "n1 to n4, 4.11"

Results
~~~~~~~

.. csv-table:: frl_lsup_dlim delays, set base-43 (tpLH/tpHL in ps, signed mismatch in %), commit d5aa39e
   :header: Condition, CDL, CDL mismatch, Extracted, Extracted mismatch

   tt, 461/432, +6.6, 669/706, -5.3
   ss, 901/774, +15.0, 1418/1340, +5.6
   ff, 281/278, +1.1, 373/434, -15.4
   tt_vddl_low, 604/512, +16.4, 943/871, +8.0
   ss_cold, 682/569, +18.0, 1067/966, +9.9
   sf_wide_cold, 584/480, +19.5, 934/809, +14.4
   sf_wide_hot, 838/714, +16.0, 1362/1232, +10.0

.. csv-table:: frl_lsup_dlim extracted charge, tpLH history, static currents (nA) and thin-oxide stress (V), set base-43, commit d5aa39e
   :header: Condition, "Qfall, Qrise over (fC)", tpLH history (ps), "A low I(VDDL), I(VDDH)", "A high I(VDDL), I(VDDH)", lv max

   tt, "458.6, 268.8", 23, "0.067, 0.001", "0.102, 0.001", 1.286
   ss, "417.2, 258.7", 82, "0.190, 0.178", "1.130, 0.151", 1.169
   ff, "497.7, 276.8", 3, "0.135, 0.002", "0.043, 0.001", 1.396
   tt_vddl_low, "467.5, 280.7", 56, "0.052, 0.001", "0.091, 0.001", 1.169
   ss_cold, "401.8, 241.7", 79, "0.007, 0.000", "0.000, 0.000", 1.175
   sf_wide_cold, "546.8, 312.9", 56, "0.037, 0.000", "0.008, 0.000", 1.172
   sf_wide_hot, "569.1, 336.1", 56, "0.611, 0.499", "14.754, 0.357", 1.162

The rows come from ``./frlevel size frl_lsup_dlim -history`` and its ``-schematic``
form. The charge that VDDH delivers on a falling edge is 458.6 fC at tt, 6.6 times the
DCVS's 69.2 fC (``./frlevel size frl_lsup_dcvs`` at the same commit), because MN3 and MN4 fight a load that is fully on until the far side's
lower node has risen through its diode. The static current from VDDH stays at 1.5 pA at
tt and 0.18 nA at ss: the load whose gate is VDDH less a diode drop conducts no more
than the diode above the off pull-down, which carries only that pull-down's leakage, so
the near-threshold current that the paper shows does not appear in a DC state. Both wide
conditions switch. The CDL misses 5 % at every condition but ff, and the wiring moves
the mismatch by 12 points at tt.

With VDDL off, A and A_N are both low and all four pull-downs are off, so the cell holds
no state: the lower nodes can only be pulled up through the diodes and the upper nodes
only be pulled down by the pull-downs, so no node drives its own side back. In the DC
runs of ``./frlevel bench frl_lsup_dlim -only states`` one upper node sits at VDDH
through its load, whose gate, the other side's lower node, leakage pulls low, and the
other upper node floats where the leakages of its pull-down, its load and its diode
balance. At tt and ss the floating node of set base-43 is n3 (0.88 V at tt), which gates
nothing, and VDDH delivers 1.4 pA and 0.15 nA. At ff it is n4, at 1.57 V, which turns
both output devices on: 170.1 uA from VDDH, over the 1 uA power-sequence limit. Which
upper node floats follows the widths and the corner, not the circuit's intent: the
sweep's sets draw from 1.27 pA to 143 uA at tt and 0.13 nA to 42 uA at ss, and only
base-41 and base-43 stay under 1 uA at both (the first sizing: n4 at 0.82 V and 30.0 uA
at tt). The miss of ``dlim_powerseq_vddl_off`` at ff stays in ``signoff/pending``.

Study
~~~~~

The width sets of ``cells/frl_lsup_dlim/sweep.tcl`` span the diodes MP3 = MP4 (1.5, 2.5
and 3.5 um) against the extra pull-downs MN3 = MN4 (4.5 and 6.6 um), the main
pull-downs MN1 = MN2 (2 and 3 um), the output NMOS MN5 (3.5 and 4.5 um) and the load
MP1 (1.6 and 2.4 um). All 48 sets and the kit's level-up were built, extracted and
benched (``results/sweep/frl_lsup_dlim.csv``, commit 4435a4a, 5275 s on six workers).
No set meets every binding row of ``signoff/library.toml`` with the comparison with the
kit's level-up: every set takes more energy than the kit (1201 to 1564 fJ at tt against
471 fJ) and has more bench jitter at tt, and 37 sets draw more than 1 uA with VDDL off
at tt (36 at ss). Two sets meet the rows binding for every converter at the sweep's
benches, and base-43 (MN1 = MN2 2, MP1 1.6, MN5 4.5 um) is the only one within 2 points
of their least worst mismatch (10.59 %, the history mismatch at tt), so the rule selects
it (``results/sweep/frl_lsup_dlim.selection.txt``); signoff's drc passed on its layout
before it was adopted. The cell cannot be the chosen topology.

Its study jitter is 201.3 ps (ss, 165.5 MHz), set by the falling edge's history spread:
n1's high level, reached through MP3's subthreshold current, depends on how long A was
held high, so tpHL spreads by 63.8 ps at tt and 136.2 ps at ss over the DC start, 20 ns
and 2 us (tpLH by 22.8 and 81.5 ps). The ripple alone moves the edges less than the
DCVS's: 20.3/26.1 ps at tt and 34.9/48.2 ps at ss at 15.5 MHz, against 46.5/4.2 and
28.6/24.9 ps. The rising edge's change is quasi-static (22.3 ps between the static VDDH
levels against 20.3 ps under ripple), and the falling edge's is not (4.3 against
26.1 ps), since n1 follows the ripple through the same subthreshold current that sets
its history. Over the sweep the history spreads of the falling edge lie between 40.2 and
71.2 ps at tt and 79.3 and 157.7 ps at ss, so no sizing of this reading removes them.

.. csv-table:: Static slope of tpLH with VDDH (ps/V) of each topology's selected set, VDDH held at the corner's less and plus 5 %, output threshold at half the corner's VDDH, beside the rising edge's ripple peak-to-peak at 15.5 MHz (ps)
   :header: Cell, Set, tt slope, tt ripple, ss slope, ss ripple

   frl_lsup_dcvs, base-08, -29.8, 10.2, +57.7, 19.8
   frl_lsup_idcvs, base-59, -139.8, 45.9, -51.7, 20.2
   frl_lsup_dlim, base-43, +67.6, 20.3, +121.4, 34.9
   frl_lsup_slc, base-18, -1360, 499.4, -2283, 786.2
   sg13g2_LevelUp, kit, +156.4, 51.4, +556.9, 166.4

The jitter at 15.5 MHz follows this slope, since the ripple there is slow against every
delay: the rising edge's peak-to-peak is close to the slope times the ripple's 0.33 V at
tt and 0.30 V at ss (DCVS 46.7 against 46.5 ps at tt; diode-limited 22.3 against 20.3 ps).
A higher VDDH speeds the output stage, which gives the DCVS and the interrupted DCVS
their negative slopes, and strengthens the load against the VDDL-driven pull-down,
which gives the kit's level-up its positive one. The diode-limited converter has the
kit's sign at less than half its size at tt and a fifth at ss, because n1 turns its contending load MP2
off during the edge; its slope ranges from -6.5 to +75.2 ps/V at tt over the sweep, but
stays between +37.7 and +144.0 ps/V at ss, so, as for the DCVS, no set nulls it at both
corners. The split-control cell's slope is ten to twenty times the others', because its
output stage waits for n2 and n4, whose high level follows VDDH only through the
diodes' subthreshold current. The slopes at tt and ss of the diode-limited converter
and at tt of the others come from the sweep tables; those at ss of the DCVS, the
interrupted DCVS and the kit's level-up from the runs named in the section
frl_lsup_idcvs, and that of the split-control cell from ``./frlevel bench frl_lsup_slc
-corner ss -only pair_low,pair_high`` on its extracted netlist at commit d5aa39e.

The diode-limited converter does not buy back the split-control cell's slow nodes: its
extra pull-downs give n3 and n4 a full swing and keep the output stage off the diodes'
nodes, so its delays (669/706 ps at tt) and its ripple jitter are close to the DCVS's,
but n1 and n2 still reach their level through subthreshold current, which now sets the
loads' gates, and so the history spread, and the extra pull-downs fight fully-on loads,
which costs three times the DCVS's energy. With VDDL off it holds no state. The chosen
topology stays ``frl_lsup_dcvs``; the comparison's ranking (``results/comparison.md``)
places the diode-limited converter by its miss of a row that binds every converter.

frl_lsup_slc_iso
----------------

The isolation cell is the split-control cell at its selected set (base-18) with an enable
EN: Y = A and EN. The pull-down of n1, the side that sets Y low, is two hv NMOS in
parallel (MN1 on A_N, MN7 on EN_N), and that of n2 two in series (MN2 on A above MN8 on
EN, joined at n5), so that EN low drives the latch to Y low whatever A is; EN_N comes
from a second thin-oxide inverter on VDDL (MN6, MP6). Once VDDL is off no pull-down
conducts, and the latch holds Y low from VDDH alone. MN1 and MP3 take two fingers, where
the split-control cell's take one, so that their diffusions fit right of the gate
columns that the three new nets push to the right.

.. csv-table:: frl_lsup_slc_iso devices (W and L in um), set base-03 of its sweep
   :header: Device, Type, W / L, Role

   "MN0, MP0", "sg13_lv_nmos, sg13_lv_pmos", "1 / 0.13, 3 / 0.13", "input inverter, A to A_N"
   "MN6, MP6", "sg13_lv_nmos, sg13_lv_pmos", "1 / 0.13, 3 / 0.13", "enable inverter, EN to EN_N"
   MN1, sg13_hv_nmos, "3.5 / 0.45, 2 fingers", "pull-down of n1, gate A_N"
   MN7, sg13_hv_nmos, "3.5 / 0.45, 2 fingers", "pull-down of n1, gate EN_N, in parallel with MN1"
   MN2, sg13_hv_nmos, "4.25 / 0.45, 2 fingers", "pull-down of n2, gate A, above MN8"
   MN8, sg13_hv_nmos, "4.25 / 0.45, 2 fingers", "pull-down of n2, gate EN, in series with MN2"
   "MP1, MP2", sg13_hv_pmos, 0.63 / 0.5, "cross-coupled loads of n3 and n4"
   "MP3, MP4", sg13_hv_pmos, "3 / 0.5, 2 fingers", "diodes from n3 to n1 and n4 to n2"
   MN5, sg13_hv_nmos, "2.5 / 0.6, 2 fingers", "output NMOS, gate n2"
   MP5, sg13_hv_pmos, 1.35 / 0.5, "output PMOS, gate n4"

The series pair's width is the cell's own choice. Twice MN2's width would pass about the
current of the split-control cell's MN2, but n2's larger drain slows the falling edge,
and MN2's own width halves the pull-down and slows the rising one. The six widths of
``cells/frl_lsup_slc_iso/sweep.tcl`` were built, extracted and benched
(``results/sweep/frl_lsup_slc_iso.csv``, ``./frlevel sweep frl_lsup_slc_iso -j 5 -kit
0``, 1657 s on five workers, on the tree of commit 338a94a with the cell's files that
commit 214ce05 then added). 4.25 um has the least worst mismatch over tt, ss at 125 C
and -20 C, tt with VDDL at 1.08 V and the three holds, and the CDL takes it:

.. csv-table:: frl_lsup_slc_iso series pair MN2 = MN8 on the extracted netlist (tpLH/tpHL in ps, mismatch in %), results/sweep/frl_lsup_slc_iso.csv
   :header: "MN2, MN8 (um)", tt, tt mismatch, ss 125 C, ss mismatch, ss -20 C mismatch, VDDL low mismatch, worst with history

   3.5, 2594/2505, 3.50, 5955/4491, 28.04, 26.67, 18.41, 36.20
   4, 2412/2516, 4.21, 5067/4515, 11.51, 10.63, 4.77, 12.87
   4.25, 2345/2523, 7.33, 4779/4529, 5.38, 5.12, 0.37, 8.31
   4.5, 2292/2529, 9.82, 4572/4541, 0.68, 1.00, 4.33, 10.83
   5, 2207/2542, 14.13, 4256/4566, 7.03, 5.63, 10.88, 15.19
   7, 2044/2608, 24.21, 3695/4675, 23.41, 17.84, 24.49, 25.94

tpHL hardly moves with the pair (2505 to 2608 ps at tt), and tpLH falls from 2594 to
2044 ps, so the pair sets where the two edges cross, and that crossing lies at a smaller
width at tt than at ss. The cell is slower than the split-control cell (1840/1967 ps at
tt and 3261/3487 ps at ss for base-18), because its inner nodes carry more wiring: a
column's x serves two nets where one net's Metal2 ends above the other's (the manual's
Layout of a slice chapter, section Columns), which the three new nets need, and the
columns of A_N, n1 and n2 run longer.

.. csv-table:: frl_lsup_slc_iso wiring capacitance (fF, sum of C lines of the extracted netlist) against frl_lsup_slc, commit 214ce05
   :header: Net, frl_lsup_slc_iso, frl_lsup_slc

   A, 10.16, 7.70
   EN, 12.08, none
   a_n, 8.67, 3.24
   en_n, 5.33, none
   n1, 8.69, 4.61
   n2, 8.07, 6.38
   n3, 4.80, 3.25
   n4, 4.42, 2.94
   n5, 2.66, none
   Y, 11.54, 9.04
   largest coupling, "a_n to EN, 3.60", ""

The converter is 7.52 by 42.10 um (316.6 um2, from ``./frlevel build
frl_lsup_slc_iso``). Its three power-sequence runs (the Benches chapter) give Y below
4 uV when EN falls before VDDL goes down and while VDDL comes back with EN low, and
VDDH delivers at most 0.66 nA over the 10 us with VDDL off. When VDDL, A and EN collapse
together from Y high, Y stays at VDDH at every corner: no pull-down is driven once VDDL
is gone. That miss stands in ``signoff/pending``, and the datasheet gives the
sequencing rule (EN falls before VDDL goes down; VDDL is up before EN rises).
``signoff sim signoff/library.toml frl_lsup_slc_iso`` at commit 214ce05.

frl_lsup_dcvs_x4
----------------

The stronger output keeps the earlier schematic of ``frl_lsup_dcvs``, from before its input
was regenerated and its output stage matched (section frl_lsup_dcvs), and every figure of
the x1 in this section is that of the earlier schematic, against which the x4 was sized. The
x4 does not have the mend yet, and its goals against the present x1 miss
(``signoff/pending``).

The stronger output is that earlier DCVS with MN3 and MP3 four times as wide as its
2.1 / 0.6 and 1.1 / 0.5 um, each folded in four fingers of those widths, for loads up to 400 fF. The four times
larger gate load on H_N slows both of its edges, so the inner devices are widened on the
extracted netlist until the delays at 120 fF come within 15 % of the x1's at 30 fF with
the chosen topology's 5 % mismatch target at tt and ss. That target is set at 120 fF
only, for the reason below.

.. csv-table:: frl_lsup_dcvs_x4 devices (W and L in um), set base-10 of its sweep
   :header: Device, Type, W / L, frl_lsup_dcvs, Role

   MN0, sg13_lv_nmos, 2 / 0.13, 1 / 0.13, "input inverter, A to A_N"
   MP0, sg13_lv_pmos, "6 / 0.13, 2 fingers", 3 / 0.13, "input inverter, A to A_N"
   MN1, sg13_hv_nmos, "19.5 / 0.45, 6 fingers", "5.5 / 0.45, 2 fingers", "pull-down of H_N, gate A"
   MN2, sg13_hv_nmos, "6.3 / 0.45, 3 fingers", 2.35 / 0.45, "pull-down of H, gate A_N"
   MP1, sg13_hv_pmos, 2.25 / 0.5, 0.65 / 0.5, "load of H_N, gate H"
   MP2, sg13_hv_pmos, 0.9 / 0.5, 0.3 / 0.5, "load of H, gate H_N"
   MN3, sg13_hv_nmos, "8.4 / 0.6, 4 fingers", 2.1 / 0.6, "output NMOS, gate H_N"
   MP3, sg13_hv_pmos, "4.4 / 0.5, 4 fingers", 1.1 / 0.5, "output PMOS, gate H_N"

The layout takes the x1's recipe unchanged. Its rows are longer with the fingers, and the
converter is 7.52 by 36.90 um (277.5 um2, from ``./frlevel build frl_lsup_dcvs_x4``)
against the x1's 194.2 um2. The total gate area is 21.47 um2 against 6.09 um2. A drives
0.26 um2 of thin-oxide gate and 8.78 um2 of thick-oxide gate (MN1), so the pin
capacitance of A is 59.1 fF in the typical library, more than twice the x1's 22.9 fF.

.. csv-table:: frl_lsup_dcvs_x4 wiring capacitance against frl_lsup_dcvs (fF, sum of the C lines of the extracted netlist that touch the net), extracted at set base-10
   :header: Net, frl_lsup_dcvs_x4, frl_lsup_dcvs

   A, 9.45, 6.61
   A_N, 6.24, 3.98
   H, 4.07, 2.91
   H_N, 8.74, 3.58
   Y, 9.75, 7.38
   largest coupling, "H_N to Y, 1.31", "A to A_N, 0.92"

Load of the target
~~~~~~~~~~~~~~~~~~

The first sizing scaled the inner devices by three (MN1 16.5, MP1 1.95, MN2 7.05, MP2
0.9, MN0 2 and MP0 6 um). On its extracted netlist at tt, ``./frlevel bench
frl_lsup_dcvs_x4 -corner tt -load 120`` gave 503.9/501.4 ps (0.51 % mismatch), and the
same bench without ``-load``, at 30 fF, gave 321.8/419.5 ps (26.4 %), on the tree of
commit 994e1dd with changes. Between the two loads tpLH grows by 2.02 ps per fF and tpHL by 0.91 ps per fF:
with MN3 and MP3 held at four times the x1's, the output PMOS charges Y more slowly than
the output NMOS discharges it, as in the x1, whose edges match at 30 fF for the same
reason. No inner sizing changes these slopes, and 90 fF of them move the difference of the
edges by about 100 ps, five times the 5 % of the mean delay. The mismatch target of the
x4 is therefore held at 120 fF, the load it is built for, by goals of
``signoff/cells.toml``, and its rows at 30 fF record mismatch as a stretch.

Sweep
~~~~~

Two passes of the history run alone at tt, ss and ss at -20 C, over 27 sets each, found
the valley where the edges match at tt and ss. Their tables were written under
``build/`` and are not committed. The committed table, ``results/sweep/frl_lsup_dcvs_x4.csv``,
holds 17 sets along that valley with every bench of the study at 120 fF (``./frlevel
sweep frl_lsup_dcvs_x4 -j 7 -kit 0``, 1710 s on seven workers, on the tree of commit
994e1dd with changes). The set taken is the one with the least study jitter (section
Study) among those whose mismatch over the DC start, 20 ns and 2 us holds is at most 5 %
at tt, at ss at 125 C and at ss at -20 C, and whose delays at tt and ss lie within 15 % of
the x1's at 30 fF (533.7/538.1 ps at tt, 996.6/1023.0 ps at ss), ties inside 0.5 ps going
to the lower energy. That is base-10, with a study jitter of 121.1 ps against the x1's
137.064 ps at base-84, and 0.46 % mismatch at tt with VDDL at 1.08 V. base-14 has 112.4 ps but misses 5 % at ss at -20 C with 5.11 %.
The netlist that ``signoff extract`` writes from the committed cell has the checksum of
base-10's row.

.. csv-table:: frl_lsup_dcvs_x4 sets at 120 fF (tpLH/tpHL in ps, mismatch with the holds in %, study jitter in ps, energy at tt in fJ), results/sweep/frl_lsup_dcvs_x4.csv
   :header: Set, MN1, MP1, MN2, tt, tt mismatch, ss 125 C, ss mismatch, ss -20 C mismatch, study jitter, energy

   base-01, 16.5, 1.95, 5.4, 502.9/539.3, 6.98, 950.4/1060.9, 10.99, 10.94, 126.5, 1340.8
   base-02, 16.5, 1.95, 5.85, 503.2/525.1, 4.25, 952.0/997.6, 4.68, 4.50, 126.3, 1340.9
   base-03, 16.5, 1.95, 6.3, 503.5/514.4, 2.15, 953.4/951.9, 0.16, 0.32, 126.1, 1341.7
   base-04, 16.5, 2.1, 5.4, 509.7/525.3, 3.02, 979.7/1035.8, 5.57, 5.96, 134.6, 1353.8
   base-05, 16.5, 2.1, 5.85, 510.0/511.1, 0.21, 981.6/973.5, 0.83, 0.57, 134.2, 1354.0
   base-06, 16.5, 2.1, 6.3, 510.3/500.2, 2.01, 983.3/928.2, 5.77, 5.51, 133.9, 1354.9
   base-07, 16.5, 2.25, 5.4, 517.0/513.4, 0.71, 1012.4/1014.2, 0.18, 0.97, 143.6, 1368.5
   base-08, 16.5, 2.25, 5.85, 517.4/498.9, 3.64, 1014.7/952.7, 6.31, 5.64, 143.4, 1368.8
   base-09, 16.5, 2.25, 6.3, 517.7/487.9, 5.93, 1016.9/907.8, 11.33, 10.67, 143.3, 1370.0
   base-10, 19.5, 2.25, 6.3, 487.7/497.4, 1.96, 907.7/927.4, 2.16, 0.50, 121.1, 1365.3
   base-11, 19.5, 2.25, 7.05, 488.1/483.8, 0.87, 909.5/873.8, 4.00, 6.58, 120.6, 1367.8
   base-12, 19.5, 2.4, 6.3, 493.1/486.2, 1.41, 931.4/909.0, 2.43, 4.95, 128.1, 1379.4
   base-13, 19.5, 2.4, 7.05, 493.5/472.7, 4.32, 933.5/855.5, 8.72, 11.16, 127.8, 1382.1
   base-14, 22.5, 2.4, 7.2, 474.1/479.0, 1.04, 861.7/863.7, 0.23, 5.11, 112.4, 1381.7
   base-15, 22.5, 2.4, 8.1, 474.4/468.6, 1.24, 863.1/824.1, 4.62, 9.81, 112.0, 1385.7
   base-16, 22.5, 2.55, 7.2, 478.4/468.7, 2.06, 880.1/847.0, 3.84, 9.27, 117.6, 1395.6
   base-17, 22.5, 2.55, 8.1, 478.8/458.0, 4.42, 881.7/807.2, 8.82, 14.08, 117.1, 1399.7

A wider MN1 speeds tpLH at ss most, where the pull-down of H_N has the least overdrive
against MP1, and slows tpHL a little through its drain on H_N. A wider MP1 speeds tpHL
and slows tpLH, both most at ss. A wider MN2 speeds tpHL at ss far more than at tt,
because it fights MP2 with the same small overdrive. Along the valley a wider MN1 takes a
wider MP1 and MN2, and lowers the study jitter, which the ripple at 615.5 MHz sets at ss.
The figures of the committed cell at 30 and 120 fF at every corner are in its datasheet,
and beside the x1's in ``results/comparison.md``, section Stronger output.
