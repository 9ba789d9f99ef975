* swing stand-in: the lower knee at 0.15 V leaves 68.6 dB at the lowest level of 0.10 V
.subckt fc_ota INP INN OUT VDD VSS
Gm VSS OUT INP INN 1e-5
Bo OUT VSS I = 1e-9 * (V(OUT) - 0.6) - 5e-11 * exp((0.15 - V(OUT)) / 0.05) + 5e-11 * exp((V(OUT) - 0.80) / 0.05)
.ends fc_ota
