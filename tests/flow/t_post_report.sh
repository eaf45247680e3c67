#!/bin/bash
# The committed post-layout report names the command, settings and commit that made it, and holds what they made
# (tests/flow/post_report_check.py): Monte Carlo rows with the named sample counts, robust rows made on the netlist
# the committed cells extract to now. Planted copies of the report must fail, each on its own term: one Monte Carlo
# row with one sample fewer, the header's stat count changed, the robust netlist digest changed in one digit, a
# commit this repository does not hold, a tree with uncommitted changes, figures of a variant the header does not
# name, the header removed, the report missing.
set -uo pipefail
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
chk="python3 tests/flow/post_report_check.py"
post=build/post
rc=0
for c in scv_tlff5_maj3_1 scv_tlff5_seed4_1; do
  make --no-print-directory $post/$c/robust/x/sim.spice > /dev/null || { echo "FAIL report_netlist_$c: make failed"; rc=1; }
done
$chk reports/postlayout.md $post || rc=1

w=build/test/post_report; rm -rf $w; mkdir -p $w
# plant NAME TERM PYTHON-EXPR: a copy of the report edited by the expression (on s, the text) must fail on TERM
# (report_TERM) and on nothing else
plant() {
  local name=$1 term=$2 expr=$3
  python3 -c "import re,sys; s=open('reports/postlayout.md').read(); s=$expr; open('$w/$name.md','w').write(s)"
  local o; o=$($chk $w/$name.md $post); local s=$?
  local bad; bad=$(echo "$o" | grep '^FAIL' | sed 's/^FAIL report_\([a-z_]*\).*/\1/' | sort -u | tr '\n' ' ')
  if [[ $s != 0 && $bad == "$term " ]]; then echo "PASS planted_$name"
  else echo "FAIL planted_$name: exit $s, failed terms '$bad' (want '$term')"; rc=1; fi
}
# the first robust Monte Carlo row of the mismatch table: its sample count one less
plant mc_count mc_counts "re.sub(r'(\| robust \| )(\d+)( \|)', lambda m: m.group(1)+str(int(m.group(2))-1)+m.group(3), s, count=1)"
plant header_stat mcstat_counts "re.sub(r'MC_STAT_SAMPLES=(\d+)', lambda m: 'MC_STAT_SAMPLES='+str(int(m.group(1))+1), s, count=1)"
plant netlist_digit robust_netlist "re.sub(r'(\| robust \| [^|]* \| [0-9a-f]{15})([0-9a-f])', lambda m: m.group(1)+('0' if m.group(2)!='0' else '1'), s, count=1)"
plant unknown_commit commit "re.sub(r'at commit \S+ ', 'at commit 0000000 ', s, count=1)"
plant uncommitted commit "re.sub(r'(at commit \S+)( \()', r'\1 with uncommitted changes\2', s, count=1)"
plant variant_not_named "mc_counts mcstat_counts" "s.replace('POST_VARIANTS=\"plain robust\"', 'POST_VARIANTS=\"robust\"', 1)"
# the header gone and the report gone: the check cannot run, so it fails
python3 -c "import re; s=open('reports/postlayout.md').read(); open('$w/no_header.md','w').write(re.sub(r'Made by', 'Written by', s))"
if $chk $w/no_header.md $post > /dev/null; then echo "FAIL planted_no_header: passed"; rc=1; else echo "PASS planted_no_header"; fi
if $chk $w/missing.md $post > /dev/null; then echo "FAIL planted_missing: passed"; rc=1; else echo "PASS planted_missing"; fi
exit $rc
