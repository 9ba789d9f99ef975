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

* each event is judged up to the start of the next one, as in the start-up bench: the last exit
* from the band after the event, 0 when OUT stays inside, and the time to the end of the window as
* a lower bound when OUT is still outside there
let ramp_end = 1e-3
let dip_start = 1.3e-3
let dip_end = 1.322e-3
let run_end = 1.622e-3

let ramp_window = (time ge ramp_end) * (time lt dip_start)
let ramp_outside = vecmax(ramp_window * (error gt band))
let ramp_last = vecmax(ramp_window * (error gt band) * time)
let dip_window = time ge dip_end
let dip_outside = vecmax(dip_window * (error gt band))
let dip_last = vecmax(dip_window * (error gt band) * time)
let index = length(time) - 1
if time[index] < run_end - 1e-9
  echo "Error: startup: the transient stopped early"
end

let t_ramp_1ms_us = 0
if ramp_outside > 0
  let t_ramp_1ms_us = (ramp_last - ramp_end) * 1e6
end
echo "t_ramp_1ms_us = $&t_ramp_1ms_us"

let t_dip_us = 0
if dip_outside > 0
  let t_dip_us = (dip_last - dip_end) * 1e6
end
if error[index] > band
  let t_dip_us = (run_end - dip_end) * 1e6
  echo "startup: OUT is not within 1 % of vcm at the end of the run, t_dip_us is a lower bound"
end
echo "t_dip_us = $&t_dip_us"
.endc
.end
