* a res_xhigh_po with its body node missing
.subckt ref VDD VSS IREF
XR1 IREF N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.73
XR2 N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.73
.ends ref
