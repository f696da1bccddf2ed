# slice frame of the converters, read by frlevel at build time

kit ihp-sg13g2
lef libs.ref/sg13g2_io/lef/sg13g2_io.lef
gds libs.ref/sg13g2_io/gds/sg13g2_io.gds
netlist libs.ref/sg13g2_io/spice/sg13g2_io.spi
verilog libs.ref/sg13g2_io/verilog/sg13g2_io.v

# width, height and rails come from this macro; a wider one can be named if a converter does not fit
macro sg13g2_Filler2000

# slice port and the ring pin whose shapes it takes
rail VDDL vdd
rail VDDH iovdd
rail VSS vss
rail IOVSS iovss

# kit layers and their magic names
layer Metal1 metal1
layer Metal2 metal2
layer Metal3 metal3
layer Metal4 metal4
layer Metal5 metal5
layer TopMetal1 metal6
layer TopMetal2 metal7

# signal pins on the core side: x of the centre line, drawn as a pad's c2p is; EN keeps
# the Metal3 space from A's 0.50 um stub (at 3.10 the two stubs touched)
pin A 2.60
pin EN 3.42
pin Y 6.02
pinshape metal2 0.29 167.00
pinstub metal3 0.50 179.71

# LEF obstructions over the whole slice, as on the pad cells
obstruct Metal1 Metal2 Via1 Via2

# every front-end shape keeps this far from the side edges
keepout 1.24

# front-end strips of the pad cells that cross the side edges (y ranges)
edge nwell 5.38 61.62
edge nwell 147.73 149.27
edge nwell 166.23 167.77
edge psd 64.82 140.35
edge psd 156.67 157.33

# guard rings and taps: a p+ ring around each NMOS group on the one net that taps the
# substrate, an n+ ring as the only tap of each PMOS group's well, and that well on the
# supply of the sources it holds
tap substrate VSS
tap well source

# drawing dimensions in um
size ring 0.34
size cut 0.16
size clear 0.60
size row_gap 0.80
size group_gap 1.00
size well_gap 2.00
size top 166.00
size column 0.20
size gate_pad 0.32
size gate_clear 0.30
size rail_via_inset 0.40
size gate_to_diff 0.45
size margin_nmos_lv 0.06
size margin_nmos_hv 0.30
size margin_pmos_lv 0.31
size margin_pmos_hv 0.62
size edge_well_clear 2.20

# tap bands of a guard slice: the contact strip in from each side edge, as on the kit's
# filler, and the NWell of an n-tap band past its diffusion, as on the pads
size band_contact 0.32
size band_well 0.62
size band_implant 0.18

# joins of an array: Metal3 columns and Metal4 tracks above the top edge, one track a net
size join_width 0.50
size join_pitch 1.50
