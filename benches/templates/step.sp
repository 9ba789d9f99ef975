fc_ota slew and 1 % settling of both edges, unity-gain buffer, 0.2 V step around vcm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin inp 0 pwl(0 {@VCM@ - 0.1} 1u {@VCM@ - 0.1} 1.001u {@VCM@ + 0.1} 16u {@VCM@ + 0.1} 16.001u {@VCM@ - 0.1})
XDUT inp out out vdd vss fc_ota
CL out 0 5p

* 5 ns maximum step: the fastest 10-90 % edge of the 15 points (0.16 V at 0.31 V/us) lasts 0.51 us,
* and at 10 ns the 1 % settling of the falling edge at ff and 85 C moved by 1.6 %
.control
set num_threads=1
tran 5n 31u 0 5n

let vcm = @VCM@
let rise_edge = 1e-6
let fall_edge = 16e-6
let band = 0.01 * 0.2
let output = v(out)
let final = length(output) - 1
let error_high = abs(output - (vcm + 0.1))
let error_low = abs(output - (vcm - 0.1))

* meas results go to /dev/null because signoff judges every named number in the log
* a meas that fails still reports on stderr
meas tran held_high find error_high at=fall_edge > /dev/null
let held_low = error_low[final]

* a hold that ends outside the band has no settling time and voids the run
if held_high > band
  echo "Error: step: OUT is not within 2 mV of the input before the falling edge"
end
if held_low > band
  echo "Error: step: OUT is not within 2 mV of the input at the end of the run"
end

if held_high <= band & held_low <= band
  * levels of OUT's own excursion
  * 10 % of it lies above the few mV that the pair's capacitance feeds through at the input edge
  meas tran out_low find output at=rise_edge > /dev/null
  meas tran out_high find output at=fall_edge > /dev/null
  let out_end = output[final]
  let rise_10 = out_low + 0.1 * (out_high - out_low)
  let rise_90 = out_low + 0.9 * (out_high - out_low)
  let fall_10 = out_high + 0.1 * (out_end - out_high)
  let fall_90 = out_high + 0.9 * (out_end - out_high)

  * each window opens 0.5 us ahead of its edge, where OUT is still flat, because meas misses
  * a falling crossing between the first two samples of its window
  let rise_from = rise_edge - 0.5e-6
  let fall_from = fall_edge - 0.5e-6

  * rising edge
  meas tran t_rise_10 when output=rise_10 rise=1 from=rise_from to=fall_edge > /dev/null
  meas tran t_rise_90 when output=rise_90 rise=1 from=rise_from to=fall_edge > /dev/null
  meas tran t_rise_in when error_high=band cross=last from=rise_from to=fall_edge > /dev/null
  let slew_rise_v_per_us = 0.8 * 0.2 / (t_rise_90 - t_rise_10) * 1e-6
  let settle_rise_us = (t_rise_in - rise_edge) * 1e6

  * falling edge
  meas tran t_fall_10 when output=fall_10 fall=1 from=fall_from > /dev/null
  meas tran t_fall_90 when output=fall_90 fall=1 from=fall_from > /dev/null
  meas tran t_fall_in when error_low=band cross=last from=fall_from > /dev/null
  let slew_fall_v_per_us = 0.8 * 0.2 / (t_fall_90 - t_fall_10) * 1e-6
  let settle_fall_us = (t_fall_in - fall_edge) * 1e6

  * the limiting edge
  let slew_v_per_us = slew_rise_v_per_us
  if slew_fall_v_per_us < slew_rise_v_per_us
    let slew_v_per_us = slew_fall_v_per_us
  end
  let settle_1pct_us = settle_rise_us
  if settle_fall_us > settle_rise_us
    let settle_1pct_us = settle_fall_us
  end

  echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
  echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
  echo "settle_rise_us = $&settle_rise_us"
  echo "settle_fall_us = $&settle_fall_us"
  echo "slew_v_per_us = $&slew_v_per_us"
  echo "settle_1pct_us = $&settle_1pct_us"
end
.endc
.end
