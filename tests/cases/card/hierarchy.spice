* a tile cell placed three times, and one resistor of the block's own
.subckt ref_tile A B SUB
XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=0.65
.ends ref_tile
.subckt ref VDD VSS IREF
Xtile_1 IREF N1 VSS ref_tile
Xtile_2 N1 N2 VSS ref_tile
Xtile_3 N2 N3 VSS ref_tile
XR4 N3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=17.84
.ends ref
