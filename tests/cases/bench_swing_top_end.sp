* swing stand-in: the upper knee at 1.05 V leaves 68.6 dB at the highest level of 1.10 V
.subckt fc_ota INP INN OUT VDD VSS
Gm VSS OUT INP INN 1e-5
Bo OUT VSS I = 1e-9 * (V(OUT) - 0.6) - 5e-11 * exp((0.40 - V(OUT)) / 0.05) + 5e-11 * exp((V(OUT) - 1.05) / 0.05)
.ends fc_ota
