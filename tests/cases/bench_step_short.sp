* step stand-in: 200 uS limited to 2.5 uA into 5 pF with a 1.5 mV dead band, so each edge stops
* 1.5 mV short of its input and OUT's own excursion is 0.1985 V rising and 0.197 V falling; its
* 10 % and 90 % points lie 0.8 * 0.1985 / 0.5 = 0.3176 us and 0.8 * 0.197 / 0.5 = 0.3152 us apart,
* which read 0.16 / 0.3176 = 0.50378 and 0.16 / 0.3152 = 0.50761 V/us
* Rop gives the dead band an operating point
.subckt fc_ota INP INN OUT VDD VSS
Bout VSS OUT i = 2e-4 * (v(INP) - v(INN) > 1.5e-3 ? min(v(INP) - v(INN) - 1.5e-3, 12.5e-3)
+ : v(INP) - v(INN) < -1.5e-3 ? max(v(INP) - v(INN) + 1.5e-3, -12.5e-3) : 0)
Rop INP OUT 1g
.ends fc_ota
