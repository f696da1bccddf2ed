Earlier sizing runs
===================

These runs chose the sizes that the cells had before the study (Level-converter sizing,
section Study). They are kept as they were written, with their benches and runs, and
the study supersedes them where it names a selected set.

frl_lsup_dcvs
-------------

Options tried on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

About 400 runs of ``./frlevel size`` on trial recipes and netlists, each
built and extracted, chose the layout and then the sizes. The sweeps ran the
four target conditions; the last sweep and the candidates ran all seven.
"First" sizes are those of the first sizing; P0 is MN1 3.5, MN2 1.8, MP1 0.5,
MN3 2.0, MP3 1.0 um; F3 is MN1 4.8 (2 fingers), MN2 2.2, MP1 0.6, MN3 2.3,
MP3 1.1 um. Mismatch is signed, in % at tt, ss, tt_vddl_low and ss_cold.

.. csv-table:: frl_lsup_dcvs layouts tried
   :header: Layout, Sizes, tt tpLH/tpHL (ps), Mismatch (%), Worst (%), Kept

   first recipe, first, 784/1069, "-30.8, -26.5, -24.0, -24.2", 30.8, "no, the starting point"
   first recipe, present, 608/743, "-20.0, -15.6, -13.2, -16.7", 20.0, "no, shows the layout's share"
   "S1: pull-downs {MN3 MN1 MN2} just above loads {MP1 MP2 MP3}, H at 3.72 and 6.92, H_N at 4.60", first, 667/756, "-12.5, -13.5, -12.2, -12.2", 13.5, "no, but the four conditions came within 1.3 points"
   "S1 with pull-downs {MN1 MN3 MN2}, loads {MP2 MP1 MP3}", first, 674/768, "-13.1, -13.8, -12.4, -12.4", 13.8, no
   "S1 with H at 3.72 and 5.40", P0, 685/693, "-1.2, -1.9, +0.3, +0.8", 1.9, "no, 0.70 fF from h to h_n and slower"
   "S1 with pull-downs {MN2 MN1 MN3}", P0, 663/695, "-4.7, -8.4, -6.2, -6.4", 8.4, no
   "S1, stack 4 um lower", P0, 668/660, "+1.2, -0.9, +1.0, +1.5", 1.5, taken into the present recipe
   "S1, stack 6 and 8 um lower", P0, "669/657, 672/658", about +2, "2.2, 2.5", "no, longer A"
   "S1, loads {MP2 MP1 MP3}", P0, 674/678, "-0.7, -2.8, -0.7, -0.3", 2.8, no
   "output PMOS in a group of its own above the pull-downs", P0, 672/701, "-4.2, -6.3, -4.0, -3.7", 6.3, "no, longer H_N"
   "both output devices in groups of their own below the loads", P0, 707/703, "+0.5, -1.5, +0.5, +1.1", 1.5, "no, slower, 4.71 fF on h_n"
   "S1, MN1 folded; MN1 and MN2 folded", P0, "654/659, 657/667", "ss_cold -6.6; -11.6", "6.6, 11.6", "MN1 folded after re-sizing"
   "present recipe with pull-downs {MN3 MN1 MN2}", F3, 566/569, "-0.5, -0.4, +0.5, -2.6", 2.6, "no, longer A"
   present recipe, F3, 565/567, "-0.3, -0.3, +0.5, -2.5", 2.5, yes

.. csv-table:: frl_lsup_dcvs sweeps (W in um; devices not named keep the first sizes)
   :header: Layout, Grid, Points, Best (worst mismatch %, tt tpLH/tpHL ps)

   S1, one device at a time, 13, "2.4, 696/703 (MN3 1.2)"
   S1, "MP3 1.2 to 2.0, MN3 1.2 to 2.4", 12, "4.5, 658/688"
   S1, "MN1 3 and 4, MN2 2 and 3, MP1 0.4 to 0.8, MP3 1.2 and 1.6, MN3 1.6 to 2.4", 72, "4.5; 8.3 at 587/630"
   S1, "MN1 3.5 and 4.4, MP1 0.4 and 0.5, MN2 2 and 2.5, MP3 1.0 to 1.6, MN3 2.4 to 4.0", 72, "6.2, 662/704"
   "stack lowered, input raised", "MN1 3.5 and 4.4, MP1 0.5 and 0.6, MN2 1.8 and 2.2, MP3 1.0 to 1.8, MN3 2 to 4", 72, "2.2, 668/655; 5.4 at 633/634"
   "same, all seven conditions", "MN1 3.9 to 4.4, MN2 1.9 to 2.1, MP3 1.0 and 1.1, MN3 1.8 to 2.2, MP1 0.5", 54, "3.5, 650/643"
   "same, MN1 folded", "MN1 3.9 to 5.0, MN2 2.0 and 2.2, MP1 0.5 and 0.6, MN3 2.0 and 2.2, MP3 1.1", 24, "3.2, 589/599"
   present, "MN1 4.6 and 5.0, MN2 2.1 and 2.3, MN3 2.2 and 2.5, MP3 1.0 and 1.2, MP0 2 and 3, MP1 0.6", 32, "2.2, 564/574"
   present, five points fitted to the last sweep, 5, "1.2, 547/548 (kept); 1.4, 552/551; 1.5, 560/558"

The first sweep of 64 width sets on the first layout had found no sizing under
14.8 % worst, because 10 % less VDDL moved the mismatch by about 27 points
(design review finding 13). That swing came with the wiring of the first
layout. With the present layout the four target conditions lie within 2 to 3
points of each other at every sizing tried.

The kept sizing stays sensitive to the ratio of the pull-downs to the loads.
Changing one width by 10 % at a time, on the extracted netlist, takes the
worst mismatch of the four target conditions to 7.3 to 11.2 % for MN1, MN2 or
MP1, to about 6 % for MP3 and to 3.6 to 5.5 % for MP2 and MN3; the input
inverter moves it by less than 0.5 point.

First sizing on the CDL
~~~~~~~~~~~~~~~~~~~~~~~

The first sizing was chosen on the CDL before any layout existed (run on
2026-12-19). A first trial (pull-downs 2.0/0.45 both, loads 0.4/0.5 both,
output inverter 1.9/0.6 and 3.9/0.5, input inverter 1/2) gave 724/778 ps at tt
and a worst mismatch of 23.9 % (ss_cold). A grid of 864 points and a finer one
of 1152 points then found several points within 5 %, of which this one was
kept (first sizing above: 566/577 ps at tt, worst 1.8 % on the CDL). The
same CDL bench on the kit's level-up gave 619/709 ps at tt and a worst of
19.9 % (ss_cold).

frl_lsup_slc
------------

Sizing runs
~~~~~~~~~~~

The sizes were found in three steps, all with the bench of this page:

1. A sweep on the CDL: 70 width sets and options, each written as a CDL variant
   with every device in one finger and benched through ``frlevel::size::deck``, the
   deck of ``./frlevel size -schematic``, at tt, tt_vddl_low, ss and ss_cold; the
   last twelve also with the history edge, at tt and ss_cold. Run on 2026-12-20.
2. A sweep on the extracted netlist: 56 width sets, each written into the CDL of a
   copy of the tree at commit dd7bdbb and benched there by ``./frlevel size
   frl_lsup_slc`` at the four target conditions, which builds and extracts it; then
   seven sets and options with ``-history`` in copies of commit 81babbc. A device
   wider than its row allows is folded into as many fingers as it needs. Run on
   2026-12-20.
3. ``./frlevel size frl_lsup_slc -history`` and ``-schematic -history`` on the
   present CDL and recipe (commit 597d08c).

Mismatch is signed, tpLH - tpHL in % of the mean. Qfall is the charge from VDDH over
the falling edge, all of which is crowbar or inner-node charge since the load
draws none from VDDH then. History is the spread of tpLH after A was held low for
20 ns, 2 us and from the DC state.

.. csv-table:: frl_lsup_slc on the CDL (W in um: pull-downs, MP1 and MP2, diodes, MN5, MP5)
   :header: Sizes, tt tpLH/tpHL (ps), "Mismatch, tt / tt_vddl_low / ss / ss_cold (%)", tt Qfall (fC), Kept

   "2, 0.6, 0.6, 1, 2 (first guess)", 2850/3176, "-10.8, -4.9, -11.7, no switch at ss_cold", 92.8, no
   "4, 0.6, 0.3, 1, 2", none, "no switch at any condition", , "no, diodes too narrow"
   "4, 0.3, 0.6, 1, 2", 1615/2705, "-50.4, -48.8, -57.1, -32.3", 50, no
   "4, 0.6, 1.2, 1, 2", 1457/1980, "-30.4, -28.2, -33.6, -15.5", 63, no
   "3, 0.5, 1.2, 2.5, 1.5", 1602/1797, "-11.5, -7.4, -13.2, -0.8", 64, no
   "3, 0.8, 1.5, 1.5, 1.5", 1676/1660, "+0.9, +4.3, +0.5, +13.9", 72, no
   "3, 0.8, 2.5, 1.5, 1.5", 1405/1426, "-1.5, +2.8, -1.2, +7.5", 68, "best on the CDL; +0.9, +7.5, +3.2, +15.3 extracted"
   "3.5, 0.63, 3, 3.25, 1.35 (present)", 1401/1428, "-1.9, +3.2, -2.5, +4.8", 76.3, "yes, chosen extracted"

Wider diodes speed both edges; stronger cross-coupled devices slow tpLH and speed
tpHL; a stronger output PMOS speeds tpLH and slows tpHL against it. The best CDL
sizing moved by up to 7.8 points when extracted, and most at ss_cold.

.. csv-table:: frl_lsup_slc on the extracted netlist (W in um as above)
   :header: Sizes, tt tpLH/tpHL (ps), "Mismatch, tt / tt_vddl_low / ss / ss_cold (%)", Worst (%), Kept

   "3, 0.8, 2.5, 1.5, 1.5", 1979/1961, "+0.9, +7.5, +3.2, +15.3", 15.3, no
   "3, 0.6, 2.5, 1.5, 1.3", 1952/2055, "-5.1, -1.0, -5.6, +5.4", 5.6, no
   "2.5, 0.55, 3, 3, 1.3", 1984/2055, "-3.5, +4.7, -1.2, +5.1", 5.1, no
   "2.5, 0.55, 3, 3.25, 1.35", 1969/2060, "-4.6, +4.3, -1.9, +4.0", 4.6, no
   "MN2 4, MN1 2.5; 0.55, 3, 3.25, 1.35", 1788/2152, "-18.5, -16.5, -22.6, -11.2", 22.6, "no, a wider MN2 alone"
   "MN1 4, MN2 2.5; 0.55, 3, 3.25, 1.35", 1993/1962, "+1.6, +13.7, +7.1, +11.3", 13.7, "no, a wider MN1 alone"
   "3.5, 0.6, 3, 3.25, 1.35", 1862/1989, "-6.6, -1.1, -6.6, +1.4", 6.6, no
   "3.5, 0.63, 3, 3.25, 1.35", 1875/1958, "-4.3, +1.2, -4.1, +3.9", 4.3, yes
   "3.5, 0.66, 3, 3.25, 1.35", 1889/1931, "-2.2, +3.5, -1.7, +6.3", 6.3, no
   "4.5, 0.7, 3, 3.25, 1.35", 1818/1866, "-2.6, +0.4, -3.6, +4.5", 4.5, "no, larger for 0.2 points"
   "2.5, 0.55 at 0.6 um long, 3, 3.25, 1.35", 1972/2333, "-16.8, -8.6, -15.2, -8.3", 16.8, no

The four target conditions keep a spread of about 8 points at every sizing tried
on the extracted netlist (tt most negative, tt_vddl_low and ss_cold most
positive), so 4.3 % is close to the least worst that these five widths give. A
lower VDDL slows tpLH more than tpHL: tpLH's first stage is the VDDL-driven MN2
fighting MP2 through MP4, while after MN1's first stage tpHL runs on VDDH-driven
devices.

The two weaknesses
~~~~~~~~~~~~~~~~~~

Finding 6, the falling-edge overlap, and finding 5, tpLH against the time A was
held low, were run with ``-history`` on the extracted netlist, with the diode
width against the output NMOS gate, and with a defined high level for N1 and N2.

.. csv-table:: Diode width against the output NMOS gate, extracted (present sizes but the column named)
   :header: Diodes / MN5 (um), "Mismatch, tt / tt_vddl_low / ss / ss_cold (%)", "Qfall, tt / ss_cold (fC)", "History, tt / ss / tt_vddl_low / ss_cold (ps)", Kept

   2 / 3.25, "+2.4, +7.2, +1.5, +13.9", "108.1 / 92.7", "428 / 688 / 550 / 2023", no
   3 / 3.25, "-4.3, +1.2, -4.1, +3.9", "109.7 / 92.9", "266 / 467 / 370 / 990", yes
   4 / 3.25, "-7.4, -0.6, -6.7, +0.8", "118.1 / 99.9", "264 / 487 / 392 / 1026", no
   3 / 2, "-7.3, -3.2, -7.7, +1.6", "97.8 / 84.2", "253 / 431 / 344 / 953", no

A wider diode against the same output NMOS gate shortens the history spread up to
3 um, then adds inner-node charge; a smaller MN5 gate lowers Qfall by 12 fC but
moves the mismatch by 3 points. 2 um diodes lengthen the spread by 60 % at tt and
put ss_cold at 13.9 %.

A defined high level for N1 and N2 was tried as a keeper on each side: a
thick-oxide PMOS from N4 to N2 with its gate on N1 (MK1), and from N3 to N1 with
its gate on N2 (MK2), in the VDDH well. With A low, N1 is at 0 and MK1 holds N2 at
N4, that is VDDH, instead of a diode drop below it reached through the diode's
subthreshold current; with A high, N1 is high and N4 low, so MK1 is off. Two other
forms were run on the CDL only: a keeper from VDDH to N2 gated by N3 (and to N1 by
N4), and a thick-oxide NMOS clamp from N3 to N1 gated by A_N (and N4 to N2 by A),
which defines the low level of N3 and N4 instead.

.. csv-table:: Defined levels for the inner nodes
   :header: Option, Netlist, tt tpLH/tpHL (ps), "Mismatch, tt / ss_cold (%)", "Qfall, tt (fC)", "History, tt / ss_cold (ps)", Kept

   none (present), CDL, 1442/1478, "-2.5, +3.7", 78, "109 / 326", yes
   "MK1, MK2 0.3 / 0.5", CDL, 1510/1585, "-4.9, +3.7", 98, "62 / 224", no
   "MK1, MK2 0.3 / 2", CDL, 1699/2056, "-19.0, -10.2", 122, "65 / 236", no
   "VDDH keepers gated by N3 and N4, 0.3 / 2", CDL, 1656/1694, "-2.3, +5.4", 107, "172 / 609", no
   "NMOS clamps, 0.3 / 0.6", CDL, 1781/2274, "-24.3, -23.9", 163, "34 / 74", "no, 290 fC at ss_cold"
   "NMOS clamps, 0.3 / 2", CDL, 2007/2557, "-24.1, -21.9", 178, "34 / 75", no
   none (present), extracted, 1875/1958, "-4.3, +3.9", 109.7, "266 / 990", yes
   "MK1, MK2 0.3 / 0.5", extracted, 2138/2509, "-16.0, -9.3", 165.2, "176 / 743", no
   "MK1, MK2 0.3 / 1", extracted, 2308/2754, "-17.6, -10.6", 174.8, "215 / 985", no
   "MK1, MK2 0.5 / 0.5", extracted, 2084/2476, "-17.2, -10.9", 171.6, "155 / 643", no

The CDL rows have the present widths with every device in one finger (the present
CDL folds MP4 and MN5 in two, which gives 1401/1428 ps at tt), the extracted rows
the present recipe with MK2 after MP3 and MK1 after MP4 in the load group. On the
extracted netlist the 0.3 / 0.5 um keeper shortened the history spread by 34 % at
tt and 25 % at ss_cold, slowed tpLH by 14 % and tpHL by 28 %, and drew 55 fC more
on the falling edge. It was not kept; with it the mismatch would need a new
balance. The clamps remove
most of the history but make the cell a DCVS with diodes: 24 % mismatch and
up to 317 fC. One more option was run on the CDL only (2026-12-20, same sweep): each diode with
its bulk on its own source instead of VDDH, which removes the body effect from the
diode drop. At the present widths it gave 988/992 ps at tt (-0.4 %), but +12.1 % at
tt_vddl_low and +12.7 % at ss_cold, and a history spread of 135 ps at tt and 558 ps
at ss_cold against 109 and 326 ps. It needs a well of its own on N3 and on N4, each
with a ring tapped from its inner net, which the layout generator does not draw (a
ring reaches a supply rail), and whose junction adds to N3 and N4. It was not kept.

The history spread of the present cell is a listed weakness: at
ss_cold tpLH is 4146 ps from the DC state, 3156 ps after 20 ns and 3413 ps after
2 us. Liberty and signoff's arcs check start every edge from the DC state, so the
committed tables give the slowest tpLH.


frl_lsdn
--------

Options tried on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

About 810 runs of ``./frlevel size`` on trial recipes and netlists chose the
sizes, first with a thin-oxide MP2 as in the first sizing. The reason for the
miss is MP1: its gate drive is VDDL, close to its threshold, so A_N rises
(and Y falls) with a speed that depends strongly on VDDL, process and
temperature, while MN1 is driven at VDDH. Two things then pull against each
other. The thin-oxide gates of the second inverter must be large to hold A_N's
overshoot and undershoot within 1.65 V, which slows both edges, and a thin-oxide
PMOS tracks VDDL and temperature differently from MP1, so tt and ss stayed
about 13 points apart in every thin-oxide sizing that kept a margin. A thick
MP2 tracks MP1, and the stress on MP2's gate is gone.

.. csv-table:: frl_lsdn options (W/L in um, MN1 0.3/0.6 unless stated; mismatch signed, in % at tt, ss, tt_vddl_low, ss_cold; lv max at ff)
   :header: MP1, MN2, MP2, Layout, tt tpLH/tpHL (ps), Mismatch, Worst, lv max (V), Kept

   2/0.5, 2.5/0.3, 1/0.8 lv, first, 1019/895, "+13.0, +12.1, -8.8, -41.4", 41.4, 1.681, "no, the starting point"
   2/0.5, 2.5/0.3, 1/0.8 lv, "first, A_N at 4.80", 997/806, "+21.2, +21.5, +1.0, -32.1", 32.1, 1.541, "no, layout only"
   2/0.5, 2.5/0.3, 1/0.8 lv, "inputs on top, A_N at 4.20", 1013/776, "tt +26.5, ss_cold -25.8", 27.3, 1.508, "no, the layout moves the stress, not the mismatch"
   4/0.5, 2/1, 1/0.3 lv, inputs on top, 767/637, "+18.5, +14.7, -1.1, -23.8", 23.8, 1.608, no
   "6/0.5, 2 fingers", 0.5/2, 1/1 lv, inputs on top, 1435/1299, "+9.9, -1.2, +2.7, -8.7", 9.9, 1.574, "no, best of a 324-point grid"
   8/0.5, 0.5/1, 0.5/0.2 lv, inputs on top, 631/587, "+7.2, -3.9, +0.6, -4.9", 7.2, 2.030, "no, a short second stage breaks the limit"
   8/0.5, 0.5/3, 0.85/1 lv, inputs on top, 1757/1664, "+5.4, -7.9, +0.6, -5.1", 7.9, 1.618, "no, 0.032 V of margin"
   8/0.5, 0.5/4, 1.7/3 lv, inputs on top, 3664/3438, "+6.4, -6.0, +2.0, -4.2", 6.4, 1.796, "no, Y overshoots through MP2's gate"
   "8/0.5, 2 fingers", 0.5/3, 1.2/1.5 lv, "PMOS on top, A_N at 4.50", 1996/1871, "+6.5, -6.4, +1.1, -6.1", 6.5, 1.577, "no, best thin-oxide point, twice as slow"
   2/0.5, 1/1, "3.15/0.45 hv", "PMOS on top, A_N at 4.20", 982/963, "+2.0, -1.7, -2.6, +3.4", 3.4, 1.571, "no, slower"
   3/0.5, 1/1, "4.4/0.45 hv, 2 fingers", "PMOS on top, A_N at 4.20", 853/824, "+3.5, -0.6, -2.9, +1.4", 3.5, 1.560, yes

The grids with a thin-oxide MP2 covered MP1 2 to 12 um, MN2 0.3 to 2 um wide
at 0.3 to 4 um long, MP2 0.5 to 3 um wide at 0.2 to 3 um long, and MN1 0.6
and 1.2 um long: a coarse grid of 324 points, a second of 108, about 240
points that solved MP2's width for the least worst mismatch, and 22 layout
variants. The best thin-oxide point that kept 0.05 V of margin had a worst
of 6.5 %. With a thick-oxide MP2, 49 points were run.

First sizing on the CDL
~~~~~~~~~~~~~~~~~~~~~~~

The first sizing was chosen on the CDL before any layout existed (run on
2026-12-19), over about 2400 points with a thin-oxide second inverter. No point
met 5 % at all four conditions; the one kept had a worst of 27.5 % on the CDL
and 1.551 V at ff. The kit's ``sg13g2_LevelDown`` widths on the same CDL bench,
at this project's thick-oxide lengths and without the kit's secondary
protection, gave 88/479 ps at tt (138 % mismatch) and put 1.954 V across a
thin-oxide device.
