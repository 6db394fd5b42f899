# Speed at ss_1p08V_125C

We give the CPU time of the table step, the stack solve and the settling model at ss_1p08V_125C, the last two against ngspice on the same states and changes. Every figure comes from one run with 2 workers on the CPUs 0, 1 (the affinity of the run). ngspice CPU is that of the child processes of each call (RUSAGE_CHILDREN), and Python CPU is `time.process_time` of the process that made the call. A figure over its budget is a finding of this report and does not fail the run.

The ratio is the measured figure over its budget, except in the two rows that compare the model with ngspice, where it is the model's CPU over that of ngspice.

| figure | measured | budget | ratio | within budget |
|---|---|---|---:|---|
| table step, most CPU of 9 tables | 40.4 s (lv_pmos w1.12u l0.13u ng1) | 20 s a table | 2.02 | no |
| table size, largest of 9 | 12.9 MiB (lv_pmos w2.24u l0.13u ng2) | 15 MiB a table | 0.86 | yes |
| ngspice sessions a table | 1 | none given | | |
| table loads in one solve of the corner | 9, taking 5.6 s of its 6.7 s | none given | | |
| solve a state against a direct ngspice operating point | 5.91 ms against 47.2 ms a state | none given | 0.125 | |
| solve and state proof of every cell at this corner | 9.5 s | 2 min for every cell and corner | 0.08 | yes |
| settling model, CPU a change over 181 changes | 230 ms | 0.5 s a change | 0.46 | yes |
| settling model, most CPU of one change | 540 ms (sg13g2_mux2_1 S 100 to 101) | none given | | |
| settling model against the ngspice transient | 230 ms against 6.1 s a change | at most 0.1 | 0.0377 | yes |

The solve and state proof row adds the CPU of one `solve` of the corner, table loads included, to that of the ngspice operating points. Its budget holds every corner together, so the figures of the corners add. The settling budget is a sum over the changes of both corners and netlists, so it is held by the CPU a change over all of them, and the change that takes most is given beside it. The per-state row times `stack.solve_state` alone, with the tables loaded beforehand, against the state proof's ngspice sessions, one a cell, whose CPU includes starting ngspice and loading the models. The settling rows time `settle.settle_transition` of every change that make settle runs (181 changes), with the DC solves of its states left out, against the settling proof's transients of the same changes, every span that a transient tried included.

## Device tables

Every table of the corner was built afresh into `build/bench/ss_1p08V_125C/`, in a pool of 2 workers, and `build/tables/` was neither read nor written. The solve and the settling model of this report read these tables.

| device type | grid points | ngspice sessions | ngspice CPU | Python CPU | CPU | stored |
|---|---:|---:|---:|---:|---:|---:|
| lv_pmos w1.12u l0.13u ng1 | 315,875 | 1 | 35.0 s | 5.3 s | 40.4 s | 12.9 MiB |
| lv_nmos w0.74u l0.13u ng1 | 315,875 | 1 | 33.8 s | 5.3 s | 39.1 s | 12.8 MiB |
| lv_pmos w2.24u l0.13u ng2 | 315,875 | 1 | 34.0 s | 5.0 s | 39.0 s | 12.9 MiB |
| lv_nmos w1.48u l0.13u ng2 | 315,875 | 1 | 34.6 s | 5.0 s | 39.6 s | 12.8 MiB |
| lv_pmos w1.12u l0.15u ng1 | 315,875 | 1 | 34.4 s | 5.1 s | 39.5 s | 12.9 MiB |
| lv_nmos w0.74u l0.15u ng1 | 315,875 | 1 | 33.4 s | 5.0 s | 38.4 s | 12.7 MiB |
| lv_pmos w1u l0.13u ng1 | 315,875 | 1 | 34.3 s | 5.1 s | 39.4 s | 12.9 MiB |
| lv_pmos w0.84u l0.13u ng1 | 315,875 | 1 | 31.4 s | 5.0 s | 36.4 s | 12.9 MiB |
| lv_nmos w0.55u l0.13u ng1 | 315,875 | 1 | 31.8 s | 5.2 s | 37.0 s | 12.7 MiB |

## Cells

| cell | states | solve CPU | ngspice operating points CPU | changes | settling model CPU | ngspice transient CPU |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nand3_1 | 8 | 40.6 ms | 344 ms | 25 | 5.8 s | 145.6 s |
| sg13g2_nor4_2 | 16 | 103 ms | 341 ms | 64 | 13.8 s | 426.7 s |
| sg13g2_a21oi_1 | 8 | 45.8 ms | 302 ms | 24 | 4.3 s | 80.6 s |
| sg13g2_o21ai_1 | 8 | 34.7 ms | 287 ms | 24 | 3.9 s | 88.1 s |
| sg13g2_mux2_1 | 8 | 68.9 ms | 349 ms | 24 | 8.6 s | 280.0 s |
| sg13g2_xor2_1 | 4 | 31.1 ms | 355 ms | 8 | 3.0 s | 54.6 s |
| sg13g2_inv_1 | 2 | 5.71 ms | 262 ms | 2 | 211 ms | 2.8 s |
| sg13g2_buf_1 | 2 | 8.67 ms | 319 ms | 2 | 388 ms | 4.3 s |
| sg13g2_nand2_1 | 4 | 16.7 ms | 270 ms | 8 | 1.6 s | 21.9 s |

Written by `python -m stackleak.cli bench --corner ss_1p08V_125C -j 2` at commit c7227c4.
