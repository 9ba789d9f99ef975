#!/bin/bash
# common-mode window: open-loop gain at 1 Hz against vcm at the 15 points, schematic netlist
# usage: design/window.sh [workers]   (run from the repository root; make window)
set -eu
workers=${1:-2}
root=$PWD
kit=$PDK_ROOT/ihp-sg13g2
out=$root/build/run/window
rm -rf "$out"
mkdir -p "$out"

point() {
    local corner=$1 mos=$2 res=$3 temp=$4 vcm=$5
    local dir=$out/${corner}_${temp}_$vcm
    mkdir -p "$dir"
    cp "$kit/libs.tech/ngspice/.spiceinit" "$dir/"
    {
        echo "window $corner $temp C vcm $vcm"
        echo ".lib cornerMOSlv.lib mos_$mos"
        echo ".lib cornerRES.lib res_$res"
        echo ".temp $temp"
        echo ".param vdd=1.2"
        echo ".include $root/views/fc_ota.spice"
        tail -n +2 "$root/benches/templates/ac.sp" | sed "s/@VCM@/$vcm/g"
    } > "$dir/ac.sp"
    (cd "$dir" && PDK=ihp-sg13g2 ngspice -b ac.sp > run.txt 2>&1) || { echo "$corner $temp $vcm ngspice failed"; return 1; }
    local gain
    gain=$(awk '$1 == "gain_db" {print $3}' "$dir/run.txt")
    [ -n "$gain" ] || { echo "$corner $temp $vcm no gain_db"; return 1; }
    echo "$corner $temp $vcm $gain"
}
export -f point
export out root kit

for corner in "tt tt typ" "ss ss wcs" "ff ff bcs" "ss_rlow ss bcs" "ff_rhigh ff wcs"; do
    for temp in -20 27 85; do
        for vcm in 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75; do
            echo "$corner $temp $vcm"
        done
    done
done | xargs -P "$workers" -L 1 bash -c 'point "$@"' _ > "$out/gain.txt"

awk '{ if (!($3 in low) || $4 < low[$3]) { low[$3] = $4; at[$3] = $1 " " $2 } }
     END { for (v in low) printf "vcm %s  least gain %.2f dB  at %s\n", v, low[v], at[v] }' "$out/gain.txt" | sort -k2 -n
