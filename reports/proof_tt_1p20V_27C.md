# State proof at tt_1p20V_27C

The model results in `build/results/tt_1p20V_27C` were compared with ngspice operating points of `decks/cell_states.sp` (mos_tt, 1.2 V, 27 °C, reltol 1e-05, abstol 1e-15, vntol 1e-09, gmin 1e-15). Total leakage must agree within 5 % or 10 pA, whichever is larger. Every internal node must agree within 5 % of its distance to the nearest rail, or 50 µV where that distance is under 1 mV. Errors are given as a fraction of their bound, so 1.00 is the limit.

The kit table typ_1p20V_25C is at 25 °C, 2 °C from this corner.

| cell | states | pass | miss | worst leakage error | worst node error |
|---|---|---|---|---|---|
| sg13g2_nand3_1 | 8 | 8 | 0 | 1e-05 at 110 (+0.0003 %, +0.0001 pA) | 0.000593 at 110, net3 (+5.82 µV) |
| sg13g2_nor4_2 | 16 | 16 | 0 | 0.000141 at 1000 (-0.00114 %, -0.00141 pA) | 0.00168 at 1000, net3 (+19.1 µV) |

## Reference self-check

The first, middle and last state of every cell (6 states) were rerun with reltol 1e-06, abstol 1e-16 and vntol 1e-10. Leakage must agree within 1 % and nodes within 1 % of their distance to the nearest rail, or 10 µV under 1 mV.

The worst agreement is 0.000 of its bound, at sg13g2_nand3_1 state 000 (leakage nominal 56.35 pA tight 56.35 pA bound 0.5635 pA). 0 of 27 figures missed.

Written by `python -m stackleak.cli proof -j 8` at commit 12de96a.
