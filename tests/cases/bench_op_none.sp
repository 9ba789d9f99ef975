* op stand-in: a buffer that draws nothing from VDD
.subckt fc_ota INP INN OUT VDD VSS
Eout OUT VSS INP VSS 1
.ends fc_ota
