#!/bin/bash
# the shortest benches at the crossings outside the specification's corners: sf and fs against both
# resistor extremes at -20 and 85 C, schematic netlist
# usage: design/crossings.sh [workers]   (run from the repository root; make crossings)
set -eu
workers=${1:-2}
root=$PWD
kit=$PDK_ROOT/ihp-sg13g2
out=$root/build/run/crossings
vcm=$(tclsh <<< "source lib/arlen/sizes.tcl; puts [dict get [arlen::sizes::read design/fc_ota.sizes.tcl] vcm]")
rm -rf "$out"
mkdir -p "$out"

point() {
    local mos=$1 res=$2 temp=$3
    local line="$mos res_$res $temp"
    for bench in op ac noise; do
        local dir=$out/${mos}_${res}_${temp}_$bench
        mkdir -p "$dir"
        cp "$kit/libs.tech/ngspice/.spiceinit" "$dir/"
        {
            echo "crossing $mos $res $temp C $bench"
            echo ".lib cornerMOSlv.lib mos_$mos"
            echo ".lib cornerRES.lib res_$res"
            echo ".temp $temp"
            echo ".param vdd=1.2"
            echo ".include $root/views/fc_ota.spice"
            tail -n +2 "$root/benches/templates/$bench.sp" | sed "s/@VCM@/$vcm/g"
        } > "$dir/deck.sp"
        (cd "$dir" && PDK=ihp-sg13g2 ngspice -b deck.sp > run.txt 2>&1) || { echo "$line $bench: ngspice failed"; return 1; }
        local figures
        figures=$(awk '$2 == "=" && $1 ~ /^(idd_ua|gain_db|ugb_hz|vn_1k_nv)$/ {printf " %s=%s", $1, $3}' "$dir/run.txt")
        [ -n "$figures" ] || { echo "$line $bench: no figure"; return 1; }
        line="$line$figures"
    done
    echo "$line"
}
export -f point
export out root kit vcm

for mos in sf fs; do
    for res in bcs wcs; do
        for temp in -20 85; do
            echo "$mos $res $temp"
        done
    done
done | xargs -P "$workers" -L 1 bash -c 'point "$@"' _ | sort
