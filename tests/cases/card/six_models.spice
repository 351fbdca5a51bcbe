* one res_xhigh_po under each model name that Magic extracts
.subckt ref VDD VSS IREF
XR1 IREF N1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.73
XR2 N1 N2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=17.84
XR3 N2 N3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=4.2
XR4 N3 N4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.5
XR5 N4 N5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=12
XR6 N5 VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=20
XRH N5 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18.475
XM1_1 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends ref
