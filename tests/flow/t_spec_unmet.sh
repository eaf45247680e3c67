#!/bin/bash
# The specification reader and the one list of unmet targets (tests/flow/spec_unmet_check.py on tests/cases/spec/):
# bad files refused with FILE:LINE, every target kind just inside / just past its limit, owed items absent or not
# signed off, one corner's cell of two not worst case, a planted fault's test missing.
set -uo pipefail
python3 tests/flow/spec_unmet_check.py
