fc_ota input offset, unity-gain buffer at vcm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm inp 0 @VCM@
XDUT inp out out vdd vss fc_ota
CL out 0 5p

.control
set num_threads=1
op

let vos_mv = (v(out) - v(inp)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
