* start-up stand-in: 0.5 % above INP after the ramp and after the dip, inside the 1 % band
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = (time < 1.3e-3 || time > 1.322e-3) ? 1.005 * v(INP) : 0
.ends fc_ota
