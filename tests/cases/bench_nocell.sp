* stand-in under another name, so the bench has no fc_ota
.subckt fc_amp INP INN OUT VDD VSS
Eout OUT VSS INP VSS 1
.ends fc_amp
