* IREF from a divider of one res_xhigh_po over eight trimmed res_high_po segments to VSS
.subckt ref VDD VSS SUVSS IREF IOUT1 IOUT2 TRIM0 TRIM1 TRIM2 TRIM3
XR1 VDD A VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
XRO A IREF VSS sky130_fd_pr__res_high_po_1p41 l=790
XR2 A N1 VSS sky130_fd_pr__res_high_po_1p41 l=250
XR3 N1 N2 VSS sky130_fd_pr__res_high_po_1p41 l=250
XR4 N2 N3 VSS sky130_fd_pr__res_high_po_1p41 l=250
XR5 N3 N4 VSS sky130_fd_pr__res_high_po_1p41 l=250
XR6 N4 N5 VSS sky130_fd_pr__res_high_po_1p41 l=250
XR7 N5 N6 VSS sky130_fd_pr__res_high_po_1p41 l=250
XR8 N6 N7 VSS sky130_fd_pr__res_high_po_1p41 l=250
XR9 N7 VSS VSS sky130_fd_pr__res_high_po_1p41 l=250
XSC_3 A TRIM3 N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSC_2 N1 TRIM2 N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSC_1 N2 TRIM1 N3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSC_0 N3 TRIM0 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSP_3 N4 TRIM3 N5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSP_2 N5 TRIM2 N6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSP_1 N6 TRIM1 N7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSP_0 N7 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
* the nets that every bench nodesets and the DC window reads, held at VSS
VNETGP GP VSS 0
VNETGN GN VSS 0
VNETS2 S2 VSS 0
VNETGC GC VSS 0
VNETY Y VSS 0
VNETE E VSS 0
VNETX X VSS 0
VNETVC VC VSS 0
VNETVB VB VSS 0
VNETCIREF CIREF VSS 0
VNETCIOUT1 CIOUT1 VSS 0
VNETCIOUT2 CIOUT2 VSS 0
VNETSENSEP SENSEP VSS 0
VNETSENSEC SENSEC VSS 0
.ends ref
