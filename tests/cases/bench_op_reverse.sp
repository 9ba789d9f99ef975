* op stand-in: a buffer that drives 5 uA into VDD
.subckt fc_ota INP INN OUT VDD VSS
Iload VSS VDD 5u
Eout OUT VSS INP VSS 1
.ends fc_ota
