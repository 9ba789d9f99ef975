* start-up stand-in: 10 % above INP until the ramp's end, then closing in with a 5 us time constant;
* off during the dip, and again 10 % above and closing in after it; each entry into the 1 % band lies
* 5 ln(10) = 11.513 us after its event
.subckt fc_ota INP INN OUT VDD VSS
Bout OUT VSS v = time < 1e-3 ? 1.1 * v(INP) : (time < 1.3e-3 ? v(INP) * (1 + 0.1 * exp(-(time - 1e-3) / 5e-6)) : (time < 1.322e-3 ? 0 : v(INP) * (1 + 0.1 * exp(-(time - 1.322e-3) / 5e-6))))
.ends fc_ota
