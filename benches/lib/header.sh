#!/usr/bin/env bash
set -euo pipefail
corner=${1:?usage: header.sh CORNER}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# sign-off corners, then the crossings that are run once outside CI
case $corner in
  tt)                     mos=tt; res=typ; cap=typ; hbt=typ; vdd=1.2;  vddh=3.3;   temp=27 ;;
  slow)                   mos=ss; res=wcs; cap=wcs; hbt=wcs; vdd=1.14; vddh=3.135; temp=125 ;;
  fast)                   mos=ff; res=bcs; cap=bcs; hbt=bcs; vdd=1.26; vddh=3.465; temp=-40 ;;
  ss_cold)                mos=ss; res=wcs; cap=wcs; hbt=wcs; vdd=1.14; vddh=3.135; temp=-40 ;;
  ff_hot_low)             mos=ff; res=bcs; cap=bcs; hbt=bcs; vdd=1.14; vddh=3.135; temp=125 ;;
  slow_mos_fast_passives) mos=ss; res=bcs; cap=bcs; hbt=wcs; vdd=1.14; vddh=3.135; temp=125 ;;
  fast_mos_slow_passives) mos=ff; res=wcs; cap=wcs; hbt=bcs; vdd=1.26; vddh=3.465; temp=-40 ;;
  *) echo "header.sh: unknown corner $corner" >&2; exit 2 ;;
esac

cat <<TEXT
* $corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$res
.lib $models/cornerCAP.lib cap_$cap
.lib $models/cornerHBT.lib hbt_$hbt
.lib $models/cornerDIO.lib dio_$mos
.temp $temp
.param vdd=$vdd
.param vddh=$vddh
TEXT
