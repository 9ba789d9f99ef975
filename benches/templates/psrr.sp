fc_ota supply rejection at 1 kHz, DC loop closed by an LC servo
Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 dc 0 ac 0
Vcm cm 0 @VCM@
Vin inp cm dc 0 ac 1
XDUT inp inn out vdd vss fc_ota
CL out 0 5p

* servo ties OUT to INN at DC and holds INN at vcm above a few nHz
Lservo out inn 1e9
Cservo inn cm 1e9

* no nodeset on OUT: under KLU the hint made the operating point at ss and -20 C singular, nominally
* and in mismatch samples, while every point and sample converges without it

* spice3 gmin stepping, then source stepping: at ff_rhigh 27 C the dynamic and true gmin steppings
* both fail, after about 30 s an operating point
.option gminsteps=3

.control
set num_threads=1
op
let held = abs(v(out) - @VCM@)
if held > 0.05
  echo "Error: psrr: OUT is not within 50 mV of vcm at the operating point"
end

* differential gain
ac lin 1 1k 1k

* gain from VDD
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1k 1k

* gain from VSS
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac lin 1 1k 1k

let psrr_1k_db = db(ac1.v(out)) - db(ac2.v(out))
let psrr_vss_1k_db = db(ac1.v(out)) - db(ac3.v(out))
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_vss_1k_db = $&psrr_vss_1k_db"
.endc
.end
