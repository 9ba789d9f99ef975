* psrr stand-in: 10 uS into 100 Mohm returned to VSS, so VSS reaches OUT with 1 / (gm Ro) of the
* differential gain (60 dB), and VDD through 15.9155 fF, 0.1 nS at 1 kHz (100 dB)
.subckt fc_ota INP INN OUT VDD VSS
Gm VSS OUT INP INN 1e-5
Ro OUT VSS 1e8
Cvdd VDD OUT 15.9155f
.ends fc_ota
