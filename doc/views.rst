Liberty and Verilog views
=========================

Every converter has one Liberty library per corner and one Verilog model. The library
is written by ``frlevel liberty CORNER`` from the cell's characterisation,
``build/char/CORNER/CELL.json``, and from the cell's own settings,
``cells/CELL/liberty.tcl``. The Verilog model is written by ``frlevel verilog CELL``
from the cell's CDL and the typical library. A library holds every cell that has a
``liberty.tcl``, so an array such as ``frl_abut`` has no Liberty view, and its Verilog
view is a netlist of its instances.

Cell settings
-------------

``cells/CELL/liberty.tcl`` holds one statement a line, and ``#`` starts a comment. A
converter has exactly one data input and one output pin; an isolation cell has one more
input, its enable.

.. list-table::
   :header-rows: 1

   * - statement
     - meaning
   * - ``pin NAME DIRECTION POWER GROUND``
     - a signal pin, ``input`` or ``output``, and its related power and ground pins
   * - ``enable NAME``
     - the isolation enable, an input pin stated here on the data input's power and
       ground pins; the output is the AND of the data input and the enable
   * - ``level_shifter_type LH``
     - ``LH`` (low to high) or ``HL``
   * - ``input_voltage_range LOW HIGH``
     - volts, must hold the input pin's rail at every corner
   * - ``output_voltage_range LOW HIGH``
     - volts, must hold the output pin's rail at every corner
   * - ``loads L1 ... L6``
     - optional, six loads in pF, rising from above 0, for a cell whose output is
       characterised on other loads than the other converters'; the grid must still hold
       the datasheet point's 0.03 pF

.. list-table:: Settings of the converters
   :header-rows: 1

   * - cell
     - A
     - Y
     - type
     - input range (V)
     - output range (V)
   * - frl_lsup_dcvs
     - VDDL, VSS
     - VDDH, VSS
     - LH
     - 1.08 to 1.32
     - 3.00 to 3.60
   * - frl_lsup_slc
     - VDDL, VSS
     - VDDH, VSS
     - LH
     - 1.08 to 1.32
     - 3.00 to 3.60
   * - frl_lsdn
     - VDDH, VSS
     - VDDL, VSS
     - HL
     - 3.00 to 3.60
     - 1.08 to 1.32
   * - frl_lsup_slc_iso
     - VDDL, VSS (A and EN, the enable)
     - VDDH, VSS
     - LH
     - 1.08 to 1.32
     - 3.00 to 3.60
   * - frl_lsup_dcvs_x4
     - VDDL, VSS
     - VDDH, VSS
     - LH
     - 1.08 to 1.32
     - 3.00 to 3.60

The reader stops on an unknown statement, a number it cannot read, a statement given
twice or left out, a pin that is not a port of the CDL, and a port of the CDL that is
neither a pin nor a supply. The settings are checked against every corner of
``corners.tcl``, not only the one being written. A range that does not hold its rail at
some corner, LH on a cell whose input rail is not below its output rail at some corner,
and HL on a cell whose input rail is not above it, each stop the writer with the cell
and the corner named. ``frlevel::liberty::cell_settings CELL`` returns the settings as a
dict for the characterisation.

Libraries
---------

.. list-table::
   :header-rows: 1

   * - corner
     - library
   * - tt
     - ``build/lib/frlevel_typ_1p20V_3p30V_25C.lib``
   * - ss
     - ``build/lib/frlevel_slow_1p08V_3p00V_125C.lib``
   * - ff
     - ``build/lib/frlevel_fast_1p32V_3p60V_m40C.lib``

The name is the corner's ``library`` in ``corners.tcl``, and the supplies and
temperature are the corner's. The header follows the kit's IO library.

.. list-table:: Library attributes
   :header-rows: 1

   * - attribute
     - value
   * - ``delay_model``
     - ``table_lookup``
   * - units
     - 1 ns, 1 V, 1 uA, 1 kohm, 1 pW leakage, 1 pF load, so internal energy is in pJ
   * - ``nom_process``, ``nom_temperature``, ``nom_voltage``
     - 1, the corner's temperature, the corner's VDDL, and an ``operating_conditions``
       group of the library's name with the same values
   * - ``voltage_map``
     - VDDL and VDDH at the corner's voltages, VSS at 0
   * - delay thresholds
     - 50 % of the pin's own rail, rising and falling
   * - slew thresholds
     - 10 % and 90 %, with ``slew_derate_from_library : 1``
   * - ``lu_table_template (delay_template_6x6)``
     - ``input_net_transition`` by ``total_output_net_capacitance``, ``index_1`` the six
       input slews and ``index_2`` the six loads of the characterisation
   * - ``power_lut_template (energy_template_6x6)``
     - ``input_transition_time`` by ``total_output_net_capacitance``, with the same
       ``index_1`` and ``index_2``

The templates carry the characterisation grid as ``index_1`` and ``index_2``, as the
kit's libraries do, and every table repeats its template's indexes. With templates that
gave only the variables, Yosys's ``abc -liberty`` crashed with a segmentation fault on
every committed library given beside the kit's standard-cell library, which stopped
synthesis in an OpenROAD-flow-scripts run that lists the library among its additional
libraries. Each grid of a library has its own pair of templates. The first is named as
above, and a second grid of the same size takes ``delay_template_6x6_2`` and
``energy_template_6x6_2``.

.. list-table:: Cell attributes
   :header-rows: 1

   * - attribute
     - value
   * - ``area``
     - width times height of the SIZE in ``build/lef/CELL.lef``, in um2
   * - ``is_level_shifter``
     - ``true``
   * - ``is_isolation_cell``
     - ``true`` on a cell with an enable
   * - ``level_shifter_type``, ``input_voltage_range``, ``output_voltage_range``
     - from ``liberty.tcl``
   * - ``pg_pin``
     - VDDL and VDDH ``primary_power``, VSS ``primary_ground``, IOVSS
       ``primary_ground`` with ``voltage_name : VSS``
   * - ``cell_leakage_power``
     - the mean over the input states of the leakage summed over VDDL and VDDH
   * - ``leakage_power``
     - one group per input state (``when : "!A"``, ``"A"``; with an enable
       ``"!A & EN"``, ``"A & EN"``, ``"!A & !EN"``, ``"A & !EN"``) and per supply
       (``related_pg_pin``)

OpenSTA accepts no ``pg_type`` of plain ``ground``, so IOVSS is a second primary ground.

.. list-table:: Pin attributes
   :header-rows: 1

   * - pin
     - attributes
   * - A
     - ``direction : input``, ``related_power_pin`` and ``related_ground_pin`` from
       ``liberty.tcl``, ``input_signal_level`` (its rail), ``level_shifter_data_pin :
       true`` (and ``isolation_cell_data_pin : true`` on a cell with an enable),
       ``rise_capacitance`` and ``fall_capacitance`` from the characterisation and
       ``capacitance`` their mean
   * - EN
     - as A, with ``level_shifter_enable_pin : true`` and ``isolation_cell_enable_pin :
       true`` in place of the data pin's attributes, and its own capacitance
   * - Y
     - ``direction : output``, ``function`` from the characterisation (``"A"``,
       ``"!A"`` or ``"A & EN"``), related power and ground pins, ``output_signal_level``
       (its rail)

Y has one ``timing`` group for each input, A's first, with ``related_pin``,
``timing_type : combinational``, ``timing_sense`` ``positive_unate`` for ``"A"`` and
``"A & EN"`` and ``negative_unate`` for ``"!A"``, and the tables ``cell_rise``,
``cell_fall``, ``rise_transition`` and ``fall_transition``. It has one
``internal_power`` group per input and supply (``related_pg_pin``) with ``rise_power``
and ``fall_power`` tables of the energy drawn from that supply per output edge. A's arc
is characterised with EN high, and EN's with A high; the energy of each leaves out the
leakage of the states before and after the edge.

The characterisation file is read with tcllib's ``json`` package. The writer stops if
the file is missing or is not a JSON object, if a key is missing or unknown, if a number
cannot be read, if a table is not six slews by six loads, if the slews or loads do not
rise from above zero, if a transition or an input capacitance is not above zero, if the
energy or leakage supplies are not exactly VDDL and VDDH, and if the cell, corner,
process, temperature, supplies, pins or rails disagree with ``corners.tcl`` or
``liberty.tcl``. A library that is refused leaves no file behind, not even the one of an
earlier run.

Verilog model
-------------

``frlevel verilog CELL`` writes ``build/verilog/CELL.v``. Its first line names the
command that wrote it. A converter's model is a ``celldefine`` module with
``timescale 1ns/1ps``:

.. list-table::
   :header-rows: 1

   * - part
     - source
   * - ports, in order
     - the CDL's ``.SUBCKT`` line
   * - ``input``, ``output``
     - the pins of the cell in the typical library
   * - ``inout``
     - its ``pg_pin`` groups (VDDL, VDDH, VSS, IOVSS), as the kit's IO models give supplies
   * - ``assign``
     - the output pin's ``function``, ``Y = A``, ``Y = ~A`` or ``Y = A & EN``
   * - ``specify``
     - ``(A => Y) = (RISE, FALL)``, or ``-=>`` for an inverting function; with
       ``A & EN`` one path from each input, A's first

RISE and FALL are ``cell_rise`` and ``cell_fall`` of the arc from that input to Y in
``build/lib/frlevel_typ_1p20V_3p30V_25C.lib``, interpolated bilinearly at an input slew
of 0.1 ns and a load of 0.03 pF, rounded to 1 ps and written in ns with three decimals.
A point outside a table's index stops the model, as do a missing library, cell, pin, arc
or table, a template whose variables are not slew by load, a unit other than ns and pF,
and a table whose rows do not match its index.

An array's model is a plain module with the ports of its CDL. Each instance is connected
by name. A kit cell's ports are taken by position from the netlist that the CDL
includes and renamed to the ports of the kit's IO Verilog, whose file the slice
template names. A converter's ports are its CDL's. An array port is an ``output`` if it
reaches an output, an ``input`` if it reaches only inputs, and an ``inout`` otherwise.
A ``*.PININFO`` line in the subcircuit (``pad:I``, with ``I``, ``O`` or ``B``) may state
the direction of an ``inout`` port. ``frl_abut`` states its pad as an input, because the
kit models the pad of ``sg13g2_IOPadIn`` as ``inout`` and signoff's logic check expects
an ``inout`` that nothing drives in the model to float. A stated direction against an
input or output that the instances give stops the writer. Substrate ties (``ptap1``, ``ntap1``) have no Verilog model and are left out, which a
comment line of the model states.

The tests read every corner's library of made-up characterisation with OpenSTA's
``read_liberty`` (no warning allowed) and Yosys's ``read_liberty -lib``, elaborate the
array over the kit's and the converters' models in Yosys, and compile them with Icarus
Verilog. Yosys maps a small netlist (``tests/cases/abc/vote.v``) with ``abc`` over the
kit's standard-cell library of the corner beside each committed library, and the test
fails on a crash, an error or a map with no kit cell. The same map on a copy of the typical library
whose templates lack their indexes must fail.

Committed views
---------------

``lef/``, ``lib/`` and ``verilog/`` hold the views that the library ships. They are
generated: ``make`` writes them under ``build/`` and ``make update`` copies them. The
first three converters are the cells of the first release, and each library holds every
converter, the later ones too.

.. list-table::
   :header-rows: 1

   * - cell
     - LEF
     - Liberty
     - Verilog
   * - frl_lsup_dcvs
     - ``lef/frl_lsup_dcvs.lef``
     - each library in ``lib/``
     - ``verilog/frl_lsup_dcvs.v``
   * - frl_lsup_slc
     - ``lef/frl_lsup_slc.lef``
     - each library in ``lib/``
     - ``verilog/frl_lsup_slc.v``
   * - frl_lsdn
     - ``lef/frl_lsdn.lef``
     - each library in ``lib/``
     - ``verilog/frl_lsdn.v``
   * - frl_lsup_idcvs
     - ``lef/frl_lsup_idcvs.lef``
     - each library in ``lib/``
     - ``verilog/frl_lsup_idcvs.v``
   * - frl_lsup_dlim
     - ``lef/frl_lsup_dlim.lef``
     - each library in ``lib/``
     - ``verilog/frl_lsup_dlim.v``
   * - frl_lsup_slc_iso
     - ``lef/frl_lsup_slc_iso.lef``
     - each library in ``lib/``
     - ``verilog/frl_lsup_slc_iso.v``
   * - frl_abut
     - none
     - none
     - ``verilog/frl_abut.v``, a netlist

Signoff judges the committed files (``signoff/cells.toml`` names each corner's library and
each cell's model), and its rebuilt check compares ``lef/*.lef``, ``lib/*.lib`` and
``verilog/*.v`` with the files just built, with Liberty figures allowed to differ by 1 %
or 0.5 ps. A change to a layout, a CDL or the characterisation is therefore followed by
``make update`` and a commit of the three folders.

``frl_abut``'s model names the kit's IO Verilog and the converters' models beside its
own. Its logic vectors hold the pad low and switch each converter both ways. With a pad
edge, signoff's logic transient of the kit's pad stalled at tt and ss, so p2c is listed
as pending and the ``abut_pad`` bench checks p2c with the pad held at 0 and at VDDH in
DC at every corner.
