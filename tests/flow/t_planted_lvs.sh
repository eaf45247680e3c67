# Planted damage that LVS must catch, on copies under build/: (1) a filler whose lower VSS rail is cut
# (the probe harness must lose its VSS connection); (2) the two-inverter cell with the only Cont of the
# upper gate pad removed (net n1 no longer reaches the second inverter's gates); (3) schematics with two ports
# swapped in the .SUBCKT line (tests/fixtures/c-lvs-portswap: seed4's A and B, maj3's Y and VDD; every device line
# unchanged), which the kit deck alone passes (it pairs ports by name) and the cell check's port order must fail,
# while the committed schematics pass; (4) one device's W, and one device's L, just past the deck's tolerance in
# the schematic (relative 1e-5: the kit deck compares MOS W and L with KLayout's default, under which 1e-6 matched
# and 1e-5 did not) must fail, and just inside (1e-6) must pass.
set -uo pipefail
d=build/test/planted_lvs; rm -rf $d; mkdir -p $d
S=build/bin/scint-vote
$S layout scv_tapdbl_1 -o $d/scv_tapdbl_1.gds > /dev/null
$S layout scv_filldbl_2 -o $d/scv_filldbl_2.gds > /dev/null
$S layout --desc tests/cases/inv2.scell -o $d/t_inv2.gds > /dev/null
$S layout --desc tests/cases/probe/t_probe.scell -o $d/t_probe.gds > /dev/null
$PYTHON_EXE - "$d" <<'PY'
import sys, klayout.db as db
d = sys.argv[1]
ly = db.Layout(); ly.read(f"{d}/scv_filldbl_2.gds")
c = ly.cell("scv_filldbl_2"); m1 = ly.find_layer(8, 0)
for s in list(c.shapes(m1).each()):
    if s.box.center().y == 0:
        c.shapes(m1).erase(s)
ly.write(f"{d}/fill_cut.gds")
ly = db.Layout(); ly.read(f"{d}/t_inv2.gds")
c = ly.cell("t_inv2"); cont = ly.find_layer(6, 0); poly = ly.find_layer(5, 0)
pads = [s.box for s in c.shapes(poly).each() if s.box.width() == s.box.height()]  # the square gate pads
upper = max(pads, key=lambda b: b.center().y)
gone = [s for s in c.shapes(cont).each() if upper.contains(s.box.center())]
assert len(gone) == 1, gone
c.shapes(cont).erase(gone[0])
ly.write(f"{d}/inv2_nocont.gds")
PY
fail=0
chk() { $PYTHON_EXE flow/klayout/check_cell.py "$@" --tap $d/scv_tapdbl_1.gds cells/scv_tapdbl_1/scv_tapdbl_1.cdl --probe $d/t_probe.gds tests/cases/probe/t_probe.cdl; }
chk scv_filldbl_2 $d/scv_filldbl_2.gds cells/scv_filldbl_2/scv_filldbl_2.cdl $d/fill_ok > $d/fill_ok.log && grep -qx "lvs match" $d/fill_ok/result.txt \
  || { echo "FAIL undamaged_fill"; fail=1; }
# caught = the cell check's own verdict: it exits non-zero and its result file says the LVS failed (a log line
# alone is not enough: a no-op verdict would still print the deck's complaints)
caught() { ! chk "$@" > $4.log && grep -qx "lvs MISMATCH" $4/result.txt; }
if caught scv_filldbl_2 $d/fill_cut.gds cells/scv_filldbl_2/scv_filldbl_2.cdl $d/fill_cut; then echo "PASS cut_rail_caught"
else echo "FAIL cut_rail_caught"; fail=1; fi
if caught t_inv2 $d/inv2_nocont.gds tests/cases/inv2.cdl $d/nocont --ports tests/cases/inv2.scell; then echo "PASS removed_contact_caught"
else echo "FAIL removed_contact_caught"; fail=1; fi
# (3) two ports swapped in the .SUBCKT line, LVS alone (no DRC) on the generated cells
for f in tests/fixtures/c-lvs-portswap/*.cdl; do
  c=$(sed -n 's/^\.SUBCKT \([^ ]*\) .*/\1/p' $f); n=$(basename $f .cdl)
  if caught $c build/gds/$c.gds $f $d/$n --lvs-only && grep -qx "lvs_ports MISMATCH" $d/$n/result.txt; then
    echo "PASS port_swap_caught_$n"
  else echo "FAIL port_swap_caught_$n"; fail=1; fi
done
for c in scv_tlff5_seed4_1 scv_tlff5_maj3_1; do
  if chk $c build/gds/$c.gds cells/$c/$c.cdl $d/committed_$c --lvs-only > $d/committed_$c.log; then echo "PASS committed_port_order_$c"
  else echo "FAIL committed_port_order_$c"; fail=1; fi
done
# a port order that cannot be read is no pass: the declared file missing
if caught t_inv2 $d/t_inv2.gds tests/cases/inv2.cdl $d/no_ports --ports $d/missing.scell --lvs-only; then
  echo "PASS undeclared_port_order_fails"
else echo "FAIL undeclared_port_order_fails"; fail=1; fi
# (4) W or L of one device (MN0 of the two-inverter cell) moved by a relative step in a copy of the schematic
scale() {  # scale CDL KEY FACTOR OUT: the KEY= value of device MN0 times FACTOR
  python3 - "$@" <<'PY'
import re, sys
src, key, k, out = sys.argv[1], sys.argv[2], float(sys.argv[3]), sys.argv[4]
lines = open(src).read().splitlines(True)
i = next(i for i, l in enumerate(lines) if l.startswith("MN0 "))
m = re.search(rf"\b{key}=([0-9.]+)u", lines[i])
lines[i] = lines[i][:m.start(1)] + f"{float(m.group(1)) * k:.10g}" + lines[i][m.end(1):]
open(out, "w").write("".join(lines))
PY
}
for key in w l; do
  scale tests/cases/inv2.cdl $key 1.00001 $d/inv2_${key}_past.cdl
  scale tests/cases/inv2.cdl $key 1.000001 $d/inv2_${key}_inside.cdl
  if caught t_inv2 $d/t_inv2.gds $d/inv2_${key}_past.cdl $d/${key}_past --ports tests/cases/inv2.scell --lvs-only; then
    echo "PASS ${key}_just_past_tolerance_caught"
  else echo "FAIL ${key}_just_past_tolerance_caught"; fail=1; fi
  if chk t_inv2 $d/t_inv2.gds $d/inv2_${key}_inside.cdl $d/${key}_inside --ports tests/cases/inv2.scell --lvs-only > $d/${key}_inside.log; then
    echo "PASS ${key}_just_inside_tolerance_matches"
  else echo "FAIL ${key}_just_inside_tolerance_matches"; fail=1; fi
done
cat $d/*.log
exit $fail
