* res_xhigh_po base card whose rbody has lost tc2
.subckt  sky130_fd_pr__res_xhigh_po__base r1 r2 b
+ w=1 l=1 mult=1
.param  rbody = {l*2000/w}
rbody ra r2 r = {rbody}
+ tc1 = -1.47e-3
rend r1 ra  r = {200}
.ends sky130_fd_pr__res_xhigh_po__base
