* step stand-in: 200 uS limited to 2.5 uA into the bench's 5 pF, so both edges slew at 0.5 V/us
* until 12.5 mV from the input, beyond their 90 % points, 0.375 us after the edge, then close in
* with a 25 ns time constant and enter the 2 mV band at 0.375 + 0.025 ln(6.25) = 0.42081 us
.subckt fc_ota INP INN OUT VDD VSS
Bout VSS OUT i = min(max(2e-4 * (v(INP) - v(INN)), -2.5e-6), 2.5e-6)
.ends fc_ota
