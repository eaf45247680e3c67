# Post-layout report

Made by `make post-report MC_SAMPLES=50 MC_STAT_SAMPLES=25 MC_CHUNK=25 POST_VARIANTS="plain robust" MC_SEED=1 MC_TRIM=3` at commit 72dc7d3 (`make post-report-commit` with the same settings copies it
to reports/postlayout.md); flow/postlayout/report.sh writes it from what build/post holds. Extraction Magic 8.3.629
(flat, tap|cell|tap, `ext2spice cthresh 0`); benches `scint-vote bench` on the extracted netlist; method: docs/postlayout.md.
Variants: plain = trained from all-ones without handicap (schematic level); robust = committed fingers (handicap sweep).
Each Monte Carlo row states the samples it holds; a part not run says so. Netlist: the digest of the extracted netlist
every bench of that row ran on (x/sim.spice; flow/postlayout/netlist_digest.py, capacitors as a sorted set).
Transient settings of every bench: trap, maximum step 10 ps, vntol=1e-5 abstol=1e-10 (spec/scint.yaml).

## Truth table on the extracted netlist vs the Verilog model (32 minterms)

| cell | variant | fingers | netlist | tt | ss | ff |
|---|---|---|---|---|---|---|
| scv_tlff5_maj3_1 | plain | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=0/0 | 5f07cef52bb3bd3d | 22/32, max 493.0 ps | 22/32, max 793.8 ps | 22/32, max 321.6 ps |
| scv_tlff5_maj3_1 | robust | w=[1,1,1,1,1] threshold L/R=1/1 trim code L/R=3/0 | 5f07cef52bb3bd3d | 32/32, max 536.1 ps | 32/32, max 867.7 ps | 32/32, max 345.7 ps |
| scv_tlff5_seed4_1 | plain | w=[5,1,1,1,1] threshold L/R=0/1 trim code L/R=0/0 | bb45b3e1f16b9b83 | 28/32, max 534.4 ps | 28/32, max 859.3 ps | 28/32, max 345.5 ps |
| scv_tlff5_seed4_1 | robust | w=[7,1,1,1,1] threshold L/R=0/1 trim code L/R=1/0 | b2b53a1dae30c953 | 32/32, max 559.8 ps | 32/32, max 893.8 ps | 32/32, max 362.2 ps |

Simulation rate (transient bench, one minterm per deck): 0.55 0.64 0.54 0.69 minterm simulations/s.

## Monte Carlo, mos_tt_mismatch 1.2 V 25 C, on the extracted netlist

| cell | variant | samples | yield (32/32) | after trim | worst-minterm clk->Y mean / sigma / min / max (ps) | elapsed (s) | minterm sims/s |
|---|---|---:|---|---|---|---:|---:|
| scv_tlff5_maj3_1 | plain | 50 | 0/50 (0.0%) | 49/50 (98.0%) | 524.8 / 90.5 / 481.8 / 921.3 | 2644 | 1.91 |
| scv_tlff5_maj3_1 | robust | 50 | 49/50 (98.0%) | 50/50 (100.0%) | 553.9 / 42.5 / 506.9 / 780.7 | 900 | 1.85 |
| scv_tlff5_seed4_1 | plain | 50 | 4/50 (8.0%) | 45/50 (90.0%) | 570.1 / 78.7 / 507.8 / 803.3 | 4334 | 1.05 |
| scv_tlff5_seed4_1 | robust | 50 | 44/50 (88.0%) | 50/50 (100.0%) | 580.9 / 52.5 / 523.4 / 792.5 | 1026 | 1.78 |

After the per-sample trim search (each wrong sample moved one trim step at a time towards the side it lost, up
to MC_TRIM steps; the trim banks' after-fabrication tuning, docs/postlayout.md):

| cell | variant | yield after trim | worst-minterm clk->Y mean / sigma / min / max (ps) | codes L/R of correct samples | passes |
|---|---|---|---|---|---:|
| scv_tlff5_maj3_1 | plain | 49/50 (98.0%) | 590.4 / 37.0 / 549.7 / 780.7 | 1/0=7 2/0=28 3/0=14 | 4 |
| scv_tlff5_maj3_1 | robust | 50/50 (100.0%) | 550.0 / 27.6 / 506.9 / 631.1 | 3/0=49 5/0=1 | 3 |
| scv_tlff5_seed4_1 | plain | 45/50 (90.0%) | 604.6 / 42.8 / 510.2 / 736.3 | 0/0=4 1/0=14 2/0=18 3/0=9 | 4 |
| scv_tlff5_seed4_1 | robust | 50/50 (100.0%) | 573.5 / 35.3 / 526.0 / 662.6 | 0/0=1 1/0=44 2/0=4 3/0=1 | 3 |

Global process variation plus mismatch (the kit's mos_tt_stat draws with the mismatch model, one sample per deck;
`--lib-suffix _stat_mismatch`, docs/postlayout.md):

| cell | variant | samples | yield (32/32) | after trim | worst-minterm clk->Y mean / sigma / min / max (ps) | elapsed (s) | minterm sims/s |
|---|---|---:|---|---|---|---:|---:|
| scv_tlff5_maj3_1 | plain | 25 | 0/25 (0.0%) | 22/25 (88.0%) | 540.5 / 99.2 / 415.6 / 866.5 | 2260 | 1.06 |
| scv_tlff5_maj3_1 | robust | 25 | 22/25 (88.0%) | 25/25 (100.0%) | 570.3 / 71.0 / 456.1 / 746.7 | 833 | 1.08 |
| scv_tlff5_seed4_1 | plain | 25 | 2/25 (8.0%) | 24/25 (96.0%) | 594.7 / 88.5 / 431.9 / 764.2 | 3798 | 0.51 |
| scv_tlff5_seed4_1 | robust | 25 | 24/25 (96.0%) | 25/25 (100.0%) | 569.6 / 54.0 / 456.4 / 668.6 | 1158 | 0.75 |

Wrong samples per minterm (before trim):

- scv_tlff5_maj3_1 plain:  00111=48 01011=48 01101=49 01110=48 10011=48 10101=50 10110=47 11001=50 11010=47 11100=48
- scv_tlff5_maj3_1 robust:  00111=1 01011=1 01101=1 10011=1 10101=1 10110=1 11001=1 11010=1 11100=1
- scv_tlff5_seed4_1 plain:  10001=46 10010=40 10100=40 11000=41
- scv_tlff5_seed4_1 robust:  10000=1 10001=3 10010=3 10100=3 11000=3

Histograms: build/post/scv_tlff5_maj3_1_mc.png build/post/scv_tlff5_seed4_1_mc.png 
