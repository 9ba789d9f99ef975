#!/bin/sh
# stand-in for "ngspice -b deck.sp" in the tests of design/op_points.sh, design/crossings.sh and
# design/window.sh.
# Canned figures are chosen by the deck's title line. The deck titled exactly STUDY_FAULT_RUN
# prints nan (STUDY_FAULT=nan), prints no figures (none) or exits with an error (exit).
for deck in "$@"; do :; done
title=$(head -n 1 "$deck")
fault=
if [ "$title" = "${STUDY_FAULT_RUN:-}" ]; then
    fault=${STUDY_FAULT:?}
fi

figure() {
    if [ "$fault" = nan ]; then echo nan; else echo "$1"; fi
}

echo "Circuit: $title"
case $fault in
    exit)
        echo "Error: stand-in run failed"
        exit 1
        ;;
    none)
        exit 0
        ;;
esac

case $title in
    points*)
        echo "figures 0.200369 0.201358 0.100097 0.00139169 1.63248 45.5657 2.17611 41.0618 0.54349 8.26473 115.933 5.67301 168.347 123.593 $(figure 4.85536) 0.204112"
        ;;
    window*)
        # gain falls off as 80 - 400 (vcm - 0.6)^2 dB, 64 dB at 0.40 and 0.80 V and 55 dB at 0.35 and 0.85 V
        level=${title##* }
        echo "gain_db             =  $(figure "$(awk -v v="$level" 'BEGIN { printf "%.6e", 80 - 400 * (v - 0.6) ^ 2 }')")"
        ;;
    *" op")
        echo "idd_ua = $(figure 4.85536)"
        ;;
    *" ac")
        echo "gain_db             =  $(figure 7.391854e+01)"
        echo "ugb_hz              =  1.386565e+06"
        ;;
    *" stb")
        echo "pm_deg              =  $(figure 7.155714e+01)"
        ;;
    *" noise")
        echo "vn_10_nv = 472.93"
        echo "vn_1k_nv = $(figure 60.5209)"
        ;;
    *)
        echo "Error: stand-in knows no deck '$title'"
        exit 1
        ;;
esac
