fc_ota input-referred noise, DC loop closed by an LC servo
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
  echo "Error: noise: OUT is not within 50 mV of vcm at the operating point"
end

* measure cannot read a noise plot, so each frequency gets a run of one point
noise v(out) vin lin 1 10 10
let vn_10_nv = inoise_spectrum * 1e9
echo "vn_10_nv = $&vn_10_nv"

noise v(out) vin lin 1 1k 1k
let vn_1k_nv = inoise_spectrum * 1e9
echo "vn_1k_nv = $&vn_1k_nv"
.endc
.end
