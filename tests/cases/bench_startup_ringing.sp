* start-up stand-in: from the end of the ramp OUT rings about INP with 5 % amplitude,
* a 10 us decay and a 4 us period, and crosses the 1 % band many times
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = v(INP) * (1 + 0.05 * exp(-max(time - 10e-6, 0) / 10e-6)
+ * cos(6.283185307179586 * max(time - 10e-6, 0) / 4e-6))
.ends fc_ota
