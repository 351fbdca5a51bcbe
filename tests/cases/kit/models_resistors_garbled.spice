* res_xhigh_po whose body card has lost the sheet resistance in tc1
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*l/w*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
rbody r0 r1 resbody r = {rbody}
.model resbody r tc1 = {-1.47e-3} tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
