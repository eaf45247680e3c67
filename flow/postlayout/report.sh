#!/bin/bash
# usage: flow/postlayout/report.sh POSTDIR "CELLS" "VARIANTS" "SETTINGS"   Markdown summary of `make post-report` (stdout).
# SETTINGS: the make variables the run was made with (MC_SAMPLES=.. MC_STAT_SAMPLES=.. ...), named in the header.
# A part not yet built (a variant's table or Monte Carlo) is listed as "not run", so a report of what one session
# measured can be written before every variant's 1,000 samples exist.
set -euo pipefail
post=$1; cells=$2; variants=$3; settings=$4
# One table of Monte Carlo summaries (mc.txt or mcstat.txt of every cell and variant; the bench's or the merge's lines).
mc_table() {
  local file=$1 c v m
  echo "| cell | variant | samples | yield (32/32) | after trim | worst-minterm clk->Y mean / sigma / min / max (ps) | elapsed (s) | minterm sims/s |"
  echo "|---|---|---:|---|---|---|---:|---:|"
  for c in $cells; do for v in $variants; do
    m=$post/$c/$v/$file
    [[ -f $m ]] || { echo "| $c | $v | not run | | | | | |"; continue; }
    echo "| $c | $v | $(sed -n 's/^# mc mos.*: yield [0-9]*\/\([0-9]*\) .*/\1/p' $m)" \
      "| $(sed -n 's/^# mc mos.*: yield \([0-9]*\)\/\([0-9]*\) (\(.*\)),.*/\1\/\2 (\3)/p' $m)" \
      "| $(sed -n 's/^# mc trim search.*: yield \([0-9]*\)\/\([0-9]*\) (\(.*\)),.*/\1\/\2 (\3)/p' $m)" \
      "| $(sed -n 's/^# mc mos.*clk->Y mean \(.*\) ps sigma \(.*\) ps min \(.*\) max \(.*\) ps/\1 \/ \2 \/ \3 \/ \4/p' $m)" \
      "| $(sed -n 's/^# mc elapsed \([0-9]*\) s .*(\([0-9.]*\) minterm simulations\/s over the run.*/\1 | \2/p' $m) |"
  done; done
}

echo "# Post-layout report"
echo
# the command and counts that made this report, and the commit of its sources
echo "$(flow/made_by.sh "make post-report $settings") (\`make post-report-commit\` with the same settings copies it"
echo "to reports/postlayout.md); flow/postlayout/report.sh writes it from what build/post holds. Extraction Magic $(magic --version)"
echo "(flat, tap|cell|tap, \`ext2spice cthresh 0\`); benches \`scint-vote bench\` on the extracted netlist; method: docs/postlayout.md."
echo "Variants: plain = trained from all-ones without handicap (schematic level); robust = committed fingers (handicap sweep)."
echo "Each Monte Carlo row states the samples it holds; a part not run says so. Netlist: the digest of the extracted netlist"
echo "every bench of that row ran on (x/sim.spice; flow/postlayout/netlist_digest.py, capacitors as a sorted set)."
echo "Transient settings of every bench: $(python3 flow/spec.py get transient.method), maximum step $(python3 flow/spec.py get transient.maxstep_ps) ps, $(python3 flow/spec.py get transient.options) (spec/scint.yaml)."
echo
echo "## Truth table on the extracted netlist vs the Verilog model (32 minterms)"
echo
echo "| cell | variant | fingers | netlist | tt | ss | ff |"
echo "|---|---|---|---|---|---|---|"
for c in $cells; do for v in $variants; do
  t=$post/$c/$v/table.txt
  [[ -f $t ]] || { echo "| $c | $v | not run | | | | |"; continue; }
  f=$(sed -n 's/^# cell [^ ]* //p' $t)
  h=$(python3 flow/postlayout/netlist_digest.py $post/$c/$v/x/sim.spice)
  row="| $c | $v | $f | $h |"
  for k in tt ss ff; do row="$row $(sed -n "s/^# $k .*: \([0-9]*\/32\) correct, max clk->Y \(.*\)/\1, max \2/p" $t) |"; done
  echo "$row"
done; done
echo
echo "Simulation rate (transient bench, one minterm per deck): $(for c in $cells; do for v in $variants; do [[ ! -f $post/$c/$v/table.txt ]] || sed -n 's/^# \([0-9]*\) simulations in \(.*\) s (\(.*\) \/s)/\3/p' $post/$c/$v/table.txt; done; done | tr '\n' ' ')minterm simulations/s."
echo
echo "## Monte Carlo, $(python3 flow/spec.py get corners.typ.model)_mismatch $(python3 flow/spec.py get corners.typ.vdd) V $(python3 flow/spec.py get corners.typ.temp) C, on the extracted netlist"
echo
mc_table mc.txt
echo
echo "After the per-sample trim search (each wrong sample moved one trim step at a time towards the side it lost, up"
echo "to MC_TRIM steps; the trim banks' after-fabrication tuning, docs/postlayout.md):"
echo
echo "| cell | variant | yield after trim | worst-minterm clk->Y mean / sigma / min / max (ps) | codes L/R of correct samples | passes |"
echo "|---|---|---|---|---|---:|"
for c in $cells; do for v in $variants; do
  m=$post/$c/$v/mc.txt
  [[ -f $m ]] && grep -q '^# mc trim search' $m || { echo "| $c | $v | not run | | | |"; continue; }
  y=$(sed -n 's/^# mc trim search.*: yield \([0-9]*\)\/\([0-9]*\) (\(.*\)),.*/\1\/\2 (\3)/p' $m)
  d=$(sed -n 's/^# mc trim search.*clk->Y mean \(.*\) ps sigma \(.*\) ps min \(.*\) max \(.*\) ps/\1 \/ \2 \/ \3 \/ \4/p' $m)
  k=$(sed -n 's/^# mc trim codes L\/R of correct samples: *//p' $m)
  p=$(sed -n 's/.* \([0-9]*\) pass(es)$/\1/p' $m)
  echo "| $c | $v | $y | $d | $k | $p |"
done; done
echo
echo "Global process variation plus mismatch (the kit's mos_tt_stat draws with the mismatch model, one sample per deck;"
echo "\`--lib-suffix _stat_mismatch\`, docs/postlayout.md):"
echo
mc_table mcstat.txt
echo
echo "Wrong samples per minterm (before trim):"
echo
for c in $cells; do for v in $variants; do
  m=$post/$c/$v/mc.txt
  [[ -f $m ]] && echo "- $c $v: $(sed -n 's/^# mc wrong samples per minterm://p' $m)" || echo "- $c $v: not run"
done; done
echo
echo "Histograms: $(for c in $cells; do [[ ! -f $post/${c}_mc.png ]] || echo -n "$post/${c}_mc.png "; done)"
