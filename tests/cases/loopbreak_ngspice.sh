#!/bin/sh
# stand-in for "ngspice -b deck.sp" in the tests of design/loopbreak.sh.
# The deck's title line picks the figures. A sweep deck gets the file its wrdata line names, over
# the range of its dc line, after its included netlist has been checked for the cut. The deck
# titled exactly LOOPBREAK_FAULT_RUN gets two crossings (LOOPBREAK_FAULT=two), a sweep that stops
# at 1 V (short), nan in the middle (nan) or exits with an error (exit).
for deck in "$@"; do :; done
title=$(head -n 1 "$deck")
fault=
if [ "$title" = "${LOOPBREAK_FAULT_RUN:-}" ]; then
    fault=${LOOPBREAK_FAULT:?}
fi
form=${title##* }

echo "Circuit: $title"
if [ "$fault" = exit ]; then
    echo "Error: stand-in run failed"
    exit 1
fi

if [ "$form" = op ]; then
    echo "figures 0.773306 4.85536"
    exit 0
fi

# the cut: MB3 gates on the port VF, and no start-up devices in the form without them
netlist=$(awk 'tolower($1) == ".include" { print $2 }' "$deck")
awk -v form="$form" '
    tolower($1) == ".subckt" && $NF != "VF" { print "Error: stand-in finds no port VF"; bad = 1 }
    toupper($1) ~ /^XMB3(_|$)/ && $3 != "VF" { print "Error: stand-in finds " $1 " gated by " $3; bad = 1 }
    toupper($1) ~ /^XMS(1|2|3|C)(_|$)/ { startup++ }
    END {
        if (form == "no_startup" && startup > 0) { print "Error: stand-in finds start-up devices"; bad = 1 }
        if (form == "startup" && startup == 0) { print "Error: stand-in finds no start-up devices"; bad = 1 }
        exit bad
    }' "$netlist" || exit 1

file=$(awk '$1 == "wrdata" { print $2 }' "$deck")
range=$(awk '$1 == "dc" && $2 == "vf" { sub(/m$/, "e-3", $5); print $3, $4, $5 }' "$deck")
if [ -z "$file" ] || [ -z "$range" ]; then
    echo "Error: stand-in finds no wrdata or dc vf line"
    exit 1
fi

# returned 0.38665 + 0.5 forced crosses at 0.7733 V, where the supply is 4.8554 uA
set -- $range
awk -v start="$1" -v stop="$2" -v step="$3" -v fault="$fault" 'BEGIN {
    print " v-sweep         forced          returned        supply         "
    count = int((stop - start) / step + 0.5)
    if (fault == "short") count = int((1 - start) / step + 0.5)
    for (i = 0; i <= count; i++) {
        forced = start + i * step
        returned = 0.38665 + 0.5 * forced
        if (fault == "two") returned = forced + (0.7733 - forced) * (1.1505 - forced)
        supply = 4.8554e-6 * exp(7.4 * (0.7733 - forced))
        if (fault == "nan" && i == 600) { printf " %.8e  %.8e  nan  %.8e \n", forced, forced, supply; continue }
        printf " %.8e  %.8e  %.8e  %.8e \n", forced, forced, returned, supply
    }
}' > "$file"
echo "No. of Data Rows : $(($(wc -l < "$file") - 1))"
