* the generic res_xhigh_po with no width
.subckt ref VDD VSS IREF
XR1 IREF VSS VSS sky130_fd_pr__res_xhigh_po l=1.73
.ends ref
