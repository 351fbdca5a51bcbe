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
op
let iref_a = i(vmeter)
let iref_ua = iref_a * 1e6
let idd_ua = -i(vdd) * 1e6
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
noise v(sense) vdd dec 20 10 1meg
setplot noise2
let noise_pct = 100 * onoise_total / abs(op1.iref_a)
echo "noise_pct = $&noise_pct"
.endc
.end
