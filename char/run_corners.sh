#!/bin/sh
# ------------------------------------------------------------------
# run_corners.sh  run a design deck at tt, slow and fast
# ------------------------------------------------------------------
# usage: char/run_corners.sh DECK [CORNER ...]
set -e
deck=$(readlink -f "$1")
shift
corners=${*:-"tt slow fast"}
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/char/$(basename "$(dirname "$deck")")"
mkdir -p "$out"
name=$(basename "$deck"); name=${name%.*}

for corner in $corners; do
    sed "s#build/char/header_tt.spice#build/char/header_$corner.spice#" "$deck" > "$out/${name}_$corner.spice"
    # the decks include their header and cells relative to the project root
    (cd "$root" && ngspice -b "$out/${name}_$corner.spice" > "$out/${name}_$corner.log" 2>&1)
    echo "== $name $corner"
    grep -E '^[a-z0-9_]+ += ' "$out/${name}_$corner.log" || { echo "no figures, see $out/${name}_$corner.log"; exit 1; }
done
