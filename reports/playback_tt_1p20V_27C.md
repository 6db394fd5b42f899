# Liberty playback at tt_1p20V_27C

OpenSTA read `build/lib/stackleak_sg13g2_tt_1p20V_27C.lib` and played every state of every cell through `sta/playback.tcl`. Each cell was linked in a wrapper of one instance, every input was held by `set_case_analysis`, and the leakage of the instance was taken from `report_power`. That power over VDD (1.2 V) was compared with the total leakage of the ngspice operating point of the same state in `build/runs/proof/tt_1p20V_27C/CELL/op/reference.json`. It must agree within 5 % or 10 pA, whichever is larger. Errors are given as a fraction of their bound, so 1.00 is the limit.

The macro cmp4 was played through its bus pins in all 256 vectors, and compared on the vectors that its last block proof ran, against the flat ngspice operating points of `build/runs/block/tt_1p20V_27C/op/reference.json`. The states column gives their number.

| cell | states | pass | miss | worst error |
|---|---|---|---|---|
| sg13g2_nand3_1 | 8 | 8 | 0 | 1.33e-05 at 111 (-6.65e-05 %, -0.000142 pA) |
| sg13g2_nor4_2 | 16 | 16 | 0 | 5.85e-05 at 1101 (+0.000403 %, +0.000585 pA) |
| sg13g2_a21oi_1 | 8 | 8 | 0 | 2.2e-05 at 110 (+0.000178 %, +0.00022 pA) |
| sg13g2_o21ai_1 | 8 | 8 | 0 | 4.33e-05 at 110 (-0.000402 %, -0.000433 pA) |
| sg13g2_mux2_1 | 8 | 8 | 0 | 2.59e-05 at 010 (+0.000142 %, +0.000259 pA) |
| sg13g2_xor2_1 | 4 | 4 | 0 | 2.11e-05 at 11 (+0.000128 %, +0.000211 pA) |
| sg13g2_inv_1 | 2 | 2 | 0 | 2.92e-06 at 0 (+8.18e-05 %, +2.92e-05 pA) |
| sg13g2_buf_1 | 2 | 2 | 0 | 2.58e-06 at 0 (-2.67e-05 %, -2.58e-05 pA) |
| sg13g2_nand2_1 | 4 | 4 | 0 | 4e-05 at 11 (+0.000281 %, +0.0004 pA) |
| cmp4 | 256 | 256 | 0 | 6.63e-05 at 11111101 (-0.000331 %, -0.00933 pA) |

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
