Checks of the project
=====================

Signoff does not judge which supply a pin is on or how the pad ring's tap bands continue
through a slice. The project checks these two where the library relies on them.

Level check
-----------

``./frlevel levels CELL`` reads an array's CDL and, at each corner of ``corners.tcl``,
the library of that corner in ``lib/`` and the kit's IO library of the same supplies
(``sg13g2_io_typ_1p2V_3p3V_25C``, ``sg13g2_io_slow_1p08V_3p0V_125C`` and
``sg13g2_io_fast_1p32V_3p6V_m40C``). Every net that joins an output to an input is
listed with the driver's rail and the sink's input range, and a driver whose rail
exceeds the range by more than 1 uV fails. The command exits with 1 on a miss.

.. list-table::
   :header-rows: 1

   * - pin
     - taken as
   * - an output
     - the corner's voltage of its ``related_power_pin`` in the library's
       ``voltage_map``, or the ``vomax`` of its ``output_voltage`` where it has none
   * - an input of a converter
     - the cell's ``input_voltage_range``
   * - an input of a kit cell
     - 0 V to the corner's voltage of its ``related_power_pin``, or its
       ``input_voltage`` group where it has none

The kit's ``input_voltage`` and ``output_voltage`` groups state 1.2 V and 3.3 V in every
corner's library, while its ``voltage_map`` follows the corner, so the rail of the pin
is taken first. A library that cannot be read, a cell or pin that no library holds, and
an input with no range fail. ``make check`` runs the check on ``frl_strip``; its chain
passes at every corner, and a copy whose ``frl_lsup_dcvs`` output drives the output
pad's ``c2p`` fails at every corner (``tests/levels.test``).

Band check
----------

``python3 python/bands.py GDS CELL WIDTH KIT_GDS PAD ... [--top TOP]`` compares the tap bands of a
guard slice with those of the kit's pad cells at both side edges. The slice's left edge
meets a pad's right edge, and its right edge a pad's left. In a window 0.5 um wide at
each edge, below y = 141 um, the NWell and pSD shapes of the pad give each band and its
extent, and pieces closer than 1 um are one band, as the kit's filler splits its p-tap
band in three. On NWell, Activ, pSD and Metal1 the slice must cover every shape of the
pad in the band and stay inside the band's extent, within 5 nm, and its contacts must
leave no more than 1 um of a band's diffusion bare. ``make check`` runs it on
``frl_slice_guard`` against ``sg13g2_IOPadIn``, ``sg13g2_IOPadOut4mA`` and
``sg13g2_Filler2000``. The slice as built passes, and copies without the p-tap band's
contacts or with every band 1 um higher fail (``tests/bands.test``).

The check also extracts the connectivity of Metal1 to Metal3 with KLayout, the rails named
by their labels, and probes each band's Metal1 in the middle of the slice: the n-tap band
must be on VDDH and the p-tap band on IOVSS. It does so on the slice itself, and with
``--top frl_strip`` on every guard slice that the strip places, in the strip's own
connectivity. A copy of the slice whose n-tap band has no via to its columns fails
(``tests/bands.test``), and the strip as built passes (``tests/test_strip.py``).
