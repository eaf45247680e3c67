# Threshold flip-flop cells and the finger trainer

Cells `scv_tlff5_<fn>_1` are clocked threshold-logic flip-flops after the FTL cell of "Threshold Logic in a
Flash" (Wagle et al., ICCD 2019; sections "Flash Threshold Logic (FTL) Cell", "Modified Perceptron Learning
Algorithm", "Training for Robustness"). The flash transistors' threshold voltages
of the paper are replaced by integer **finger counts** of ordinary `sg13_lv_nmos` legs; the trainer adapts the
counts with the paper's perceptron idea, one finger being the step delta.

| cell | function [W;T] | Y |
|---|---|---|
| `scv_tlff5_maj3_1` | [1,1,1,1,1;3] | majority of A..E |
| `scv_tlff5_seed4_1` | [4,1,1,1,1;5] | A and (B or C or D or E); A is the seed input |

Pins: `A B C D E CLK TL<0..2> TR<0..2> Y VDD VSS`. `Y` takes `(sum w_i x_i >= T)` on the rising CLK edge
(Verilog reference model: `cells/<cell>/<cell>.v`). Tie `TL`/`TR` to the trained `trimcode` of `fingers.txt`
(bit k drives `TL<k>`).

## Circuit (`src/train/schematic.cpp`, one generator for every variant)

All devices are 1.2 V `sg13_lv_nmos`/`sg13_lv_pmos`, L = 0.13 um, integer fingers (`ng=`). **Layout limits**
(the layout generator draws exactly the CDL devices and LVS compares W/L/ng): the per-finger width w/ng is
0.30..0.87 um for NMOS and 0.30..1.24 um for PMOS, on a 0.005 um grid, and w = ng x per-finger width exactly.
The generator refuses any device outside these limits (`finger_width_ok`, also checked when a finger file is
read). Fixed sizes: MFOOT 9 x 0.87 um (7.83 um), M7/M8 3 x 0.66 um (1.98 um), M5/M6 2 x 0.5 um, precharge and
cross-coupled PMOS 1 x 1.0 um, inverters 0.74/1.12 um. Node names follow the paper (N1, N2, N5, N6; N5B/N6B are its N5-bar/N6-bar).

* **Input buffering, l_i / r_i.** Each input drives one cell-internal inverter: `R<x> = not x` (= r_i), and a
  second inverter gives `L<x> = x` (= l_i). So l_i = not r_i as in the paper, both sides are driven by
  identical internal inverters (symmetric), and the input pin sees a single inv_1-sized gate, which also
  isolates the networks' clock-edge kickback from the external driver.
* **LIN / RIN.** LIN is the parallel set of legs between N5B and the common tail NT, RIN between N6B and NT.
  Input i has a leg on each side with the same finger count w_i (the paper's V_i is shared by both sides):
  gate `L<x>` in LIN, `R<x>` in RIN. Each side also has an always-on threshold leg (gate VDD, `threshold L|R`
  fingers: the V_L / V_R role) and a bank of 3 trim legs gated by `TL<k>` / `TR<k>` with 1, 2, 4 fingers of the narrower trim finger
  (`finger_w T`, 0.30 um vs 0.5 um leg fingers), so code c adds c trim fingers = 0.6 c leg fingers: the trim is
  the fine threshold step. A clocked foot `MFOOT` (9 x 0.87 um) connects NT to VSS on CLK high.
* **Clock buffer.** CLK drives two inv_1-sized inverters (`MNCK1/MPCK1` -> CKN, `MNCK2/MPCK2` -> CKI); CKI, not
  CLK, gates the foot and the four precharge PMOS. Why: with the foot on the CLK pin, the decision depended on
  the CLK slew the block delivers. On the extracted maj3 cell (trained with the bench's inv_1 clock driver), an
  ideal 20 ps CLK edge made 17 of 64 (minterm, previous state) cases wrong, a 97 ps edge 10 and a 174 ps edge 5:
  a fast edge discharges N5B and N6B within about 10 ps of each other (4 vs 3 leg fingers), and the sense
  amplifier's own offset (latch history, N1/N2 wiring) then decides. Behind the buffer the result is the same for
  CLK slews from 20 ps to 1 ns, the pin capacitance falls from 27 fF to about 5 fF, and the Liberty tables see
  one internal edge rate. A weaker second stage (0.30/0.45 um) was tried first: on maj3 it left 4 trim codes that
  classify every 2- and 3-ones minterm right against 5 with inv_1 size, and it added 100-150 ps of clk->Y delay and
  a 0.3 ns hold time.
* **Precharge (CLK low):** N5B, N6B, N1, N2 to VDD; N5 = not N5B and N6 = not N6B are low.
* **Evaluation (CLK high):** the stronger network discharges its N5B/N6B first, so N5 (LIN stronger, on-set) or
  N6 rises first and turns on the discharge device M7 (X1 -> VSS, under M5 of N1) or M8 (under M6 of N2). The
  cross-coupled pair M1/M2 (PMOS) and M5/M6 (NMOS) resolves [N1,N2] = [0,1] (G_L > G_R) or [1,0].
* **SR latch** of two NAND2 (N1 sets, N2 resets; N1/N2 drive the bottom NMOS of each NAND so the latch state
  does not load the sense nodes unequally), **output** Y = inverter of QB (inv_1 sizes).

Device names (stable; the layout placer groups by them): `MNR<x>/MPR<x>` and `MNL<x>/MPL<x>` input inverters,
`MWL<x>/MWR<x>` legs, `MTHL/MTHR` threshold legs, `MTRL<k>/MTRR<k>` trim legs, `MNCK<k>/MPCK<k>` clock buffer,
`MFOOT`, `MPC1 MPC2 MPC5 MPC6`
precharge, `MNN5/MPN5 MNN6/MPN6` N5/N6 inverters, `M1 M2 M5 M6 M7 M8` sense amplifier, `MQ*` latch, `MNY/MPY`
output inverter. No device was renamed for the layout limits (only sizes changed).

Devices: 67 transistors for the default finger file. `scint-vote schematic CELL` writes `cells/CELL/CELL.cdl`
(kit-style `M` lines, the LVS reference); `--spice` writes the ngspice (`X` line) form.

## Finger file `cells/<cell>/fingers.txt`

Read by the schematic generator, the trainer and (later) the layout generator. `#` starts a comment.

    function 4 1 1 1 1 5      # reference [W_A..W_E; T]
    finger_w N 0.5            # um per finger of every leg NMOS
    finger_w P 1              # (reserved for PMOS)
    finger_w T 0.3            # um per finger of the trim legs (default: finger_w N)
    bound weight 1 8          # weight leg fingers
    bound threshold 0 16      # threshold leg fingers
    bound trim 0 7            # trim code per side
    weight A 4                # fingers of input A's leg (LIN and RIN)
    threshold L 1             # always-on threshold leg fingers, LIN / RIN
    trim L 0 1                # trim leg 0 of LIN has 1 trim finger (gate TL<0>); legs listed in order (1, 2, 4)
    trimcode L 0              # trained trim code of side L

## Benches (`src/train/ngspice.cpp`, `scint-vote bench CELL --corners tt,ss,ff`)

ngspice batch runs with PSP103 through OSDI: the PDK's `.spiceinit` is copied beside the decks, `PDK=ihp-sg13g2`,
`.lib cornerMOSlv.lib mos_xx`, the transient settings of `spec/scint.yaml` `transient:` (trap, 10 ps maximum step;
README "ngspice settings"), three cycles of a 2 ns clock (the 1 ns period used first left the post-layout sense
amplifier no time to settle at ss, see docs/postlayout.md). One deck per minterm and corner:

* **Input drive assumed:** every input and CLK is driven by a kit `sg13g2_inv_1`-sized inverter (NMOS 0.74 um,
  PMOS 1.12 um) from an ideal 30 ps ramp; the trim pins are tied to the rails; Y is loaded with 2 fF. `--drive
  ideal` replaces the inverters by inverting sources without output resistance (the Liberty's ideal ramps;
  `scint-vote window --drives inv1,ideal` requires both, docs/arch.md "Pin drive"). The Monte Carlo benches keep the
  inverters.
* Initialising cycle: the first rising edge (0.5 ns) evaluates a minterm of the opposite class (all-zero for an
  on-set minterm, all-one for an off-set one), so Y must switch on the evaluating edge (2.5 ns); inputs change
  100 ps after CLK falls. Y is read 50 ps before the next rising edge (yeval, at 4.45 ns; yinit, the set-up cycle's
  value, 50 ps before the second rising edge). A third cycle evaluates the
  same minterm again, so Y must hold (yhold, read 50 ps before the end): a sense amplifier biased by the latch's
  previous state passes the switching cycle and fails this one (seen on maj3 before the clock buffer). A minterm
  is right only if both cycles are; a wrong first cycle counts as a wrong minterm.
* clk->Y delay: CLK 50% rising to Y 50% on the evaluating edge.
* Corners: `tt` = mos_tt 1.2 V 25 C, `ss` = mos_ss 1.08 V 125 C, `ff` = mos_ff 1.32 V -40 C (the kit's
  typ/slow/fast), or any `LIB:VDD:TEMP` such as `mos_ss:1.2:25`.
* The decks run as a pool of `ngspice -b` processes, one per core (`--jobs`), with `OMP_NUM_THREADS=1`
  (ngspice's OpenMP threads otherwise oversubscribe the cores several-fold).
* **Determinism.** Every deck is self-contained (the cell subcircuit is inlined, no shared `cell.sp`) and a
  process runs its decks in its own directory `<work>/sim/run-<pid>` (removed at the end unless an error is
  thrown or `SV_KEEP_SIM` is set). The earlier non-reproducible seed4 run (w=[6,1,1,1,1] with `--jobs 2`)
  came from two training processes of the same cell sharing `build/train/<cell>/sim`: each rewrote the
  other's `cell.sp` and `d<i>.cir` between writing and simulating. A bench of seed4 at tt,ss with `--jobs 4`
  and, at the same time in the same work directory, with `--jobs 1` now prints identical tables and delays
  (checked with `diff`). One minterm per deck: grouping 4 minterms per deck (`kGroup` in `ngspice.cpp`)
  saved no time in a measurement.

## G_L and G_R

G_L (G_R) is the DC conductance of LIN (RIN) for a minterm: a separate `op` deck holds 32 copies of the two
networks (`<cell>_net`, the same generated legs), with N5B = N6B = VDD, NT = VSS, the leg gates at the rails
(L<x> = x, R<x> = not x, threshold gates VDD, trim gates by code), at the first training corner;
G = I / VDD in uS. This is the conductance at the start of evaluation, before NT rises. The **gap** is
min over on-set minterms of (G_L - G_R) minus max over off-set minterms of (G_L - G_R) (the closest
on-set/off-set pair is named in the report); it is also given normalised by (G_L + G_R).

## Trainer (`src/train/perceptron.cpp`, `scint-vote train CELL`)

1. The reference table comes from the `function` record (or `--table`). It is checked first: a non-threshold
   function (e.g. XOR), a function needing a negative weight, or one whose weights cannot fit the finger bounds
   is an error (exit 1) - every 5-input threshold function has integer weights |w| <= 9, so an exhaustive search
   decides this exactly (`src/train/threshold.cpp`). A missing PDK model library is an error too.
2. Start (`--init ones`, default): all weights at their lower bound, threshold legs from [W;T] so that
   thrL - thrR = sum(W) - 2T + 1 (G_L - G_R ~ sum_i w_i (2 x_i - 1) + thrL - thrR in finger units), trim 0.
3. Iteration (update mode `batch`): simulate every minterm at every training corner (`--corners`, default tt,ss) in parallel. A
   minterm is wrong if Y is wrong at any corner. Each wrong minterm votes: for an on-set minterm (G_L too small)
   the legs that are on in LIN (inputs at 1) get +1 and the legs that are on in RIN (inputs at 0) get -1, and
   the threshold bias gets +1; for an off-set minterm the opposite. Every weight moves by at most one finger in
   its vote's direction, within its bounds; the threshold legs move one finger (first take a finger from the
   other side, then add one to this side - the paper's V_R-then-V_L order). Trim codes move only for a wrong
   minterm none of whose legs can move any more (all at their bounds).
   *Deviation from the paper's rule:* the paper changes only the V_i of inputs at 1. Because both legs of an
   input share w_i and l_i = not r_i, raising w_i for an input at 0 raises G_R: with the paper's form the
   fake-simulator test stalls on [2,1,1,1,1;3]. The rule above is the perceptron rule in the +-1 input space
   that the complementary networks implement.
4. Update modes are tried in order; a mode that revisits a finger assignment (oscillation) or cannot move hands
   over to the next one: `batch` (3.), `single` (the classic perceptron, one wrong minterm per iteration, round
   robin), `trim` (only the trim codes move, one trim finger per iteration towards the side the wrong minterms
   vote for - TR down first then TL up for on-set, the paper's V_R-then-V_L order; a tied vote cannot move).
   After the last mode, or at `--max-iter`, training stops with a non-convergence error that prints the last
   fingers and the last tables.
5. **Robustness** (`--robust --steps 0.1,0.2,0.3,0.5,...` fF, default up to 8 fF): a handicap capacitor on N1
   while classifying on-set minterms and on N2 for off-set minterms (bench-only; the `_sim` subcircuit exposes
   N1/N2), raised step by step, each training warm-started from the previous solution, until training stops
   converging; the largest handicap that converged is kept. Sweep trainings use the modes `trim`, `batch`,
   `single` (the fine step first: a small handicap is answered by moving the decision line by 0.6 leg fingers
   before whole fingers are moved) and at most `--sweep-max-iter` (12) iterations each. The paper's handicap
   is 0.1 fF on a 40 nm cell (section "Experiments on Training for Robustness"), hence the fine steps. A final check without handicap at every corner must be 32/32. A deck that this training ran before (the final check repeats the decks of the last iteration when no handicap was added) is not simulated again: ngspice on one thread writes the same log for the same deck, and the report counts those minterm benches apart.
6. Output: `--write` updates `fingers.txt` and the CDL; `--report` a Markdown section (G_L/G_R before/after,
   gaps, iterations and finger steps vs the perceptron bound 2n||V*||^2/delta^2 with V* the trained finger
   vector (w_1..w_5, L-side and R-side threshold+trim fingers, trim fingers in leg-finger units) and delta =
   1 finger, simulations per second,
   wall time); `--csv` the G data for `flow/ngspice/plot_g.py`.

## Make and tests

* `make train-report` (not part of `make`: 40-43 min a cell, both at once on 3 cores, reports/train.md; `make train-report-commit` copies its
  report, whose header names the settings and commit, to `reports/train.md`): trains both cells from all-ones at tt,ss with the robustness sweep into
  `build/train/` (report `build/train/train_report.md`, plots `build/train/<cell>_g.png`, matplotlib in a
  venv under build/), writes the trained fingers to `build/train/<cell>.fingers.txt` (`--fingers-out`) and
  benches them once at ff (`build/train/<cell>_ff.txt`, its count is in the report). Progress (one line per
  iteration and handicap step) goes to stderr and `build/train/<cell>.log` (with `make`'s
  `--output-sync=line` lines of parallel targets are not interleaved). It does not modify `cells/`;
  `make train-write` does.
* `make test`: unit tests of the update rule against a fake simulator (`tests/unit/test_train.cpp`);
  `t_train_verilog_check` (the committed CDL equals the generator's output; the Verilog model gives a 32-minterm
  table; the committed fingers' table is checked post-layout by `t_post_tables`), `t_train_real_train` (both functions trained on the schematic at tt and ss, checked against the
  iverilog table), `t_train_reject` (XOR, negative weight, bounds, missing model library).
