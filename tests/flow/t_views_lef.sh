# The committed lib/scv.lef equals the LEF regenerated from source, every LEF pin port is exactly the cell's pin
# shapes in its GDS (same layer, same rectangles), and the antenna data equal Magic's extraction.
set -euo pipefail
rm -f build/views/scv.lef
make --no-print-directory build/views/scv.lef
if ! diff -q lib/scv.lef build/views/scv.lef; then
  diff lib/scv.lef build/views/scv.lef | head -20
  echo "lib/scv.lef differs from the regenerated LEF (run make and commit lib/scv.lef)"; exit 1
fi
make --no-print-directory check-each-cell > /dev/null 2>&1 || true
$PYTHON_EXE flow/klayout/lef_vs_gds.py build/views/scv.lef build/gds
# antenna data (ANTENNAGATEAREA on inputs, ANTENNADIFFAREA on outputs) against Magic's extraction of each threshold
# flip-flop (tests/flow/antenna_check.py, with its planted copies)
make --no-print-directory char-netlists > /dev/null
pairs=$(for c in $(ls -d cells/scv_tlff5_*/ | xargs -n1 basename); do echo "$c=build/post/$c/robust/x/${c}_sim.spice"; done)
python3 tests/flow/antenna_check.py build/views/scv.lef $pairs
python3 tests/flow/antenna_check.py planted build/views/scv.lef $pairs build/views/antenna_planted
# the committed Verilog models equal the regenerated ones, and Icarus compiles them
cells=$(ls cells/*/*.scell cells/*/fingers.txt | xargs -n1 dirname | xargs -n1 basename | sort -u)
flow/lib_verilog.sh build/views/scv.v $cells
diff -q lib/scv.v build/views/scv.v || { echo "lib/scv.v differs from the regenerated models"; exit 1; }
iverilog -o build/views/scv.vvp lib/scv.v
echo "lib/scv.v up to date and compiles"
