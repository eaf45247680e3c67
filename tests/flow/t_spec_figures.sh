#!/bin/bash
# No committed figure gets worse (tests/flow/spec_figures_check.py): the PPA ratios made again now against
# reports/ppa.json, 0.5 % tolerance; planted: a committed ratio 1 % better than now fails, 0.2 % better passes; a
# negative, zero or NaN kit or our value in either record fails; ppa.py reads a setup of either sign signed and writes
# a target of such values invalid, not met.
set -uo pipefail
cells=$(ls -d cells/scv_tlff5_*/ | xargs -n1 basename | tr '\n' ' ')
python3 tests/flow/spec_figures_check.py build/test/spec_figures $cells
