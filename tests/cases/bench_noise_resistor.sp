* noise stand-in: a noiseless gain of 1000 behind 10 kohm in INP,
* so sqrt(4 k T R) = 12.875 nV/rtHz at 27 C at every frequency
.subckt fc_ota INP INN OUT VDD VSS
Rin INP pos 10k
Eout OUT VSS pos INN 1000
.ends fc_ota
