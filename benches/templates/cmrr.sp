fc_ota common-mode rejection at 1 kHz, DC loop closed by an LC servo
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 dc @VCM@ ac 0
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
  echo "Error: cmrr: OUT is not within 50 mV of vcm at the operating point"
end

* differential gain
ac lin 1 1k 1k

* common-mode gain, INN following cm through the servo capacitor
alter @vin[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 1k 1k

let cmrr_1k_db = db(ac1.v(out)) - db(v(out))
echo "cmrr_1k_db = $&cmrr_1k_db"
.endc
.end
