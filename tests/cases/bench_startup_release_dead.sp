* start-up stand-in: a core that stays off after release
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = 0
Rvbi vbi VSS 1meg
Rvbo vbo VSS 1meg
Rvbc vbc VSS 1meg
Rns ns VSS 1meg
.ends fc_ota
