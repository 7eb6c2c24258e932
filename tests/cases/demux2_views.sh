#!/usr/bin/env bash
# The view flow on a 1:2 demux before a demux layout exists: tests/cases/ulx_demux2_ideal.cdl (five
# ulx_cml_latch schematics, ideal wires) through the characterisation (hbt_typ/hbt_wcs at -40, 27 and
# 125 C), the Liberty and Verilog writers, the model check at hbt_typ 27 C and hbt_wcs 125 C, the arc
# check and OpenSTA. Not part of make test (about 3 CPU minutes); run by hand: bash tests/cases/demux2_views.sh
set -euo pipefail
cd "$(dirname "$0")/../.."
D=build/dmx; C=ulx_demux2_ideal; J=${JOBS:-2}
mkdir -p $D/cells/$C
cat cells/ulx_cml_latch/ulx_cml_latch.cdl tests/cases/$C.cdl > $D/$C.cdl
printf 'source %s/cells/ulx_cml_latch/params.tcl\nset cell %s\nset bench_kind demux2\n' "$PWD" $C > $D/cells/$C/params.tcl
# area for the Liberty: five latch slices side by side
printf 'magic\n<< properties >>\nstring FIXED_BBOX 0 0 31000 6240\n<< end >>\n' > $D/cells/$C/$C.mag
tclsh bench/char_cell.tcl -cell $C -netlist $D/$C.cdl -params $D/cells/$C/params.tcl -out $D/$C/char.tcl -temps "-40 27 125" -jobs $J
tclsh flow/liberty.tcl -outdir $D/lib -build $D -cellsdir $D/cells -cells $C -temps "-40 27 125"
tclsh flow/verilog.tcl -cell $C -libdir $D/lib -out $D/$C.v
for ct in "hbt_typ 27" "hbt_wcs 125"; do set -- $ct
    tclsh bench/model_check.tcl -cell $C -netlist $D/$C.cdl -params $D/cells/$C/params.tcl -verilog $D/$C.v -corner $1 -temp $2 -out $D/model_$1
done
tclsh bench/arc_check.tcl -cell $C -netlist $D/$C.cdl -params $D/cells/$C/params.tcl -lib $D/lib/ulvex_hbt_typ_27C.lib -out $D/arc
tclsh flow/sta_check.tcl -lib $D/lib/ulvex_hbt_typ_27C.lib -out $D/sta -cells $C
