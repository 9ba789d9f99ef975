fc_ota start-up, unity-gain buffer after a 1 ms VDD ramp and after a dip of VDD to 0.3 V
Vdd vdd 0 pwl(0 0 1m {vdd} 1.3m {vdd} 1.301m 0.3 1.321m 0.3 1.322m {vdd})
Vss vss 0 0
Vcm inp 0 @VCM@
XDUT inp out out vdd vss fc_ota
CL out 0 5p

* gear integration and a tighter reltol, because the default run stalls on the edge back from the
* dip at some corners
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.2u 1.622m 0 0.2u

let vcm = @VCM@
let band = 0.01 * vcm
let error = abs(v(out) - vcm)

* each event is judged up to the start of the next one, as in the start-up bench: the exit from the
* band is interpolated between the last point outside it and the next one, 0 when OUT stays inside,
* and the time to the end of the window is a lower bound when OUT is still outside there
let ramp_end = 1e-3
let dip_start = 1.3e-3
let dip_end = 1.322e-3
let run_end = 1.622e-3
let points = vector(length(time))
let index = length(time) - 1
if time[index] < run_end - 1e-9
  echo "Error: startup: the transient stopped early"
end

let t_ramp_1ms_us = 0
let ramp_out = (time ge ramp_end) * (time lt dip_start - 1e-9) * (error gt band)
if vecmax(ramp_out) > 0
  let last = vecmax(ramp_out * points)
  let next = last + 1
  if time[next] ge dip_start - 1e-9
    let t_ramp_1ms_us = (dip_start - ramp_end) * 1e6
    echo "startup: OUT is not within 1 % of vcm when the dip starts, t_ramp_1ms_us is a lower bound"
  else
    let t_exit = time[last] + (time[next] - time[last]) * (error[last] - band) / (error[last] - error[next])
    let t_ramp_1ms_us = (t_exit - ramp_end) * 1e6
  end
end
echo "t_ramp_1ms_us = $&t_ramp_1ms_us"

let t_dip_us = 0
let dip_out = (time ge dip_end) * (error gt band)
if error[index] > band
  let t_dip_us = (run_end - dip_end) * 1e6
  echo "startup: OUT is not within 1 % of vcm at the end of the run, t_dip_us is a lower bound"
else
  if vecmax(dip_out) > 0
    let last = vecmax(dip_out * points)
    let next = last + 1
    let t_exit = time[last] + (time[next] - time[last]) * (error[last] - band) / (error[last] - error[next])
    let t_dip_us = (t_exit - dip_end) * 1e6
  end
end
echo "t_dip_us = $&t_dip_us"
.endc
.end
