* one res_xhigh_po_0p35 across the block's two ports
.subckt ref A B
XR1 A B B sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends ref
