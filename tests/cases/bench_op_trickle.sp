* op stand-in: a buffer that draws 1 nA from VDD
.subckt fc_ota INP INN OUT VDD VSS
Iload VDD VSS 1n
Eout OUT VSS INP VSS 1
.ends fc_ota
