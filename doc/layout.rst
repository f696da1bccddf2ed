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

A converter is a stack of groups from y = 166 um down, each group below the one before
it. A group is one guard ring around transistors of one kind:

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

Every transistor of a group has its bulk on the net of the group's ring. A PMOS has its
bulk on its source or drain, with one exception. A PMOS whose source and drain are both
inner nets of the cell, not ports, takes the well of the group it is placed in, as the
diode-connected PMOS above each pull-down of ``frl_lsup_slc`` does. Such a group must also
hold at least one PMOS whose bulk is on its source or drain, so that the well is on the
supply of a source it holds. The build stops on a PMOS that has a port on its source or
drain and its bulk elsewhere, and on a group in which every PMOS lies between inner nets
with its bulk elsewhere.

A PMOS group's well keeps 2.2 um in y from the pad wells that cross the side edges, so a
PMOS group that would reach one is moved down below it. ``-top Y`` places a group's top
edge at y = Y um instead, to put its rows where no Metal3 rail runs above them; the build
stops if that is above the room that the group before it leaves.

Inside a ring each transistor takes a row of its own, turned so that its width runs
along x. The kit's generator draws the transistor. The build extends its gates to the left
to a contact, and its source and drain strips to the right. A strip on the ring's net runs
into the ring; any other strip ends under its net's column.

Columns
-------

Every net has one or more Metal2 columns at x positions that the recipe gives, 0.41 um
apart or more (a 0.20 um column and the 0.21 um Metal2 space). A column is drawn from its
lowest via to its highest, so two nets may take the same x where one net's Metal2 ends
above the other's: the build stops if the two would come closer than the Metal2 space in
y. ``frl_lsup_slc_iso`` needs this: its input and pull-down groups and its load group take
different nets at three x positions. A gate is contacted under the leftmost column of
its net, so the diffusion of a row starts 0.45 um right of that column; a source or drain
takes its net's first column right of that. A net whose columns are not joined through
its terminals gets a Metal1 bridge, from its leftmost to its rightmost column, in the gap
below a named row. Each ring reaches the nearest Metal3 rail of
its net through its net's column. The build stops if a net is drawn in pieces.

The recipe of the DCVS up-converter reads:

.. code-block:: tcl

   column A 2.60
   column A_N 3.30
   column A_B 2.60 5.30
   column H 3.72 6.92
   column H_N 4.60
   column Y 6.02
   column VDDH 6.50
   column VDDL 7.40
   column VSS 7.82

   group input_p pmos {MP0 MP4} -top 163.0
   group input_n nmos {MN0 MN4}
   group pulldown nmos {MN1 MN3 MN2}
   group load pmos {MP1 MP2 MP3}

   bridge H MP1
   bridge A_B MN1

A_B, the output of the second input inverter, gates MN1, whose two fingers of 2.3 um fit
only right of the leftmost column. Its first column therefore shares x = 2.60 um with A,
whose Metal2 ends at the input rows, and its second column, at 5.30 um, takes the drains
of MN4 and MP4 and meets the first through a bridge below MN1. The pull-down MN2 and the
cross-coupled loads MP1 and MP2 are adjacent rows, so H spans three rows, and the one
column of H_N keeps at least 0.88 um from both columns of H. The stack starts at 163.0 um
so that the load rows lie between y = 133.95 and 139.97 um, within the gap between the
Metal3 rails of VSS and IOVSS (y = 134 to 140 um), where H and H_N pass under no rail. On
the extracted netlist of the committed cell (``signoff extract signoff/cells.toml
frl_lsup_dcvs`` on the tree of this recipe) this gives 3.01 fF of wiring on H, 3.87 fF on
H_N and 0.19 fF between them. An earlier recipe of the cell, whose two columns of each net
ran side by side through both groups, gave 5.12, 6.97 and 2.99 fF (the Level-converter
sizing chapter).

Slices without devices
----------------------

``frl_slice_guard`` carries the pad ring's two tap bands across its whole width at the
pads' heights, so that they run on through a row of slices:

.. code-block:: tcl

   band VDDH ntap 6 61 1.5 4.5 7.5
   band IOVSS ptap 65 140.17 3 6 9

``band NET KIND Y0 Y1 X ...`` draws diffusion and Metal1 from edge to edge, a contact strip
0.32 um in from each edge and one at each X, an NWell 0.62 um past an n-tap band's
diffusion on every side, and a Metal2 column at each X from the band to the nearest
Metal3 rail of its net. The wells and implants reach past the side edges as the pads'
do. Magic writes pSD only 0.03 um past a p-tap's diffusion, so a mask hint
(``MASKHINTS_PSD``) gives the band the pads' 0.18 um. The p-tap band is the slice's only
substrate tap, and it is on IOVSS. No front-end shape of this slice keeps the 1.24 um
from the side edges that a converter slice keeps.

``frl_slice_fill`` holds two thick-oxide MOS capacitors in the groups of a converter
slice: an NMOS with its gate on VDDL and its source, drain and bulk on VSS, and a PMOS in
a VDDH well with its gate on IOVSS. ``rail NET`` runs every column of a net that no ring
carries, here the gates' VDDL and IOVSS, on to the nearest Metal3 rail of that net.

.. csv-table:: Slices without devices, from ./frlevel build (bands or rings and wells)
   :header: Cell, Drawn box, Contents

   frl_slice_guard, "10 by 134.79 um", "n-tap band in NWell on VDDH, p-tap band on IOVSS"
   frl_slice_fill, "7.52 by 94.80 um", "MC1 16/4 um in 4 fingers, VDDL to VSS; MC2 64/4 um in 16 fingers, VDDH to IOVSS"

Arrays
------

A cell whose CDL holds subcircuit instances is an array. Its recipe places them left to
right at y = 0, each by its abutment box, optionally mirrored:

.. code-block:: tcl

   place Xpad
   place X1
   place X2 mirrored

``join NET`` routes a net between the pins of the placed instances that it reaches: a
0.5 um Metal3 column up from each pin's stub at the top edge, a Via3 and a Metal4 track
over all of them, 1.5 um above the edge for the first joined net and 1.5 um higher for
each next. ``frl_strip`` joins the chain from the input pad's ``p2c`` through
``frl_lsup_dcvs`` and ``frl_lsdn`` to the output pad's ``c2p``.

Kit cells are read from the kit's GDS as read-only cells and written back unchanged.
Each port of the array is labelled on a small patch of metal inside the pin of the first
instance it reaches. The array's CDL includes the kit's IO netlist for the pad cells.
