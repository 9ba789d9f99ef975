* step stand-in: a weak 65 nA up and 2.5 uA down into 5 pF, so the rising edge is 5 mV below
* the input when the falling edge comes 15 us later, 0.2 - 15 * 0.013 = 5 mV
.subckt fc_ota INP INN OUT VDD VSS
Bout VSS OUT i = min(max(2e-4 * (v(INP) - v(INN)), -2.5e-6), 65e-9)
.ends fc_ota
