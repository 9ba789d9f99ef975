* start-up stand-in: 10 % above INP until the dip, then closing in as in startup_slow_late after it
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = time < 1.3e-3 ? 1.1 * v(INP) : (time < 1.322e-3 ? 0 : v(INP) * (1 + 0.1 * exp(-(time - 1.322e-3) / 5e-6)))
.ends fc_ota
