ffota start-up in unity feedback with ffbias, from the supply ramp and from the dead state
* The specification's 1 us supply ramp of the start-up rows
.param tramp = 1e-6
* RAMP: both supplies rise from 0 V, and VOCM with them
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Eocm vocm 0 vdda 0 {vocm / vdd}
Vss vss 0 0
Xbias vdd vss ibias ffbias
Xdut vdda vss outn outp outp outn vocm ibias ffota
Cp outp vss {cl}
Cn outn vss {cl}

* DEAD STATE: the same circuit with its supplies up, held at t = 0 with both outputs at VSS and
* both x1 nodes at VDD. .ic without uic reaches the extracted pieces of a net too.
Vdd2 vdd2 0 {vdd}
Vdda2 vdda2 0 {vdd}
Vocm2 vocm2 0 {vocm}
Xbias2 vdd2 vss ibias2 ffbias
Xdead vdda2 vss outn2 outp2 outp2 outn2 vocm2 ibias2 ffota
Cp2 outp2 vss {cl}
Cn2 outn2 vss {cl}
.ic v(outp2)=0 v(outn2)=0 v(xdead.x1p)={vdd} v(xdead.x1n)={vdd}

* Gear integration: the trapezoidal rule rings on the held copy at each 20 ns step until the
* ramp's breakpoint, which read as a start of exactly the ramp's length
.option method=gear
.csparam tramp_s = {tramp}
.csparam tstop_s = {tramp + 29e-6}

.control
set num_threads=1

* REFERENCE
* The operating point of the copy whose supplies are up; .ic bears only on the transient. A dc
* sweep of the ramp's supplies to full value failed to converge at fs 27 C. Vectors of the op plot
* are gone once the transient runs, so the reference is kept in variables.
op
let idd_ref = -i(Vdda2)
let error_ref = abs((v(outp2) + v(outn2)) / 2 - v(vocm2))
let running = (idd_ref gt 1e-4) and (error_ref lt 0.2)
set outp_ref = "$&v(outp2)"
set outn_ref = "$&v(outn2)"
set conducting = "$&running"
echo "reference: outp $outp_ref V, outn $outn_ref V, OTA supply $&idd_ref A"

* BOTH STARTS
tran 10n $&tstop_s 0 20n
let run_us = (tstop_s - tramp_s) * 1e6
let x1p_start_v = v(xdead.x1p)[0]
let outp_start_v = v(outp2)[0]
echo "x1p_start_v = $&x1p_start_v"
echo "outp_start_v = $&outp_start_v"
if $conducting
  * The larger of the two outputs' errors, point by point
  let error_p = abs(v(outp) - $outp_ref) / $outp_ref
  let error_n = abs(v(outn) - $outn_ref) / $outn_ref
  let band_ramp = (error_p + error_n + abs(error_p - error_n)) / 2
  let error_p = abs(v(outp2) - $outp_ref) / $outp_ref
  let error_n = abs(v(outn2) - $outn_ref) / $outn_ref
  let band_dead = (error_p + error_n + abs(error_p - error_n)) / 2
  let end_ramp = band_ramp[length(band_ramp) - 1]
  let end_dead = band_dead[length(band_dead) - 1]
else
  echo "start-up failed: no conducting operating point to settle on"
  let end_ramp = 1
  let end_dead = 1
end

* A start that never settles prints the run's length, which is over the limit
if end_ramp lt 0.01
  meas tran t_ramp when band_ramp=0.01 cross=last
  let t_start = t_ramp - tramp_s
  if t_start lt 0
    let t_start = 0
  end
  let t_start_us = t_start * 1e6
  echo "t_start_us = $&t_start_us"
else
  echo "start-up failed from the supply ramp: final band error $&end_ramp"
  echo "t_start_us = $&run_us"
end
if end_dead lt 0.01
  meas tran t_dead when band_dead=0.01 cross=last
  let t_start_us = t_dead * 1e6
  echo "t_start_us = $&t_start_us"
else
  echo "start-up failed from the dead state: final band error $&end_dead"
  echo "t_start_us = $&run_us"
end
.endc
.end
