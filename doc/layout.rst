Layout of a slice
=================

Every slice is drawn by ``frlevel build CELL`` in Magic, run headless against the kit's
tech file. The frame comes from ``template/pad_slice.tcl``, the transistors and their nets
from the cell's CDL, and the placement from the cell's recipe, ``cells/CELL/layout.tcl``.
The build writes ``build/mag/CELL.mag`` (flat), ``build/gds/CELL.gds`` and
``build/lef/CELL.lef``. A build that fails leaves none of the three.

Frame
-----

The template names the kit's IO LEF and the macro whose size the slice takes
(``sg13g2_Filler2000``, 10 by 180 um). The slice's rails are that macro's pin shapes on
Metal3 to TopMetal2, copied at build time. The rails of one net on different layers are
not joined by vias, as in the kit's filler, so sign-off takes their pieces as joined by
the level above. A and Y are Metal2 from y = 167 um to the top edge at the x positions
that the template states, with a Metal3 stub from y = 179.71 um joined by Via2.

The LEF comes from Magic's ``lef write -hide``: each pin on its own metal, class
``BLOCK``. The build then replaces Magic's obstructions by Metal1, Metal2, Via1 and Via2
over the whole slice, as the kit's pad cells have them.

Every front-end shape keeps 1.24 um from the side edges. The pad cells' wells reach
0.62 um into a neighbour, so a slice's well also keeps 2.2 um in y from the pad wells
that the template lists (NW.b1, NBL.d).

Groups and rows
---------------

A converter is a stack of groups from y = 166 um down. A group is one guard ring around
transistors of one kind:

.. list-table::
   :header-rows: 1

   * - kind
     - ring
     - well
   * - nmos, thin or thick oxide
     - p+ tap ring on VSS, the slice's substrate tap
     - none
   * - pmos, thin or thick oxide
     - n+ tap ring, the well's only tap
     - NWell on the supply of the sources it holds

Inside a ring each transistor takes a row of its own, turned so that its width runs
along x. The kit's generator draws the transistor. The build extends its gates to the left
to a contact, and its source and drain strips to the right. A strip on the ring's net runs
into the ring; any other strip ends under its net's column.

Columns
-------

Every net has one or more Metal2 columns at x positions that the recipe gives, 0.42 um
apart or more. A gate is contacted under the leftmost column of its net, so the diffusion
of a row starts 0.45 um right of that column; a source or drain takes its net's first
column right of that. A net whose columns are not joined through its terminals gets a
Metal1 bridge in the gap below a named row. Each ring reaches the nearest Metal3 rail of
its net through its net's column. The build stops if a net is drawn in pieces.

A recipe for the DCVS up-converter reads:

.. code-block:: tcl

   column A 2.60
   column Ab 3.30
   column n2 3.72 5.22
   column n1 4.14 4.80
   column Y 6.02
   column VDDH 6.50
   column VDDL 7.40
   column VSS 7.82

   group input_p pmos {MP0}
   group input_n nmos {MN0}
   group pulldown nmos {MN1 MN2 MN3}
   group load pmos {MP1 MP2 MP3}

   bridge n2 MP1
   bridge n1 MP2

Arrays
------

A cell whose CDL holds subcircuit instances is an array. Its recipe places them left to
right at y = 0, each by its abutment box, optionally mirrored:

.. code-block:: tcl

   place Xpad
   place X1
   place X2 mirrored

Kit cells are read from the kit's GDS as read-only cells and written back unchanged.
Each port of the array is labelled on a small patch of metal inside the pin of the first
instance it reaches. The array's CDL includes the kit's IO netlist for the pad cells.
