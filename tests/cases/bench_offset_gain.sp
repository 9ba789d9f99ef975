* offset stand-in: a gain of 1000 in unity feedback settles vcm / 1001 below INP,
* -0.599401 mV at vcm = 0.6 V
.subckt fc_ota INP INN OUT VDD VSS
Eout OUT VSS INP INN 1000
.ends fc_ota
