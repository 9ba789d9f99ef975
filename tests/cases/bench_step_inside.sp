* step stand-in: a buffer 1.5 mV below its input, which enters the 2 mV band while the rising
* input edge is still moving, at (0.2 - 0.0005) / 0.2 * 1 ns = 0.9975 ns
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = v(INP) - 1.5e-3
.ends fc_ota
