* chargeamp stand-in: a noiseless gain of 1e5 behind 10 kohm in INP, 12.875 nV/rtHz at 27 C
.subckt fc_ota INP INN OUT VDD VSS
Rin INP pos 10k
Eout OUT VSS pos INN 1e5
.ends fc_ota
