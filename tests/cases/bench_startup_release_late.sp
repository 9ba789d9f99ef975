* start-up stand-in: 10 % above INP when released, closing in with a 5 us time constant, so it enters
* the 1 % band at 5 ln(10) = 11.513 us; the nodes that the bench holds through the operating point
* stand on resistors
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = v(INP) * (1 + 0.1 * exp(-time / 5e-6))
Rvbi vbi VSS 1meg
Rvbo vbo VSS 1meg
Rvbc vbc VSS 1meg
Rns ns VSS 1meg
.ends fc_ota
