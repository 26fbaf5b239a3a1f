ffota poles and zeros of the open-loop differential transfer, fitted to its AC response
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
* One source drives both inputs in opposite phase about vicm
Vcm cm 0 {vicm}
Vin d 0 dc 0 ac 1
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5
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

* OPEN-LOOP RESPONSE
* ngspice's .pz stopped at its iteration limit on this OTA and left its search seeds among the
* roots (design review, R40). The response goes to the log instead, point by point, and
* fescue_sizer.benches.pz fits poles and zeros to it and checks them against it.
ac dec 20 100 10g
let response = v(outp) - v(outn)
let frequencies = real(frequency)
let real_parts = real(response)
let imaginary_parts = imag(response)
let index = 0
while index < length(response)
  let at = frequencies[index]
  let re = real_parts[index]
  let im = imaginary_parts[index]
  echo "ac $&at $&re $&im"
  let index = index + 1
end
let points = length(response)
echo "ac_points = $&points"

* INPUT CAPACITANCE
* The current that each input draws under the differential drive, open loop at 1 MHz: the gates,
* their Miller part and the Cc branch together, as the source sees them
ac lin 1 1meg 1meg
let cin_ff = abs(imag(i(Einp))) / (2 * pi * 1e6 * 0.5) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
