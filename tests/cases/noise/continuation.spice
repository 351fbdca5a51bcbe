* one switch written over two lines
.subckt ref VDD VSS SUVSS IREF IOUT1 IOUT2 TRIM0 TRIM1 TRIM2 TRIM3
XR1 VDD A VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
XSP_0 A TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=4 l=0.5
XSP_1 A TRIM1 B VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends ref
* a switch of another cell is not ref's
.subckt other A TRIM2
XSP_2 A TRIM2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends other
