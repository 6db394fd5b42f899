# Speed at tt_1p20V_27C

We give the CPU time of the table step, the stack solve and the settling model at tt_1p20V_27C, the last two against ngspice on the same states and changes. Every figure comes from one run with 2 workers on the CPUs 4, 5 (the affinity of the run). ngspice CPU is that of the child processes of each call (RUSAGE_CHILDREN), and Python CPU is `time.process_time` of the process that made the call. A figure over its budget is a finding of this report and does not fail the run.

The ratio is the measured figure over its budget, except in the two rows that compare the model with ngspice, where it is the model's CPU over that of ngspice.

| figure | measured | budget | ratio | within budget |
|---|---|---|---:|---|
| table step, most CPU of 9 tables | 46.7 s (lv_nmos w0.74u l0.15u ng1) | 20 s a table | 2.33 | no |
| table size, largest of 9 | 14.3 MiB (lv_pmos w2.24u l0.13u ng2) | 15 MiB a table | 0.95 | yes |
| ngspice sessions a table | 1 | none given | | |
| table loads in one solve of the corner | 9, taking 7.7 s of its 9.1 s | none given | | |
| solve a state against a direct ngspice operating point | 7.09 ms against 51.1 ms a state | none given | 0.139 | |
| solve and state proof of every cell at this corner | 12.2 s | 2 min for every cell and corner | 0.10 | yes |
| settling model, CPU a change over 181 changes | 273 ms | 0.5 s a change | 0.55 | yes |
| settling model, most CPU of one change | 697 ms (sg13g2_mux2_1 A1 001 to 011) | none given | | |
| settling model against the ngspice transient | 273 ms against 8.3 s a change | at most 0.1 | 0.0328 | yes |

The solve and state proof row adds the CPU of one `solve` of the corner, table loads included, to that of the ngspice operating points. Its budget holds every corner together, so the figures of the corners add. The settling budget is a sum over the changes of both corners and netlists, so it is held by the CPU a change over all of them, and the change that takes most is given beside it. The per-state row times `stack.solve_state` alone, with the tables loaded beforehand, against the state proof's ngspice sessions, one a cell, whose CPU includes starting ngspice and loading the models. The settling rows time `settle.settle_transition` of every change that make settle runs (181 changes), with the DC solves of its states left out, against the settling proof's transients of the same changes, every span that a transient tried included.

## Device tables

Every table of the corner was built afresh into `build/bench/tt_1p20V_27C/`, in a pool of 2 workers, and `build/tables/` was neither read nor written. The solve and the settling model of this report read these tables.

| device type | grid points | ngspice sessions | ngspice CPU | Python CPU | CPU | stored |
|---|---:|---:|---:|---:|---:|---:|
| lv_pmos w1.12u l0.13u ng1 | 348,133 | 1 | 37.7 s | 5.9 s | 43.6 s | 14.2 MiB |
| lv_nmos w0.74u l0.13u ng1 | 348,133 | 1 | 37.7 s | 5.3 s | 43.1 s | 13.6 MiB |
| lv_pmos w2.24u l0.13u ng2 | 348,133 | 1 | 39.6 s | 6.3 s | 45.9 s | 14.3 MiB |
| lv_nmos w1.48u l0.13u ng2 | 348,133 | 1 | 38.3 s | 5.7 s | 44.0 s | 13.6 MiB |
| lv_pmos w1.12u l0.15u ng1 | 348,133 | 1 | 40.1 s | 5.5 s | 45.6 s | 14.0 MiB |
| lv_nmos w0.74u l0.15u ng1 | 348,133 | 1 | 40.9 s | 5.7 s | 46.7 s | 13.5 MiB |
| lv_pmos w1u l0.13u ng1 | 348,133 | 1 | 38.2 s | 5.7 s | 44.0 s | 14.2 MiB |
| lv_pmos w0.84u l0.13u ng1 | 348,133 | 1 | 39.3 s | 5.6 s | 44.9 s | 14.1 MiB |
| lv_nmos w0.55u l0.13u ng1 | 348,133 | 1 | 38.6 s | 6.0 s | 44.6 s | 13.5 MiB |

## Cells

| cell | states | solve CPU | ngspice operating points CPU | changes | settling model CPU | ngspice transient CPU |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nand3_1 | 8 | 43.5 ms | 361 ms | 25 | 5.9 s | 178.3 s |
| sg13g2_nor4_2 | 16 | 115 ms | 380 ms | 64 | 16.5 s | 609.2 s |
| sg13g2_a21oi_1 | 8 | 50.3 ms | 307 ms | 24 | 5.5 s | 129.0 s |
| sg13g2_o21ai_1 | 8 | 47.1 ms | 331 ms | 24 | 5.0 s | 118.4 s |
| sg13g2_mux2_1 | 8 | 95.2 ms | 373 ms | 24 | 10.7 s | 345.3 s |
| sg13g2_xor2_1 | 4 | 39.2 ms | 408 ms | 8 | 3.6 s | 87.2 s |
| sg13g2_inv_1 | 2 | 5.55 ms | 296 ms | 2 | 283 ms | 2.6 s |
| sg13g2_buf_1 | 2 | 10.9 ms | 330 ms | 2 | 434 ms | 4.0 s |
| sg13g2_nand2_1 | 4 | 18.3 ms | 282 ms | 8 | 1.5 s | 31.1 s |

Written by `python -m stackleak.cli bench --corner tt_1p20V_27C -j 2` at commit c7227c4.
