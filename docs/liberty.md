# Liberty: worst case over data and history

`flow/liberty/char.py` characterises each threshold flip-flop with ngspice on its extracted netlist (Magic, tap
context, the committed fingers and trim codes); `flow/liberty/write_lib.py` writes `lib/scv_<corner>.lib` from the
records in `lib/char/`. A user's STA trusts these numbers, so every entry is the worst case over every minterm of
the other inputs and over the previous output, never the value of one convenient minterm: the other inputs move
the decision instant of a threshold cell by up to a few hundred ps.

**State of the corners.** The typ records (`lib/char/*_typ.json`) come from the worst-case characteriser described
here and are checked by an independent simulation (`tests/flow/t_views_indep.sh`). The slow and fast records hold
this method's CLK->Y survey and tables (`char.py CELL NETLIST slow|fast OUT.json --arcs-only` on the committed
records, 2026-12-18; 298-464 s a record on 2 workers), checked independently at the first point and the far corner
(`tests/flow/t_views_indep_arcs.sh`); they replaced tables of the all-0/all-1 minterms, which are the fastest
switching cases (11-19 % below the slowest at the first point). Their setup/hold tables come from this method too
(`make char-cons-slow`, `make char-cons-fast`: `char.py ... --cons-only`, 2026-12-20; before, scalars of the first
sensitising minterm), bracketed independently at the first constraint point (`check.py --cons-first`). The rest of the slow and fast records is older: data inputs' energy inside the Y arcs'
window, capacitance, leakage and CLK max_transition of the earlier runs; `make char-all` re-makes every entry.

## Benches (`flow/liberty/benches.py`)

A *case* is one evaluation with a known previous output: a set-up clock cycle captures a minterm that leaves
Y = 0 (00000) or Y = 1 (11111), the inputs then move to the minterm under study, and the evaluation edge captures
it. Many cases are chained in one transient, each in its own time slot, so every case has its own set-up cycle and
nothing of one case's outcome leaks into the next; loading the models costs 0.3 s per process, a slot 0.8-4 s.
The CLK is low for 1.2 ns before each evaluation edge (the sense amplifier precharges while CLK is low; clk->Y still
grows by 0.5 % between 1.5 and 8 ns of low time, the foot node settling for microseconds). All pins are ideal ramps
(the Liberty convention: a 20-80 % slew `s` is a full ramp of `s / 0.6`).

The minterm that left the previous output does not matter: each on-set minterm after 00000 and after its nearest
off-set minterm gave the same clk->Y within 0.1 ps (maj3, smallest point); the previous *output* does.

Simulator settings (`flow/liberty/spicerun.py`): `.options method=trap vntol=1e-5 abstol=1e-10`, maximum step
10 ps (the cookbook's "ngspice speed"), one thread per ngspice process (`set num_threads=1` in each run folder's
`.spiceinit`: ngspice otherwise runs two threads whatever `OMP_NUM_THREADS` says), every process from one pool of
`--jobs` workers. What the settings cost in accuracy, measured by `flow/liberty/speed_study.py scv_tlff5_maj3_1
<netlist> --jobs 2` (every switching case and both hold cycles at the smallest and the largest table point, against
trap at 5 ps; trap and gear at 2 ps abort on these chained decks with "Timestep too small" at the CLK source):

| setting | clk->Y | transition | cycle energy | captured values | wall, 2 workers |
|---|---:|---:|---:|---|---:|
| trap, 10 ps (used) | within 0.8 / 1.0 ps | 5.4 % (1.6 ps of 29 ps) / 0.1 % | 0.11 / 0.03 % | all the same | 101 s |
| gear, 5 ps (the earlier default) | within 0.9 / 1.2 ps | 2.1 % / 0.1 % | 0.05 / 0.02 % | all the same | 159 s |

Every difference lies far inside the independent check's tolerances (3 % or 3 ps on delays, 3 % or 2 ps on
transitions, 10 % on energies; the constraint searches resolve 4 ps).

## What each entry is

| entry | definition | cases |
|---|---|---|
| `ff` next_state | the threshold function (sum of products) | every minterm after Y = 0 and Y = 1, at every CLK slew |
| CLK `max_transition` | the largest CLK slew of the delay index up to which every case above is right, every edge at that slew | 64 a slew |
| `cell_rise`, `rise_transition` (7x7 CLK slew x Y load) | clk->Y 50/50 and Y 20-80 %, the largest over the candidates | on-set minterms after Y = 0 |
| `cell_fall`, `fall_transition` | the same | off-set minterms after Y = 1 |
| Y `rise_power`, `fall_power` (7x7) | supply energy of the switching cycle (data held), less the cycle in which the same minterm is held with Y already at its new value (the data pattern's own evaluation energy cancels), less C VDD^2 on a rising Y | the slowest switching minterm at the smallest point |
| CLK `internal_power` per Y state (7x1 over CLK slew) | supply energy of the high and of the low part of a cycle in which Y holds | those hold cycles |
| data pin `setup_rising`, `hold_rising` (4x4 data slew x CLK slew), rise and fall | the push-out criterion below | every sensitising minterm x previous output |
| data pin `internal_power`, `when "!CLK"` / `"CLK"` (7x1 over data slew) | supply energy of the pin's rise or fall with CLK held, from the ramp start to 1.5 ns after it, less the quiet window before it | other inputs 0 |
| pin `capacitance` | charge drawn from the pin's source over a full swing / VDD | |
| `leakage_power` per CLK/Y state | static power averaged 45-50 us after the clock pulse that set the state | |

**CLK->Y candidates.** A survey simulates every switching case at the four table corners (smallest and largest
CLK slew x smallest and largest load). At each corner the slowest case by delay is a candidate, and so is the
slowest by transition where its transition exceeds the delay-worst's by more than 0.5 % (the output stage is
shared, so the transitions of different minterms differ by fractions of a percent). Every table point is the
maximum over the candidates. The survey is kept in the record and is a test
(`tests/flow/t_views_char.sh`): the tables at the four corners equal the worst surveyed case, and the smallest
corner is simulated again on the cell re-extracted from source.

**Setup and hold** (`flow/liberty/constraints.py`). A case: data pin P moves from its old value to `new` at `dt`
from the CLK 50 % point, the other inputs hold a minterm on which P alone decides Y, and the previous output is 0 or
1. Setup: the cell must capture f(new); hold: f(old). The cell *captures* when

* where Y switches, clk->Y <= 1.10 x the clk->Y of the same case with the data far from the edge;
* where Y holds, Y stays within 10 % of VDD of its rail over the whole cycle;
* and Y at the end of the cycle is the captured value.

The boundary in `dt` is searched per case, with the continuous margin (delay ratio less 1.10, or glitch less 10 %)
for secant steps and bisection where the margin is unknown, until the bracket is at most 4 ps wide; the value is
the bracket's passing end (the safe side). At the first index point (both slews 0.0186 ns) every case is searched;
the worst ones (within 10 ps of the worst, at most two) are searched at the three other corners of the index, and
there every case of the table is then simulated once at the value found: a case that fails there is searched at
that corner too (the table takes the worse value) and joins the cases searched at the inner points, which start
from the corners' bilinear estimate. The order of the cases changes with the slews (maj3 D hold, falling: 01100
after Y = 0 is the worst at the smallest point, 00101 after Y = 0 at the far corner). A case that would be the worst
only at an inner point and at no corner is not sought; the independent check brackets the inner point (1, 1) with
every case. `tests/flow/char_search.py` runs this table search on a model of every case's boundary (a case 40 ps
better at the first point but the worst at the far corner must be found; without the corner check it is not). The
first point's full sweep is kept in the record (`cons_sweep`), and the worst case of every table entry
(`cons_worst`).

The searches and their far-field references run with a 5 ps maximum step (10 ps elsewhere). Where the data ramp is
slow the push-out curve is shallow: seed4 C hold, falling, at 2.5074 ns data and CLK slews, clk->Y moves 4 ps over
35 ps of data timing, so a delay error becomes a constraint error many times as large. Measured on that case
(clk->Y of the far-field reference / of the case 50 ps after the edge / limit found):

| setting | reference | case at +50 ps | limit |
|---|---:|---:|---:|
| trap, 10 ps | 0.8597 ns | 0.9512 ns | about 0.083 ns, not monotonic in the data timing |
| trap, 5 ps (used) | 0.8585 ns | 0.9443 ns | 0.050 ns |
| trap, 3 ps | 0.8583 ns | 0.9435 ns | 0.045 ns |
| gear, 1.5 ps | 0.8583 ns | 0.9436 ns | 0.045 ns |

A 5 ps step costs 1.8x the 10 ps step per simulated ns (3 ps: 2.9x). The CLK low time before the edge matters here
too: with 0.25 ns of low instead of 1.2 ns the same case read 0.9398 ns (4.5 ps less) while its reference read only
1.3 ps less, which moves the limit by about 10 ps; the characteriser keeps 1.2 ns before every edge, references
included.
Setup is how long before the edge the data must arrive (negative: it may arrive after the edge); hold how long
after the edge it must stay. The Y load during the searches is 0.001 pF.

## Independent check with every table at every point

`INDEP_CONSTRAINT_FULL=1 bash tests/flow/t_views_indep.sh` brackets all 20 setup/hold tables of each cell at all five
checked points (make test brackets all of them at the smallest point and a quarter at each other point). On the
committed typ Liberty every entry passes (4,972 ngspice core-seconds, 947 s on 8 cores). It found two entries
outside its tolerance on the earlier tables (10 ps step, only the first point's worst cases searched at the other
points), both hold of a falling data pin at the far corner (data and CLK slew 2.5074 ns):

* `scv_tlff5_maj3_1` D: stated 0.0753 ns, optimistic: the worst case there (other inputs 00101 after Y = 0) was not
  among the worst cases of the smallest point. With the check of every case at the corners: 0.0891 ns.
* `scv_tlff5_seed4_1` C: stated 0.0850 ns, pessimistic by more than 10 ps: the 10 ps step's clk->Y noise on a
  shallow push-out curve (table above). With the 5 ps step: 0.0539 ns.

No other setup/hold entry moved by more than 10 ps (`make char-cons-typ`: mean change +0.3 ps maj3, -0.1 ps seed4).

The figure of 4,972 core-seconds is with the independent decks at 5 ps throughout. Since 7ef879e they take 10 ps where
the data slew is at most 0.6 ns (the two smallest constraint slews, whose push-out curves are steep) and 5 ps at the
slower ones; compared with 5 ps throughout on both cells (`tests/flow/indep/check.py` on the typ Liberty, both steps,
2026-12-18): every verdict the same, each table's least margin at the fast-data points within 0.03 (lower at 10 ps in
all tables but one, +0.01 there; 1.00 = the whole 10 % push-out criterion), and seed4 pin B hold rise at (0.0186,
0.0186) bisected into the same bracket, 0.14313-0.14438 ns. In those two runs check.py reported 2626 ngspice
core-seconds at 5 ps throughout and 2102 with 10 ps at the fast-data points. `cons_point.py` (the compact schematic,
`t_arch_cons`) keeps 5 ps: there one seed4 setup case at typ read 0.3 ps past its criterion at 10 ps. The slow and
fast checks (`check.py --cons-first`, t_views_indep_arcs) keep 5 ps too, the comparison having been made at typ only:
at fast a 10 ps deck read seed4 D setup rise at (0.0186, 0.0186) 0.9 ps of clk->Y past its criterion, where at 5 ps
every entry of both cells passes (2026-12-20).

## Cost

Measured with `flow/liberty/char.py CELL NETLIST typ OUT.json --jobs N` on the 8-core development machine while it
ran other jobs (so per worker slower than on an idle machine):

| cell | workers | function check | survey | CLK->Y tables | setup/hold (first point / corners / inner) | total |
|---|---:|---:|---:|---:|---:|---:|
| maj3 | 4 | 90 s | 68 s | 166 s | 451 s / 616 s / 1266 s | 2740 s |
| seed4 | 6 | 135 s | 81 s | 178 s | 197 s / 318 s / 634 s | 1630 s |

Those setup/hold figures are with the 10 ps step and without the check of every case at the corners. With both
(`make char-cons-typ`, i.e. `char.py ... --cons-only`, the two cells at once on 4 + 3 of the 8 cores):

| cell | workers | references | first point | corners (with the check of every case) | inner points | total |
|---|---:|---:|---:|---:|---:|---:|
| maj3 | 4 | 75 s | 654 s | 1250 s | 2379 s | 4358 s |
| seed4 | 3 | 133 s | 525 s | 1338 s | 2625 s | 4621 s |

That is about 17,400 (maj3) and 13,900 (seed4) worker-seconds of setup/hold alone, 1.9x the 10 ps figures. The
CLK->Y part alone (`--arcs-only`: survey and tables) took 115 s for seed4 on 8 idle workers. The target of about
30 minutes for both cells on 4 cores is not met (about 2.4 hours): the constraint searches cost about 1,500 case
simulations per cell (bisection on a push-out curve so steep at small slews that secant steps rarely help: 10 ps
inside the limit clk->Y is still within 2 % of its far-field value, 5 ps further the capture fails), each a 4-12 ns
slot of a chained transient at about 0.45 core-seconds per simulated ns with the 5 ps step. `make liberty` runs one
cell at a time with all `NPROC` workers.
