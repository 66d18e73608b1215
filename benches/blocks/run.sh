#!/usr/bin/env bash
# usage: run.sh DECK CORNER, for example run.sh cmp_tb tt
# runs one block testbench in build/blocks/DECK/CORNER and prints its name = number lines
set -euo pipefail
deck=${1:?usage: run.sh DECK CORNER}
corner=${2:?usage: run.sh DECK CORNER}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=$root/build/blocks/$deck/$corner
mkdir -p "$run"

bash "$root/benches/lib/header.sh" "$corner" > "$run/header.spice"
bash "$root/benches/lib/spiceinit.sh" "$run"
for file in "$root"/circuits/*.spice; do echo ".include $file"; done > "$run/netlist.spice"
cp "$here/$deck.sp" "$run/"

cd "$run"
ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { echo "run.sh: ngspice failed, see $run/$deck.log" >&2; exit 1; }
grep -E '^[a-z_0-9]+ *= ' "$deck.log" || true
