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
--init ones --corners tt,ss`, 89 s on 4 cores), 32/32 at tt and ss, 254 ps and 424 ps. `tests/flow/t_arch_compact.sh`
checks both tables and that the trainer refuses XOR on this circuit.

Not yet built (rows of the unmet list when they are specification targets): window centring in the trainer, the
same-bench energy against the kit cone + `sg13g2_dfrbp_1`, worst-case setup/hold on this circuit, the 200-sample
Monte Carlo at tt and ss, and `reports/arch.md`.
