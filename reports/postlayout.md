# Post-layout report (issue 5) - status

**Stale:** this text predates the clock buffer and the post-layout retraining (reports/train_post.md); its numbers
are from that earlier circuit. Regenerate with `make post-report-commit` (mk/postlayout.mk).

Method: docs/postlayout.md. `make post-report` regenerates the full report into `build/post/postlayout_report.md`
(tables at tt/ss/ff and Monte Carlo for both cells and both training variants); this file is the partial state
measured so far, each number with the command that produced it (4-core machine shared with other builds, load
average 20-29, so rates are for that load).

## Truth table on the extracted netlist (committed fingers) vs the iverilog table

Command: `flow/postlayout/extract.sh CELL cells/CELL/fingers.txt DIR && scint-vote bench CELL --corners tt,ss,ff
--netlist DIR/CELL_sim.spice` (the same as `make post-tables`, target `build/post/CELL/robust/table.txt`;
test `t_post_tables`).

| cell | extracted | tt | ss | ff |
|---|---|---|---|---|
| seed4 w=[6,1,1,1,1] thr 0/2 trim 1/0 | 95 transistors, 288 C | 28/32, max 405.6 ps | 6/32 | 28/32 |
| maj3 w=[1,1,1,1,1] thr 1/1 trim 0/0 | 85 transistors, 292 C | 32/32, max 517.1 ps | 22/32 | 32/32, max 338.5 ps |

**The trained cells do not survive extraction.** The same extracted netlist with its capacitors removed
(`grep -v '^C'`) gives 32/32 at tt and ss for seed4 (max 323.3 / 508.1 ps), so the device and pin mapping is right
and the parasitics cause the failures. Waveform of maj3 minterm 00111 at ss (deck kept with `SV_KEEP_SIM=1`):
after the evaluating CLK edge N1 and N2 both stay near 1.1 V for ~300 ps, then both sag together to ~0.55-0.65 V
and have not separated when CLK falls 500 ps later: the sense amplifier does not regenerate within the half
period. The clock pin is also slow (inv_1 driver: CLK reaches 50% ~120 ps after the ideal edge because of the pin's
extracted load). Wrong minterms: maj3 ss - every on-set minterm with exactly 3 ones; seed4 tt - 10001 10010 10100
11000 (on-set, A plus one input).

`t_post_tables` therefore FAILS today (seed4 tt/ss, maj3 ss), as it must; it is not loosened.

## Planted faults (pass: the post-layout check sees the damage)

- `t_post_fault_swap` (labels A<->B swapped in a GDS copy): damaged 20/32 at tt vs undamaged 28/32; wrong at
  minterm 01011 (and others) where the undamaged cell is right. PASS.
- `t_post_fault_fingers` (A cut from 6 to 1 finger in a copy of fingers.txt, regenerated and re-extracted): wrong at
  01111 10011 10101 10110 11001 11010 11100 where the undamaged cell is right. PASS (121 s under load).

## Monte Carlo

Mechanics checked by `t_post_mc` (4 samples, 2 copies per deck, `--tstep 20`): sample identity spread 0.000 ps,
reproducible CSV for a fixed seed. Its first run (`scint-vote bench scv_tlff5_seed4_1 --netlist ... --mc 4 --copies 2
--seed 7 --tstep 20`, extracted committed seed4): yield 1/4, worst-minterm clk->Y mean 593.6 ps, sigma 116.5,
min 454.5, max 739.0 ps; wrong samples 10001=1 10010=3 10100=3 11000=2; 128 minterm simulations in 180.9 s
(0.71 /s, 2 jobs, load ~25). Measured rate: `scint-vote bench scv_tlff5_maj3_1 --mc 4 --copies 2 --jobs 1
--tstep 20` (schematic netlist): 128 minterm simulations in 114.9 s = 1.11 /s on one job, loaded machine.
At that rate a 1,000-sample run (32,000 minterm simulations) is about 2 h on 4 free cores per variant; the numbers
for 1,000 samples are not measured yet. With the extracted cells failing nominally, their MC yield is 0 by
construction until the sense-amplifier problem above is fixed.

## Training on the extracted netlist

`scint-vote train CELL --post --init file` works mechanically (each finger change re-runs schematic, place,
layout, Magic, pex before simulating) but does not converge: starting from the committed fingers the
perceptron adds fingers (maj3 w to 6,6,6,6,6; seed4 w to 8,3,3,3,3) and every minterm becomes wrong (32/32 wrong
from iteration 3): the failure is a timing/regeneration failure, not a weight error, so more fingers (more
capacitance) make it worse. Robustness training and the G_L/G_R gap on the extracted netlist are not done.
