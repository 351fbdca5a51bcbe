[design]
name = "ref"
kit = "sky130"
mode = "gmid"
vdd = 3.3
vdd_min = 2.7
iref_ua = 5.0                 # each output

[core]
current_ua = 1.2              # per leg, tt, 27 C
k = 4

[ctat]
current_ua = 1.5              # R_C current, tt, 27 C

[devices]
nfet = "sky130_fd_pr__nfet_g5v0d10v5"
pfet = "sky130_fd_pr__pfet_g5v0d10v5"
xhigh = "sky130_fd_pr__res_xhigh_po_0p35"
high = "sky130_fd_pr__res_high_po_1p41"
pnp = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

[nfet_unit]                   # M1, M2, M5 and M6
w_um = 5.0
l_um = 2.0

[pfet_unit]                   # every mirror and output device
w_um = 5.0
l_um = 20.0

[bias]                        # cascode bias leg: M7 on the CTAT gate under two pfet diodes
w_um = 2.5                    # M7
l_um = 2.0
diode_units = 8               # upper diode, pfet units
replica_w_um = 24.0           # lower diode, a replica of the cascode, body on its source
replica_l_um = 1.0

[cascode]                     # each output, body on its source
w_um = 10.0
l_um = 1.0

[startup]                     # each loop: a weak inverter on its nfet diode drives one device on its mirror gate; pull-up bodies on their sources
w_um = 0.42
l_um = 20.0
pullup_w_um = 0.42
pullup_l_um = 20.0
pullups = 3
pulldown_w_um = 20.0          # four times the loop diode, so the sense releases at 3.6 V and code 0
pulldown_l_um = 2.0
ctat_pulldown_w_um = 0.42     # the CTAT sense on Y, which sits near 0.8 V while the loop is off
ctat_pulldown_l_um = 20.0
sense_cap_w_um = 10.0         # cap_mim_m3_1 from each sense node to VDD
sense_cap_l_um = 10.0

[filter]                      # each mirror gate and the cascode gate VC to VDD
model = "sky130_fd_pr__cap_mim_m3_1"
w_um = 20.0
l_um = 20.0
units = 2
cascode_units = 1             # on the cascode gate VC

[switch]
rc_w_um = 4.0                 # bit 0; bit b is 2^-b as wide
rp_w_um = 16.0
l_um = 0.5

[strings]
high_ratio = 0.2              # res_high_po over res_xhigh_po resistance
longest_piece_um = 20.0

[trim]
units = [0.027, 0.0275, 0.028, 0.0285, 0.029, 0.0295, 0.03]   # R_C unit over R_C, scanned
centres = [8.5, 8.7, 8.9, 9.1, 9.3, 9.5]                       # codes at which the strings are nominal, scanned
bracket_pct = 3.0             # trim_range
step_pct = 6.0                # trim_step

[budget]
supply_ua = 30.0              # supply
margin_ua = 3.0

[matching]
iref_sigma_pct = 2.0
ratio_sigma_pct = 0.5
