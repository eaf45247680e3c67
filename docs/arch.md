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
  the inverter has one finger pair per two leg fingers it drives (an input of weight 5 gets three).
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
