#!/bin/bash
# cascode mirror window: saturation margins of M7 to M10 at the 15 points, buffer at vcm, schematic netlist
# usage: design/mirror.sh [workers] [sizes] [variants]   (run from the repository root; make mirror)
# each variant (design/mirror/attempt*.tcl) is applied to the sizes file and run as a design of its own
workers=${1:-2}
base=${2:-design/fc_ota.sizes.tcl}
shift $(( $# < 2 ? $# : 2 ))
variants=("$@")
source design/study.sh
study_folder mirror

point() {
    local design=$1 corner=$2 mos=$3 res=$4 temp=$5
    local dir=$out/$design/${corner}_$temp
    local netlist=$out/$design/fc_ota.spice
    local vcm form
    vcm=$(cat "$out/$design/vcm.txt")
    form=$(cat "$out/$design/form.txt")
    mkdir -p "$dir"
    {
        deck_header "mirror $design $corner $temp C" "$mos" "$res" "$temp"
        buffer_op "$vcm"
        cat <<DECK
let vgs8=@n.xdut.xm8.nsg13_lv_nmos[vgs]
let vds8=@n.xdut.xm8.nsg13_lv_nmos[vds]
let vdss8=@n.xdut.xm8.nsg13_lv_nmos[vdss]
let vds7=@n.xdut.xm7.nsg13_lv_nmos[vds]
let vdss7=@n.xdut.xm7.nsg13_lv_nmos[vdss]
let vds9=@n.xdut.xm9.nsg13_lv_nmos[vds]
let vdss9=@n.xdut.xm9.nsg13_lv_nmos[vdss]
let vds10=@n.xdut.xm10.nsg13_lv_nmos[vds]
let vdss10=@n.xdut.xm10.nsg13_lv_nmos[vdss]
echo "figures \$&vgs8 \$&vds8 \$&vdss8 \$&vds7 \$&vdss7 \$&vds9 \$&vdss9 \$&vds10 \$&vdss10"
.endc
.end
DECK
    } > "$dir/deck.sp"
    figures_of "$dir" "$design" "$form" "$corner" "$temp"
}
export -f point
export out

for file in "$base" "${variants[@]}"; do
    if [ "$file" = "$base" ]; then
        design=$(basename "$file" .sizes.tcl)
        read_sizes="arlen::sizes::read $file"
    else
        design=$(basename "$file" .tcl)
        read_sizes="arlen::sizes::read_variant $base $file"
    fi
    sizes=$out/$design/sizes.tcl
    mkdir -p "$out/$design"
    tclsh <<< "source lib/arlen/sizes.tcl; puts [$read_sizes]" > "$sizes" || exit 1
    tclsh lib/arlen/write/netlist.tcl "$sizes" "$out/$design/fc_ota.spice" || exit 1
    tclsh <<< "source lib/arlen/sizes.tcl; puts [dict get [arlen::sizes::read $sizes] vcm]" > "$out/$design/vcm.txt" || exit 1
    tclsh <<< "source lib/arlen/sizes.tcl; source lib/arlen/topology.tcl; puts [arlen::topology::mirror [arlen::sizes::read $sizes]]" > "$out/$design/form.txt" || exit 1
    fifteen | sed "s/^/$design /"
done | xargs -P "$workers" -L 1 bash -c 'point "$@"' _ > "$out/margins.txt"

tclsh lib/arlen/study.tcl mirror < "$out/margins.txt"
