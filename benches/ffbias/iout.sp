ffbias output current and supply current at vload
Vdd vdd 0 {vdd}
Vss vss 0 0
Vload ibias 0 {vload}
Xdut vdd vss ibias ffbias

.control
set num_threads=1
op
let ibias_ua = i(Vload) * 1e6
let idd_ua = -i(Vdd) * 1e6 - ibias_ua
echo "ibias_ua = $&ibias_ua"
echo "idd_ua = $&idd_ua"
echo "vnbias_v = $&v(xdut.nbias)"
echo "vpbias_v = $&v(xdut.pbias)"
.endc
.end
