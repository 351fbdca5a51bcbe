* no res_xhigh_po: a res_high_po string and a transistor
.subckt ref VDD VSS IREF
XRP_1 IREF RP1 VSS sky130_fd_pr__res_high_po_1p41 l=18.475
XRP_2 RP1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18.475
XM1_1 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends ref
