[design]
name = "ref"
kit = "sky130"
vdd = 3.3
iref_ua = 5.0                 # each output

[core]
current_ua = 5.0              # per leg, worked case
k = 1
ucox_ua_per_v2 = 200.0        # square-law mode only

[devices]
nfet = "sky130_fd_pr__nfet_g5v0d10v5"
pfet = "sky130_fd_pr__pfet_g5v0d10v5"
resistor = "sky130_fd_pr__res_xhigh_po_0p35"

[nfet_unit]
w_um = 5.0
l_um = 2.0

[pfet_unit]
w_um = 5.0
l_um = 4.0
units_per_device = 2          # MP1, MP2 (diode) and the output MP3 each take this many units

[rp]
units = 4                     # series unit segments of R_P
w_um = 0.35
rho_ohm_per_square = 2000.0
