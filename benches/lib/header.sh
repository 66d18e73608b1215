#!/usr/bin/env bash
set -euo pipefail
corner=${1:?usage: header.sh tt|slow|fast}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  tt)   mos=tt; rc=typ; hbt=typ; vdd=1.2;  vddh=3.3;   temp=27 ;;
  slow) mos=ss; rc=wcs; hbt=wcs; vdd=1.14; vddh=3.135; temp=125 ;;
  fast) mos=ff; rc=bcs; hbt=bcs; vdd=1.26; vddh=3.465; temp=-40 ;;
  *) echo "header.sh: unknown corner $corner" >&2; exit 2 ;;
esac

cat <<TEXT
* $corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$rc
.lib $models/cornerCAP.lib cap_$rc
.lib $models/cornerHBT.lib hbt_$hbt
.lib $models/cornerDIO.lib dio_$mos
.temp $temp
.param vdd=$vdd
.param vddh=$vddh
TEXT
