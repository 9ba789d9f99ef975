* servo stand-in: the pole amplifier of the ac bench with 60 mV of input offset, so OUT sits 60 mV above vcm
.subckt fc_ota INP INN OUT VDD VSS
Voffset INP shifted 0.06
Gm VSS OUT shifted INN 1e-5
Ro OUT VSS 1e8
.ends fc_ota
