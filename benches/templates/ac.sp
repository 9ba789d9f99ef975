fc_ota open-loop gain, DC loop closed by an LC servo
Vdd vdd 0 {vdd}
Vss vss 0 0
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
  echo "Error: ac: OUT is not within 50 mV of vcm at the operating point"
end
ac dec 50 0.1 1e9

let gain = vdb(out)
meas ac gain_db find gain at=1
meas ac ugb_hz when gain=0 fall=1
.endc
.end
