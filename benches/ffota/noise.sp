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
noise v(outp, outn) Vin lin 1 1meg 1meg
let vn_1meg_nv = inoise_spectrum * 1e9
echo "vn_1meg_nv = $&vn_1meg_nv"
noise v(outp, outn) Vin lin 1 10k 10k
let vn_10k_nv = inoise_spectrum * 1e9
echo "vn_10k_nv = $&vn_10k_nv"
.endc
.end
