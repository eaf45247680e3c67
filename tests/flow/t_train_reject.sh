#!/bin/bash
# Bad input is a clear error with a non-zero exit, never a silent wrong cell: a non-threshold function (XOR),
# a function with a negative weight, weights that cannot fit the finger bounds, a finger wider than the layout
# limits, a missing model library.
set -uo pipefail
SV=build/bin/scint-vote
T=build/test-train/reject
rm -rf $T && mkdir -p $T/cells/bad_1
fail=0
expect_error() {  # expect_error PATTERN CMD...
  local pat=$1; shift
  out=$("$@" 2>&1); rc=$?
  if [[ $rc == 0 ]] || ! grep -q "$pat" <<<"$out"; then echo "FAIL: $* (rc=$rc): $out"; fail=1; else echo "ok: $pat"; fi
}
xor=$(python3 -c "print(''.join(str(((m>>4)&1)^((m>>3)&1)) for m in range(32)))")
expect_error "not a threshold function" $SV train scv_tlff5_maj3_1 --table "$xor" --work $T/w
notb=$(python3 -c "print(''.join(str(((m>>4)&1)&(1-((m>>3)&1))) for m in range(32)))")
expect_error "negative weight" $SV bench scv_tlff5_maj3_1 --table "$notb" --work $T/w
sed 's/^function .*/function 12 1 1 1 1 13/' cells/scv_tlff5_seed4_1/fingers.txt > $T/cells/bad_1/fingers.txt
expect_error "cannot fit the finger bounds" $SV train bad_1 --cells $T/cells --work $T/w
sed 's/^weight A .*/weight A 11/' cells/scv_tlff5_seed4_1/fingers.txt > $T/cells/bad_1/fingers.txt
expect_error "outside bound" $SV schematic bad_1 --cells $T/cells -o $T/x.cdl
sed 's/^finger_w N .*/finger_w N 0.99/' cells/scv_tlff5_seed4_1/fingers.txt > $T/cells/bad_1/fingers.txt
expect_error "finger width out of range" $SV schematic bad_1 --cells $T/cells -o $T/x.cdl
expect_error "missing MOS model library\|missing ngspice init" env PDK_ROOT=$T/nokit $SV train scv_tlff5_maj3_1 --work $T/w
exit $fail
