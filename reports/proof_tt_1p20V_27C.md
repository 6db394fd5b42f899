# State proof at tt_1p20V_27C

The model results in `build/results/tt_1p20V_27C` were compared with ngspice operating points of `decks/cell_states.sp` (mos_tt, 1.2 V, 27 °C, reltol 1e-05, abstol 1e-15, vntol 1e-09, gmin 1e-15). Total leakage must agree within 5 % or 10 pA, whichever is larger. Every internal node must agree within 5 % of its distance to the nearest rail, or 50 µV where that distance is under 1 mV. The gate ratio (gate current over total leakage) must agree within 5 % of the reference ratio, or 0.005 where the reference ratio is under 0.1. The model's leakage components must add up to its own total within 0.1 %. Errors are given as a fraction of their bound, so 1.00 is the limit.

The model's gate part counts current by the last oxide it crossed, while the reference sums the magnitude of each device's gate terminal current (PSP `ige`). The two differ by current that crosses an oxide and then a junction, which the model counts as junction current, and by current that crosses two oxides (from an input held high through a net into an input held low), which the reference counts at both. The worst ratio error in the table below shows how far apart they are.

The model's least-leakage state must be the reference's, or lie within the leakage bound of the reference's least. Every pair of states whose reference leakages differ by more than the sum of their two leakage bounds must be in the same order in the model.

The kit table typ_1p20V_25C is at 25 °C, 2 °C from this corner.

| cell | states | pass | miss | worst leakage error | worst node error | worst ratio error | worst sum error | ranking |
|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | 8 | 8 | 0 | 6.94e-06 at 111 (+3.47e-05 %, +7.41e-05 pA) | 0.000579 at 010, net3 (-6.02 µV) | 0.0049 at 010 (0.9994 against 0.9996) | 2.6e-06 at 000 (+2.6e-07 %) | least 110 in both, 16 pairs, 0 misordered |
| sg13g2_nor4_2 | 16 | 16 | 0 | 5.75e-05 at 1011 (+0.000364 %, +0.000575 pA) | 0.000363 at 1011, net3 (+1.3 µV) | 0.0478 at 1101 (0.9963 against 0.9987) | 1.34e-06 at 1010 (+1.3e-07 %) | least 1100 in both, 88 pairs, 0 misordered |
| sg13g2_a21oi_1 | 8 | 8 | 0 | 1.84e-05 at 111 (-0.000222 %, -0.000184 pA) | 0.000104 at 100, net1 (-0.881 µV) | 0.000704 at 110 (0.3414 against 0.3414) | 8.61e-07 at 001 (-8.6e-08 %) | least 100 in both, 14 pairs, 0 misordered |
| sg13g2_o21ai_1 | 8 | 8 | 0 | 1.86e-05 at 011 (-0.00013 %, -0.000186 pA) | 6.17e-05 at 001, net1 (-0.584 µV) | 0.000618 at 101 (0.5453 against 0.5453) | 6e-07 at 000 (-6e-08 %) | least 000 in both, 19 pairs, 0 misordered |
| sg13g2_mux2_1 | 8 | 8 | 0 | 7.63e-06 at 110 (-3.87e-05 %, -7.63e-05 pA) | 0.000104 at 010, net3 (-0.881 µV) | 0.000254 at 100 (0.4464 against 0.4464) | 4.76e-07 at 110 (+4.8e-08 %) | least 010 in both, 13 pairs, 0 misordered |
| sg13g2_xor2_1 | 4 | 4 | 0 | 5.57e-06 at 01 (-3.84e-05 %, -5.57e-05 pA) | 0.000104 at 01, net3 (-0.88 µV) | 0.000417 at 11 (0.431 against 0.431) | 4.43e-07 at 00 (-4.4e-08 %) | least 10 in both, 0 pairs, 0 misordered |
| sg13g2_inv_1 | 2 | 2 | 0 | 2.92e-06 at 1 (+4.1e-05 %, +2.92e-05 pA) | 8.97e-07 at 0, Y (-4.49e-05 µV) | 8.2e-06 at 1 (0.3012 against 0.3012) | 2.02e-05 at 0 (+2e-06 %) | least 0 in both, 1 pair, 0 misordered |
| sg13g2_buf_1 | 2 | 2 | 0 | 1.9e-06 at 0 (+1.97e-05 %, +1.9e-05 pA) | 2.47e-08 at 1, X (-1.24e-06 µV) | 4.1e-06 at 0 (0.3633 against 0.3633) | 6.17e-07 at 1 (+6.2e-08 %) | least 1 in both, 0 pairs, 0 misordered |
| sg13g2_nand2_1 | 4 | 4 | 0 | 5.37e-06 at 11 (+3.77e-05 %, +5.37e-05 pA) | 0.000104 at 10, net1 (-0.881 µV) | 5.28e-05 at 10 (0.5437 against 0.5437) | 4.59e-06 at 01 (+4.6e-07 %) | least 10 in both, 4 pairs, 0 misordered |

## Reference self-check

The first, middle and last state of every cell (25 states) were rerun with reltol 1e-06, abstol 1e-16 and vntol 1e-10. Leakage must agree within 1 %, the gate ratio within 1 %, and nodes within 1 % of their distance to the nearest rail, or 10 µV under 1 mV.

The worst agreement is 0.000 of its bound, at sg13g2_a21oi_1 state 111 (leakage nominal 82.92 pA tight 82.92 pA bound 0.8292 pA). 0 of 137 figures missed.

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
