* cmrr stand-in: 10 uS into 100 Mohm for the difference, and the mean of INP and INN coupled
* into OUT through 1.59155 pF, which is 10 nS at 1 kHz, so 60 dB there and 80 dB at 100 Hz
.subckt fc_ota INP INN OUT VDD VSS
Gm VSS OUT INP INN 1e-5
Ro OUT VSS 1e8
Bmean mean VSS v = (v(INP) + v(INN)) / 2
Ccm mean OUT 1.59155p
.ends fc_ota
