* op stand-in: a buffer that draws 5 uA from VDD
.subckt fc_ota INP INN OUT VDD VSS
Iload VDD VSS 5u
Eout OUT VSS INP VSS 1
.ends fc_ota
