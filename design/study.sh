# sourced by the design studies: run folders, deck headers and the 15 points of the specification
set -eu
root=$PWD
kit=$PDK_ROOT/ihp-sg13g2
vcm=$(tclsh <<< "source lib/arlen/sizes.tcl; puts [dict get [arlen::sizes::read ${SIZES:-design/fc_ota.sizes.tcl}] vcm]")

# ARLEN_STUDY_RUN moves the run folders, so that the tests of the studies leave make's own alone
study_folder() {
    out=${ARLEN_STUDY_RUN:-$root/build/run}/$1
    rm -rf "$out"
    mkdir -p "$out"
}

# corner name, MOS section, resistor section, temperature
fifteen() {
    for corner in "tt tt typ" "ss ss wcs" "ff ff bcs" "ss_rlow ss bcs" "ff_rhigh ff wcs"; do
        for temp in -20 27 85; do
            echo "$corner $temp"
        done
    done
}

# title, MOS section, resistor section, temperature; KLU as in the sign-off, and a deck that runs
# .noise switches back to Sparse in its control block
deck_header() {
    echo "$1"
    echo ".lib cornerMOSlv.lib mos_$2"
    echo ".lib cornerRES.lib res_$3"
    echo ".option klu"
    echo ".temp $4"
    echo ".param vdd=1.2"
    echo ".include ${netlist:-$root/views/fc_ota.spice}"
}

# the instance that carries a device's current: the device, or the first of its series stack
instance() {
    if grep -qi "^X$1_s1 " "${netlist:-$root/views/fc_ota.spice}"; then
        echo "x${1,,}_s1"
    else
        echo "x${1,,}"
    fi
}

# a bench template after its title line, with vcm in place
template_body() {
    tail -n +2 "$root/benches/templates/$1.sp" | sed "s/@VCM@/${2:-$vcm}/g"
}

# runs deck.sp in its folder into run.txt
run_deck() {
    cp "$kit/libs.tech/ngspice/.spiceinit" "$1/"
    (cd "$1" && PDK=ihp-sg13g2 ngspice -b deck.sp > run.txt 2>&1)
}

# the unity-gain buffer with INP at the given voltage, and the start of a control block at its op
buffer_op() {
    printf '%s\n' "vdd VDD 0 1.2" "vss VSS 0 0" "vin INP 0 $1" "XDUT INP OUT OUT VDD VSS fc_ota" \
        ".control" "set num_threads=1" "op"
}

# gm/ID of MB2 and M11 in the buffer at vcm, for the hand figure of the bias core's mismatch; folder,
# then corner, MOS section, resistor section and temperature
core_gmid() {
    local dir=$1 corner=$2 mos=$3 res=$4 temp=$5
    mkdir -p "$dir"
    {
        deck_header "core gm/ID $corner $temp C" "$mos" "$res" "$temp"
        buffer_op "$vcm"
        cat <<DECK
let gmid2=@n.xdut.$(instance MB2).nsg13_lv_nmos[gm]/@n.xdut.$(instance MB2).nsg13_lv_nmos[ids]
let gmid11=@n.xdut.$(instance M11).nsg13_lv_nmos[gm]/@n.xdut.$(instance M11).nsg13_lv_nmos[ids]
echo "figures \$&gmid2 \$&gmid11"
.endc
.end
DECK
    } > "$dir/deck.sp"
    figures_of "$dir" "$corner" "$temp"
}

# runs deck.sp in its folder and prints the labels given and its line of figures
figures_of() {
    local dir=$1
    shift
    run_deck "$dir" || { echo "$* ngspice failed"; return 1; }
    local line
    line=$(grep '^figures ' "$dir/run.txt") || { echo "$* no figures"; return 1; }
    echo "$* ${line#figures }"
}

export root kit vcm
export -f deck_header template_body run_deck buffer_op figures_of instance core_gmid
