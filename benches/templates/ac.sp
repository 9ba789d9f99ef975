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

* OUT starts at vcm, because without the hint the operating point of some mismatch samples
* falls back to a transient op, which the servo's 1e9 elements leave far from the buffer's point;
* INN takes no hint, because the servo shorts it to OUT at DC and two hints make the matrix singular
.nodeset v(out)=@VCM@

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
