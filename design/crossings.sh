#!/bin/bash
# the shortest benches at the crossings outside the specification's corners: sf and fs against both
# resistor extremes at -20 and 85 C, schematic netlist
# usage: design/crossings.sh [workers]   (run from the repository root; make crossings)
workers=${1:-2}
source design/study.sh
study_folder crossings

point() {
    local mos=$1 res=$2 temp=$3
    local line="$mos res_$res $temp"
    for bench in op ac noise; do
        local dir=$out/${mos}_${res}_${temp}_$bench
        mkdir -p "$dir"
        { deck_header "crossing $mos $res $temp C $bench" "$mos" "$res" "$temp"; template_body "$bench"; } > "$dir/deck.sp"
        run_deck "$dir" || { echo "$line $bench: ngspice failed"; return 1; }
        local figures
        figures=$(awk '$2 == "=" && $1 ~ /^(idd_ua|gain_db|ugb_hz|vn_1k_nv)$/ {printf " %s=%s", $1, $3}' "$dir/run.txt")
        [ -n "$figures" ] || { echo "$line $bench: no figure"; return 1; }
        line="$line$figures"
    done
    echo "$line"
}
export -f point
export out

for mos in sf fs; do
    for res in bcs wcs; do
        for temp in -20 85; do
            echo "$mos $res $temp"
        done
    done
done | xargs -P "$workers" -L 1 bash -c 'point "$@"' _ | sort
