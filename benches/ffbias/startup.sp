ffbias start-up from a supply ramp and from the dead state
* RAMP
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Vload ibias 0 {vload}
Xdut vdd vss ibias ffbias

* DEAD STATE: the same cell with its supply up, held at t = 0 with nbias at VSS and pbias at VDD.
* .ic without uic reaches the extracted pieces of a net too.
Vdd2 vdd2 0 {vdd}
Vload2 ibias2 0 {vload}
Xdead vdd2 vss ibias2 ffbias
.ic v(xdead.nbias)=0 v(xdead.pbias)={vdd}

* Gear integration: the trapezoidal rule rings on the held copy at each 20 ns step until the
* ramp's breakpoint, which read as a start of exactly the ramp's length
.option method=gear
.csparam vdd_v = {vdd}
.csparam tramp_s = {tramp}
.csparam tstop_s = {tramp + 20e-6}

.control
set num_threads=1

* REFERENCE CURRENT
* A dc sweep of one point sets Vdd to its full value; an op would take the ramp's value at t=0.
dc Vdd $&vdd_v $&vdd_v 1
let iref = i(Vload)
set iref_a = "$&iref"

* BOTH STARTS
tran 10n $&tstop_s 0 20n
* A reference of leakage alone is a cell at rest, which no start can settle on.
let conducting = $iref_a gt 1e-6
let run_us = (tstop_s - tramp_s) * 1e6
let nbias_start_v = v(xdead.nbias)[0]
echo "nbias_start_v = $&nbias_start_v"
let band_ramp = abs(i(Vload) - $iref_a) / $iref_a
let band_dead = abs(i(Vload2) - $iref_a) / $iref_a
let end_ramp = band_ramp[length(band_ramp) - 1]
let end_dead = band_dead[length(band_dead) - 1]

* A start that never settles prints the run's length, which is over the limit
if conducting and (end_ramp lt 0.01)
  meas tran t_ramp when band_ramp=0.01 cross=last
  let t_start = t_ramp - tramp_s
  if t_start lt 0
    let t_start = 0
  end
  let t_start_us = t_start * 1e6
  echo "t_start_us = $&t_start_us"
else
  echo "start-up failed from the supply ramp: reference $iref_a A, final band error $&end_ramp"
  echo "t_start_us = $&run_us"
end
if conducting and (end_dead lt 0.01)
  meas tran t_dead when band_dead=0.01 cross=last
  let t_start_us = t_dead * 1e6
  echo "t_start_us = $&t_start_us"
else
  echo "start-up failed from the dead state: reference $iref_a A, final band error $&end_dead"
  echo "t_start_us = $&run_us"
end
.endc
.end
