ffota differential noise referred to the differential input, in unity feedback
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
* One source sits in both feedback paths in opposite phase, so the noise is referred to the
* differential input. In unity feedback the operating point is defined at every corner; open loop
* it failed to converge at ss -40 C, where res_xhigh_po's voltage term overflowed.
Vin d 0 dc 0 ac 1
Einp inp outn d 0 0.5
Einn inn outp d 0 -0.5
Xbias vdd vss ibias ffbias
Xdut vdda vss inp inn outp outn vocm ibias ffota
Cp outp vss {cl}
Cn outn vss {cl}

* NOISE OF RC
* ngspice turns the body of res_xhigh_po into a behavioural source without thermal noise (design
* review, R26). Across each side of Rc a resistor in parallel with a VCCS of minus its conductance
* adds 4kT/Rc of current noise and no conductance. Both start at 1e15 Ohm, where they add nothing,
* and the control section sets them to Rc as measured at the operating point.
* The segments' heads are plain noisy resistors and count twice, about 0.2 % of Rc's noise power.
Rnoisep xdut.gffp xdut.vbff 1e15
Gnoisep xdut.gffp xdut.vbff xdut.gffp xdut.vbff -1e-15
Rnoisen xdut.gffn xdut.vbff 1e15
Gnoisen xdut.gffn xdut.vbff xdut.gffn xdut.vbff -1e-15
Iprobep xdut.vbff xdut.gffp dc 0 ac 0
Iproben xdut.vbff xdut.gffn dc 0 ac 0

* START NEAR THE ANSWER
* From all nodes at 0 V Newton failed at most points, and its fallback passed through steps where
* res_xhigh_po's voltage term overflowed, which ngspice reports as an error. Both ends of Rc and
* of the sense resistors start near their operating point; the start-up bench looks for the dead state.
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.ocm)={vocm} v(xdut.vbff)=0.65 v(xdut.gffp)=0.65 v(xdut.gffn)=0.65
.control
set num_threads=1
op
* ngspice refuses meas after a noise analysis, so each density comes from a one-point run, the
* only value of the spectrum plot that the run leaves current
* WITHOUT RC NOISE
noise v(outp, outn) Vin lin 1 1meg 1meg
let vn_1meg_without_rc_nv = inoise_spectrum * 1e9
echo "vn_1meg_without_rc_nv = $&vn_1meg_without_rc_nv"
noise v(outp, outn) Vin lin 1 10k 10k
let vn_10k_without_rc_nv = inoise_spectrum * 1e9
echo "vn_10k_without_rc_nv = $&vn_10k_without_rc_nv"
* MEASURE RC
* Each probe drives alone at 2 Hz, where Cc is tens of GOhm, so its current returns through Rc.
* Each run's vectors go with its plot, so each side is set before the next run.
alter vin acmag = 0
alter iprobep acmag = 1
ac lin 1 2 2
let rcp = real(v(xdut.gffp) - v(xdut.vbff))
let gainp = -1 / rcp
alter rnoisep resistance = $&rcp
alter gnoisep gain = $&gainp
alter iprobep acmag = 0
alter iproben acmag = 1
ac lin 1 2 2
let rcn = real(v(xdut.gffn) - v(xdut.vbff))
let gainn = -1 / rcn
alter rnoisen resistance = $&rcn
alter gnoisen gain = $&gainn
alter iproben acmag = 0
alter vin acmag = 1
* WITH RC NOISE
noise v(outp, outn) Vin lin 1 1meg 1meg
let vn_1meg_nv = inoise_spectrum * 1e9
echo "vn_1meg_nv = $&vn_1meg_nv"
noise v(outp, outn) Vin lin 1 10k 10k
let vn_10k_nv = inoise_spectrum * 1e9
echo "vn_10k_nv = $&vn_10k_nv"
.endc
.end
