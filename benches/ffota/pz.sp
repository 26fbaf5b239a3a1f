ffota poles and zeros of the open-loop differential transfer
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
pz d 0 outp outn vol pz
* fescue_sizer.benches.pz reads these lines from the run's log and prints them in Hz
print all

* INPUT CAPACITANCE
* The current that each input draws under the differential drive, open loop at 1 MHz: the gates,
* their Miller part and the Cc branch together, as the source sees them
ac lin 1 1meg 1meg
let cin_ff = abs(imag(i(Einp))) / (2 * pi * 1e6 * 0.5) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
