fc_ota supply current, unity-gain buffer at vcm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm inp 0 @VCM@
XDUT inp out out vdd vss fc_ota
CL out 0 5p

.control
set num_threads=1
op

* ngspice gives the current entering the source's positive node, so a load reads negative
let idd_ua = -i(vdd) * 1e6
if idd_ua > 0
  echo "idd_ua = $&idd_ua"
else
  echo "Error: op: the current into VDD is not positive ($&idd_ua uA)"
end
.endc
.end
