* step stand-in: 2.5 uA up and a weak 67 nA down into 5 pF, so the falling edge moves at
* 0.0134 V/us and enters the 2 mV band 0.198 / 0.0134 = 14.776 us after its input edge,
* inside the 15 us hold; its linear range, 67 nA / 200 uS = 0.34 mV, lies inside the band
.subckt fc_ota INP INN OUT VDD VSS
Bout VSS OUT i = min(max(2e-4 * (v(INP) - v(INN)), -67e-9), 2.5e-6)
.ends fc_ota
