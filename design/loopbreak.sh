#!/bin/bash
# uniqueness of the operating point: the beta multiplier's loop cut at the gates of MB3 and forced
# from 0 to VDD, with and without the start-up devices, schematic netlist, buffer at vcm
# usage: design/loopbreak.sh [workers]   (run from the repository root; make loopbreak)
workers=${1:-2}
source design/study.sh
study_folder loopbreak
vdd=1.2
netlist=${netlist:-$root/views/fc_ota.spice}
if [ ! -f "$netlist" ]; then
    echo "loopbreak: no netlist $netlist; run make netlist" >&2
    exit 1
fi
netlist=$(realpath "$netlist")
export netlist

# the gates of MB3 leave vbo for the new port VF; the form without start-up also loses MS1, MS2,
# MS3 and MSC
cut_netlist() {
    awk -v form="$1" '
        function fail(message) { print "loopbreak: " message > "/dev/stderr"; failed = 1; exit 1 }
        tolower($1) == ".subckt" && $2 == "fc_ota" { $0 = $0 " VF"; ports++ }
        toupper($1) ~ /^XMB3(_|$)/ {
            if ($3 != "vbo") fail("gate of " $1 " is " $3 ", not vbo")
            $3 = "VF"
            cut++
        }
        form == "no_startup" && match(toupper($1), /^XMS(1|2|3|C)(_|$)/) {
            removed[substr(toupper($1), 2, 3)] = 1
            next
        }
        { print }
        END {
            if (failed) exit 1
            if (ports != 1) fail(ports + 0 " .subckt fc_ota lines in the netlist, one expected")
            if (cut == 0) fail("no instance of MB3 in the netlist")
            if (form == "no_startup" && !(removed["MS1"] && removed["MS2"] && removed["MS3"] && removed["MSC"]))
                fail("the netlist lacks one of MS1, MS2, MS3 and MSC")
        }' "$netlist"
}

for form in startup no_startup; do
    cut_netlist $form > "$out/$form.spice"
done

# the cut sweeps, and the operating point of the uncut netlist at tt 27 C
run() {
    local corner=$1 mos=$2 res=$3 temp=$4 form=$5
    local dir=$out/${corner}_${temp}_$form
    mkdir -p "$dir"
    if [ "$form" = op ]; then
        {
            deck_header "loopbreak $corner $temp C op" "$mos" "$res" "$temp"
            buffer_op "$vcm"
            cat <<DECK
let vbo=v(xdut.vbo)
let idd=-i(vdd)*1e6
echo "figures \$&vbo \$&idd"
.endc
.end
DECK
        } > "$dir/deck.sp"
        figures_of "$dir" "$corner" "$temp" op
        return
    fi
    {
        netlist=$out/$form.spice deck_header "loopbreak $corner $temp C $form" "$mos" "$res" "$temp"
        printf '%s\n' "vdd VDD 0 $vdd" "vss VSS 0 0" "vin INP 0 $vcm" "vf VF 0 0" \
            "XDUT INP OUT OUT VDD VSS VF fc_ota" \
            ".control" "set num_threads=1" "dc vf 0 $vdd 1m" \
            "let forced=v(vf)" "let returned=v(xdut.vbo)" "let supply=-i(vdd)" \
            "set wr_singlescale" "set wr_vecnames" "wrdata sweep.txt forced returned supply" \
            ".endc" ".end"
    } > "$dir/deck.sp"
    if run_deck "$dir"; then
        echo "$corner $temp $form ran"
    else
        echo "$corner $temp $form ngspice failed"
    fi
}
export -f run
export out vdd

{
    for corner in "tt tt typ" "ss ss wcs" "ff ff bcs" "ss_rlow ss bcs" "ff_rhigh ff wcs"; do
        for temp in -20 85; do
            echo "$corner $temp startup"
            echo "$corner $temp no_startup"
        done
    done
    echo "tt tt typ 27 startup"
    echo "tt tt typ 27 no_startup"
    echo "tt tt typ 27 op"
} > "$out/runs.txt"

# a failed run prints a row of its own, which the check names
xargs -P "$workers" -L 1 bash -c 'run "$@"' _ < "$out/runs.txt" > "$out/rows.txt" || true

tclsh lib/arlen/loopbreak.tcl "$out" "$vdd"
