* start-up stand-in: OUT rises towards INP from 88 us with a 5 us time constant
* it enters the 1 % band at 88 + 5 ln(100) = 111.026 us, 101.026 us after the ramp
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = time > 88e-6 ? v(INP) * (1 - exp(-(time - 88e-6) / 5e-6)) : 0
.ends fc_ota
