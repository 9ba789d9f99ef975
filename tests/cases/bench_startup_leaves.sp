* start-up stand-in: settles during the ramp, then leaves the band for good at 200 us
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = v(INP) * min(v(VDD) / 0.6, 1) * (time < 200e-6 ? 1 : 1.05)
.ends fc_ota
