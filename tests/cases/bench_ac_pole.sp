* ac stand-in: 10 uS into 100 Mohm, so 60 dB, and with the bench's 5 pF
* a pole at 318.31 Hz and unity gain at 318.31 kHz
.subckt fc_ota INP INN OUT VDD VSS
Gm VSS OUT INP INN 1e-5
Ro OUT VSS 1e8
.ends fc_ota
