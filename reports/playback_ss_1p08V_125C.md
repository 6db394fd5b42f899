# Liberty playback at ss_1p08V_125C

OpenSTA read `build/lib/stackleak_sg13g2_ss_1p08V_125C.lib` and played every state of every cell through `sta/playback.tcl`. Each cell was linked in a wrapper of one instance, every input was held by `set_case_analysis`, and the leakage of the instance was taken from `report_power`. That power over VDD (1.08 V) was compared with the total leakage of the ngspice operating point of the same state in `build/runs/proof/ss_1p08V_125C/CELL/op/reference.json`. It must agree within 5 % or 10 pA, whichever is larger. Errors are given as a fraction of their bound, so 1.00 is the limit.

The macro cmp4 was played through its bus pins in all 256 vectors, and compared on the vectors that its last block proof ran, against the flat ngspice operating points of `build/runs/block/ss_1p08V_125C/op/reference.json`. The states column gives their number.

| cell | states | pass | miss | worst error |
|---|---|---|---|---|
| sg13g2_nand3_1 | 8 | 8 | 0 | 3.97e-05 at 111 (+0.000198 %, +0.00262 pA) |
| sg13g2_nor4_2 | 16 | 16 | 0 | 5.61e-05 at 0010 (+0.000281 %, +0.00332 pA) |
| sg13g2_a21oi_1 | 8 | 8 | 0 | 6.17e-05 at 110 (+0.000309 %, +0.0029 pA) |
| sg13g2_o21ai_1 | 8 | 8 | 0 | 2.79e-05 at 010 (-0.000139 %, -0.000317 pA) |
| sg13g2_mux2_1 | 8 | 8 | 0 | 4.92e-05 at 101 (+0.000246 %, +0.00248 pA) |
| sg13g2_xor2_1 | 4 | 4 | 0 | 4.57e-05 at 11 (+0.000229 %, +0.00262 pA) |
| sg13g2_inv_1 | 2 | 2 | 0 | 2.71e-05 at 0 (+0.00022 %, +0.000271 pA) |
| sg13g2_buf_1 | 2 | 2 | 0 | 4.5e-06 at 0 (-2.25e-05 %, -0.000118 pA) |
| sg13g2_nand2_1 | 4 | 4 | 0 | 2.59e-05 at 01 (+0.000204 %, +0.000259 pA) |
| cmp4 | 256 | 256 | 0 | 0.000294 at 00010001 (-0.00147 %, -0.199 pA) |

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
