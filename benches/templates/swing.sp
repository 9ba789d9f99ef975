fc_ota output swing, open-loop gain at 1 Hz with OUT held by an LC servo at 20 mV steps
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 @VCM@
Vin inp cm dc 0 ac 1
XDUT inp inn out vdd vss fc_ota
CL out 0 5p

* the servo holds INN at vcm and OUT at vcm plus the shift above a few nHz
Lservo out held 1e9
Vshift held inn dc 0
Cservo inn cm 1e9

* each of the 51 operating points starts from scratch: the first plain Newton pass fails on the
* extracted netlist and costs seconds, so it is skipped for gmin stepping
.option noopiter

* OUT is written as the level it is held at; it differs from it by the input difference, below
* 1 mV wherever the gain is 60 dB or more
.control
set num_threads=1
echo "@VCM@" > vcm.txt
echo "vout gain_db" > swing.txt
let level = 0.10
while level < 1.1049
  let shift = level - @VCM@
  alter vshift dc = $&shift
  ac lin 1 1 1
  let gain = vdb(out)
  echo "$&level $&gain" >> swing.txt
  destroy
  let level = level + 0.02
end
.endc
.end
