fc_ota start-up, unity-gain buffer after a 10 us VDD ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0
Vcm inp 0 @VCM@
XDUT inp out out vdd vss fc_ota
CL out 0 5p

* 0.1 us maximum step, so that the band exit is found to 0.1 us: the exit is interpolated between
* the points on either side of it, and at 0.5 us a stand-in ringing with a 4 us period read its exit
* 1.7 us early
.control
set num_threads=1
tran 0.1u 310u 0 0.1u

let vcm = @VCM@
let ramp_end = 10e-6
let band = 0.01 * vcm
let error = abs(v(out) - vcm)
let final = length(error) - 1

* an output still outside the band at the end of the run has not started up; the time to the end
* of the run is printed as a lower bound, so a dead core fails the row as a figure, not as a void run
if error[final] > band
  let t_on_us = (time[final] - ramp_end) * 1e6
  echo "startup: OUT is not within 1 % of vcm at the end of the run, t_on_us is a lower bound"
  echo "t_on_us = $&t_on_us"
else
  * the exit is interpolated between the last point outside the band and the next one, because a
  * measure from the ramp's end misses a crossing among the first points of its window
  let outside = vecmax((time ge ramp_end) * (error gt band))
  if outside > 0
    let points = vector(length(time))
    let last = vecmax((time ge ramp_end) * (error gt band) * points)
    let next = last + 1
    let t_exit = time[last] + (time[next] - time[last]) * (error[last] - band) / (error[last] - error[next])
    let t_on_us = (t_exit - ramp_end) * 1e6
  else
    let t_on_us = 0
  end
  echo "t_on_us = $&t_on_us"
end
.endc
.end
