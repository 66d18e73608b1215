#!/usr/bin/env bash
# corner runs of the divider chain bench: one run, input sensitivity, frequency range,
# self-oscillation and the tspc leakage check
# usage: div_sweep.sh run|sens|range|self|leak CORNER [FREQ] [AMP] [TSTOP]
# DIV_VCM sets the input common mode (1.6 v unless given), DIV_RUNS the run folder
set -euo pipefail
mode=${1:?usage: div_sweep.sh run|sens|range|self|leak CORNER [FREQ] [AMP] [TSTOP]}
corner=${2:?corner missing}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
base=${DIV_RUNS:-$root/build/blocks/div}
vcm=${DIV_VCM:-1.6}

# one bench run in its own folder, prints the figures and the user cpu time per simulated ns
bench() {
  local freq=$1 amp=$2 tstop=$3 dir=$base/${corner}_${1}_${2}_${3}_cm$vcm
  mkdir -p "$dir"
  bash "$here/../lib/header.sh" "$corner" > "$dir/header.spice"
  bash "$here/../lib/spiceinit.sh" "$dir"
  for cell in cml_div2 cml2cmos tspc_div4 tspc_div8; do echo ".include $root/circuits/$cell.spice"; done > "$dir/netlist.spice"
  sed -e "s/^\.param fin=.*/.param fin=$freq amp=$amp vcm=$vcm tstop=$tstop tstart=6n/" "$here/div_tb.sp" > "$dir/div_tb.sp"
  local cpu
  cpu=$( { TIMEFORMAT=%U; time (cd "$dir" && ngspice -b div_tb.sp > div_tb.log 2>&1 || true); } 2>&1 )
  grep -E '^[a-z_0-9]+ += ' "$dir/div_tb.log" | sed 's/ from=.*//; s/ at=.*//' > "$dir/figures.txt" || true
  awk -v c="$cpu" -v t="$tstop" 'BEGIN {
    printf "cpu_s_per_ns = %.3f\n", c / substr(t, 1, length(t) - 1) }' >> "$dir/figures.txt"
  echo "$dir"
}

# a run divides correctly when every counted ratio is exact
passes() {
  awk '/^ratio_stage1 =/ {a = ($3 == 2)} /^ratio_chain =/ {b = ($3 == 32)}
       END {exit !(a && b)}' "$1/figures.txt"
}

case $mode in
  run)
    dir=$(bench "${3:-16g}" "${4:-0.3}" "${5:-60n}")
    cat "$dir/figures.txt" ;;

  sens)
    # bisection on a log scale between 5 and 300 mV, six steps
    freq=${3:-16g}
    low=0.005 high=0.3
    dir=$(bench "$freq" $high 16n)
    if ! passes "$dir"; then echo "sens_${corner}_${freq} = fails at $high"; exit 0; fi
    for step in 1 2 3 4 5 6; do
      mid=$(awk -v a=$low -v b=$high 'BEGIN {printf "%.4f", sqrt(a * b)}')
      dir=$(bench "$freq" "$mid" 16n)
      if passes "$dir"; then high=$mid; else low=$mid; fi
      echo "step $step: $mid $(passes "$dir" && echo pass || echo fail)"
    done
    echo "sens_${corner}_${freq} = $high" ;;

  range)
    amp=${4:-0.2}
    for freq in 15g 15.6g 16.4g 17g; do
      dir=$(bench $freq "$amp" 20n)
      echo "$freq $amp: $(grep -E '^ratio_(stage1|chain) =' "$dir/figures.txt" | tr '\n' ' ')"
    done ;;

  self)
    dir=$(bench 16g 0 16n)
    grep -E '^f_stage1 =' "$dir/figures.txt" ;;

  leak)
    # tspc stages at a 62.5 mhz clock, so every dynamic node holds for 8 ns or longer
    dir=$base/${corner}_leak
    mkdir -p "$dir"
    bash "$here/../lib/header.sh" "$corner" > "$dir/header.spice"
    bash "$here/../lib/spiceinit.sh" "$dir"
    cat > "$dir/leak.sp" <<DECK
tspc dividers clocked at 62.5 mhz
.include header.spice
.include $root/circuits/tspc_div4.spice
.include $root/circuits/tspc_div8.spice
.include \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vsupply supply 0 pwl(0 0 0.5n 'vdd')
rsupply supply vdd 0.5
vclock clock_source 0 pulse(0 'vdd' 2n 100p 100p 7.9n 16n)
rclock clock_source clk 200
xdiv4 clk out4 vdd 0 tspc_div4
xdiv8 clk out8 vdd 0 tspc_div8
xload4 q4 qn4 out4 qn4 vdd vdd 0 sg13g2_dfrbp_1
xload8 q8 qn8 out8 qn8 vdd vdd 0 sg13g2_dfrbp_1
.options method=trap maxord=2
.tran 10p 560n 0 10p uic
.control
run
meas tran c1 when v(clk)=0.57 rise=1 td=100n
meas tran c2 when v(clk)=0.57 rise=25 td=100n
meas tran p4 when v(out4)=0.57 rise=1 td=100n
meas tran q4 when v(out4)=0.57 rise=7 td=100n
meas tran p8 when v(out8)=0.57 rise=1 td=100n
meas tran q8 when v(out8)=0.57 rise=3 td=100n
let ratio_div4_slow = (q4 - p4) / 6 / ((c2 - c1) / 24)
let ratio_div8_slow = (q8 - p8) / 2 / ((c2 - c1) / 24)
meas tran low4 min v(out4) from=100n to=560n
meas tran high4 max v(out4) from=100n to=560n
meas tran low8 min v(out8) from=100n to=560n
meas tran high8 max v(out8) from=100n to=560n
echo "ratio_div4_slow = \$&ratio_div4_slow"
echo "ratio_div8_slow = \$&ratio_div8_slow"
.endc
.end
DECK
    (cd "$dir" && ngspice -b leak.sp > leak.log 2>&1) || true
    grep -E '^(ratio|low|high|p4|q4|p8|q8)[a-z_0-9]* += ' "$dir/leak.log" | sed 's/ from=.*//; s/ at=.*//' ;;

  *) echo "div_sweep.sh: unknown mode $mode" >&2; exit 2 ;;
esac
