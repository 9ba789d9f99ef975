* step stand-in: 100 uS limited to 2.5 uA into the bench's 5 pF, so it slews at 0.5 V/us
* until 25 mV from the input, 0.35 us after the edge, then closes in with a 50 ns time
* constant and enters the 2 mV band at 0.35 + 0.05 ln(12.5) = 0.47629 us
.subckt fc_ota INP INN OUT VDD VSS
Bout VSS OUT i = min(max(1e-4 * (v(INP) - v(INN)), -2.5e-6), 2.5e-6)
.ends fc_ota
