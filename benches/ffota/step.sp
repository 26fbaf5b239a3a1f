ffota 100 mV differential step in unity feedback
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
Xbias vdd vss ibias ffbias
Xdut vdda vss inp inn outp outn vocm ibias ffota
Cp outp vss {cl}
Cn outn vss {cl}

* The step enters both feedback paths in opposite phase at 100 ns and holds for 2 us, long
* enough for the doublet's tail near fpo (a time constant near 200 ns) to settle within 0.1 %. The
* 50 ps step resolves ringing near the unity-gain frequency; at 1 ns the overshoot of a known
* second-order loop read 10.4 % against 8.8 %.
Vs s 0 pwl(0 0 100n 0 100.1n 0.1)
Edp inp outn s 0 0.5
Edn inn outp s 0 -0.5

* START NEAR THE ANSWER
* From all nodes at 0 V Newton failed at most points, and its fallback passed through steps where
* res_xhigh_po's voltage term overflowed, which ngspice reports as an error. Both ends of Rc and
* of the sense resistors start near their operating point; the start-up bench looks for the dead state.
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.ocm)={vocm} v(xdut.vbff)=0.65 v(xdut.gffp)=0.65 v(xdut.gffn)=0.65
.control
set num_threads=1
tran 10p 2u 0 50p
let vd = v(outp) - v(outn)
let start = vd[0]
let final = vd[length(vd) - 1]
let size = final - start
let error = abs(vd - final) / abs(size)
meas tran settle_1 when error=0.01 cross=last
meas tran settle_01 when error=0.001 cross=last
let settle1_ns = (settle_1 - 100e-9) * 1e9
let settle01_ns = (settle_01 - 100e-9) * 1e9
let direction = size / abs(size)
let peak = vecmax(vd * direction) * direction
let overshoot_pct = 100 * (peak - final) / size
if overshoot_pct lt 0
  let overshoot_pct = 0
end
let slew_v_us = vecmax(abs(deriv(vd))) * 1e-6
echo "overshoot_pct = $&overshoot_pct"
echo "settle1_ns = $&settle1_ns"
echo "settle01_ns = $&settle01_ns"
echo "slew_v_us = $&slew_v_us"

.endc
.end
