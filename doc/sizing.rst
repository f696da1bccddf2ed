Level-converter sizing
======================

The device sizes of ``frl_lsup_dcvs`` and ``frl_lsdn`` were chosen by
schematic simulation. The netlists are ``cells/frl_lsup_dcvs/frl_lsup_dcvs.cdl``
and ``cells/frl_lsdn/frl_lsdn.cdl``. Both cells have the pin order
``A Y VDDL VDDH VSS IOVSS``, Y follows A, IOVSS connects to nothing inside and
every NMOS bulk is on VSS. No layout exists yet, so every figure below is from
the schematic without parasitics.

Testbench
---------

``./frlevel size CELL`` is run from the repository root. It reads the
devices from ``cells/CELL/CELL.cdl`` and the conditions from ``corners.tcl``,
writes one ngspice run per condition under ``build/size/CELL/CONDITION/`` and
prints one row per condition. Up to ``nproc`` runs go in parallel (``-j N``
lowers the limit), each single-threaded. Condition names given after the cell
restrict the run to those conditions. The script exits non-zero if an ngspice
run fails or a measurement is missing, and prints ``missing`` in its place.

The bench drives A from an ideal source with ramps of 125 ps rail to rail
(100 ps from 10 to 90 %), toggling every 20 ns from a DC operating point with A
low, followed by one pair of 20 ps rail-to-rail edges. A swings to VDDL for
``frl_lsup_dcvs`` and to VDDH for ``frl_lsdn``. Y is loaded with 30 fF. The
maximum time step is 20 ps.

.. list-table:: Measurements
   :header-rows: 1

   * - Column
     - Definition
   * - tpLH, tpHL
     - A crossing half its rail to Y crossing half its rail, on the second
       rising and second falling 125 ps edge
   * - mismatch
     - tpLH - tpHL in ps, and its magnitude in % of (tpLH + tpHL) / 2
   * - I(VDDL), I(VDDH)
     - supply current at the DC operating point with A low and with A high
   * - switched
     - yes if Y crosses half its rail within 10 ns of each of the four
       125 ps edges and the DC levels of Y are within 10 % of the rails
   * - lv max
     - largest voltage between any two terminals of any thin-oxide device
       over the whole transient, including the 20 ps edges
   * - A_N max, min
     - extremes of a non-port net that drives a thin-oxide gate
       (``frl_lsdn`` only)

The supplies come from the ``vddl`` and ``vddh`` keys of each condition.

.. list-table:: Conditions
   :header-rows: 1

   * - Condition
     - MOS models
     - VDDL (V)
     - VDDH (V)
     - Temperature (C)
   * - tt
     - mos_tt
     - 1.20
     - 3.30
     - 25
   * - ss
     - mos_ss
     - 1.08
     - 3.00
     - 125
   * - ff
     - mos_ff
     - 1.32
     - 3.60
     - -40
   * - tt_vddl_low
     - mos_tt
     - 1.08
     - 3.30
     - 25
   * - ss_cold
     - mos_ss
     - 1.08
     - 3.00
     - -20
   * - sf_wide_cold
     - mos_sf (slow NMOS, fast PMOS)
     - 1.08
     - 3.60
     - -40
   * - sf_wide_hot
     - mos_sf (slow NMOS, fast PMOS)
     - 1.08
     - 3.60
     - 125

.. list-table:: Targets
   :header-rows: 1

   * - Quantity
     - Limit
     - Conditions
   * - abs(mismatch)
     - 5 % of the mean delay
     - tt, ss, ss_cold, tt_vddl_low
   * - switched
     - yes
     - all
   * - static current per supply
     - 1 nA at tt, 50 nA at ss
     - tt, ss
   * - voltage across a thin-oxide device
     - 1.65 V
     - all, checked at ff with the 20 ps edges

Thick-oxide devices whose gate can reach VDDH are at least 0.6 um (NMOS) and
0.5 um (PMOS) long. The thick-oxide pull-downs of ``frl_lsup_dcvs`` have gates
that swing only to VDDL and use 0.45 um.

The figures in the two result tables were produced by
``./frlevel size frl_lsup_dcvs`` and ``./frlevel size frl_lsdn``
(schematic, ngspice-45, the SG13G2 MOS corner libraries installed under
``$PDK_ROOT/ihp-sg13g2``, run on 2026-12-19) with the netlists as committed.
The search figures come from the same bench run on trial netlists.

frl_lsup_dcvs
-------------

A thin-oxide inverter on VDDL makes A_N. Two thick-oxide pull-downs, gated by
A and A_N, pull down H_N and H against two cross-coupled thick-oxide PMOS
loads on VDDH. H_N drives the output inverter on VDDH. The rising output
follows one pull-down fight (MN1 against MP1) and the output PMOS. The falling
output follows the input inverter, the other fight (MN2 against MP2), the
weak load MP1 charging H_N, and the output NMOS. MN1 is wider than MN2 because
H_N also carries the output inverter's gate.

.. list-table:: frl_lsup_dcvs devices
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Role
   * - MN0
     - sg13_lv_nmos
     - 1.0
     - 0.13
     - input inverter, A to A_N
   * - MP0
     - sg13_lv_pmos
     - 2.0
     - 0.13
     - input inverter, A to A_N
   * - MN1
     - sg13_hv_nmos
     - 3.0
     - 0.45
     - pull-down of H_N, gate A
   * - MN2
     - sg13_hv_nmos
     - 2.0
     - 0.45
     - pull-down of H, gate A_N
   * - MP1
     - sg13_hv_pmos
     - 0.4
     - 0.5
     - load of H_N, gate H
   * - MP2
     - sg13_hv_pmos
     - 0.3
     - 0.5
     - load of H, gate H_N
   * - MN3
     - sg13_hv_nmos
     - 0.8
     - 0.6
     - output inverter, H_N to Y
   * - MP3
     - sg13_hv_pmos
     - 0.8
     - 0.5
     - output inverter, H_N to Y

The total gate area is 3.87 um2. The kit's ``sg13g2_LevelUp`` has 5.57 um2 of
gate area. Its bounding box (about 95 um2) can only be compared once a layout
exists.

.. list-table:: frl_lsup_dcvs results (``./frlevel size frl_lsup_dcvs``)
   :header-rows: 1

   * - Condition
     - tpLH (ps)
     - tpHL (ps)
     - Mismatch (ps)
     - Mismatch (%)
     - A low I(VDDL), I(VDDH) (nA)
     - A high I(VDDL), I(VDDH) (nA)
     - Switched
     - lv max (V)
   * - tt
     - 566
     - 577
     - -11
     - 1.8
     - 0.057, 0.001
     - 0.072, 0.000
     - yes
     - 1.319
   * - ss
     - 1065
     - 1081
     - -16
     - 1.5
     - 0.187, 0.047
     - 0.765, 0.029
     - yes
     - 1.225
   * - ff
     - 363
     - 370
     - -8
     - 2.1
     - 0.104, 0.002
     - 0.032, 0.001
     - yes
     - 1.397
   * - tt_vddl_low
     - 715
     - 718
     - -2
     - 0.3
     - 0.044, 0.001
     - 0.064, 0.000
     - yes
     - 1.214
   * - ss_cold
     - 832
     - 821
     - 11
     - 1.3
     - 0.006, 0.000
     - 0.000, 0.000
     - yes
     - 1.243
   * - sf_wide_cold
     - 774
     - 891
     - -117
     - 14.1
     - 0.028, 0.000
     - 0.006, 0.000
     - yes
     - 1.223
   * - sf_wide_hot
     - 1033
     - 1134
     - -101
     - 9.3
     - 0.594, 0.186
     - 10.234, 0.102
     - yes
     - 1.208

Every target is met. The mismatch at sf_wide_cold and sf_wide_hot has no
target and is given for reference.

Search
~~~~~~

The first trial (pull-downs 2.0/0.45 both, loads 0.4/0.5 both, output inverter
1.9/0.6 and 3.9/0.5, input inverter 1/2) gave 724/778 ps at tt and a mismatch
of 7.3 % at tt, 7.7 % at ss, 12.9 % at tt_vddl_low and 23.9 % at ss_cold. The
fights depend on VDDL and temperature much more than the load and output
stages do, so the rising delay moves against the falling one across
conditions.

A grid of 864 points (MN1 3 to 6 um, MN2 2 to 4 um, MP1 0.4 to 1.0 um, MP2 0.3
and 0.4 um, MN3 and MP3 1 to 3 um, input inverter 1/2) gave at best 6.5 % over
the four mismatch conditions. A finer grid of 1152 points (MN1 2.5 to 4 um,
MN2 1.5 to 2.5 um, MP1 0.3 to 0.5 um, MP2 0.3 um, load length 0.5 and 0.7 um,
MN3 0.8 to 1.6 um, MP3 0.6 to 1.3 um) found several points within 5 %.

.. list-table:: frl_lsup_dcvs candidates (W in um, worst of the four mismatch conditions)
   :header-rows: 1

   * - Name
     - MN1, MN2
     - MP1, MP2 (L)
     - MN3, MP3
     - tt tpLH/tpHL (ps)
     - Worst mismatch (%)
     - Gate area (um2)
     - Kept
   * - A
     - 3, 1.5
     - 0.5, 0.3 (0.7)
     - 1.6, 0.8
     - 636/624
     - 1.9
     - 4.33
     - no
   * - B
     - 3, 2
     - 0.4, 0.3 (0.5)
     - 0.8, 0.8
     - 566/577
     - 1.8
     - 3.87
     - yes
   * - C
     - 2.5, 1.5
     - 0.4, 0.3 (0.7)
     - 1.6, 0.8
     - 662/655
     - 2.1
     - 4.04
     - no
   * - D
     - 2.5, 2
     - 0.3, 0.3 (0.5)
     - 1.0, 0.8
     - 593/597
     - 3.5
     - 3.71
     - no
   * - E
     - 3.5, 2
     - 0.4, 0.3 (0.5)
     - 1.6, 1.0
     - 539/555
     - 4.2
     - 4.68
     - no

B is kept. Of the two candidates under 4 um2 it is the faster and has the
lower mismatch, and it keeps switching at the lowered VDDL described below. D
is 0.16 um2 smaller. The same bench run on the kit's
``sg13g2_LevelUp`` devices (sub! on VSS) gave 619/709 ps at tt and a mismatch
of 13.6 % at tt, 5.7 % at ss, 13.0 % at tt_vddl_low and 19.9 % at ss_cold.

The mismatch of B is sensitive to the ratio of the pull-downs to the loads.
Changing one device width by 10 % at a time moves the worst mismatch of the
four conditions as follows.

.. list-table:: frl_lsup_dcvs width sensitivity (worst mismatch, %)
   :header-rows: 1

   * - Device
     - W - 10 %
     - W + 10 %
   * - MN0
     - 1.8
     - 1.9
   * - MP0
     - 2.3
     - 1.8
   * - MN1
     - 10.8
     - 8.0
   * - MN2
     - 9.7
     - 8.0
   * - MP1
     - 9.1
     - 8.8
   * - MP2
     - 7.2
     - 7.7
   * - MN3
     - 5.4
     - 4.1
   * - MP3
     - 6.4
     - 7.8

The extracted netlist must be run through the same bench, because parasitic
capacitance on H and H_N changes the same ratios.

With VDDL lowered by 10 % to 0.972 V (ss at -20 C, and mos_sf at VDDH 3.60 V,
-40 C and 125 C, extra conditions in a copy of ``corners.tcl``), B still
switches within 10 ns. The slowest edge is tpHL of 9.95 ns with mos_sf at
-40 C, close to the limit. Candidates A, C and E do not switch within 10 ns
there.

frl_lsdn
--------

A thick-oxide inverter on VDDL (MN1, MP1) turns A into A_N, and a thin-oxide
inverter on VDDL (MN2, MP2) drives Y. VDDH is a port only. MP1 has its source
and well on VDDL. A_N falls through MN1, whose gate reaches VDDH, and rises
through MP1, whose gate drive is only VDDL.

.. list-table:: frl_lsdn devices
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Role
   * - MN1
     - sg13_hv_nmos
     - 0.3
     - 0.6
     - first inverter, A to A_N
   * - MP1
     - sg13_hv_pmos
     - 2.0
     - 0.5
     - first inverter, A to A_N
   * - MN2
     - sg13_lv_nmos
     - 2.5
     - 0.3
     - second inverter, A_N to Y
   * - MP2
     - sg13_lv_pmos
     - 1.0
     - 0.8
     - second inverter, A_N to Y

The total gate area is 2.73 um2. The thin-oxide devices are longer than the
minimum to add gate capacitance on A_N. A fast edge on A couples through the
gate capacitance of MN1 and MP1 into A_N, and the extra capacitance keeps the
overshoot and undershoot of A_N within the thin-oxide limit. MP2 is also long
to slow the rising output, which otherwise runs far ahead of the falling one.

.. list-table:: frl_lsdn results (``./frlevel size frl_lsdn``)
   :header-rows: 1

   * - Condition
     - tpLH (ps)
     - tpHL (ps)
     - Mismatch (ps)
     - Mismatch (%)
     - A low I(VDDL), I(VDDH) (nA)
     - A high I(VDDL), I(VDDH) (nA)
     - Switched
     - lv max (V)
     - A_N max, min (V)
   * - tt
     - 910
     - 719
     - 191
     - 23.4
     - 0.368, 0.000
     - 0.526, 0.000
     - yes
     - 1.406
     - 1.374, -0.206
   * - ss
     - 1402
     - 1094
     - 309
     - 24.7
     - 0.273, 0.000
     - 6.487, 0.000
     - yes
     - 1.267
     - 1.254, -0.187
   * - ff
     - 634
     - 456
     - 178
     - 32.7
     - 1.448, 0.000
     - 0.246, 0.000
     - yes
     - 1.551
     - 1.500, -0.231
   * - tt_vddl_low
     - 1031
     - 987
     - 44
     - 4.4
     - 0.198, 0.000
     - 0.475, 0.000
     - yes
     - 1.282
     - 1.243, -0.202
   * - ss_cold
     - 1063
     - 1402
     - -339
     - 27.5
     - 0.035, 0.000
     - 0.014, 0.000
     - yes
     - 1.254
     - 1.220, -0.174
   * - sf_wide_cold
     - 838
     - 962
     - -123
     - 13.7
     - 0.061, 0.000
     - 0.052, 0.000
     - yes
     - 1.298
     - 1.243, -0.218
   * - sf_wide_hot
     - 1150
     - 848
     - 302
     - 30.2
     - 0.807, 0.000
     - 13.607, 0.000
     - yes
     - 1.306
     - 1.290, -0.226

The cell switches at every condition, the static currents are within their
limits, and the largest voltage across a thin-oxide device is 1.551 V at ff
with the 20 ps edges (A_N at -0.231 V against VDDL at 1.32 V, across MP2). The
mismatch target is missed at tt (23.4 %), ss (24.7 %) and ss_cold (27.5 %). It
is met at tt_vddl_low (4.4 %).

Mismatch and search
~~~~~~~~~~~~~~~~~~~

The miss comes from MP1. Its gate drive is VDDL, close to its threshold, so
its current depends strongly on VDDL, process and temperature, while MN1 is
driven at VDDH and changes little. Operating points of single 1 um devices
(scratch decks, not part of the bench) gave the following drain currents.

.. list-table:: Drain current per um of width (uA)
   :header-rows: 1

   * - Device and bias
     - tt, 1.20 V, 25 C
     - tt, 1.08 V, 25 C
     - ss, 1.08 V, 125 C
     - ss, 1.08 V, -20 C
   * - sg13_hv_pmos L 0.5, Vgs = Vds = -VDDL, well on VDDL
     - 12.0
     - 7.6
     - 6.7
     - 5.0
   * - sg13_hv_nmos L 0.6, Vgs = 3.3 V, Vds = 1.2 V
     - 361
     - 361
     - 245
     - 371

From tt to ss_cold the MP1 current falls to about 0.42 of its value while the
MN1 current does not fall, so the falling output slows much more than the
rising output. In every grid below, the signed mismatch at ss_cold differed
from that at tt by at least 13 percentage points, and by at least 19 points
among the points that meet the 1.65 V limit.

.. list-table:: frl_lsdn options (W/L in um, worst of the four mismatch conditions, lv max at ff)
   :header-rows: 1

   * - MN1
     - MP1
     - MN2
     - MP2
     - tt tpLH/tpHL (ps)
     - Worst mismatch (%)
     - lv max (V)
     - Kept
   * - 1/0.6
     - 2/0.5
     - 1/0.13
     - 2/0.13
     - 120/502
     - 144.9
     - 2.095
     - no, first trial
   * - 0.3/0.6
     - 6/0.5
     - 0.5/0.13
     - 0.5/0.13
     - 340/309
     - 12.2
     - 2.722
     - no, exceeds 1.65 V
   * - 0.3/0.6
     - 5/0.5
     - 1/1.0
     - 2/1.5
     - 1320/1080
     - 22.5
     - 1.597
     - no, slow and 6.68 um2
   * - 0.3/0.6
     - 1.5/0.5
     - 2.5/0.3
     - 0.8/0.8
     - 1015/785
     - 26.6
     - 1.550
     - no, slower
   * - 0.3/0.6
     - 2/0.5
     - 2.5/0.3
     - 1/0.8
     - 910/719
     - 27.5
     - 1.551
     - yes

The grids covered MN1 0.3 to 0.8 um, MP1 1 to 8 um, MN2 0.5 to 4 um at
0.13 to 1.0 um length and MP2 0.5 to 4 um at 0.13 to 1.5 um length, in
about 2400 points. No point met the mismatch target at all four conditions,
with or without the thin-oxide limit. The lowest worst-case mismatch found
among points that meet the limit with 0.05 V to spare is 22.5 %. The kept
point is 5 points above it at less than half its gate area (2.73 against
6.68 um2) and faster.

Two more options were run on the same bench and not kept. The kit's
``sg13g2_LevelDown`` widths (thick-oxide inverter 2.65 and 4.65 um, thin-oxide
inverter 2.75 and 4.75 um at 0.13 um), at this project's thick-oxide lengths and
without the kit's secondary protection, gave 88/479 ps at tt (138 % mismatch)
and put 1.954 V across a thin-oxide device. A thick-oxide cascode with its gate
on VDDL under MN1, meant to make the falling edge of A_N track the weak rising
one, gave a worst mismatch of 30 to 47 % over the four conditions in three
sizings.
