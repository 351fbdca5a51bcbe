* trim gates driven by a pfet only, so no switch of the nfet model is on a TRIM pin
.subckt ref VDD VSS SUVSS IREF IOUT1 IOUT2 TRIM0 TRIM1 TRIM2 TRIM3
XR1 VDD A VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
XM1 A TRIM0 VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XM2 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends ref
