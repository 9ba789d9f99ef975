* stb stand-in: two stages with a DC loop gain of 1e4, poles at 1 / (2 pi Ro (CL + Cin)) = 159.15 Hz
* and 1 / (2 pi R1 C1) = 1.5915 MHz, and 5 pF at INN that only the current injection sees
.subckt fc_ota INP INN OUT VDD VSS
G1 VSS n1 INP INN 1e-4
R1 n1 VSS 1e5
C1 n1 VSS 1p
G2 VSS OUT n1 VSS 1e-5
Ro OUT VSS 1e8
Cin INN VSS 5p
.ends fc_ota
