fc_ota slew and 1 % settling, unity-gain buffer, 0.2 V step around vcm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin inp 0 pwl(0 {@VCM@ - 0.1} 1u {@VCM@ - 0.1} 1.001u {@VCM@ + 0.1})
XDUT inp out out vdd vss fc_ota
CL out 0 5p

.control
set num_threads=1
tran 5n 31u 0 5n

let vcm = @VCM@
let edge = 1e-6
let target = vcm + 0.1
let band = 0.01 * 0.2
let error = abs(v(out) - target)
let final = length(error) - 1

* slew of the rising edge, the only edge in the run
* the search starts 10 ns after the 1 ns input edge, because the input pair's capacitance
* couples the edge itself into OUT at several V/us
let slope = deriv(v(out)) * (time ge edge + 11e-9)
let slew_v_per_us = vecmax(slope) * 1e-6
echo "slew_v_per_us = $&slew_v_per_us"

* a run that ends outside the band has no settling time and is void
if error[final] > band
  echo "Error: step: OUT is not within 2 mV of the input at the end of the run"
else
  meas tran t_settled when error=band cross=last from=1e-6
  let settle_1pct_us = (t_settled - edge) * 1e6
  echo "settle_1pct_us = $&settle_1pct_us"
end
.endc
.end
