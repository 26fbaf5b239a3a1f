ffbias start-up from a supply ramp
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Vload ibias 0 {vload}
Xdut vdd vss ibias ffbias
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

* RAMP
tran 10n $&tstop_s 0 20n
let band = abs(i(Vload) - $iref_a) / $iref_a
let band_end = band[length(band) - 1]
* A reference of leakage alone is a cell at rest, so no time is printed.
let conducting = $iref_a gt 1e-6
let settled = band_end lt 0.01
if conducting and settled
  meas tran t_exit when band=0.01 cross=last
  let t_start = t_exit - tramp_s
  if t_start lt 0
    let t_start = 0
  end
  let t_start_us = t_start * 1e6
  echo "t_start_us = $&t_start_us"
else
  echo "start-up failed: reference $iref_a A, final band error $&band_end"
end
.endc
.end
