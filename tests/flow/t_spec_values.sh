#!/bin/bash
# The values handed to the tools equal spec/scint.yaml (tests/flow/spec_values_check.py): the block's SDC and
# derates, every corner's RC pair, every committed Liberty's header; planted: the clock period one unit off in its
# last digit (both ways), each derate just past its value on each side, one corner's temperature wrong while the
# others are right, two RC pairs swapped while the third is right.
set -uo pipefail
python3 tests/flow/spec_values_check.py build/test/spec_values
