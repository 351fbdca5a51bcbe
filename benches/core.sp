PTAT core supply, output and output noise with IREF held at 1.0 V
* .noise needs an input source with an AC value, and only the output noise is read
vdd vdd 0 dc {vdd} ac 1
vout iref_meter 0 1.0
vmeter iref iref_meter 0
* A 1 ohm CCVS turns the meter's current into the output voltage of .noise
hsense sense 0 vmeter 1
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
let iref_a = i(vmeter)
let iref_ua = iref_a * 1e6
let idd_ua = -i(vdd) * 1e6
set iref_now = "$&iref_a"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
noise v(sense) vdd dec 20 10 1meg
setplot noise2
let noise_pct = 100 * onoise_total / abs($iref_now)
echo "noise_pct = $&noise_pct"
.endc
.end
