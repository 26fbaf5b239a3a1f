ffota PSRR from VDD at 1 MHz in unity feedback
* One supply feeds both cells, as on the chip, and carries the ripple
Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 0
Vocm vocm 0 {vocm}
Xbias vdd vss ibias ffbias
Xdut vdd vss inp inn outp outn vocm ibias ffota
Cp outp vss {cl}
Cn outn vss {cl}

* INJECTION IN BOTH FEEDBACK PATHS, IN OPPOSITE PHASE
Vd d 0 dc 0 ac 1
Edp inp outn d 0 0.5
Edn inn outp d 0 -0.5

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
alter @Vdd[acmag] = 1
ac lin 1 1meg 1meg
let supply = v(outp) - v(outn)
let psrr_1meg_db = db({$differential}.dm / supply)
echo "psrr_1meg_db = $&psrr_1meg_db"
.endc
.end
