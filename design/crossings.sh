#!/bin/bash
# the shortest benches at the crossings outside the specification's corners: sf and fs against both
# resistor extremes at -20 and 85 C, schematic netlist
# usage: design/crossings.sh [workers]   (run from the repository root; make crossings)
workers=${1:-2}
source design/study.sh
study_folder crossings

# one row for each bench: the run, then every "name = value" line of its output
point() {
    local mos=$1 res=$2 temp=$3
    local bench dir
    for bench in op ac stb noise; do
        dir=$out/${mos}_${res}_${temp}_$bench
        mkdir -p "$dir"
        { deck_header "crossing $mos $res $temp C $bench" "$mos" "${res#res_}" "$temp"; template_body "$bench"; } > "$dir/deck.sp"
        if run_deck "$dir"; then
            echo "$mos $res $temp $bench$(awk '$2 == "=" && $1 ~ /^[a-z][a-z0-9_]*$/ {printf " %s=%s", $1, $3}' "$dir/run.txt")"
        else
            echo "$mos $res $temp $bench ngspice failed"
        fi
    done
}
export -f point
export out

for mos in sf fs; do
    for res in res_bcs res_wcs; do
        for temp in -20 85; do
            echo "$mos $res $temp"
        done
    done
done > "$out/runs.txt"

# a failed bench prints a row of its own, which the check names
xargs -P "$workers" -L 1 bash -c 'point "$@"' _ < "$out/runs.txt" > "$out/figures.txt" || true

tclsh lib/arlen/study.tcl crossings "$out/runs.txt" < "$out/figures.txt"
