#!/bin/bash
# Model header of one corner for runs outside signoff (make loop-full): the same kit
# corners as the locked limits (tt: 1.2 V 25 C; slow: ss 1.14 V 125 C, wcs; fast: ff 1.26 V
# -40 C, bcs), the kit's standard cells, .temp and .param vdd.
set -euo pipefail
corner=${1:?corner}
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt)   mos=mos_tt; rc=typ; hbt=hbt_typ; dio=dio_tt; temp=25;  vdd=1.2 ;;
  slow) mos=mos_ss; rc=wcs; hbt=hbt_wcs; dio=dio_ss; temp=125; vdd=1.14 ;;
  fast) mos=mos_ff; rc=bcs; hbt=hbt_bcs; dio=dio_ff; temp=-40; vdd=1.26 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
cat <<EOT
* model header for corner $corner (benches/loop/header.sh)
.lib $m/cornerMOSlv.lib $mos
.lib $m/cornerMOShv.lib $mos
.lib $m/cornerRES.lib res_$rc
.lib $m/cornerCAP.lib cap_$rc
.lib $m/cornerHBT.lib $hbt
.lib $m/cornerDIO.lib $dio
.include $m/sg13g2_bondpad.lib
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp $temp
.param vdd=$vdd
EOT
