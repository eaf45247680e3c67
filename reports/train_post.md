# Training on the extracted netlists

Made by `make train-post-report` (mk/train.mk: `scint-vote train CELL --post --init file --robust`, maj3 with
`--modes trim`) for commit 444856a (2026-12-16), from the fingers committed before it (maj3 trim code 0/0), with the
benches of that commit (docs/train.md: three cycles, hold checked; gear at a 5 ps maximum step). It is the record of
the run that gave the committed maj3 trim code 3/0 and seed4's fingers; it has not been made again since. A run today
would start from those committed fingers and use the spec's transient settings (trap, 10 ps), so its figures differ
(today's post-layout tables of the committed fingers: reports/postlayout.md).

## scv_tlff5_maj3_1

Function [W;T] = [1,1,1,1,1;3], table `00000001000101110001011101111111` (minterm 0 = ABCDE 00000 first).
Training corners: tt (mos_tt, 1.2 V, 25 C) ss (mos_ss, 1.08 V, 125 C) ; 4 parallel ngspice jobs; start w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0.

| quantity | value |
|---|---|
| plain training (no handicap) | converged in 3 iterations, 2 finger steps: w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=2/0 |
| largest converged handicap | 2.00 fF: w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=3/0 |
| perceptron bound 2n||V*||^2/delta^2 (delta = 1 finger) | 138 vs 5 finger steps in 15 iterations (all trainings) |
| gap before robustness (G_L-G_R, on 00111 vs off 00011) | 319.4 uS (normalised 0.2432) |
| gap after robustness (on 00111 vs off 00011) | 319.4 uS (normalised 0.2264) |
| final table at tt | 32/32 correct, max clk->Y 536.3 ps |
| final table at ss | 32/32 correct, max clk->Y 868.2 ps |
| simulations | 1026 in 586.7 s of sweeps = 1.75 simulations/s |
| wall time, full training with robustness sweep | 626.5 s |

Robustness sweep (handicap on N1 for on-set, N2 for off-set minterms; warm start from the previous solution):

| C (fF) | converged | iterations | finger steps | fingers |
|---|---|---|---|---|
| 0.10 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=2/0 |
| 0.20 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=2/0 |
| 0.30 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=2/0 |
| 0.50 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=2/0 |
| 0.75 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=2/0 |
| 1.00 | yes | 2 | 1 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=3/0 |
| 1.50 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=3/0 |
| 2.00 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=3/0 |
| 3.00 | no | 3 | 2 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=3/0 (the trim-only rule revisited an earlier finger assignment (cycle)) |

G_L / G_R per minterm at tt (uS; DC, N5B = N6B = VDD, NT = VSS):

| ABCDE | f | G_L before | G_R before | G_L after | G_R after |
|---|---|---|---|---|---|
| 00000 | 0 | 354.9 | 958.2 | 452.5 | 958.2 |
| 00001 | 0 | 514.6 | 798.5 | 612.2 | 798.5 |
| 00010 | 0 | 514.6 | 798.5 | 612.2 | 798.5 |
| 00011 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 00100 | 0 | 514.6 | 798.5 | 612.2 | 798.5 |
| 00101 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 00110 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 00111 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 01000 | 0 | 514.6 | 798.5 | 612.2 | 798.5 |
| 01001 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 01010 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 01011 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 01100 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 01101 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 01110 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 01111 | 1 | 993.7 | 319.4 | 1091.3 | 319.4 |
| 10000 | 0 | 514.6 | 798.5 | 612.2 | 798.5 |
| 10001 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 10010 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 10011 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 10100 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 10101 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 10110 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 10111 | 1 | 993.7 | 319.4 | 1091.3 | 319.4 |
| 11000 | 0 | 674.3 | 638.8 | 771.9 | 638.8 |
| 11001 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 11010 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 11011 | 1 | 993.7 | 319.4 | 1091.3 | 319.4 |
| 11100 | 1 | 834.0 | 479.1 | 931.6 | 479.1 |
| 11101 | 1 | 993.7 | 319.4 | 1091.3 | 319.4 |
| 11110 | 1 | 993.7 | 319.4 | 1091.3 | 319.4 |
| 11111 | 1 | 1153.4 | 159.7 | 1251.0 | 159.7 |


## scv_tlff5_seed4_1

Function [W;T] = [4,1,1,1,1;5], table `00000000000000000111111111111111` (minterm 0 = ABCDE 00000 first).
Training corners: tt (mos_tt, 1.2 V, 25 C) ss (mos_ss, 1.08 V, 125 C) ; 4 parallel ngspice jobs; start w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0.

| quantity | value |
|---|---|
| plain training (no handicap) | converged in 1 iterations, 0 finger steps: w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 |
| largest converged handicap | 1.50 fF: w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 |
| perceptron bound 2n||V*||^2/delta^2 (delta = 1 finger) | 544 vs 43 finger steps in 20 iterations (all trainings) |
| gap before robustness (G_L-G_R, on 10001 vs off 10000) | 319.4 uS (normalised 0.1586) |
| gap after robustness (on 10001 vs off 10000) | 319.4 uS (normalised 0.1586) |
| final table at tt | 32/32 correct, max clk->Y 560.1 ps |
| final table at ss | 32/32 correct, max clk->Y 894.4 ps |
| simulations | 1346 in 820.7 s of sweeps = 1.64 simulations/s |
| wall time, full training with robustness sweep | 986.6 s |

Robustness sweep (handicap on N1 for on-set, N2 for off-set minterms; warm start from the previous solution):

| C (fF) | converged | iterations | finger steps | fingers |
|---|---|---|---|---|
| 0.10 | yes | 1 | 0 | w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 |
| 0.20 | yes | 1 | 0 | w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 |
| 0.30 | yes | 1 | 0 | w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 |
| 0.50 | yes | 1 | 0 | w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 |
| 0.75 | yes | 1 | 0 | w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 |
| 1.00 | yes | 1 | 0 | w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 |
| 1.50 | yes | 1 | 0 | w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 |
| 2.00 | no | 12 | 43 | w=[8,1,1,1,3] threshold L/R=1/0 trim code L/R=1/0 (no correct table after 12 iterations) |

G_L / G_R per minterm at tt (uS; DC, N5B = N6B = VDD, NT = VSS):

| ABCDE | f | G_L before | G_R before | G_L after | G_R after |
|---|---|---|---|---|---|
| 00000 | 0 | 97.6 | 1916.4 | 97.6 | 1916.4 |
| 00001 | 0 | 257.3 | 1756.7 | 257.3 | 1756.7 |
| 00010 | 0 | 257.3 | 1756.7 | 257.3 | 1756.7 |
| 00011 | 0 | 417.0 | 1597.0 | 417.0 | 1597.0 |
| 00100 | 0 | 257.3 | 1756.7 | 257.3 | 1756.7 |
| 00101 | 0 | 417.0 | 1597.0 | 417.0 | 1597.0 |
| 00110 | 0 | 417.0 | 1597.0 | 417.0 | 1597.0 |
| 00111 | 0 | 576.7 | 1437.3 | 576.7 | 1437.3 |
| 01000 | 0 | 257.3 | 1756.7 | 257.3 | 1756.7 |
| 01001 | 0 | 417.0 | 1597.0 | 417.0 | 1597.0 |
| 01010 | 0 | 417.0 | 1597.0 | 417.0 | 1597.0 |
| 01011 | 0 | 576.7 | 1437.3 | 576.7 | 1437.3 |
| 01100 | 0 | 417.0 | 1597.0 | 417.0 | 1597.0 |
| 01101 | 0 | 576.7 | 1437.3 | 576.7 | 1437.3 |
| 01110 | 0 | 576.7 | 1437.3 | 576.7 | 1437.3 |
| 01111 | 0 | 736.4 | 1277.6 | 736.4 | 1277.6 |
| 10000 | 0 | 1215.5 | 798.5 | 1215.5 | 798.5 |
| 10001 | 1 | 1375.2 | 638.8 | 1375.2 | 638.8 |
| 10010 | 1 | 1375.2 | 638.8 | 1375.2 | 638.8 |
| 10011 | 1 | 1534.9 | 479.1 | 1534.9 | 479.1 |
| 10100 | 1 | 1375.2 | 638.8 | 1375.2 | 638.8 |
| 10101 | 1 | 1534.9 | 479.1 | 1534.9 | 479.1 |
| 10110 | 1 | 1534.9 | 479.1 | 1534.9 | 479.1 |
| 10111 | 1 | 1694.6 | 319.4 | 1694.6 | 319.4 |
| 11000 | 1 | 1375.2 | 638.8 | 1375.2 | 638.8 |
| 11001 | 1 | 1534.9 | 479.1 | 1534.9 | 479.1 |
| 11010 | 1 | 1534.9 | 479.1 | 1534.9 | 479.1 |
| 11011 | 1 | 1694.6 | 319.4 | 1694.6 | 319.4 |
| 11100 | 1 | 1534.9 | 479.1 | 1534.9 | 479.1 |
| 11101 | 1 | 1694.6 | 319.4 | 1694.6 | 319.4 |
| 11110 | 1 | 1694.6 | 319.4 | 1694.6 | 319.4 |
| 11111 | 1 | 1854.3 | 159.7 | 1854.3 | 159.7 |


