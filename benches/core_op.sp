PTAT core overdrives from the operating point with IREF held at 1.0 V
vdd vdd 0 {vdd}
vout iref_meter 0 1.0
vmeter iref iref_meter 0
xdut vdd 0 iref ref_core
.nodeset v(xdut.gp)=2.0 v(xdut.gn)=1.0
.control
* DC WINDOW ON EVERY OPERATING POINT
* Every operating point is appended to points.raw, which the post simbiasarray.window judges node by node.
set appendwrite
option noopiter=0
op
let window_bad = 0
let window_high = v(vdd) + 0.1
foreach window_node gp gn
  let window_value = v(xdut.$window_node)
  if window_value < -0.1
    let window_bad = 1
  end
  if window_value > window_high
    let window_bad = 1
  end
end
let window_supply = -i(vdd)
if window_supply > 6e-05
  let window_bad = 1
end
if window_bad
  echo "dc window: the operating point left the window, solved again by gmin and source stepping"
  option noopiter
  op
let window_bad = 0
let window_high = v(vdd) + 0.1
foreach window_node gp gn
  let window_value = v(xdut.$window_node)
  if window_value < -0.1
    let window_bad = 1
  end
  if window_value > window_high
    let window_bad = 1
  end
end
let window_supply = -i(vdd)
if window_supply > 6e-05
  let window_bad = 1
end
end
write points.raw
let vstar_m1_v = 2 * abs(@m.xdut.xpair.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[id]) / @m.xdut.xpair.xm1_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let vstar_m2_v = 2 * abs(@m.xdut.xpair.xm2_1.msky130_fd_pr__nfet_g5v0d10v5[id]) / @m.xdut.xpair.xm2_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let vstar_mp_v = 2 * abs(@m.xdut.xmirror.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[id]) / @m.xdut.xmirror.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[gm]
echo "vstar_m1_v = $&vstar_m1_v"
echo "vstar_m2_v = $&vstar_m2_v"
echo "vstar_mp_v = $&vstar_mp_v"
.endc
.end
