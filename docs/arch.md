# Circuits of the threshold flip-flop: tlff5 and compact

`fingers.txt` names the circuit with `arch` (default `tlff5`). The library cells (`cells/<cell>/fingers.txt`) are
on `tlff5`, the circuit of "Threshold Logic in a Flash" (section on the TLFF) as `docs/train.md` describes it; their
layout, Liberty and sign-off all refer to it. `compact` is a schematic-level study (`cells/<cell>/compact/fingers.txt`)
until a layout step switches cells over. `scint-vote schematic|bench|train CELL --fingers FILE` read either.

## compact

A StrongARM-type core (`src/train/schematic.cpp`, `compact_devices`):

- **Legs under the latch.** LIN (N5B..NT) hangs under the cross-coupled NMOS M5 (drain N1), RIN (N6B..NT) under M6
  (N2); the cross-coupled PMOS M1/M2 complete the latch. While CLK is low, four PMOS precharge N1, N2, N5B and N6B to
  VDD. On the rising CLK edge the 2-finger foot (NT to VSS, gate CLK) opens; the side whose network conducts more
  pulls its top node and then its latch output down first.
- **One inverter per input.** LIN's legs take the input pin itself (x_i), RIN's the inverter output R_i = not x_i;
  a weight-1 input's inverter is one small pair (0.30/0.45 um), a heavier input's has one 0.87/1.24 um finger pair
  per three leg fingers it drives (an input of weight 5 gets two). An input of weight 2 or more drives its LIN legs
  through a second inverter of the same size (L_i = not R_i), not from the pin (section "Pin drive").
- **Threshold and trim.** Each side keeps its always-on threshold leg (gate VDD) and a trim bank, but every trim bit
  is ONE finger of graded width (`trim L K N`: width N x `finger_w T`; 0.30 / 0.40 / 0.80 um for 3, 4, 8 x 0.1 um,
  so each code is stronger than the one below it) instead of 1 + 2 + 4 fingers.
- **No clock buffer.** CLK drives the foot and the precharge gates directly.
- **Sizing** (`compact_devices`; a sizing study of 2026-12-18, below). The cross-coupled NMOS M5/M6 are 3 x 0.87 um: their
  Vt mismatch (sigma ~ 1/sqrt(W L)) is the sense amplifier's offset, so they take the widest NMOS finger; the
  precharge PMOS are 0.30 um on N5B/N6B and 0.50 um on N1/N2 (their gates load CLK and their drains the four nodes
  that swing every cycle: the largest energy lever); M1/M2 1 x 1.0 um, the foot 2 x 0.87 um (one finger: +35 ps).
  maj3 has no threshold legs (LIN = the number of ones, RIN = five minus it: the same function, a larger relative
  current difference, two fingers for M5/M6).
- **Output.** The SR latch of two NAND2 takes N1 and N2 on its bottom NMOS; its Q node is Y (N1 falling, LIN
  winning, sets Y = 1, as in tlff5), so no output inverter.

| | tlff5 | compact |
|---|---:|---:|
| maj3 [1,1,1,1,1;3]: devices / fingers | 67 / 89 | 43 / 48 (no threshold legs) |
| seed4 [4,1,1,1,1;5]: devices / fingers | 66 / 100 (w = [7,1,1,1,1]) | 46 / 63 (w = [5,1,1,1,1], A buffered) |

Tables, delays, windows, setup/hold, energy and Monte Carlo of both circuits: `reports/arch.md` (`make
arch-report`; the 200-sample Monte Carlo `make arch-mc-full`, setup/hold `make arch-cons`, then `make
arch-report-commit`).

## Sizing (2026-12-18)

A sizing study on a copy of the generator at 7826f3f (each size an environment override of `compact_devices`,
screened by the project's Monte Carlo bench, `scint-vote bench CELL --fingers F --corners tt --mc 100 --copies 1
--chain --lib-suffix _mismatch --seed 1 --tstep 20`, and by `flow/ppa/energy_bench.py`; one inverter per input,
inv_1-driven pins, before the buffer of section "Pin drive"). MC = samples right of those run (seeds from 1):

| variant | maj3 MC tt | maj3 energy (x kit) | seed4 MC tt | seed4 energy |
|---|---|---:|---|---:|
| v0: M5/M6 2 x 0.5 um, precharge 1.0 um, inv_1-sized inverters, maj3 threshold legs 1/1 | 96/100 | 1.13 | 173/200 (make arch-mc-full) | 1.74 |
| v1: M5/M6 2 x 0.87 um | 99/100 | 1.18 | 95/100 | |
| v2: M5/M6 3 x 0.87 um, maj3 without threshold legs, seed4's A inverter 2 x 0.87/1.24 | 100/100 | 1.15 | 98/100 | 1.86 |
| v3: v2 + precharge 0.30 um (N5B/N6B), 0.50 um (N1/N2), weight-1 inverters 0.30/0.45 um | 200/200 (ss 199/200) | 0.96 | 192/200 (ss 192/200) | 1.56 |
| v3 with a weight unit of 0.4 um | | | 94/100 | |
| v3 with kit-sized weight-1 inverters | | 1.01 | 93/100 | 1.67 |

The cross-coupled NMOS set the offset (sigma Vt ~ 1/sqrt(W L): 3 x 0.87 um against 2 x 0.5 um), so the library keeps
v3: maj3's freed threshold fingers pay for the third M5/M6 finger, and the precharge PMOS (gates on CLK, drains on
the four nodes that swing every cycle) are the largest energy lever (all four at 0.5 um alone: 1.15x -> 1.04x).
The smaller precharge still completes: at ss, 125 C and the benches' 2 ns clock, N5B/N6B are within 3 mV of VDD
10 ps before the rising edge. The foot stays at two fingers (one: 35 ps slower, 356 ps at 23.4 fF, over the 350 ps
target). Then seed4's A got its buffer (section "Pin drive"), 59 -> 63 fingers with the 0.87/1.24 um pairs.

## Pin drive

When CLK rises, the legs' common source NT falls within about 20 ps and pulls the leg gates down through their
gate-source capacitance; how far a gate droops depends on what drives it. RIN's legs hang on the cell's own
inverters, LIN's on the input pins, i.e. on the user's driver. The benches drive the pins through inverters of
`sg13g2_inv_1` size (`scint-vote bench --drive inv1`, the default), the Liberty convention drives them with ideal
ramps (`--drive ideal`, an inverting source without output resistance; `flow/liberty/char.py` and the independent
check do the same). A cell whose decision moves with the driver is not a standard cell, so `scint-vote window
--drives inv1,ideal` takes only the trim settings that are right with both drives at every corner.

Measured with `scint-vote window CELL --fingers cells/CELL/compact/fingers.txt --corners tt,ss --drives D` and `scint-vote
bench ... --drive ideal` (2026-12-18):

| cell | circuit | window with inv1 drive (bias, um) | with ideal drive | with both |
|---|---|---|---|---|
| maj3 | v0 sizes (section "Sizing"), one inverter per input | -0.45 .. 0.45 | right at -0.40 .. 0.10 (not searched further) | the 0/0 of then right with both |
| seed4 | v0 sizes, one inverter per input (A: 5 fingers on the pin) | -0.45 .. 0.20 | right at -0.50, wrong at -0.40 .. 0.10 | none: the windows do not overlap |
| seed4 | v0 sizes, A's LIN legs behind a buffer (+3 finger pairs) | | | -0.85 .. -0.05 (half-width 0.80 weights) |
| maj3 | v3 sizes (committed) | | | -0.45 .. 0.20 (half-width 0.65), centre 1/2 |
| seed4 | v3 sizes, A buffered (committed) | | | -0.85 .. -0.20 (half-width 0.65), centre 1/4 |

seed4's code of the inv1-only window (1/2) gave minterm 10000 (A alone, off-set) to LIN at tt, ss and ff with ideal
drive: the pin that drives A's five LIN fingers is strong there, and LIN is stronger than with an inv_1 that droops.
So an input of weight 2 or more now reaches its LIN legs through a second inverter of the same size as its first
(`kBufferWeight` in `src/train/schematic.cpp`): both sides' legs of that input hang on the cell's own inverters and
the pin sees only the first inverter's gates. seed4 costs 4 fingers more (59 -> 63 with the v3 sizes, over the
specification's 60: an unmet row); maj3 (all weights 1) is unchanged. The committed codes are the centres of the
joint windows: maj3 1/2 (bias -0.10 um, margin 0.60 weights), seed4 1/4 (-0.50 um, margin 0.60 weights).
`tests/flow/t_arch_compact.sh` checks maj3's table with both drives and that seed4's code is its joint window's
centre; the report's "ideal drive" column and the spec's `arch_ideal_right` targets hold every corner.

## Window centring (`scint-vote window`)

The trim banks move the decision between LIN and RIN along one axis, the bias b = (trim width switched on in L) -
(trim width switched on in R). Every pair of codes is a point on that axis (a pair with both sides on reaches the
biases between single legs' steps: 0.30 um in L against 0.40 um in R is -0.10 um); the command simulates the full
table with every drive at every corner (tt and ss; one bench per drive and corner, and a setting's remaining benches
are not run once one gives a wrong minterm) outward from the committed setting until a setting is wrong on each side, takes the
window's edges half-way to those wrong settings, and moves the codes to the setting nearest the middle. It prints the
window, its half-width in weight units (one weight = one leg finger of `finger_w N`), the margin before and after,
and the G_L-G_R gap (a DC measure, the same for every trim setting: the trim shifts both classes alike). A trainer
that stops at the first all-right code leaves the bias at an edge: seed4 after training, codes 0/0, had 0.40 weight
units of margin on a 0.65 half-width window (bias -0.45..0.20 um, v0 sizes, inv1 drive); centred, codes 1/2, 0.60.
With the v3 sizes and inv1 drive alone seed4's window is -0.60..0.05 um and maj3's -0.45..0.20 um; with kit-sized
(0.74/1.12 um) weight-1 inverters both are wider (maj3 -0.45..0.45, seed4 -0.45..0.35 um): the small inverter lets
R_i dip while N6B falls. The committed codes are centred in the windows of both drives (section "Pin drive").

## Setup and hold

By the Liberty's definitions (docs/liberty.md: the push-out criterion, clk->Y at most 1.10 x its far-field value
where Y switches, Y within 10 % of VDD of its rail where it holds, every sensitising minterm after both previous
outputs, ideal ramps on every pin), at the first point of the constraint index (data and CLK slews 0.0186 ns, 1 fF on
Y): `flow/liberty/char.py CELL NETLIST CORNER OUT.json --cons-first --fingers cells/CELL/compact/fingers.txt` on
the schematic `scint-vote schematic CELL --fingers ... --sim` (the subcircuit with the sense nodes). `make arch-cons`
runs it at every corner of the specification, one record at a time, and copies the records to
`reports/arch_cons/<cell>_<corner>.json`; each record carries the SHA-256 of the netlist it was made from, and the
report and `tests/flow/t_arch_cons.sh` refuse a record whose netlist is not today's schematic. The test brackets
every table of every record with the independent decks of `tests/flow/indep/` (`cons_point.py`, the Liberty check's
constraint bracketing: 10 ps inside passes every case, 10 ps outside fails one) and plants moved values.

The largest setup and the largest hold over the ten tables of each kind (`make arch-cons`, 2026-12-18, about 8 min a
record on 3 workers while the machine ran other jobs; every table bracketed by `tests/flow/t_arch_cons.sh`), in ps:

| cell | typ setup / hold | slow | fast | worst case |
|---|---|---|---|---|
| maj3 compact | 21.9 / 40.2 | 26.8 / 56.4 | 12.5 / 32.8 | setup of a falling data edge; hold of a falling edge after Y = 0 |
| seed4 compact | 136.1 / 40.2 | 202.0 / 50.7 | 88.3 / 31.1 | setup of A rising (through A's two inverters) |
| maj3 tlff5 (typ Liberty, extracted) | -42 / 164 | | | |

The compact circuit samples at the CLK edge itself (no clock buffer), so its hold is a quarter of tlff5's; seed4's
setup carries the two inverters in front of A's LIN legs (section "Pin drive").

## Training

`make arch-train` trains each cell's compact circuit from all-ones at tt and ss with the handicap sweep
(`scint-vote train CELL --fingers cells/CELL/compact/fingers.txt --init ones --corners tt,ss --robust`, the steps of
`make train-report`), then centres the trained codes in the window where both pin drives are right (`scint-vote
window ... --drives inv1,ideal`); `reports/arch_train.md` holds the training report (iterations, the largest
handicap that converged, the G_L-G_R gap before and after the sweep) and the window before and after centring.
The sweep keeps no solution over the cell's `arch_fingers` target (`--finger-budget`, read from the spec): the
handicap grows every leg alike, and maj3 went to w = [5,5,5,5,5] (136 fingers) at 2 fF before the budget was there.
The compact circuit starts with no always-on threshold finger (`init_thresholds`; tlff5 keeps one on each side).

Measured (`make arch-train`, 2026-12-18, 2 workers while the machine ran the Monte Carlo beside; training wall time
657 s for maj3 and 109 s for seed4 in `reports/arch_train.md`, then each cell's window of both drives):

- maj3: the plain training converges at once (w = 1, thresholds 0/0, codes 0/0); every handicap up to 2 fF
  converges without a finger step, 3 fF does not: kept 2 fF, 48 fingers. The window of both drives moves the codes
  from 0/0 (margin 0.40 weights) to 1/2 (0.60): the committed file.
- seed4: from all-ones the plain training reaches w = [4,1,1,1,1], thresholds 0/2 in 4 iterations, 62 fingers, over
  the budget of 60, so no sweep; its window of both drives is -0.20..0.45 um (half-width 0.65), centred at codes 2/1.
  The committed seed4 (w = [5,1,1,1,1], thresholds 0/1, 63 fingers, codes 1/4) was trained on the earlier sizes; it
  has the same window width and is the one every figure of `reports/arch.md` is measured on. Which of the two has
  the better Monte Carlo yield was not run.

## Energy and Monte Carlo

`flow/ppa/energy_bench.py` puts the compact schematic and the kit's cone + `sg13g2_dfrbp_1` in one ngspice bench
(README, "Energy in one bench"; 16 measured cycles at 20 % activity, 10 ns clock). With the committed sizes and codes
(`make arch-mc-full`, 2026-12-18): maj3 0.0623 pJ per cycle, 1.00x the kit's (0.96x at codes 0/0: the trim legs
switched on add their charge); seed4 0.0784 pJ, 1.66x (1.56x before A's buffer). The library's tlff5 cells,
extracted, take 4.13x and 6.36x.

Mismatch Monte Carlo at the committed trim codes, 200 samples per cell and corner (`make arch-mc-full`, 2026-12-18,
the chunks on 3 to 6 workers beside other runs, about 45 min): maj3 200/200 right at tt and 200/200 at ss (target 199/200: met); seed4 172/200 at tt and 171/200 at ss (target 195/200: not met). Before the sizing study (2026-12-17): maj3 192/200 and 191/200, seed4 173/200
at both. In that run seed4's wrong samples failed on both sides of its window (tt: 10000 in 9
samples, an off-set minterm given to LIN; 10001, 10010, 10100, 11000 in 12-16, on-set minterms given to RIN; these
per-minterm counts were read from the run's merged `build/arch/scv_tlff5_seed4_1/mc_tt.txt` and are in no committed
record: `reports/arch.md` keeps the totals only), so its offset under mismatch is wider than the window, not off its
centre. The sizing study's v3 without A's buffer had
192/200 at both corners (inv1 drive only; its code was not checked with ideal drive). A likely cause, not yet
measured: A's two inverters each hold five leg gates through the clock edge's coupling, so their own mismatch moves
the droop of those gates. Next: stronger or more finger pairs for A's inverters, and the study's list.

Not built yet: a layout of the compact circuit (the issue of the dense placer and the one that switches the library
cells over); the re-voting of weights where a window is narrow (the sizing study's list for seed4, with a longer
channel for M5/M6 and a buffer between N1/N2 and the SR latch).
