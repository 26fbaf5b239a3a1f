ffota CMRR at 1 MHz open loop, the common mode taken at the pins
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
Xbias vdd vss ibias ffbias
Xdut vdda vss inp inn outp outn vocm ibias ffota
Cp outp vss {cl}
Cn outn vss {cl}

* OPEN LOOP AT 1 MHZ, UNITY FEEDBACK AT DC
* The inductors close the loop at DC, so the operating point is that of the other benches, and
* at 1 MHz they are 6.3 TOhm. The capacitors block the drive at DC and pass it to the pins at
* 1 MHz. Injected inside the loop instead, the common mode came back through Cc, gff and M7
* and only a quarter of it reached the pins (design review, R24).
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

* COMMON-MODE DRIVE
alter @Vn[acphase] = 0
ac lin 1 1meg 1meg
let common = (v(outp) - v(outn)) / ((v(inp) + v(inn)) / 2)
let cmrr_1meg_db = db({$first}.differential / common)
echo "cmrr_1meg_db = $&cmrr_1meg_db"
.endc
.end
