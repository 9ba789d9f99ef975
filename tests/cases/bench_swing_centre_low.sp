* swing stand-in: 0.5 uS leaves about 53.4 dB near vcm
.subckt fc_ota INP INN OUT VDD VSS
Gm VSS OUT INP INN 5e-7
Bo OUT VSS I = 1e-9 * (V(OUT) - 0.6) - 5e-11 * exp((0.40 - V(OUT)) / 0.05) + 5e-11 * exp((V(OUT) - 0.80) / 0.05)
.ends fc_ota
