# Threshold flip-flop training from all-ones

Made by `make train-report TRAIN_CORNERS=tt,ss TRAIN_STEPS=0.1,0.2,0.3,0.5,0.75,1,1.5,2,3` at commit dd86cfc (mk/train.mk:
`scint-vote train CELL --corners tt,ss --robust --steps 0.1,0.2,0.3,0.5,0.75,1,1.5,2,3`, then a bench of the trained
fingers at ff; `make train-report-commit` copies it to reports/train.md). The trained fingers are not the committed
ones: those are cells/<cell>/fingers.txt, whose header says how they were made. G_L/G_R plots: build/train/<cell>_g.png.

## scv_tlff5_maj3_1

Function [W;T] = [1,1,1,1,1;3], table `00000001000101110001011101111111` (minterm 0 = ABCDE 00000 first).
Training corners: tt (mos_tt, 1.2 V, 25 C) ss (mos_ss, 1.08 V, 125 C) ; 3 parallel ngspice jobs; start w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0.

| quantity | value |
|---|---|
| plain training (no handicap) | converged in 1 iterations, 0 finger steps: w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| largest converged handicap | 2.00 fF: w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| perceptron bound 2n||V*||^2/delta^2 (delta = 1 finger) | 70 vs 52 finger steps in 21 iterations (all trainings) |
| gap before robustness (G_L-G_R, on 00111 vs off 00011) | 319.4 uS (normalised 0.2857) |
| gap after robustness (on 00111 vs off 00011) | 319.4 uS (normalised 0.2857) |
| final table at tt | 32/32 correct, max clk->Y 354.7 ps |
| final table at ss | 32/32 correct, max clk->Y 561.7 ps |
| simulations | 1410 in 2398.5 s of sweeps = 0.59 simulations/s |
| wall time, full training with robustness sweep | 2413.0 s |

Robustness sweep (handicap on N1 for on-set, N2 for off-set minterms; warm start from the previous solution):

| C (fF) | converged | iterations | finger steps | fingers |
|---|---|---|---|---|
| 0.10 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| 0.20 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| 0.30 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| 0.50 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| 0.75 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| 1.00 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| 1.50 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| 2.00 | yes | 1 | 0 | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 |
| 3.00 | no | 12 | 52 | w=[7,7,7,8,8] threshold L/R=0/2 trim code L/R=0/0 (no correct table after 12 iterations) |

G_L / G_R per minterm at tt (uS; DC, N5B = N6B = VDD, NT = VSS):

| ABCDE | f | G_L before | G_R before | G_L after | G_R after |
|---|---|---|---|---|---|
| 00000 | 0 | 159.7 | 958.2 | 159.7 | 958.2 |
| 00001 | 0 | 319.4 | 798.5 | 319.4 | 798.5 |
| 00010 | 0 | 319.4 | 798.5 | 319.4 | 798.5 |
| 00011 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 00100 | 0 | 319.4 | 798.5 | 319.4 | 798.5 |
| 00101 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 00110 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 00111 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 01000 | 0 | 319.4 | 798.5 | 319.4 | 798.5 |
| 01001 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 01010 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 01011 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 01100 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 01101 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 01110 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 01111 | 1 | 798.5 | 319.4 | 798.5 | 319.4 |
| 10000 | 0 | 319.4 | 798.5 | 319.4 | 798.5 |
| 10001 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 10010 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 10011 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 10100 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 10101 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 10110 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 10111 | 1 | 798.5 | 319.4 | 798.5 | 319.4 |
| 11000 | 0 | 479.1 | 638.8 | 479.1 | 638.8 |
| 11001 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 11010 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 11011 | 1 | 798.5 | 319.4 | 798.5 | 319.4 |
| 11100 | 1 | 638.8 | 479.1 | 638.8 | 479.1 |
| 11101 | 1 | 798.5 | 319.4 | 798.5 | 319.4 |
| 11110 | 1 | 798.5 | 319.4 | 798.5 | 319.4 |
| 11111 | 1 | 958.2 | 159.7 | 958.2 | 159.7 |

ff corner check of the trained fingers (`scint-vote bench scv_tlff5_maj3_1 --corners ff`):

    ff (mos_ff 1.32 V -40 C): 32/32 correct, max clk->Y 231.4 ps

## scv_tlff5_seed4_1

Function [W;T] = [4,1,1,1,1;5], table `00000000000000000111111111111111` (minterm 0 = ABCDE 00000 first).
Training corners: tt (mos_tt, 1.2 V, 25 C) ss (mos_ss, 1.08 V, 125 C) ; 3 parallel ngspice jobs; start w=[1,1,1,1,1] threshold L/R=1/2 trim code L/R=0/0.

| quantity | value |
|---|---|
| plain training (no handicap) | converged in 5 iterations, 8 finger steps: w=[5,1,1,1,1] threshold L/R=0/1 trim code L/R=0/0 |
| largest converged handicap | 0.50 fF: w=[6,1,1,1,1] threshold L/R=0/1 trim code L/R=0/0 |
| perceptron bound 2n||V*||^2/delta^2 (delta = 1 finger) | 410 vs 59 finger steps in 25 iterations (all trainings) |
| gap before robustness (G_L-G_R, on 10001 vs off 10000) | 319.4 uS (normalised 0.2000) |
| gap after robustness (on 10001 vs off 10000) | 319.4 uS (normalised 0.1818) |
| final table at tt | 32/32 correct, max clk->Y 388.3 ps |
| final table at ss | 32/32 correct, max clk->Y 605.3 ps |
| simulations | 1666 in 2580.6 s of sweeps = 0.65 simulations/s |
| wall time, full training with robustness sweep | 2591.0 s |

Robustness sweep (handicap on N1 for on-set, N2 for off-set minterms; warm start from the previous solution):

| C (fF) | converged | iterations | finger steps | fingers |
|---|---|---|---|---|
| 0.10 | yes | 1 | 0 | w=[5,1,1,1,1] threshold L/R=0/1 trim code L/R=0/0 |
| 0.20 | yes | 1 | 0 | w=[5,1,1,1,1] threshold L/R=0/1 trim code L/R=0/0 |
| 0.30 | yes | 5 | 5 | w=[6,1,1,1,1] threshold L/R=0/1 trim code L/R=0/0 |
| 0.50 | yes | 1 | 0 | w=[6,1,1,1,1] threshold L/R=0/1 trim code L/R=0/0 |
| 0.75 | no | 12 | 46 | w=[7,2,2,2,2] threshold L/R=0/2 trim code L/R=0/0 (no correct table after 12 iterations) |

G_L / G_R per minterm at tt (uS; DC, N5B = N6B = VDD, NT = VSS):

| ABCDE | f | G_L before | G_R before | G_L after | G_R after |
|---|---|---|---|---|---|
| 00000 | 0 | 0.0 | 1597.0 | 0.0 | 1756.7 |
| 00001 | 0 | 159.7 | 1437.3 | 159.7 | 1597.0 |
| 00010 | 0 | 159.7 | 1437.3 | 159.7 | 1597.0 |
| 00011 | 0 | 319.4 | 1277.6 | 319.4 | 1437.3 |
| 00100 | 0 | 159.7 | 1437.3 | 159.7 | 1597.0 |
| 00101 | 0 | 319.4 | 1277.6 | 319.4 | 1437.3 |
| 00110 | 0 | 319.4 | 1277.6 | 319.4 | 1437.3 |
| 00111 | 0 | 479.1 | 1117.9 | 479.1 | 1277.6 |
| 01000 | 0 | 159.7 | 1437.3 | 159.7 | 1597.0 |
| 01001 | 0 | 319.4 | 1277.6 | 319.4 | 1437.3 |
| 01010 | 0 | 319.4 | 1277.6 | 319.4 | 1437.3 |
| 01011 | 0 | 479.1 | 1117.9 | 479.1 | 1277.6 |
| 01100 | 0 | 319.4 | 1277.6 | 319.4 | 1437.3 |
| 01101 | 0 | 479.1 | 1117.9 | 479.1 | 1277.6 |
| 01110 | 0 | 479.1 | 1117.9 | 479.1 | 1277.6 |
| 01111 | 0 | 638.8 | 958.2 | 638.8 | 1117.9 |
| 10000 | 0 | 798.5 | 798.5 | 958.2 | 798.5 |
| 10001 | 1 | 958.2 | 638.8 | 1117.9 | 638.8 |
| 10010 | 1 | 958.2 | 638.8 | 1117.9 | 638.8 |
| 10011 | 1 | 1117.9 | 479.1 | 1277.6 | 479.1 |
| 10100 | 1 | 958.2 | 638.8 | 1117.9 | 638.8 |
| 10101 | 1 | 1117.9 | 479.1 | 1277.6 | 479.1 |
| 10110 | 1 | 1117.9 | 479.1 | 1277.6 | 479.1 |
| 10111 | 1 | 1277.6 | 319.4 | 1437.3 | 319.4 |
| 11000 | 1 | 958.2 | 638.8 | 1117.9 | 638.8 |
| 11001 | 1 | 1117.9 | 479.1 | 1277.6 | 479.1 |
| 11010 | 1 | 1117.9 | 479.1 | 1277.6 | 479.1 |
| 11011 | 1 | 1277.6 | 319.4 | 1437.3 | 319.4 |
| 11100 | 1 | 1117.9 | 479.1 | 1277.6 | 479.1 |
| 11101 | 1 | 1277.6 | 319.4 | 1437.3 | 319.4 |
| 11110 | 1 | 1277.6 | 319.4 | 1437.3 | 319.4 |
| 11111 | 1 | 1437.3 | 159.7 | 1597.0 | 159.7 |

ff corner check of the trained fingers (`scint-vote bench scv_tlff5_seed4_1 --corners ff`):

    ff (mos_ff 1.32 V -40 C): 32/32 correct, max clk->Y 247.6 ps

