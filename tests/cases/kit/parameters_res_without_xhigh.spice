* Resistor sheet values with the xhigh_po line missing
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0}
