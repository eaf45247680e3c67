#!/bin/bash
# The figures that README and docs quote from the project's records (tests/flow/doc_claims.py) stand there as the
# records give them (tests/flow/doc_claims_check.py). Planted, on copies of the documents and records: one quoted figure
# changed in its last digit (that claim alone fails, the rest pass), a record's value moved by 1 %, the record removed,
# the record cut in half (not JSON), the 2-core test time moved by 1 s and its total removed, a layer missing from the
# technology file, a claims file that names a record key that does not exist.
set -uo pipefail
chk=tests/flow/doc_claims_check.py
rc=0
out=$(python3 $chk); st=$?
echo "$out"
[[ $st == 0 ]] || rc=1
n=$(echo "$out" | grep -c '^PASS')

w=build/test/doc_claims
fresh() {  # a copy of every document and record a claim reads
  rm -rf $w && mkdir -p $w/reports $w/tech $w/docs $w/tests/flow
  cp README.md $w/ && cp docs/*.md $w/docs/ && cp reports/*.json $w/reports/ && cp tech/sg13g2.tech $w/tech/
  cp tests/flow/durations.txt $w/tests/flow/
}
# expect NAME PATTERN: the checker on the planted copy fails, exactly one claim fails and its reason matches PATTERN
expect() {
  local name=$1 pat=$2 o
  o=$(python3 $chk --root $w ${3:+--claims $3}); local s=$?
  local bad=$(echo "$o" | grep -c '^FAIL') good=$(echo "$o" | grep -c '^PASS')
  if [[ $s != 0 && $bad == 1 && $good == $((n - 1)) ]] && echo "$o" | grep '^FAIL' | grep -q -- "$pat"; then
    echo "PASS planted_$name"
  else echo "FAIL planted_$name: exit $s, $bad failed, $good passed (want 1 failed, $((n - 1)) passed, '$pat')"
    echo "$o" | grep '^FAIL' | head -3; rc=1; fi
}

# one figure of the README changed in its last digit: the first ppa ratio the README quotes
fresh
python3 - $w/README.md <<'EOF'
import re, sys
p = sys.argv[1]; s = open(p).read()
m = re.search(r"Today maj3 is (\d+\.\d+)x", s)
v = m.group(1); nv = v[:-1] + str((int(v[-1]) + 1) % 10)
open(p, "w").write(s[:m.start(1)] + nv + s[m.end(1):])
EOF
expect readme_digit "does not say"

# a record's value moved by 1 %: the seed4 energy ratio
fresh
python3 - $w/reports/energy_bench.json <<'EOF'
import json, sys
p = sys.argv[1]; d = json.load(open(p))
d["scv_tlff5_seed4_1"]["typ"]["ratio"] *= 1.01
json.dump(d, open(p, "w"))
EOF
expect energy_moved "does not say"

# the 2-core test times of the timing record (the README quotes the largest) each moved by 1 s (the README stays)
fresh
python3 - $w/tests/flow/durations.txt <<'EOF'
import re, sys
p = sys.argv[1]; s = open(p).read()
open(p, "w").write(re.sub(r"(\d+) s in all", lambda m: f"{int(m.group(1)) + 1} s in all", s))
EOF
expect time_moved "does not say"

# the timing record without its total
fresh; sed -i 's/ s in all/ s overall/' $w/tests/flow/durations.txt
expect time_total_missing "no 'N s in all'"

# the PPA record removed: the one claim that reads it fails (not a skip)
fresh; rm $w/reports/ppa.json
expect ppa_missing "ppa.json missing"

# the PPA record cut in half
fresh; head -c 200 reports/ppa.json > $w/reports/ppa.json
expect ppa_garbled "not JSON"

# a layer gone from the technology file
fresh; grep -v '^layer *Metal2.pin ' tech/sg13g2.tech > $w/tech/sg13g2.tech
o=$(python3 $chk --root $w); s=$?
if [[ $s != 0 ]] && echo "$o" | grep -q 'no layer Metal2.pin'; then echo "PASS planted_layer_missing"
else echo "FAIL planted_layer_missing: exit $s"; rc=1; fi

# a claims file naming a key no record has
fresh
sed 's/"total_delay")\]/"total_delay_x")]/' tests/flow/doc_claims.py > $w/claims.py
expect key_missing "no scv_tlff5_seed4_1.slow.total_delay_x" $w/claims.py

# no claims at all is not a pass
echo 'CLAIMS = []' > $w/empty.py
if python3 $chk --claims $w/empty.py > /dev/null; then echo "FAIL planted_no_claims: passed"; rc=1
else echo "PASS planted_no_claims"; fi
exit $rc
