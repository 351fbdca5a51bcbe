* instances written over continuation lines, with a comment inside one
.subckt ref VDD VSS IREF
XR1 IREF N1
+ VSS sky130_fd_pr__res_xhigh_po_0p35
* the length follows
+ l=1.73
XR2 N1 VSS VSS
+ SKY130_FD_PR__RES_XHIGH_PO W = 0.69 L = 3.5
XM1_1 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=5 l=2
.ends ref
