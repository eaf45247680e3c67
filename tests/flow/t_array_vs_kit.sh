# The abutment array's kit DRC sees a band that does not match the kit's. The array of make (every cell of ours
# against every kit cell type, flow/klayout/array.py) is checked by t_cells_check.sh; here small arrays of the same
# builder, with the kit types whose N+ diffusion lies nearest a neighbour's band (the fillers) and sg13g2_inv_1:
# - right cells (tap, one- and two-site fillers as make draws them): zero errors;
# - planted, must report pSD.d: the VSS band one grid step past the kit's edge (tap and filler drawn with a copy of
#   tech/sg13g2.tech), and right cells but one with the old 0.27 um band.
set -uo pipefail
make --no-print-directory build/gds/scv_tapdbl_1.gds build/gds/scv_filldbl_1.gds build/gds/scv_filldbl_2.gds \
  > /dev/null || { echo "FAIL array_make"; exit 1; }
d=build/test/array_vs_kit; rm -rf $d; mkdir -p $d
S=build/bin/scint-vote
KIT=sg13g2_fill_1,sg13g2_fill_2,sg13g2_inv_1
rc=0
y1=$(awk '$1 == "param" && $2 == "psd.ptie.y1" { print $3 }' tech/sg13g2.tech)
grid=$(awk '$1 == "rule" && $2 == "grid" { print $3 }' tech/sg13g2.tech)
# draw NAME PSD_PTIE_Y1 CELL...: the cells drawn with that band edge into $d/NAME
draw() {
  local name=$1 v=$2; shift 2
  mkdir -p $d/$name
  awk -v v="$v" '$1 == "param" && $2 == "psd.ptie.y1" { $3 = v } { print }' tech/sg13g2.tech > $d/$name/tech
  for c in "$@"; do SV_TECH=$d/$name/tech $S layout $c -o $d/$name/$c.gds > /dev/null; done
}
# run NAME EXPECT GDS...: array of these cells (the first is the tap) against $KIT; EXPECT clean|pSD.d
run() {
  local name=$1 expect=$2; shift 2
  mkdir -p $d/$name
  $PYTHON_EXE flow/klayout/array.py $d/$name/scv_array.gds scv_array --kit $KIT \
    $(for g in "$@"; do echo $g:$(basename $g .gds); done) || { echo "FAIL $name: no array"; rc=1; return; }
  $PYTHON_EXE flow/klayout/drc.py $d/$name/scv_array.gds scv_array $d/$name/drc > $d/$name/drc.txt
  local n; n=$(sed -n 's/^DRC scv_array: \(-*[0-9]*\) error.*/\1/p' $d/$name/drc.txt)
  if [ "$expect" = clean ]; then
    if [ "${n:--1}" = 0 ]; then echo "PASS $name (0 errors)"; else echo "FAIL $name: $(tr '\n' ' ' < $d/$name/drc.txt)"; rc=1; fi
  elif [ "${n:-0}" -gt 0 ] && grep -q "^  pSD.d: " $d/$name/drc.txt; then
    echo "PASS $name (caught: $(grep '^  pSD.d' $d/$name/drc.txt | tr -s ' '))"
  else echo "FAIL $name: not caught: $(tr '\n' ' ' < $d/$name/drc.txt)"; rc=1; fi
}
run right clean build/gds/scv_tapdbl_1.gds build/gds/scv_filldbl_1.gds build/gds/scv_filldbl_2.gds
draw past $(python3 -c "print(round($y1 + $grid, 3))") scv_tapdbl_1 scv_filldbl_2
run planted_band_past pSD.d $d/past/scv_tapdbl_1.gds $d/past/scv_filldbl_2.gds
draw old 0.27 scv_filldbl_2
run planted_old_band_one_cell pSD.d build/gds/scv_tapdbl_1.gds build/gds/scv_filldbl_1.gds $d/old/scv_filldbl_2.gds
exit $rc
