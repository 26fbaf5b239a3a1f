ffota PSRR from VDD and from VSS at 1 MHz, open loop with the inputs held
* One VDD feeds both cells, as on the chip, and carries the first ripple. The OTA's VSS pin has
* its own source for the second, and the bias cell, VOCM and the loads stay on the true ground.
Vdd vdd 0 dc {vdd} ac 0
Vssa vssa 0 dc 0 ac 0
Vocm vocm 0 {vocm}
Xbias vdd 0 ibias ffbias
Xdut vdd vssa inp inn outp outn vocm ibias ffota
Cp outp 0 {cl}
Cn outn 0 {cl}

* OPEN LOOP AT 1 MHZ, UNITY FEEDBACK AT DC
* The inductors close the loop at DC, so the operating point is that of the other benches, and
* at 1 MHz they are 6.3 TOhm. Through the capacitors the sources drive the inputs apart for the
* differential gain, and hold them at the true ground while a supply ripples. In unity feedback
* the inputs would follow the output common mode that the ripple moves (design review, R39).
Lp outn inp 1meg
Ln outp inn 1meg
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac 0.5 180
Cip sp inp 1
Cin sn inn 1

* START NEAR THE ANSWER
* From all nodes at 0 V Newton failed at most points, and its fallback passed through steps where
* res_xhigh_po's voltage term overflowed, which ngspice reports as an error. Both ends of Rc and
* of the sense resistors start near their operating point; the start-up bench looks for the dead state.
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.ocm)={vocm} v(xdut.vbff)=0.65 v(xdut.gffp)=0.65 v(xdut.gffn)=0.65
.control
set num_threads=1
op

* DIFFERENTIAL DRIVE
ac lin 1 1meg 1meg
let differential = (v(outp) - v(outn)) / (v(inp) - v(inn))
set first = "$curplot"

* RIPPLE ON VDD, THE INPUTS HELD
alter @Vp[acmag] = 0
alter @Vn[acmag] = 0
alter @Vdd[acmag] = 1
ac lin 1 1meg 1meg
let ripple = v(outp) - v(outn)
set positive = "$curplot"

* RIPPLE ON THE OTA'S VSS, THE INPUTS HELD
alter @Vdd[acmag] = 0
alter @Vssa[acmag] = 1
ac lin 1 1meg 1meg
let ripple = v(outp) - v(outn)
let psrr_vdd_1meg_db = db({$first}.differential / {$positive}.ripple)
let psrr_vss_1meg_db = db({$first}.differential / ripple)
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
