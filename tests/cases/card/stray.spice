* the model name on an element line that is no subcircuit instance
.subckt ref VDD VSS IREF
XR1 IREF N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.73
RXR2 N1 VSS 1k sky130_fd_pr__res_xhigh_po_0p35
.ends ref
