fc_ota charge amplifier output noise at 1 kHz, 10 pF sensor, 1 pF cap_cmim feedback
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm inp 0 @VCM@
Vin sensor inp dc 0 ac 1
Csensor sensor inn 10p
XDUT inp inn out vdd vss fc_ota
CL out 0 5p

* 25.77 um square gives 1.000 pF at cap_typ, area and fringe terms together
* bottom plate on OUT, so its substrate capacitance loads the output and not INN
Xfeedback inn out cap_cmim w=25.77u l=25.77u

* the DC path is an inductor, because the gate current of the input pair (about 0.6 pA)
* would pull INN far from OUT through a 1 Tohm resistor; 1e9 H is 6.3 Tohm at 1 kHz
Lservo out inn 1e9

.control
set num_threads=1
noise v(out) vin lin 1 1k 1k
let vout_noise_1k_nv = onoise_spectrum * 1e9
echo "vout_noise_1k_nv = $&vout_noise_1k_nv"
.endc
.end
