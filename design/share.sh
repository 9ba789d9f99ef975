#!/bin/bash
# share of each matched group in the mismatch spread of the unity-gain bandwidth: the ac bench on
# the schematic with mismatch left on in one group at a time, fixed seeds 1 to N
# at ss, res wcs and -20 C, where the bandwidth row is least; on Sparse, since under KLU seed 61 of
# the core pair of the sizer's design ended in a false operating point (about 300 uA of supply,
# vbo at ground), which a transient from that state leaves for the true one
# usage: design/share.sh [samples] [workers] [group ...]   (make share)
samples=${1:-100}
workers=${2:-4}
shift 2 || true
mos=ss
res=wcs
temp=-20
source design/study.sh
study_folder share

# group name and the devices whose mismatch stays on
all="core_n:MB1,MB2 core_p:MB3,MB4 resistor:RB1 tail:M11 folding:M3,M4 pair:M1,M2"
all="$all rest:M5,M6,M7,M8,M9,M10,MB7,MB8,MS1,MS2,MS3,MSC all:*"
groups=$all
if [ $# -gt 0 ]; then
    groups=""
    for name in "$@"; do
        entry=$(tr ' ' '\n' <<< "$all" | grep "^$name:") || { echo "share: no group $name" >&2; exit 2; }
        groups="$groups $entry"
    done
fi

for entry in $groups; do
    name=${entry%%:*}
    keep=${entry#*:}
    awk -v keep="$keep" '
        BEGIN { count = split(keep, names, ","); for (i = 1; i <= count; i++) kept[names[i]] = 1 }
        /^X/ {
            device = toupper(substr($1, 2))
            sub(/_S[0-9]+$/, "", device)
            if (keep != "*" && !(device in kept)) $0 = $0 " mm_ok=0"
        }
        { print }' "$root/views/fc_ota.spice" > "$out/$name.spice"
done

run() {
    local name=$1 seed=$2
    local dir=$out/${name}_$seed
    mkdir -p "$dir"
    {
        echo "share $name seed $seed"
        echo ".lib cornerMOSlv.lib mos_${mos}_mismatch"
        echo ".lib cornerRES.lib res_${res}_mismatch"
        echo ".option seed=$seed"
        echo ".temp $temp"
        echo ".param vdd=1.2"
        echo ".include $out/$name.spice"
        template_body ac
    } > "$dir/deck.sp"
    if ! run_deck "$dir"; then
        echo "$name $seed ngspice failed"
        return
    fi
    local ugb
    ugb=$(awk '$1 == "ugb_hz" {print $3}' "$dir/run.txt")
    echo "$name $seed ${ugb:-missing}"
}
export -f run
export out mos res temp

for entry in $groups; do
    for seed in $(seq 1 "$samples"); do
        echo "${entry%%:*} $seed"
    done
done > "$out/runs.txt"

xargs -P "$workers" -L 1 bash -c 'run "$@"' _ < "$out/runs.txt" > "$out/ugb.txt" || true

# gm/ID of MB2 and M11 at the same point without mismatch, for the hand figure of the core
core_gmid "$out/op" op "$mos" "$res" "$temp" | cut -d' ' -f1,3- > "$out/op.txt"
grep -q "^op [0-9]" "$out/op.txt" || { cat "$out/op.txt" >&2; exit 1; }
delvto=$(awk '$2 == "sg13g2_lv_nmos_delvto_mm" {print $4}' "$kit/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")

tclsh lib/arlen/share.tcl "$samples" "ss $temp" "$(cat "$out/op.txt") $delvto" ${*:-} < "$out/ugb.txt"
