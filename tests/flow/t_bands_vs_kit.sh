# Implant and well bands at the cell sides equal the kit's: flow/klayout/bands.py measures pSD, nSD and NWell on
# each side of every kit cell type (as a row pair) and compares every one of our cells with them (criterion in
# bands.py: equal to the kit's common profile, or to a profile a kit cell type has). One PASS/FAIL line per cell.
# Planted, each made by our generator with a copy of tech/sg13g2.tech that moves one band edge by one grid step,
# and each must fail: the VSS band's upper edge one step past the kit's (into the row) and one step inside it (equal
# is the criterion), its lower edge one step past, its overhang one step further out (both overhangs); and a set of
# right cells in which a single cell has the old 0.27 um band.
set -uo pipefail
cells=$(ls cells/*/*.scell cells/*/fingers.txt | xargs -n1 dirname | xargs -n1 basename | sort -u)
make --no-print-directory $(for c in $cells; do echo build/gds/$c.gds; done) > /dev/null || { echo "FAIL bands_make"; exit 1; }
$PYTHON_EXE flow/klayout/bands.py check $(for c in $cells; do echo build/gds/$c.gds; done); rc=$?

d=build/test/bands; rm -rf $d; mkdir -p $d
S=build/bin/scint-vote
tech() { awk -v p="$1" '$1 == "param" && $2 == p { print $3 }' tech/sg13g2.tech; }
grid=$(awk '$1 == "rule" && $2 == "grid" { print $3 }' tech/sg13g2.tech)
# plant NAME PARAM NEW_VALUE CELL: the cell drawn with PARAM = NEW_VALUE must fail the check
plant() {
  local name=$1 param=$2 value=$3 cell=$4
  mkdir -p $d/$name
  awk -v p="$param" -v v="$value" '$1 == "param" && $2 == p { $3 = v } { print }' tech/sg13g2.tech > $d/$name/tech
  SV_TECH=$d/$name/tech $S layout $cell -o $d/$name/$cell.gds > /dev/null || { echo "FAIL planted_$name: no layout"; rc=1; return; }
  if $PYTHON_EXE flow/klayout/bands.py check $d/$name/$cell.gds > $d/$name/out.txt; then
    echo "FAIL planted_$name: $param = $value in $cell passed"; rc=1
  else echo "PASS planted_$name ($param $value caught)"; fi
}
step() { python3 -c "print(round($1 + ($2) * $grid, 3))"; }
plant y1_past     psd.ptie.y1            $(step $(tech psd.ptie.y1) 1)             scv_filldbl_2
plant y1_inside   psd.ptie.y1            $(step $(tech psd.ptie.y1) -1)            scv_filldbl_2
plant y0_past     psd.ptie.y0            $(step $(tech psd.ptie.y0) -1)            scv_filldbl_2
plant ov_past     psd.overhang           $(step $(tech psd.overhang) 1)            scv_filldbl_2
plant ov_wide_past psd.ptie.overhang.wide $(step $(tech psd.ptie.overhang.wide) 1) scv_tapdbl_1

# every cell right but one, drawn with the band the library had before it matched the kit's
mkdir -p $d/old/gds
for c in $cells; do cp build/gds/$c.gds $d/old/gds/; done
awk '$1 == "param" && $2 == "psd.ptie.y1" { $3 = 0.27 } { print }' tech/sg13g2.tech > $d/old/tech
SV_TECH=$d/old/tech $S layout scv_filldbl_4 -o $d/old/gds/scv_filldbl_4.gds > /dev/null
$PYTHON_EXE flow/klayout/bands.py check $d/old/gds/*.gds > $d/old/out.txt; orc=$?
nfail=$(grep -c '^FAIL' $d/old/out.txt)
if [ $orc -ne 0 ] && [ "$nfail" -eq 1 ] && grep -q '^FAIL bands_scv_filldbl_4:' $d/old/out.txt; then
  echo "PASS planted_old_band_one_cell (only scv_filldbl_4 fails)"
else echo "FAIL planted_old_band_one_cell: exit $orc, $nfail cell(s) failed"; cat $d/old/out.txt; rc=1; fi
exit $rc
