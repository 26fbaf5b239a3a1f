ffota PSRR from VDD and from VSS at 1 MHz in unity feedback
* One VDD feeds both cells, as on the chip, and carries the first ripple. The OTA's VSS pin has
* its own source for the second, and the bias cell, the inputs, VOCM and the loads stay on the
* true ground.
Vdd vdd 0 dc {vdd} ac 0
Vssa vssa 0 dc 0 ac 0
Vocm vocm 0 {vocm}
Xbias vdd 0 ibias ffbias
Xdut vdd vssa inp inn outp outn vocm ibias ffota
Cp outp 0 {cl}
Cn outn 0 {cl}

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

* RIPPLE ON VDD
alter @Vd[acmag] = 0
alter @Vdd[acmag] = 1
ac lin 1 1meg 1meg
let ripple = v(outp) - v(outn)
set positive = "$curplot"

* RIPPLE ON THE OTA'S VSS
alter @Vdd[acmag] = 0
alter @Vssa[acmag] = 1
ac lin 1 1meg 1meg
let ripple = v(outp) - v(outn)
let psrr_vdd_1meg_db = db({$differential}.dm / {$positive}.ripple)
let psrr_vss_1meg_db = db({$differential}.dm / ripple)
echo "psrr_vdd_1meg_db = $&psrr_vdd_1meg_db"
echo "psrr_vss_1meg_db = $&psrr_vss_1meg_db"

* THE WORSE OF THE TWO
if psrr_vdd_1meg_db < psrr_vss_1meg_db
  let psrr_1meg_db = psrr_vdd_1meg_db
else
  let psrr_1meg_db = psrr_vss_1meg_db
end
echo "psrr_1meg_db = $&psrr_1meg_db"
.endc
.end
