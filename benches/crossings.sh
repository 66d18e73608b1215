#!/usr/bin/env bash
# usage: crossings.sh DECK CROSSING [NAME=VALUE ...]   one bench at a corner crossing, or at tt, slow or fast
#        crossings.sh --header CROSSING                  the crossing's model header
# DECK is a block testbench (benches/blocks/DECK.sp), a python bench (benches/DECK.py)
# or a deck in benches (benches/DECK.sp); NAME=VALUE overrides a .param of a deck
set -euo pipefail
usage="usage: crossings.sh DECK CROSSING [NAME=VALUE ...] or crossings.sh --header CROSSING"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

header() {
  bash "$root/benches/lib/header.sh" "$1"
}

if [ "${1:-}" = --header ]; then
  header "${2:?$usage}"
  exit 0
fi

deck=${1:?$usage}
crossing=${2:?$usage}
shift 2
header "$crossing" > /dev/null
if [ -f "$here/blocks/$deck.sp" ]; then source=$here/blocks/$deck.sp
elif [ -f "$here/$deck.py" ]; then source=$here/$deck.py
elif [ -f "$here/$deck.sp" ]; then source=$here/$deck.sp
else echo "crossings.sh: no deck named $deck" >&2; exit 2
fi

# run folder, one per deck, crossing and set of overrides
run=$root/build/crossings/$deck/$crossing
for pair in "$@"; do run=${run}_${pair//\//-}; done
mkdir -p "$run"
header "$crossing" > "$run/header.spice"
bash "$root/benches/lib/spiceinit.sh" "$run"
for file in "$root"/circuits/*.spice; do echo ".include $file"; done > "$run/netlist.spice"
{ cat "$run/netlist.spice"; echo ".include $stdcells"; } > "$run/cells.spice"

# python benches take the crossing the way signoff hands over a corner
if [ "${source##*.}" = py ]; then
  [ $# -eq 0 ] || { echo "crossings.sh: a python bench takes no overrides" >&2; exit 2; }
  python3 - "$root/benches/lib" "$run/signoff_netlist.spice" <<'PYTHON'
import sys
sys.path.insert(0, sys.argv[1])
from bench import CELLS, ROOT
text = "".join((ROOT / f"circuits/{cell}.spice").read_text() + "\n" for cell in CELLS)
open(sys.argv[2], "w").write(text)
PYTHON
  export SIGNOFF_CORNER=$crossing SIGNOFF_DIR=$run
  export SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/signoff_netlist.spice
  SIGNOFF_VDD=$(awk -F= '/^\.param vdd=/ {print $2}' "$run/header.spice")
  SIGNOFF_VDDH=$(awk -F= '/^\.param vddh=/ {print $2}' "$run/header.spice")
  SIGNOFF_TEMP=$(awk '/^\.temp/ {print $2}' "$run/header.spice")
  export SIGNOFF_VDD SIGNOFF_VDDH SIGNOFF_TEMP
  cd "$root"
  status=0
  python3 "$source" > "$run/$deck.log" 2>&1 || status=$?
  grep -E '^[a-z_0-9]+ *= ' "$run/$deck.log" || true
  if [ $status -ne 0 ]; then
    echo "crossings.sh: $deck failed ($status), see $run/$deck.log" >&2
    exit 1
  fi
  exit 0
fi

cp "$source" "$run/$deck.sp"

# each override must replace an existing .param assignment
for pair in "$@"; do
  name=${pair%%=*}
  value=${pair#*=}
  [ "$name" != "$pair" ] && [ -n "$value" ] || { echo "crossings.sh: override $pair is not NAME=VALUE" >&2; exit 2; }
  grep -Eiq "^\.param.*(^|[[:space:]])$name=" "$run/$deck.sp" \
    || { echo "crossings.sh: $deck has no .param $name" >&2; exit 2; }
  sed -E -i "/^\.param/I s/(^|[[:space:]])$name=[^[:space:]]+/\1$name=$value/" "$run/$deck.sp"
done

cd "$run"
status=0
TIMEFORMAT=%U
{ time ngspice -b "$deck.sp" > "$deck.log" 2>&1; } 2> cpu_s.txt || status=$?
cpu=$(tail -n 1 cpu_s.txt)
figures=$(grep -E '^[a-z_0-9]+ *= ' "$deck.log" || true)
echo "$figures"
echo "cpu_s = $cpu"

# a figure resting on an aborted analysis or a failed measure is no figure
problems=$(grep -Ei 'timestep too small|simulation\(s\) aborted|measure .*fail|out of interval|\berror\b' "$deck.log" || true)
if [ $status -ne 0 ] || [ -z "$figures" ] || [ -n "$problems" ]; then
  [ -z "$problems" ] || echo "$problems" | head -5 >&2
  echo "crossings.sh: $deck at $crossing did not run cleanly (ngspice status $status), see $run/$deck.log" >&2
  exit 1
fi
