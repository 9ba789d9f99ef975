* step stand-in: 2.5 uA up and a weak 65 nA down into 5 pF, so the falling edge moves at
* 0.013 V/us and would enter the 2 mV band 0.198 / 0.013 = 15.23 us after its input edge;
* the run ends 15 us after it, 0.2 - 15 * 0.013 = 5 mV above the input
.subckt fc_ota INP INN OUT VDD VSS
Bout VSS OUT i = min(max(2e-4 * (v(INP) - v(INN)), -65e-9), 2.5e-6)
.ends fc_ota
