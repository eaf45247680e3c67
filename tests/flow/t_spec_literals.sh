#!/bin/bash
# Nothing the specification holds is typed twice (tests/flow/spec_literals_check.py): no corner voltage or
# temperature, corner model section, Liberty corner name, index-set value or clock period in code outside spec/ and
# the technology file; planted: one put back into code is caught, the same in a comment is not.
set -uo pipefail
python3 tests/flow/spec_literals_check.py
