fc_ota charge amplifier output noise at 1 kHz, 10 pF sensor, 1 pF cap_cmim feedback
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm inp 0 @VCM@
Vin sensor inp dc 0 ac 1
Csensor sensor inn 10p
XDUT inp inn out vdd vss fc_ota
CL out 0 5p

* a 25.77 um square gives 1.000 pF at cap_typ, area and fringe together
* the bottom plate (MINUS) is placed on OUT to keep its substrate capacitance off INN
Xfeedback inn out cap_cmim w=25.77u l=25.77u

* the DC path is an inductor (6.3 Tohm at 1 kHz) because the gate current of the input pair,
* about 0.6 pA at tt, would pull INN 0.6 V away from OUT through a 1 Tohm resistor
Lservo out inn 1e9

* ngspice refuses .noise under KLU, so this bench runs on Sparse and skips the failing first
* Newton pass for gmin stepping
.option noopiter

.control
set num_threads=1
option sparse
noise v(out) vin lin 1 1k 1k
let vout_noise_1k_nv = onoise_spectrum * 1e9
echo "vout_noise_1k_nv = $&vout_noise_1k_nv"
.endc
.end
