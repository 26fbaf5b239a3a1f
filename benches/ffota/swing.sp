ffota differential output swing in unity feedback
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
Xbias vdd vss ibias ffbias
Xdut vdda vss inp inn outp outn vocm ibias ffota
Cp outp vss {cl}
Cn outn vss {cl}

* A slow ramp in both feedback paths in opposite phase, 0 to 3.4 V in 40 us. The output follows it
* within 1 % until the gain falls near the rails. A dc sweep of the same source lost convergence at
* several points and res_xhigh_po's voltage term overflowed; the transient moves continuously.
Vs s 0 pwl(0 0 40u 3.4)
Edp inp outn s 0 0.5
Edn inn outp s 0 -0.5

* START NEAR THE ANSWER
* From all nodes at 0 V Newton failed at most points, and its fallback passed through steps where
* res_xhigh_po's voltage term overflowed, which ngspice reports as an error. Both ends of Rc and
* of the sense resistors start near their operating point; the start-up bench looks for the dead state.
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.ocm)={vocm} v(xdut.vbff)=0.65 v(xdut.gffp)=0.65 v(xdut.gffn)=0.65
.control
set num_threads=1
tran 10n 40u 0 20n
let vd = v(outp) - v(outn)
let follow = abs(vd - v(s)) / (v(s) + 1e-3)
* The first rise through 1 % after the first microsecond, where the ramp is 85 mV in
meas tran swing_at when follow=0.01 rise=1 from=1u
let swing_v = 3.4 * swing_at / 40e-6
echo "swing_v = $&swing_v"
.endc
.end
