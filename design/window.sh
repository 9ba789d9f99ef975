#!/bin/bash
# common-mode window: open-loop gain at 1 Hz against vcm at the 15 points, schematic netlist
# usage: design/window.sh [workers]   (run from the repository root; make window)
workers=${1:-2}
source design/study.sh
study_folder window

point() {
    local corner=$1 mos=$2 res=$3 temp=$4 level=$5
    local dir=$out/${corner}_${temp}_$level
    mkdir -p "$dir"
    { deck_header "window $corner $temp C vcm $level" "$mos" "$res" "$temp"; template_body ac "$level"; } > "$dir/deck.sp"
    run_deck "$dir" || { echo "$corner $temp $level ngspice failed"; return 1; }
    local gain
    gain=$(awk '$1 == "gain_db" {print $3}' "$dir/run.txt")
    [ -n "$gain" ] || { echo "$corner $temp $level no gain_db"; return 1; }
    echo "$corner $temp $level $gain"
}
export -f point
export out

fifteen | while read -r line; do
    for level in 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90; do
        echo "$line $level"
    done
done > "$out/runs.txt"

# a failed point prints a line of its own, which the check names
xargs -P "$workers" -L 1 bash -c 'point "$@"' _ < "$out/runs.txt" > "$out/gain.txt" || true

tclsh lib/arlen/study.tcl window "$vcm" 15 < "$out/gain.txt"
