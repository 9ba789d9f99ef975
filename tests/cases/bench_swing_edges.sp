* swing stand-in: 10 uS into an output conductance of 1 nS that rises as 1 nS exp((0.40 - v) / 50 mV)
* below and 1 nS exp((v - 0.80) / 50 mV) above, so the gain at 1 Hz falls through 60 dB near 0.290 and 0.910 V
.subckt fc_ota INP INN OUT VDD VSS
Gm VSS OUT INP INN 1e-5
Bo OUT VSS I = 1e-9 * (V(OUT) - 0.6) - 5e-11 * exp((0.40 - V(OUT)) / 0.05) + 5e-11 * exp((V(OUT) - 0.80) / 0.05)
.ends fc_ota
