* start-up stand-in: OUT follows INP once VDD passes 0.6 V, 5 us into the ramp
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = v(INP) * min(v(VDD) / 0.6, 1)
.ends fc_ota
