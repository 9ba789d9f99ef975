#!/bin/bash
# operating points of fc_ota at the 15 points, schematic netlist, buffer at vcm
# usage: design/op_points.sh [workers]   (run from the repository root; make points)
workers=${1:-2}
source design/study.sh
study_folder points

point() {
    local corner=$1 mos=$2 res=$3 temp=$4
    local dir=$out/${corner}_$temp
    mkdir -p "$dir"
    {
        deck_header "points $corner $temp C" "$mos" "$res" "$temp"
        buffer_op "$vcm"
        cat <<DECK
let ib=@n.xdut.$(instance MB1).nsg13_lv_nmos[ids]*1e6
let ibk=@n.xdut.$(instance MB2).nsg13_lv_nmos[ids]*1e6
let ibc=@n.xdut.$(instance MB7).nsg13_lv_nmos[ids]*1e6
let ist=@n.xdut.xms2.nsg13_lv_nmos[ids]*1e6
let ibm=@n.xdut.$(instance MB6).nsg13_lv_nmos[ids]*1e6
let id1=@n.xdut.xm1.nsg13_lv_nmos[ids]*1e6
let gm1=@n.xdut.xm1.nsg13_lv_nmos[gm]*1e6
let id3=abs(@n.xdut.xm3_s1.nsg13_lv_pmos[ids])*1e6
let gm3=@n.xdut.xm3_s1.nsg13_lv_pmos[gm]*1e6
let id8=@n.xdut.xm8.nsg13_lv_nmos[ids]*1e6
let gm8=@n.xdut.xm8.nsg13_lv_nmos[gm]*1e6
let cgg8=@n.xdut.xm8.nsg13_lv_nmos[cgg]*1e15
let pole8=gm8/(2*pi*2*cgg8)*1e3
let vsd3=(1.2-v(xdut.f1))*1e3
let vsdsat3=@n.xdut.xm3_s1.nsg13_lv_pmos[vdss]*1e3
let idd=-i(vdd)*1e6
echo "figures \$&ib \$&ibk \$&ibc \$&ist \$&id1 \$&gm1 \$&id3 \$&gm3 \$&id8 \$&gm8 \$&cgg8 \$&pole8 \$&vsd3 \$&vsdsat3 \$&idd \$&ibm"
.endc
.end
DECK
    } > "$dir/deck.sp"
    figures_of "$dir" "$corner" "$temp"
}
export -f point
export out

fifteen > "$out/runs.txt"

# a failed point prints a row of its own, which the check names
xargs -P "$workers" -L 1 bash -c 'point "$@"' _ < "$out/runs.txt" > "$out/figures.txt" || true

tclsh lib/arlen/study.tcl points "$out/runs.txt" < "$out/figures.txt"
