#!/bin/bash
# mismatch draws on the extracted block with signoff sim, and the yield of every row they measure
# usage: design/mc.sh [samples] [bench ...]   (run from the repository root after make gds; make mc)
set -eu
samples=${1:-500}
shift || true
benches=${*:-offset}
out=${ARLEN_STUDY_RUN:-$PWD/build/run}/mc
rm -rf "$out"
mkdir -p "$out"

for bench in $benches; do
    if ! signoff sim signoff/fc_ota.toml "$bench" --samples "$samples" > "$out/$bench.log" 2>&1; then
        echo "mc: signoff sim signoff/fc_ota.toml $bench --samples $samples failed" >&2
        tail -n 5 "$out/$bench.log" >&2
        exit 1
    fi
    cp "build/signoff/fc_ota.sim.$bench/spec/values.csv" "$out/$bench.csv"
done

tclsh lib/arlen/mc.tcl "$samples" "$out"/*.csv -- signoff/fc_ota.limits.toml signoff/fc_ota.toml
