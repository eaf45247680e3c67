#!/bin/bash
# usage: flow/postlayout/extract_gds.sh CELL OUTDIR
# The extraction half of flow/postlayout/extract.sh, on what OUTDIR already holds: CELL.gds, CELL.cdl (its .SUBCKT
# line gives the port order) and scv_tapdbl_1.gds. tap|CELL|tap (flow/klayout/place.py, as check_cell.py builds it)
# -> Magic flat extraction with all parasitic capacitances (ext2spice cthresh 0) -> flow/postlayout/pex.py ->
# OUTDIR/CELL_sim.spice. Exits non-zero on any failure, including an empty Magic netlist (Magic exits 0 on failure).
set -euo pipefail
cell=$1; out=$2
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
PY=${PYTHON_EXE:-/opt/eda/bin/python3}
TAP=scv_tapdbl_1
cd "$out"
for f in $cell.gds $cell.cdl $TAP.gds; do [[ -s $f ]] || { echo "extract_gds.sh: $out/$f missing"; exit 1; }; done
$PY "$ROOT/flow/klayout/place.py" ctx.gds ctx_$cell $TAP.gds:$TAP $cell.gds:$cell $TAP.gds:$TAP
mkdir -p magic && cd magic
cat > ext.tcl <<TCL
gds read ../ctx.gds
load ctx_$cell
flatten flat_$cell
load flat_$cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $cell.magic.spice
quit -noprompt
TCL
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ext.tcl </dev/null > magic.log 2>&1 || true
[[ -s $cell.magic.spice ]] || { tail -20 magic.log; echo "extract_gds.sh: Magic wrote no netlist ($out/magic/magic.log)"; exit 1; }
cd ..
pins=$(sed -n "s/^\.SUBCKT $cell //p" $cell.cdl | sed 's/<\([0-9]*\)>/_\1/g' | tr ' ' ',')
[[ -n $pins ]] || { echo "extract_gds.sh: no .SUBCKT $cell in $cell.cdl"; exit 1; }
python3 "$ROOT/flow/postlayout/pex.py" magic/$cell.magic.spice $cell "$pins" ${cell}_sim.spice
