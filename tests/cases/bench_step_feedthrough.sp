* step stand-in: the slewing amplifier with 0.2 pF from INP to OUT, which carries the 1 ns
* input edge into OUT as a 0.2 V * 0.2 / 5.2 = 7.7 mV jump, below the 10 % level of 20 mV;
* both edges then slew at 2.5 uA / 5.2 pF = 0.48077 V/us
.subckt fc_ota INP INN OUT VDD VSS
Bout VSS OUT i = min(max(2e-4 * (v(INP) - v(INN)), -2.5e-6), 2.5e-6)
Cfeed INP OUT 0.2p
.ends fc_ota
