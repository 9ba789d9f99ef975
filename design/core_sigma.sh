#!/bin/bash
# the hand figure of the bias core's share of sigma(UGB)/UGB at the 15 points, from gm/ID of MB2 and M11
# usage: design/core_sigma.sh [workers]   (make share)
workers=${1:-4}
source design/study.sh
study_folder core_sigma

point() {
    core_gmid "$out/${1}_$4" "$@"
}
export -f point
export out

fifteen | xargs -P "$workers" -L 1 bash -c 'point "$@"' _ > "$out/rows.txt" || true
delvto=$(awk '$2 == "sg13g2_lv_nmos_delvto_mm" {print $4}' "$kit/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
tclsh lib/arlen/share.tcl points "$delvto" < "$out/rows.txt"
