* start-up stand-in: a core that never starts holds OUT at VSS
.subckt fc_ota INP INN OUT VDD VSS
Rdead OUT VSS 1k
.ends fc_ota
