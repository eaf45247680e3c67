#!/usr/bin/env python3
"""Merge Monte Carlo chunks of `scint-vote bench --mc` into one result, as if run at once.

usage: mc_merge.py TABLE OUT.txt OUT.csv CHUNK [CHUNK ...]   (a CHUNK is the bench's summary; CHUNK.csv lies beside
       it with the same stem: k.chunk and k.csv)

Why chunks: a 1,000-sample run on an extracted cell takes hours (README), longer than a working session. The bench
draws the mismatch of deck group g from ngspice seed BASE + g, so a run with --seed S+k --mc K --copies K is exactly
group k of a run with --seed S --copies K: make keeps one file per chunk (mk/postlayout.mk) and resumes where a
stopped run left off. This script writes OUT.csv (samples renumbered in seed order) and OUT.txt with the same lines,
rounding and statistics as the bench's own summary (src/cli/cmd_train.cpp), so flow/postlayout/report.sh reads
either; t_post_mc checks that two merged chunks equal one run of both.
TABLE is the reference truth table (32 characters, minterm 0 = ABCDE 00000 first).
"""
import csv, math, os, re, sys


def summary(lines, key):
    for line in lines:
        if line.startswith(key):
            return line
    sys.exit(f"mc_merge.py: no line starting '{key}'")


def stats(rows, col):
    """mean, sigma, min, max of a delay column over samples whose delay was measured (>= 0), as the bench prints."""
    d = [float(r[col]) for r in rows if float(r[col]) >= 0]
    mean = sum(d) / len(d) if d else 0.0
    sd = math.sqrt(sum((x - mean) ** 2 for x in d) / (len(d) - 1)) if len(d) > 1 else 0.0
    return (mean, sd) + ((min(d), max(d)) if d else (1e99, -1.0))


def main():
    if len(sys.argv) < 5:
        sys.exit(__doc__)
    table, out_txt, out_csv, chunks = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    if not re.fullmatch(r"[01]{32}", table):
        sys.exit(f"mc_merge.py: TABLE must be 32 characters of 0/1, got '{table}'")
    rows, head, cond, wall, decks, spread, sims, passes, trim = [], None, None, 0.0, 0, 0.0, 0, 0, None
    chained = None
    t_first, t_last = float("inf"), 0.0
    for txt in chunks:  # summary file of one chunk
        lines = open(txt).read().splitlines()
        cell_line = summary(lines, "# mc scv_")
        if head is not None and cell_line != head:
            sys.exit(f"{txt}:1: chunk of another cell or finger set: '{cell_line}' vs '{head}'")
        head = cell_line
        c = re.match(r"# mc (\S+ [\d.]+ V -?[\d.]+ C): yield", summary(lines, "# mc mos_"))
        if cond is not None and c.group(1) != cond:
            sys.exit(f"{txt}: chunk at another corner: '{c.group(1)}' vs '{cond}'")
        cond = c.group(1)
        m = re.match(r"# mc (\d+) decks, (\d+) minterm simulations in ([\d.]+) s .*"
                     r"(?:spread ([\d.]+) ps|(chained): one deck per sample), (\d+) pass",
                     next((l for l in lines if re.match(r"# mc \d+ decks", l)), ""))
        if not m:
            sys.exit(f"{txt}: no '# mc N decks ... pass(es)' line (a chunk that did not finish?)")
        decks += int(m.group(1))
        sims += int(m.group(2))
        wall += float(m.group(3))
        # elapsed time of the whole run: from the earliest chunk start (its file's time less its own wall time) to
        # the latest chunk end; chunks run side by side, so the summed wall time is core time, not elapsed time
        end = os.path.getmtime(txt)
        t_first, t_last = min(t_first, end - float(m.group(3))), max(t_last, end)
        if chained is not None and chained != bool(m.group(5)):
            sys.exit(f"{txt}: chunk of the other bench (chained and per-minterm chunks do not merge)")
        chained = bool(m.group(5))
        spread = max(spread, float(m.group(4) or 0))
        passes = max(passes, int(m.group(6)))
        t = next((re.match(r"# mc trim search \(at most (\d+) steps\)", l).group(1) for l in lines
                  if l.startswith("# mc trim search")), "")
        if trim is not None and t != trim:
            sys.exit(f"{txt}: chunk with another trim search setting ('{t}' vs '{trim}')")
        trim = t
        rows += list(csv.DictReader(open(os.path.splitext(txt)[0] + ".csv")))
    rows.sort(key=lambda r: (int(r["seed"]), int(r["copy"])))
    seen = {(r["seed"], r["copy"]) for r in rows}
    if len(seen) != len(rows):
        sys.exit("mc_merge.py: two chunks hold the same seed (a sample would count twice)")
    cols = ["correct", "max_delay_ps", "table"] + (["trim_code", "trim_correct", "trim_max_delay_ps", "trim_table"]
                                                   if trim else [])
    with open(out_csv, "w") as f:
        f.write("sample,seed,copy," + ",".join(cols) + "\n")
        for i, r in enumerate(rows):
            f.write(f"{i},{r['seed']},{r['copy']}," + ",".join(r[c] for c in cols) + "\n")
    n = len(rows)
    good, (mean, sd, mn, mx) = sum(1 for r in rows if int(r["correct"]) == 32), stats(rows, "max_delay_ps")
    wrong = [sum(1 for r in rows if r["table"][m] not in ("X", table[m])) for m in range(32)]
    unknown = sum(r["table"].count("X") for r in rows)
    with open(out_txt, "w") as f:
        f.write(head + "\n")
        f.write(f"# mc {cond}: yield {good}/{n} ({100.0 * good / n:.1f}%), worst-minterm clk->Y mean {mean:.1f} ps "
                f"sigma {sd:.1f} ps min {mn:.1f} max {mx:.1f} ps\n")
        f.write("# mc wrong samples per minterm:" + "".join(f" {m:05b}={w}" for m, w in enumerate(wrong) if w) + "\n")
        if unknown:
            f.write(f"# mc minterm results not evaluated (the cycle before did not give the other class): {unknown}\n")
        if trim:
            tgood, (tm, tsd, tmn, tmx) = sum(1 for r in rows if int(r["trim_correct"]) == 32), stats(rows, "trim_max_delay_ps")
            f.write(f"# mc trim search (at most {trim} steps): yield {tgood}/{n} ({100.0 * tgood / n:.1f}%), worst-minterm "
                    f"clk->Y mean {tm:.1f} ps sigma {tsd:.1f} ps min {tmn:.1f} max {tmx:.1f} ps\n")
            codes = {}
            for r in rows:
                if int(r["trim_correct"]) == 32:
                    codes[r["trim_code"]] = codes.get(r["trim_code"], 0) + 1
            f.write("# mc trim codes L/R of correct samples:" + "".join(f" {k}={codes[k]}" for k in sorted(codes)) + "\n")
        f.write(f"# mc {decks} decks, {sims} minterm simulations in {wall:.1f} s ({sims / wall:.2f} minterm "
                f"simulations/s), {'chained: one deck per sample' if chained else f'sample identity spread {spread:.3f} ps'}, "
                f"{passes} pass(es)\n")
        f.write(f"# mc elapsed {t_last - t_first:.0f} s from the first chunk's start to the last chunk's end "
                f"({sims / (t_last - t_first):.2f} minterm simulations/s over the run; the chunks\n"
                "# mc ran side by side on as many cores as make's NPROC, which the chunk files do not record)\n")


if __name__ == "__main__":
    main()
