#!/usr/bin/env bash
# vco_sweep.sh CORNER BAND VCTRL [CS] [TSEL] [RUNDIR]   one transient of vco_tb.sp
# vco_sweep.sh CORNER tail [CS] [RUNDIR]                emitter-node resonance from an ac run
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
corner=${1:?usage: vco_sweep.sh CORNER BAND VCTRL [CS] [TSEL] [RUNDIR]}

setup() {
  mkdir -p "$1"
  bash "$root/benches/lib/header.sh" "$corner" > "$1/header.spice"
  bash "$root/benches/lib/spiceinit.sh" "$1"
  for cell in coil tail_inductor vco_core vco vco_buf bandgap; do
    echo ".include $root/circuits/$cell.spice"
  done > "$1/netlist.spice"
}

if [ "${2:?band code or tail}" = tail ]; then
  cs=${3:-16}
  run=${4:-$root/build/blocks/osc/$corner-tail-c$cs}
  lx=$(awk '$1 == "lx" {sub(/n$/, "e-9", $4); print $4}' "$root/circuits/tail_inductor.spice")
  setup "$run"
  # the parent is written out here so that a current can be injected at the emitter node
  cat > "$run/tail_tb.sp" <<DECK
* emitter-node impedance of the oscillator at its operating point
.include header.spice
.include netlist.spice
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vvdda vdda 0 dc 2.5
vvdd vdd 0 dc {vdd}
vvctrl vctrl 0 dc 0.6
vband band 0 dc 0
vtsel tsel 0 dc {vdd}
vcs0 cs0 0 dc {vdd*bit($cs,0)}
vcs1 cs1 0 dc {vdd*bit($cs,1)}
vcs2 cs2 0 dc {vdd*bit($cs,2)}
vcs3 cs3 0 dc {vdd*bit($cs,3)}
vcs4 cs4 0 dc {vdd*bit($cs,4)}
vvddh vddh 0 dc {vddh}
xbg vddh vbg ibias iptat 0 bandgap
rbias vdd ibias 20k
rpre 0 pre 1k
rgate_pre 0 gate_pre 1k
xcore tankp tankn emit tail vctrl band band band band band cs0 cs1 cs2 cs3 cs4 tsel tsel pre gate_pre iptat vdda vdd 0 vco_core
xcoil tankp tankn vdda 0 coil
* the tail inductor is replaced by a choke so that the emitter node is seen alone
lchoke tail emit 1u
xcx tail 0 cap_cmim w=44.7u l=44.7u
iinject 0 emit dc 0 ac 1
.control
op
let tail_ma = -lchoke#branch*1e3
echo "tail_ma = \$&tail_ma"
* capacitance at the emitter node at twice the carrier, resonated with the tail inductor
ac lin 1 32e9 32e9
let lx = $lx
let w = 2*pi*32e9
let emit_ff = imag(1/v(emit))/w*1e15
let tail_res_ghz = 1/(2*pi*sqrt(lx*emit_ff*1e-15))/1e9
echo "emit_ff = \$&emit_ff"
echo "tail_res_ghz = \$&tail_res_ghz"
.endc
.end
DECK
  cd "$run"
  ngspice -b tail_tb.sp > tail_tb.log 2>&1
  grep -E '^[a-z_]+ = ' tail_tb.log || true
  exit 0
fi

band=$2
vctrl=${3:?control voltage}
cs=${4:-16}
tsel=${5:-3}
run=${6:-$root/build/blocks/osc/$corner-b$band-v$vctrl-c$cs-t$tsel}
setup "$run"
sed -e "s/^\.param band=.*/.param band=$band cs=$cs tsel=$tsel vctrl=$vctrl/" \
  "$here/vco_tb.sp" > "$run/vco_tb.sp"

cd "$run"
start=$(date +%s.%N)
ngspice -b vco_tb.sp > vco_tb.log 2>&1
end=$(date +%s.%N)
grep -E '^[a-z_]+ = ' vco_tb.log || true
awk '/Transient analysis time/ {t = $NF} /Transient timepoints/ {n = $NF}
  END {if (t > 0) printf "tran_cpu_s = %s\ntran_points = %s\n", t, n}' vco_tb.log
echo "wall_s = $(echo "$end - $start" | bc)"
