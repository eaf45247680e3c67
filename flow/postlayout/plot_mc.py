#!/usr/bin/env python3
"""Histogram of the worst-minterm clk->Y delay of Monte Carlo samples (CSV of `scint-vote bench --mc`), before trim.
usage: plot_mc.py OUT.png TITLE LABEL=CSV [LABEL=CSV ...]"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    out, title, specs = sys.argv[1], sys.argv[2], sys.argv[3:]
    fig, ax = plt.subplots(figsize=(7, 4))
    for spec in specs:
        label, path = spec.split("=", 1)
        rows = list(csv.DictReader(open(path)))
        d = [float(r["max_delay_ps"]) for r in rows if float(r["max_delay_ps"]) >= 0]
        good = sum(1 for r in rows if int(r["correct"]) == 32)
        trim = ""
        if "trim_correct" in rows[0]:  # run with the per-sample trim search: its yield beside the design-time one
            trim = f", {sum(1 for r in rows if int(r['trim_correct']) == 32)}/{len(rows)} after trim"
        ax.hist(d, bins=40, alpha=0.6, label=f"{label}: yield {good}/{len(rows)}{trim}")
    ax.set_xlabel("worst-minterm clk->Y delay (ps)")
    ax.set_ylabel("samples")
    ax.set_title(title)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
