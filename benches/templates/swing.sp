fc_ota output swing, open-loop gain at 1 Hz with OUT held by an LC servo, 60 dB edges bisected on a 20 mV grid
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

* each level's operating point starts from scratch: the first plain Newton pass fails on the
* extracted netlist and costs seconds, so it is skipped for gmin stepping
.option noopiter

* levels lie on the grid 0.10 + 0.02 k V, k = 0 to 50. The level nearest vcm (the lower one on a
* tie) and both ends are run first, then each 60 dB edge is bisected between the last grid level
* below 60 dB and the first at or above it, which takes the gain to fall monotonically away from
* vcm on each side. swing.tcl interpolates the edge between those two levels in dB, as it did on
* the full grid.
* the levels run on Sparse: under KLU the operating points of 23 of 51 levels at ss and -20 C
* ended in the transient fallback, far from the held level
* OUT is written as the level it is held at; it differs from it by the input difference, below
* 1 mV wherever the gain is 60 dB or more
.control
set num_threads=1
option sparse
echo "@VCM@" > vcm.txt
echo "vout gain_db" > swing.txt

let limit_db = 60
let top = 50
let centre = floor((@VCM@ - 0.10) / 0.02 + 0.5 - 1e-6)
let low_out = 0
let low_in = centre
let high_in = centre
let high_out = top
let low_open = 0
let high_open = 0
let centre_in = 0
let step = 0
let done = 0

while done eq 0
  * centre, lower end, upper end, then the lower edge and the upper edge
  if step eq 0
    let k = centre
  end
  if step eq 1
    let k = 0
  end
  if step eq 2
    let k = top
  end
  if step gt 2
    if low_open
      let k = floor((low_out + low_in) / 2)
    else
      let k = floor((high_in + high_out) / 2)
    end
  end

  let level = 0.10 + 0.02 * k
  let shift = level - @VCM@
  alter vshift dc = $&shift
  ac lin 1 1 1
  let gain = vdb(out)
  echo "$&level $&gain" >> swing.txt
  set gain_now = "$&gain"
  destroy
  let gain = $gain_now

  * a centre below 60 dB or an end at or above it is left for swing.tcl to refuse
  if step eq 0
    let centre_in = gain ge limit_db
  end
  if step eq 1
    let low_open = (gain lt limit_db) & ((low_in - low_out) gt 1)
  end
  if step eq 2
    let high_open = (gain lt limit_db) & ((high_out - high_in) gt 1)
  end
  if step gt 2
    if low_open
      if gain ge limit_db
        let low_in = k
      else
        let low_out = k
      end
      let low_open = (low_in - low_out) gt 1
    else
      if gain ge limit_db
        let high_in = k
      else
        let high_out = k
      end
      let high_open = (high_out - high_in) gt 1
    end
  end
  if step ge 2
    if (centre_in eq 0) | ((low_open eq 0) & (high_open eq 0))
      let done = 1
    end
  end
  let step = step + 1
end
.endc
.end
