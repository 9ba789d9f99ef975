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

* ngspice refuses .noise under KLU, so this bench runs on Sparse, where the first plain Newton pass
* fails on the extracted netlist and costs seconds: it is skipped for gmin stepping
.option noopiter

.control
set num_threads=1
option sparse
op
let held = abs(v(out) - @VCM@)
if held > 0.05
  echo "Error: noise: OUT is not within 50 mV of vcm at the operating point"
end

* one run at exactly 10 Hz and 1 kHz; its spectrum is the plot before the integrated noise
noise v(out) vin lin 2 10 1k
setplot previous
let points = length(frequency)
if points ne 2
  echo "Error: noise: the spectrum holds $&points points, not 2"
else
  let vn_10_nv = inoise_spectrum[0] * 1e9
  let vn_1k_nv = inoise_spectrum[1] * 1e9
  echo "vn_10_nv = $&vn_10_nv"
  echo "vn_1k_nv = $&vn_1k_nv"
end
.endc
.end
