# Bad descriptions: non-zero exit, an error naming file and line, and no output file (not even a partial one).
set -uo pipefail
d=build/test/cli_bad; rm -rf $d; mkdir -p $d
fail=0
for f in tests/cases/bad_*.scell; do
  want=$(head -1 "$f" | sed 's/^# expect: //')
  line=${want%%:*}; text=${want#*: }
  out=$d/$(basename "$f" .scell).gds
  msg=$(build/bin/scint-vote layout --desc "$f" -o "$out" 2>&1); rc=$?
  if [ $rc -eq 0 ]; then echo "FAIL $f: exit 0"; fail=1; fi
  case "$msg" in *"$f:$line: "*"$text"*) ;; *) echo "FAIL $f: message '$msg' lacks '$f:$line: ...$text'"; fail=1;; esac
  if ls "$out"* >/dev/null 2>&1; then echo "FAIL $f: output file written"; fail=1; fi
  echo "ok $f: $msg"
done
# the unroutable cell: error names the nets, no output
msg=$(build/bin/scint-vote layout --desc tests/cases/unroutable.scell -o $d/u.gds 2>&1); rc=$?
case "$msg" in *"tests/cases/unroutable.scell"*"'b'"*"unroutable"*) echo "ok unroutable: $msg";; *) echo "FAIL unroutable: $msg"; fail=1;; esac
[ $rc -ne 0 ] || { echo "FAIL unroutable: exit 0"; fail=1; }
[ ! -e $d/u.gds ] || { echo "FAIL unroutable: output written"; fail=1; }
# transient options out of range: refused before any simulation, naming the option
for opt in "--trtol -1:--trtol must be >= 0" "--maxstep 0:--maxstep '0' is not a step > 0" \
           "--maxstep x:--maxstep 'x' is not a step > 0" "--method euler:--method 'euler' is not gear or trap"; do
  want=${opt#*:}; opt=${opt%%:*}
  msg=$(build/bin/scint-vote bench scv_tlff5_maj3_1 --mc 1 $opt --work $d/mc 2>&1); rc=$?
  case "$msg" in *"$want"*) echo "ok bench $opt: $msg";; *) echo "FAIL bench $opt: $msg"; fail=1;; esac
  [ $rc -ne 0 ] || { echo "FAIL bench $opt: exit 0"; fail=1; }
done
# schematic: --spice and --sim together refused, no file written
msg=$(build/bin/scint-vote schematic scv_tlff5_maj3_1 --spice --sim -o $d/both.sp 2>&1); rc=$?
case "$msg" in *"--spice and --sim exclude each other"*) echo "ok schematic --spice --sim: $msg";; *) echo "FAIL schematic --spice --sim: $msg"; fail=1;; esac
[ $rc -ne 0 ] || { echo "FAIL schematic --spice --sim: exit 0"; fail=1; }
[ ! -e $d/both.sp ] || { echo "FAIL schematic --spice --sim: output written"; fail=1; }
exit $fail
