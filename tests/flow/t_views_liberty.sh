# Liberty views: (1) the committed lib/scv_*.lib equal what flow/liberty/write_lib.py writes from the committed
# characterisation data (lib/char/*.json) and the regenerated layouts; (2) OpenSTA reads each with no warning and
# Yosys reads it with read_liberty -lib; (3) the CLK->Y arcs of each cell at one grid point, re-simulated now at typ
# on the cell re-extracted from source (the slowest of every switching case), lie within 10 % of their table entries
# (flow/liberty/check_arc.py).
set -uo pipefail
fail=0
make --no-print-directory check-each-cell > /dev/null 2>&1 || true
mkdir -p build/views
typ=$(python3 flow/spec.py get corners.typ.liberty) || exit 1
for corner in $(python3 flow/spec.py keys corners); do
  n=$(python3 flow/spec.py get corners.$corner.liberty) || exit 1
  [ -f lib/scv_$n.lib ] || { echo "FAIL lib_$corner: lib/scv_$n.lib missing"; fail=1; continue; }
  make --no-print-directory build/views/scv_$n.lib > /dev/null
  if diff -q lib/scv_$n.lib build/views/scv_$n.lib > /dev/null; then echo "PASS lib_${corner}_regenerated"
  else diff lib/scv_$n.lib build/views/scv_$n.lib | head -6; echo "FAIL lib_${corner}_regenerated: differs from the committed file"; fail=1; fi
  out=$(printf 'read_liberty lib/scv_%s.lib\nreport_lib_cell scv_tlff5_maj3_1\n' $n | sta -no_splash -exit 2>&1)
  if [ -z "$(echo "$out" | grep -iE 'warning|error')" ] && echo "$out" | grep -q 'Cell scv_tlff5_maj3_1'; then
    echo "PASS lib_${corner}_opensta"
  else echo "$out" | head -5; echo "FAIL lib_${corner}_opensta"; fail=1; fi
  if yosys -p "read_liberty -lib lib/scv_$n.lib" > build/views/yosys_$corner.log 2>&1 && ! grep -qi 'warning' build/views/yosys_$corner.log; then
    echo "PASS lib_${corner}_yosys"
  else echo "FAIL lib_${corner}_yosys: $(grep -i 'warning\|error' build/views/yosys_$corner.log | head -3)"; fail=1; fi
done
for j in lib/char/*_typ.json; do
  cell=$(basename $j _typ.json)
  if flow/liberty/check_arc.py $cell lib/scv_$typ.lib build/views/arc_$cell; then echo "PASS arc_resim_$cell"
  else echo "FAIL arc_resim_$cell"; fail=1; fi
done
exit $fail
