fc_ota phase margin of the unity-gain loop, Middlebrook probe
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm inp 0 @VCM@
XDUT inp fb out vdd vss fc_ota
CL out 0 5p

* probe between OUT and INN
Vprobe fb out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1

* voltage injection
ac dec 50 1 1e9

* current injection into OUT
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1e9

* combined loop gain, with i(vprobe) flowing from INN back to OUT
let tv = -ac1.v(out) / ac1.v(fb)
let ti = -(1 + i(vprobe)) / i(vprobe)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let margin = 180 + 180 / pi * cph(loop)
meas ac pm_deg find margin when loop_db=0 fall=1
.endc
.end
