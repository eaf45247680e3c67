# Post-layout: extraction, benches on the extracted netlist, Monte Carlo, planted faults (issue 5)

## Extraction: Magic, flat, in the tap context (`flow/postlayout/extract.sh`)

    flow/postlayout/extract.sh CELL FINGERS OUTDIR        (generation, then:)
    flow/postlayout/extract_gds.sh CELL OUTDIR            (extraction of OUTDIR/CELL.gds)

From a finger file, everything is regenerated under OUTDIR: `scint-vote schematic` (CDL) -> `place` (with
`cells/tlff5.floorplan`) -> `layout` (GDS) -> `scv_tapdbl_1 | CELL | scv_tapdbl_1` (`flow/klayout/place.py`, as
check_cell.py builds it, so the bulk terminals are the taps' VSS / NWell-VDD) -> Magic (kit magicrc, batch,
`flatten`, `extract all`, `ext2spice lvs`, **`ext2spice cthresh 0`**: every parasitic capacitance to ground and
every coupling capacitance is kept) -> `flow/postlayout/pex.py`, which writes the subcircuit `CELL_sim` in the
bench's port order (pins, `TL<k>` as `TL_k`, then N1 N2). Magic exits 0 on failure: the script fails if the
netlist is missing/empty, and pex.py fails if there is no transistor or a pin label is lost.

**Why Magic, not klayout-pex:** Magic is installed in the image with the kit's tech file (no venv, no network, no
PyPI at `make` time), one extraction takes about 1.3 s (idle machine) for the whole flow above, and `ext2spice`
output uses the same `sg13_lv_nmos/pmos` subcircuits and `w/l` as our benches. Magic extracts area/perimeter and
coupling capacitance, no wire resistance (`rthresh` not used): at these wire lengths (< 45 um of Metal1/Metal2) the
capacitance dominates. klayout-pex (2.5D field solver) would be the choice for better coupling accuracy; not done.

**N1 / N2.** The GDS labels only the pins. The handicap capacitor and MC need the sense nodes, so pex.py finds them
by topology: the cross-coupled PMOS pair whose both nodes are precharged by a PMOS gated by the clock (CLK or a
stage of the cell's internal clock buffer CLK -> CKN -> CKI; this excludes the latch Q/QB pair); N1 is the one that gates a PMOS of latch node Q, where QB gates the output inverter's PMOS.
It fails rather than guesses if the match is not unique.

Check: the extracted netlist with its capacitors removed gives 32/32 at tt and ss for seed4 (same as the schematic),
so the device/pin mapping is right; differences come from the parasitics.

## Benches on the extracted netlist

`scint-vote bench CELL --netlist OUTDIR/CELL_sim.spice` (or `--post`: extract the given fingers first) runs the
bench of docs/train.md with the extracted subcircuit in place of the generated one (same drivers, load, clock,
corners). `scint-vote train CELL --post` trains on the extracted netlist: every finger assignment is written to
`WORK/pex/fingers.txt`, laid out and extracted again before its minterms are simulated. A finger change re-routes
the cell and moves its parasitics, so on the extracted netlist the perceptron's weight steps are not the small,
monotonic moves the rule assumes (maj3 after the clock-buffer change: all weights to 2 left 10 minterms wrong and
the next step did not route). `--modes trim` restricts training to the trim codes, which change no layout: the
maj3 cell was re-trained so (`scint-vote train scv_tlff5_maj3_1 --post --init file --modes trim --robust`), which
is the after-fabrication tuning the trim banks exist for.

## Monte Carlo (`scint-vote bench CELL --mc N [--copies K] [--chain] [--seed S] [--lib-suffix L] [--tstep PS] [--maxstep PS] [--trtol X] [--trim-search P] --csv F`)

Library `mos_tt_mismatch` (the kit's mismatch section: agauss per device instance). One deck holds K copies of the
bench (cell plus its own input/clock drivers and load); deck group g uses `.options seed=S+g`, and ngspice draws
the mismatch per instance in netlist order, so copy k of group g is the same sample in every deck of the group.
Yield = samples with all 32 minterms correct. The delay statistic is each sample's worst-minterm clk->Y.

**Per-minterm bench** (default): 32 decks per group, each evaluating one minterm in three clock cycles (the opposite
class, 00000 or 11111; the minterm, Y must switch; the minterm again, Y must hold), as the truth-table bench does.
Sample identity across the 32 decks is *checked*: the time N1 or N2 first falls after the initialising edge must
agree between decks of one initialising class (0.000 ps measured; > 0.5 ps is an error).

**Chained bench** (`--chain`; what `make` runs): one deck per group holds every minterm in sequence, off-set and
on-set alternating, so a minterm's hold cycle is the next minterm's opposite-class cycle: two cycles per minterm (65
cycles for maj3, 16/16; seed4, 15 on-set and 17 off-set, gets one extra initialising cycle) instead of 96, and one
ngspice start-up instead of 32. Sample identity holds by construction (one deck). A minterm whose preceding cycle
did not give the other class (the minterm before it was wrong) is not evaluated: `X` in the CSV table, counted
as not correct, left out of the per-minterm wrong counts (a line `minterm results not evaluated` gives their
number), and it does not steer the trim search. `t_post_mc` checks the chained bench against the per-minterm bench
on two samples (seed 2, wrong at tt, and seed 3, right): same yield, same table wherever evaluated, worst delay
within 2 ps.

**Copies per deck.** With the benches' settings of 2026-12-16 (gear, 5 ps maximum step; today's are the spec's
`transient:`, trap at 10 ps) the transient was bound by the maximum step (a deck of the extracted seed4 cell took 1348
time points for 6.5 ns: the step limit, not the circuit, set the count), so a larger deck only made each point
dearer. Measured then on the extracted seed4 (robust fingers, tt, 8 idle cores, `--tstep 20`):

| bench | command | minterm simulations/s |
|---|---|---:|
| per-minterm, 25 copies per deck | `bench scv_tlff5_seed4_1 --mc 25 --copies 25` (previous session) | 1.42 |
| per-minterm, 1 copy per deck | `bench scv_tlff5_seed4_1 --mc 8 --copies 1 --seed 1 --jobs 8` | 3.07 |
| chained, 1 copy per deck | the same with `--chain` | 6.41 |

The two runs with one copy gave the same yield (6/8), the same wrong minterms and worst delays within 0.4 ps.
One sample per deck also means a trim pass re-runs only the wrong samples, not whole groups.

**Global plus mismatch** (`--lib-suffix _stat_mismatch`, make: `MC_STAT_SAMPLES`, default 4; `make post-mc-full` 200). The kit keeps the
two apart: `mos_tt_stat` (gauss() process parameters, drawn once per deck, with the plain model) and
`mos_tt_mismatch` (agauss() per instance, with the mismatch model). The bench writes a combined section into its
run folder from the installed kit: the kit's `mos_tt_stat` section with its `sg13g2_moslv_mod.lib` include replaced
by `sg13g2_moslv_mismatch.lib` and `sg13g2_moslv_mod_mismatch.lib` (nothing of the kit is committed). The global
draw is once per deck, so this needs `--copies 1` (refused otherwise). `t_post_mc_stat` checks that one sample
differs from both `_stat` alone and `_mismatch` alone. The kit has a statistical section for tt only.

**Time step.** Every bench deck takes its transient settings from `spec/scint.yaml` (`transient:`): trap, 10 ps
maximum step, `vntol=1e-5 abstol=1e-10` (the cookbook's "ngspice speed"); `--method` and `--maxstep` override them
for a study, `--trtol` (make `MC_TRTOL`) sets ngspice's truncation-error factor (0: its default, 7). Until
2026-12-17 the benches ran gear at 5 ps. `flow/postlayout/step_study.sh` runs the same samples at several settings
(`METHOD:MAXSTEP:TRTOL`) and compares each with the first. 24 samples per cell, committed fingers, 6 jobs
(`flow/postlayout/step_study.sh CELL build/post/CELL/robust/x/sim.spice cells/CELL/fingers.txt 24
"gear:2:0 gear:5:0 trap:10:0" 6`, 2026-12-17; sample numbers from 0):

| cell | method, maximum step / trtol | wall (s) | speed vs reference | yield | samples with another verdict | samples with another table | worst clk->Y vs reference: max abs / mean (ps), samples right in both |
|---|---|---:|---:|---|---|---|---|
| seed4 | gear, 2 ps / 7 (default) | 312 | 1.00x | 21/24 | none | none | 0.0 / +0.0 (21) |
| seed4 | gear, 5 ps / 7 (default) | 143 | 2.18x | 20/24 | 23 | 23 | 5.6 / +1.8 (20) |
| seed4 | trap, 10 ps / 7 (default) | 83 | 3.76x | 21/24 | none | none | 6.1 / +1.6 (21) |
| maj3 | gear, 2 ps / 7 (default) | 397 | 1.00x | 23/24 | none | none | 0.0 / +0.0 (23) |
| maj3 | gear, 5 ps / 7 (default) | 140 | 2.83x | 23/24 | none | none | 5.0 / +1.7 (23) |
| maj3 | trap, 10 ps / 7 (default) | 97 | 4.10x | 23/24 | none | none | 3.0 / +1.3 (23) |

Trap at 10 ps gives the 2 ps tables and verdicts on every sample of both cells, 3.8-4.1x faster than the 2 ps
reference and 1.4-1.7x faster than gear at 5 ps, which judged one marginal seed4 sample (23) otherwise; its worst
clk->Y is as close to the reference as gear at 5 ps is (3-6 ps at most, +1.3 to +1.6 ps on average). (The maj3 gear
2 ps run shared the machine with other runs for part of its time, so its speed ratios are high.) The earlier study (gear,
2026-12-16, seed4 samples 1-12: 20 ps with trtol 1 turned sample 11, wrong at 2 ps and 5 ps, into a right one; gear
at 10 ps flipped 2 of 25 marginal samples) is why no coarser setting is used. `t_post_tables` and `t_post_mc` compare
the spec's settings with gear at 5 ps on every run (`transient_check:` in the spec).

**Per-sample trim search (`--trim-search P`, make: `MC_TRIM`, default 3).** The trim banks exist for tuning after
fabrication, so beside the design-time yield the bench reports the yield after a per-die trim: every copy has its
own trim sources (sources draw no mismatch, so the devices keep their draws); after the first pass each sample that
is wrong only on on-set minterms gets one more LIN trim step (one more L finger, or one less R finger when R is on),
wrong only on off-set minterms one less, and the groups holding such samples are simulated again, up to P passes.
A sample wrong on both sides, sent back to a code it already had, or at the end of the banks is not trimmable. A
sample whose code did not change must reproduce its table exactly in a repeated pass (checked; an error otherwise).
Printed: `# mc trim search ...: yield`, the codes of the correct samples, and the number of passes. Cost: every pass
re-runs whole groups, so a run with trimming takes up to (1 + P) times as long.

Measured in the previous session (per-minterm bench, 25 copies per deck, seeds 1 and 2, committed fingers, tt): maj3
design-time yield 48/50, after the trim search 50/50 (codes 3/0=48, 4/0=1, 5/0=1); seed4 42/50 (all wrong minterms
on-set: A plus one other input), after the trim search 50/50 (1/0=42, 2/0=6, 3/0=1, 4/0=1). The decision point's
mismatch spread is about as wide as one finger's conductance gap, so no single design-time code reaches 100 %.
Measured 2026-12-16 with the chained bench, one sample per deck (`taskset -c 0-3 make NPROC=4 MC_SAMPLES=50
build/post/<cell>/robust/mc.txt`, seeds 1-50, so other samples than the 25-copy decks above): maj3 design-time
49/50, after the trim search 50/50 (3/0=49, 5/0=1), worst-minterm clk->Y 556.1 ps mean, 53.0 sigma, 871.1 max
(550.5 / 27.9 / 631.6 after trim); seed4 43/50 (wrong: on-set A plus one input, and once the off-set 10000), after the
trim search 50/50 (0/0=1, 1/0=43, 2/0=5, 3/0=1), 581.5 / 53.4 / 798.2 ps (572.1 / 33.0 / 659.1 after trim). One
chained deck took 57 s of one core (0.56 minterm simulations/s per chunk; four chunks side by side). The plain variants
(schematic-trained, 22/32 and 28/32 at nominal), 10 samples each (`make MC_CHUNK=10 MC_SAMPLES=10
build/post/<cell>/plain/mc.txt`): design-time 0/10 for both, after the trim search maj3 9/10, seed4 8/10.

**Chunks.** `make` runs `MC_SAMPLES` as chunks of `MC_CHUNK` samples (the smaller of `MC_SAMPLES` and 25; a count
that is not a multiple of it is refused, since a chunk always runs `MC_CHUNK` samples), `MC_COPIES` (1) per deck,
chained (`MC_CHAIN=1`): chunk k is `bench --mc MC_CHUNK --copies 1 --chain --seed MC_SEED+MC_CHUNK*k`, so no two
chunks share a seed, kept as `build/post/<cell>/<variant>/mc25c1chaintrap10t0/k.chunk` for chunks of 25 (`make
post-mc-full`; plain `make`, 4 samples: `mc4c1chaintrap10t0/`) (+ `k.csv`; global plus mismatch in the same name
with `stat`; the folder names the chunk size, copies, chaining, the spec's transient method and step, and
`MC_TRTOL`, so runs of other settings never mix).
Each chunk runs one ngspice at a time (`MC_JOBS=1`) and make runs as many chunks as `NPROC` (default: `nproc`).
`flow/postlayout/mc_merge.py` writes the merged `mc.csv` and `mc.txt` with the bench's own summary lines, plus the
run's elapsed time (first chunk start to last chunk end, from the chunk files' times: the summed chunk wall time is
core time when chunks run side by side). A stopped run resumes at the first missing chunk. `t_post_mc` checks that
two merged chunks equal one run.

**Parallel scaling.** `flow/postlayout/scaling.sh NETLIST_DIR TEND_NS N...` runs the same chained deck (seed4,
sample 1, its first TEND ns) as N simultaneous ngspice processes and prints the throughput. On the machine of
2026-12-16 (`nproc` 8; `flow/postlayout/scaling.sh build/post/scv_tlff5_seed4_1/robust/x 20 1 2 4 6 8`):

| N decks at once | wall (s) | decks/s |
|---:|---:|---:|
| 1 | 7.7 | 0.129 |
| 2 | 7.9 | 0.253 |
| 4 | 7.7 | 0.523 |
| 6 | 19.8 | 0.304 |
| 8 | 57.1 | 0.140 |

Up to 4 decks each run as fast as one alone; beyond 4 every deck slows down so much that 8 at once deliver 3.7x less
than 4. So this machine has 4 usable cores whatever `nproc` says, and the long runs here were made with
`make NPROC=4` under `taskset -c 0-3` (the bench's and the trainer's default job counts follow the affinity).

## Planted faults (tests)

* `t_post_fault_swap`: pin labels A and B swapped in a copy of seed4's GDS (`tests/flow/planted/swap_labels.py`,
  a deliberate test bug) before `extract_gds.sh` extracts it.
* `t_post_fault_fingers`: seed leg A cut to B's finger count in a copy of fingers.txt, regenerated and extracted
  without retraining.
Both must make the post-layout table at tt wrong at a minterm where the undamaged extracted cell is right
(`tests/flow/check_fault.sh`); the committed files are only read.

## Make

`make post-report` (in ALL_TARGETS): per cell the variants of `POST_VARIANTS` (default `robust`, the committed
fingers; `plain`, trained from all-ones without handicap at schematic level, with `POST_VARIANTS="plain robust"`):
extracted netlist, table at tt/ss/ff vs the iverilog table, MC with `MC_SAMPLES` (default 4) and `MC_STAT_SAMPLES`
(default 4), histogram `build/post/<cell>_mc.png`, report `build/post/postlayout_report.md`, whose header names the
settings and the commit it was made with (`flow/made_by.sh`). `make post-mc-full` runs both variants with 1000 and
200 samples; `make post-report-commit` (with the same settings) copies the report to `reports/postlayout.md`, which
`tests/flow/t_post_report.sh` checks: the settings its header names match its sample counts, the commit exists and
had no uncommitted changes, and its robust rows were made on the netlists that the committed cells extract to now. `make test` builds the committed cells' extracted netlists once (`build/post/<cell>/robust/x`, its set-up's
`char-netlists`) and its post-layout tests read them (the damaged copies of the fault tests are extracted there); it
runs `t_post_tables` (tt and ss, both cells), both fault tests and
`t_post_mc` (2 samples with the per-minterm and with the chained bench: sample identity, the chained bench against
the per-minterm bench, two merged one-sample chunks equal to the chained run, the chained trim search) and `t_post_mc_stat` (global plus mismatch).
