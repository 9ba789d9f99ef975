* start-up stand-in: starts as in startup_slow_late after the ramp, but stays off after the dip
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = time < 1e-3 ? 1.1 * v(INP) : (time < 1.3e-3 ? v(INP) * (1 + 0.1 * exp(-(time - 1e-3) / 5e-6)) : 0)
.ends fc_ota
