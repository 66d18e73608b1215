#!/usr/bin/env bash
set -euo pipefail
dir=${1:?usage: spiceinit.sh RUNDIR}
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "set norefvalue"
  echo "set numdgt=10"
  for model in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $osdi/$model.osdi"; done
} > "$dir/.spiceinit"
