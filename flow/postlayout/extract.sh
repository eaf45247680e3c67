#!/bin/bash
# usage: flow/postlayout/extract.sh CELL FINGERS OUTDIR
# Post-layout netlist of a threshold flip-flop from a finger file, all from scratch under OUTDIR:
#   fingers -> `scint-vote schematic` (CDL) -> `place` (.scell) -> `layout` (GDS), then
#   flow/postlayout/extract_gds.sh: tap|CELL|tap (place.py) -> Magic flat extraction with all parasitic capacitances
#   (ext2spice cthresh 0) -> flow/postlayout/pex.py -> OUTDIR/CELL_sim.spice (subcircuit CELL_sim, the bench's port
#   order plus the sense nodes N1 N2).
# Exits non-zero on any failure, including an empty Magic netlist (Magic itself exits 0 on failure).
set -euo pipefail
cell=$1; fingers=$2; out=$3
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
SV=$ROOT/build/bin/scint-vote
TAP=scv_tapdbl_1
t0=$(date +%s.%N)
rm -rf "$out" && mkdir -p "$out/cells/$cell" && out=$(realpath "$out")
fingers=$(realpath "$fingers")
cp "$fingers" "$out/cells/$cell/fingers.txt"
(cd "$ROOT" && $SV schematic $cell --cells "$out/cells" -o "$out/$cell.cdl" >/dev/null)
(cd "$ROOT" && $SV place $cell --cdl "$out/$cell.cdl" --floorplan cells/tlff5.floorplan -o "$out/$cell.scell" >/dev/null)
(cd "$ROOT" && $SV layout --desc "$out/$cell.scell" -o "$out/$cell.gds" >/dev/null)
(cd "$ROOT" && $SV layout $TAP -o "$out/$TAP.gds" >/dev/null)
"$ROOT/flow/postlayout/extract_gds.sh" $cell "$out"
echo "extract: $cell $(printf '%.1f' $(echo "$(date +%s.%N) - $t0" | bc)) s"
