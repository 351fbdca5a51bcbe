* a string end with a shorted dummy, as a layout extracts it
.subckt ref VDD VSS IREF
XR1 IREF VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.73
XR2 vss VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.73
.ends ref
