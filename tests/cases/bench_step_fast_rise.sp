* step stand-in: 200 uS limited to 2.5 uA up and 1.5 uA down into 5 pF
* rising edge: 0.5 V/us, in the 2 mV band at 0.375 + 0.025 ln(12.5 / 2) = 0.42081 us
* falling edge: 0.3 V/us until 7.5 mV from the input, (0.2 - 0.0075) / 0.3 = 0.64167 us,
* in the band at 0.64167 + 0.025 ln(7.5 / 2) = 0.67471 us
.subckt fc_ota INP INN OUT VDD VSS
Bout VSS OUT i = min(max(2e-4 * (v(INP) - v(INN)), -1.5e-6), 2.5e-6)
.ends fc_ota
