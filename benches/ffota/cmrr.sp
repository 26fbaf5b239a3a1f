ffota CMRR at 1 MHz in unity feedback
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
Xbias vdd vss ibias ffbias
Xdut vdda vss inp inn outp outn vocm ibias ffota
Cp outp vss {cl}
Cn outn vss {cl}

* INJECTION IN BOTH FEEDBACK PATHS
* Vd drives the paths in opposite phase and Vc in the same phase. Both reach the inputs through the
* same loop, so the ratio of the two differential outputs is the open loop's CMRR.
Vd d 0 dc 0 ac 1
Vc c 0 dc 0 ac 0
Edp inp mp d 0 0.5
Ecp mp outn c 0 1
Edn inn mn d 0 -0.5
Ecn mn outp c 0 1

* START NEAR THE ANSWER
* From all nodes at 0 V Newton failed at most points, and its fallback passed through steps where
* res_xhigh_po's voltage term overflowed, which ngspice reports as an error. Both ends of Rc and
* of the sense resistors start near their operating point; the start-up bench looks for the dead state.
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.ocm)={vocm} v(xdut.vbff)=0.65 v(xdut.gffp)=0.65 v(xdut.gffn)=0.65
.control
set num_threads=1
op
ac lin 1 1meg 1meg
let dm = v(outp) - v(outn)
set differential = "$curplot"
alter @Vd[acmag] = 0
alter @Vc[acmag] = 1
ac lin 1 1meg 1meg
let cm = v(outp) - v(outn)
let cmrr_1meg_db = db({$differential}.dm / cm)
echo "cmrr_1meg_db = $&cmrr_1meg_db"
.endc
.end
