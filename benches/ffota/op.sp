ffota operating point with IBIAS from ffbias, the supplies apart
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vinp inp 0 {vicm}
Vinn inn 0 {vicm}
Vocm vocm 0 {vocm}
Vibias ibias_out ibias 0
Xbias vdd vss ibias_out ffbias
Xdut vdda vss inp inn outp outn vocm ibias ffota

* START NEAR THE ANSWER
* From all nodes at 0 V Newton failed at most points, and its fallback passed through steps where
* res_xhigh_po's voltage term overflowed, which ngspice reports as an error. Both ends of Rc and
* of the sense resistors start near their operating point; the start-up bench looks for the dead state.
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.ocm)={vocm} v(xdut.vbff)=0.65 v(xdut.gffp)=0.65 v(xdut.gffn)=0.65
.control
set num_threads=1
op
let idd_ma = -i(Vdda) * 1e3
let ibias_ua = i(Vibias) * 1e6
let ocm_v = (v(outp) + v(outn)) / 2
let x1cm_v = (v(xdut.x1p) + v(xdut.x1n)) / 2
let error_v = abs(ocm_v - v(vocm))
echo "ibias_ua = $&ibias_ua"
echo "ocm_v = $&ocm_v"
echo "x1cm_v = $&x1cm_v"
* A dead operating point draws almost nothing, so the supply current counts only while the OTA runs
if (ibias_ua > 5) & (ibias_ua < 60) & (error_v < 0.2)
  echo "idd_ma = $&idd_ma"
else
  echo "op: the OTA does not run (IBIAS $&ibias_ua uA, output common mode $&ocm_v V); idd_ma is printed as failing"
  echo "idd_ma = 999"
end
.endc
.end
