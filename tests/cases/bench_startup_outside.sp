* start-up stand-in: settles during the ramp 1.05 % above INP, just outside the 1 % band
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = 1.0105 * v(INP) * min(v(VDD) / 0.6, 1)
.ends fc_ota
