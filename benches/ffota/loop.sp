ffota differential loop gain in unity feedback, Tian probes in both feedback paths
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
Xbias vdd vss ibias ffbias
Xdut vdda vss inp inn outp outn vocm ibias ffota
Cp outp vss {cl}
Cn outn vss {cl}

* PROBES
* OUTP drives INN and OUTN drives INP. Each path has a series voltage source (+ on the input side)
* and a current source into the output side. The two paths are driven in opposite phase, so only
* the differential loop is excited while both CMFB loops stay closed.
Vtp inn outp dc 0 ac 1
Vtn inp outn dc 0 ac 1 180
Itp 0 outp dc 0 ac 0
Itn 0 outn dc 0 ac 0 180

* START NEAR THE ANSWER
* From all nodes at 0 V Newton failed at most points, and its fallback passed through steps where
* res_xhigh_po's voltage term overflowed, which ngspice reports as an error. Both ends of Rc and
* of the sense resistors start near their operating point; the start-up bench looks for the dead state.
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.ocm)={vocm} v(xdut.vbff)=0.65 v(xdut.gffp)=0.65 v(xdut.gffn)=0.65
.control
set num_threads=1
op

* VOLTAGE INJECTION
ac dec 40 10 10g
let vl = v(inn) - v(inp)
let vd = v(outp) - v(outn)
set voltage = "$curplot"

* CURRENT INJECTION
alter @Vtp[acmag] = 0
alter @Vtn[acmag] = 0
alter @Itp[acmag] = 1
alter @Itn[acmag] = 1
ac dec 40 10 10g
* i(V) enters the source at its + terminal, from the input side; the rest of the injection flows into the
* driver, which returns it for negative feedback
let il = -(i(Vtp) - i(Vtn))
let id = 2 + (i(Vtp) - i(Vtn))

* MIDDLEBROOK'S COMBINATION
* T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -vd/vl and Ti = id/il, multiplied out so that an ideal
* driver or an ideal load, where vl or il is zero, divides by nothing
let vd_both = {$voltage}.vd
let vl_both = {$voltage}.vl
let t = (vd_both * id + vl_both * il) / (vd_both * il - (id + 2 * il) * vl_both)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac dc_gain_db find t_db at=100
meas ac gain_10meg_db find t_db at=10meg
meas ac ugf when t_db=0 fall=1
meas ac phase_at_ugf find t_deg when t_db=0 fall=1
let ugf_mhz = ugf / 1e6
* WRAPPED MARGIN
* cph unwraps the phase, so an over-neutralised loop whose phase climbs past zero printed margins
* past 180 degrees (design review, R27). The margin is taken into -180 to 180 degrees.
let unwrapped = 180 + phase_at_ugf
let pm_deg = unwrapped - 360 * floor((unwrapped + 180) / 360)
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
