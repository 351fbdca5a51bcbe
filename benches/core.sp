PTAT core supply and output with IREF held at 1.0 V
vdd vdd 0 {vdd}
vout iref_meter 0 1.0
vmeter iref iref_meter 0
xdut vdd 0 iref ref_core
.nodeset v(xdut.gp)=2.0 v(xdut.gn)=1.0
.control
op
let iref_ua = i(vmeter) * 1e6
let idd_ua = -i(vdd) * 1e6
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
