ffota input offset in unity feedback
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
Xbias vdd vss ibias ffbias
Xdut vdda vss outn outp outp outn vocm ibias ffota
Cp outp vss {cl}
Cn outn vss {cl}

* START NEAR THE ANSWER
* From all nodes at 0 V Newton failed at most points, and its fallback passed through steps where
* res_xhigh_po's voltage term overflowed, which ngspice reports as an error. Both ends of Rc and
* of the sense resistors start near their operating point; the start-up bench looks for the dead state.
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.ocm)={vocm} v(xdut.vbff)=0.65 v(xdut.gffp)=0.65 v(xdut.gffn)=0.65
.control
set num_threads=1
op
* In unity feedback the differential output is the input offset times A/(1 + A), within 0.2 %
* at a DC gain of 50 dB
let vos_mv = (v(outp) - v(outn)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
