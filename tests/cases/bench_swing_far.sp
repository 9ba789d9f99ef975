* swing stand-in: the curve of bench_swing_edges.sp with its knees at 0.48 and 0.98 V, so the lower
* edge lies near 0.370 V and the upper one near 1.090 V, between the two highest levels
.subckt fc_ota INP INN OUT VDD VSS
Gm VSS OUT INP INN 1e-5
Bo OUT VSS I = 1e-9 * (V(OUT) - 0.6) - 5e-11 * exp((0.48 - V(OUT)) / 0.05) + 5e-11 * exp((V(OUT) - 0.98) / 0.05)
.ends fc_ota
