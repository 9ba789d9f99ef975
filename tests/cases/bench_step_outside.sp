* step stand-in: a buffer 3 mV above its input, outside the 2 mV band for good on both edges
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = v(INP) + 3e-3
.ends fc_ota
