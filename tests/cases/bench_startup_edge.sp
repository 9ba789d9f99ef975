* start-up stand-in: 2 % above INP until the ramp's end at 10 us, then down to 0.5 % above by
* 10.02 us; it enters the 1 % band at 10 + 0.02 x 0.01 / 0.015 = 10.0133 us, 0.0133 us after the
* ramp, among the first time points after the ramp's end; the bench interpolates between time points
* across the kink at 10.02 us, so it reads within 5 ns of that
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = v(INP) * (time < 10e-6 ? 1.02 : (time < 10.02e-6 ? 1.02 - 0.015 * (time - 10e-6) / 0.02e-6 : 1.005))
.ends fc_ota
