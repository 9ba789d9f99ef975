fc_ota start-up, unity-gain buffer released from a core held off through the operating point
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm inp 0 @VCM@
XDUT inp out out vdd vss fc_ota
CL out 0 5p

* the operating point is solved with the core's nodes held in the off state, and the transient
* starts from there with the nodes free. gear integration and a tighter reltol, because the default
* run stalls on the start-up edge at some corners
.ic v(xdut.vbi)=0 v(xdut.vbo)={vdd} v(xdut.vbc)={vdd} v(xdut.ns)=0
.option method=gear reltol=1e-4

* 0.1 us maximum step, so that the band exit is found to 0.1 us: the exit is interpolated between
* the points on either side of it, and at 0.5 us a stand-in ringing with a 4 us period read its exit
* 1.7 us early
.control
set num_threads=1
tran 0.1u 300u 0 0.1u

let vcm = @VCM@
let band = 0.01 * vcm
let error = abs(v(out) - vcm)
let index = length(time) - 1
let points = vector(length(time))
if time[index] < 300e-6 - 1e-9
  echo "Error: startup: the transient stopped early"
end

* the exit from the band is interpolated between the last point outside it and the next one, and a
* core that is still off at the end of the run gives the run's length as a lower bound
let t_release_us = 0
let out_of_band = error gt band
if error[index] > band
  let t_release_us = time[index] * 1e6
  echo "startup: OUT is not within 1 % of vcm at the end of the run, t_release_us is a lower bound"
else
  if vecmax(out_of_band) > 0
    let last = vecmax(out_of_band * points)
    let next = last + 1
    let t_exit = time[last] + (time[next] - time[last]) * (error[last] - band) / (error[last] - error[next])
    let t_release_us = t_exit * 1e6
  end
end
echo "t_release_us = $&t_release_us"
.endc
.end
