#!/usr/bin/env bash
# Time-step study of the Monte Carlo bench: the same mismatch samples (chained bench, one sample per deck, seeds
# 1..N) at several transient step settings, each compared sample by sample with the first setting (the reference):
# verdict (all 32 minterms right), the table, and the worst-minterm clk->Y. Prints a Markdown table.
# usage: flow/postlayout/step_study.sh CELL NETLIST FINGERS SAMPLES "METHOD:MAXSTEP_PS:TRTOL ..." [JOBS]
#   e.g. flow/postlayout/step_study.sh scv_tlff5_seed4_1 build/post/scv_tlff5_seed4_1/robust/x/sim.spice \
#          cells/scv_tlff5_seed4_1/fingers.txt 12 "gear:2:0 gear:5:0 trap:10:0" 4
# (TRTOL 0 = ngspice's default, 7.) Used for docs/postlayout.md, "Time step".
set -euo pipefail
cell=${1:?usage: step_study.sh CELL NETLIST FINGERS SAMPLES "METHOD:MAXSTEP:TRTOL ..." [JOBS]}; netlist=$2; fingers=$3; n=$4
settings=$5; jobs=${6:-$(nproc)}
root=$(cd "$(dirname "$0")/../.." && pwd)
sv=$root/build/bin/scint-vote
w=$root/build/post/step_study/$cell
mkdir -p "$w"
table=$("$root"/flow/ngspice/verilog_table.sh "$cell")
for s in $settings; do
  IFS=: read -r me ms tr <<< "$s"
  [[ $me == gear || $me == trap ]] && [[ -n $ms && -n $tr ]] || { echo "step_study: '$s' is not METHOD:MAXSTEP:TRTOL" >&2; exit 2; }
  out=$w/${me}${ms}_t${tr}
  if [[ ! -f $out.txt ]]; then
    echo "step_study: $cell, $n samples, $me, maximum step $ms ps, trtol $tr" >&2
    "$sv" bench "$cell" --corners tt --table "$table" --netlist "$netlist" --fingers "$fingers" --mc "$n" --copies 1 \
      --chain --lib-suffix _mismatch --seed 1 --tstep 20 --method "$me" --maxstep "$ms" --trtol "$tr" --trim-search 0 --jobs "$jobs" \
      --csv "$out.csv" --work "$out.run" > "$out.tmp" && mv "$out.tmp" "$out.txt"
  fi
done
"${PYTHON_EXE:-python3}" - "$w" $settings <<'PY'
import csv, re, sys
w, settings = sys.argv[1], sys.argv[2:]
def load(s):
    me, ms, tr = s.split(":")
    rows = list(csv.DictReader(open(f"{w}/{me}{ms}_t{tr}.csv")))
    txt = open(f"{w}/{me}{ms}_t{tr}.txt").read()
    t = float(re.search(r"minterm simulations in ([0-9.]+) s", txt).group(1))
    return rows, t
ref, tref = load(settings[0])
print("| method, maximum step / trtol | wall (s) | speed vs reference | yield | samples with another verdict | samples with another table | worst clk->Y vs reference: max abs / mean (ps), samples right in both |")
print("|---|---:|---:|---|---|---|---|")
for s in settings:
    rows, t = load(s)
    verdict = [r["sample"] for r, q in zip(rows, ref) if (r["correct"] == "32") != (q["correct"] == "32")]
    table = [r["sample"] for r, q in zip(rows, ref) if r["table"] != q["table"]]
    d = [float(r["max_delay_ps"]) - float(q["max_delay_ps"]) for r, q in zip(rows, ref)
         if r["correct"] == "32" and q["correct"] == "32"]
    good = sum(r["correct"] == "32" for r in rows)
    me, ms, tr = s.split(":")
    print(f"| {me}, {ms} ps / {tr if tr != '0' else '7 (default)'} | {t:.0f} | {tref / t:.2f}x | {good}/{len(rows)} | "
          f"{' '.join(verdict) or 'none'} | {' '.join(table) or 'none'} | "
          f"{max(map(abs, d)) if d else 0:.1f} / {sum(d) / len(d) if d else 0:+.1f} ({len(d)}) |")
PY
