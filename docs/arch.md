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
  the inverter has one finger pair per two leg fingers it drives (an input of weight 5 gets three). An input of
  weight 2 or more drives its LIN legs through a second inverter of the same size (L_i = not R_i), not from the pin
  (section "Pin drive").
- **Threshold and trim.** Each side keeps its always-on threshold leg (gate VDD) and a trim bank, but every trim bit
  is ONE finger of graded width (`trim L K N`: width N x `finger_w T`; 0.30 / 0.40 / 0.80 um for 3, 4, 8 x 0.1 um,
  so each code is stronger than the one below it) instead of 1 + 2 + 4 fingers.
- **No clock buffer.** CLK drives the foot and the precharge gates directly.
- **Output.** The SR latch of two NAND2 takes N1 and N2 on its bottom NMOS; its Q node is Y (N1 falling, LIN
  winning, sets Y = 1, as in tlff5), so no output inverter.

| | tlff5 | compact |
|---|---:|---:|
| maj3 [1,1,1,1,1;3]: devices / fingers | 67 / 89 | 45 / 48 |
| seed4 [4,1,1,1,1;5]: devices / fingers | 66 / 100 (w = [7,1,1,1,1]) | 44 / 59 (w = [5,1,1,1,1]) |

Measured at schematic level, 2 fF on Y, inputs from kit-sized inverters (`scint-vote bench CELL --fingers
cells/CELL/compact/fingers.txt --corners tt,ss`, 2026-12-17): maj3 32/32 at tt and ss, worst clk->Y 231 ps (tt) and
375 ps (ss); seed4, trained from all-ones in 5 iterations (`scint-vote train scv_tlff5_seed4_1 --fingers ...
--init ones --corners tt,ss`, 89 s on 4 cores), 32/32 at tt and ss, 254 ps and 424 ps. `reports/arch.md` has both
circuits side by side (`make arch-report`; the 200-sample Monte Carlo: `make arch-mc-full arch-report-commit`).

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
| maj3 | one inverter per input | -0.45 .. 0.45 | right at -0.40 .. 0.10 (not searched further) | the committed 0/0 right with both |
| seed4 | one inverter per input (A: 5 fingers on the pin) | -0.45 .. 0.20 | right at -0.50, wrong at -0.40 .. 0.10 | none: the windows do not overlap |
| seed4 | A's LIN legs behind a buffer (+3 finger pairs) | | | -0.85 .. -0.05 (half-width 0.80 weights) |

seed4's committed code of the inv1-only window (1/2) gave minterm 10000 (A alone, off-set) to LIN at tt, ss and
ff with ideal drive: the pin that drives A's five LIN fingers is strong there, and LIN is stronger than with an
inv_1 that droops. So an input of weight 2 or more now reaches its LIN legs through a second inverter of the same
size as its first (`kBufferWeight` in `src/train/schematic.cpp`): both sides' legs of that input hang on the cell's
own inverters and the pin sees only the first inverter's gates. seed4 costs 6 fingers more (59 -> 65, over the
specification's 60: an unmet row); maj3 (all weights 1) is unchanged. seed4's codes moved to the centre of the
joint window, 1/4 (bias -0.50 um, margin 0.70 weights).

## Window centring (`scint-vote window`)

The trim banks move the decision between LIN and RIN along one axis, the bias b = (trim width switched on in L) -
(trim width switched on in R). Every pair of codes is a point on that axis (a pair with both sides on reaches the
biases between single legs' steps: 0.30 um in L against 0.40 um in R is -0.10 um); the command simulates the full
table at every corner (tt and ss) outward from the committed setting until a setting is wrong on each side, takes the
window's edges half-way to those wrong settings, and moves the codes to the setting nearest the middle. It prints the
window, its half-width in weight units (one weight = one leg finger of `finger_w N`), the margin before and after,
and the G_L-G_R gap (a DC measure, the same for every trim setting: the trim shifts both classes alike). A trainer
that stops at the first all-right code leaves the bias at an edge: seed4 after training, codes 0/0, had 0.40 weight
units of margin on a 0.65 half-width window (bias -0.45..0.20 um); centred, codes 1/2, 0.60. maj3's window is
symmetric about 0/0 (-0.45..0.45 um, half-width 0.90 weights). `t_arch_compact` checks that seed4's committed code
is right at tt and ss and is its window's centre.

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

The figures are in `reports/arch.md` (the largest setup and the largest hold over the ten tables of each kind).

## Training

`make arch-train` trains each cell's compact circuit from all-ones at tt and ss with the handicap sweep
(`scint-vote train CELL --fingers cells/CELL/compact/fingers.txt --init ones --corners tt,ss --robust`, the steps of
`make train-report`), then centres the trained codes in the window where both pin drives are right (`scint-vote
window ... --drives inv1,ideal`); `reports/arch_train.md` holds the training report (iterations, the largest
handicap that converged, the G_L-G_R gap before and after the sweep) and the window before and after centring.

## Energy and Monte Carlo

`flow/ppa/energy_bench.py` puts the compact schematic and the kit's cone + `sg13g2_dfrbp_1` in one ngspice bench
(README, "Energy in one bench"; 16 measured cycles at 20 % activity, 10 ns clock): maj3 0.0703 pJ per cycle, 1.13x
the kit's; seed4 0.0820 pJ, 1.74x. The library's tlff5 cells, extracted, take 4.13x and 6.36x.

Mismatch Monte Carlo at the committed trim codes, 200 samples per cell and corner (`make arch-mc-full`, 2026-12-17,
about 35 min on 4 cores): maj3 192/200 right at tt, 191/200 at ss; seed4 173/200 at tt and at ss. The targets
(199/200 and 195/200) are not met: the sense amplifier's offset under mismatch exceeds the window (0.90 and 0.65
weight units half-width); the next steps are the input pair and latch sizing, finer trim steps, and re-voting the
weights where the window is narrow (the study's remedy for seed4).

Not yet built (rows of the unmet list where they are specification targets): worst-case setup/hold on this circuit,
the handicap sweep and re-voting in the compact training, and a layout of the compact circuit.
