# State proof at ss_1p08V_125C

The model results in `build/results/ss_1p08V_125C` were compared with ngspice operating points of `decks/cell_states.sp` (mos_ss, 1.08 V, 125 °C, reltol 1e-05, abstol 1e-15, vntol 1e-09, gmin 1e-15). Total leakage must agree within 5 % or 10 pA, whichever is larger. Every internal node must agree within 5 % of its distance to the nearest rail, or 50 µV where that distance is under 1 mV. The gate ratio (gate current over total leakage) must agree within 5 % of the reference ratio, or 0.005 where the reference ratio is under 0.1. The model's leakage components must add up to its own total within 0.1 %. Errors are given as a fraction of their bound, so 1.00 is the limit.

The model's gate part counts current by the last oxide it crossed, while the reference sums the magnitude of each device's gate terminal current (PSP `ige`). The two differ by current that crosses an oxide and then a junction, which the model counts as junction current, and by current that crosses two oxides (from an input held high through a net into an input held low), which the reference counts at both. The worst ratio error in the table below shows how far apart they are.

The model's least-leakage state must be the reference's, or lie within the leakage bound of the reference's least. Every pair of states whose reference leakages differ by more than the sum of their two leakage bounds must be in the same order in the model.

| cell | states | pass | miss | worst leakage error | worst node error | worst ratio error | worst sum error | ranking |
|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | 8 | 8 | 0 | 9.99e-06 at 101 (-8.65e-05 %, -9.99e-05 pA) | 0.000159 at 101, net2 (-1.32 µV) | 0.0231 at 010 (0.349 against 0.3495) | 1.85e-06 at 000 (-1.9e-07 %) | least 000 in both, 20 pairs, 0 misordered |
| sg13g2_nor4_2 | 16 | 16 | 0 | 1.24e-05 at 1011 (-6.18e-05 %, -0.000254 pA) | 7.66e-05 at 1110, net1 (+0.675 µV) | 0.00137 at 1101 (0.07953 against 0.07954) | 1.25e-07 at 0111 (-1.2e-08 %) | least 1111 in both, 104 pairs, 0 misordered |
| sg13g2_a21oi_1 | 8 | 8 | 0 | 8.66e-06 at 100 (-4.33e-05 %, -0.000102 pA) | 0.000159 at 100, net1 (-1.32 µV) | 6.48e-06 at 110 (0.008788 against 0.008788) | 5.3e-07 at 000 (-5.3e-08 %) | least 000 in both, 24 pairs, 0 misordered |
| sg13g2_o21ai_1 | 8 | 8 | 0 | 1.05e-05 at 110 (+5.27e-05 %, +0.00012 pA) | 7.09e-05 at 001, net1 (-0.676 µV) | 1.22e-05 at 000 (0.1884 against 0.1884) | 6.06e-07 at 110 (+6.1e-08 %) | least 000 in both, 25 pairs, 0 misordered |
| sg13g2_mux2_1 | 8 | 8 | 0 | 1.92e-06 at 010 (-9.58e-06 %, -7.28e-05 pA) | 0.000159 at 101, net1 (-1.32 µV) | 3.82e-06 at 100 (0.02128 against 0.02128) | 1.77e-07 at 100 (-1.8e-08 %) | least 000 in both, 23 pairs, 0 misordered |
| sg13g2_xor2_1 | 4 | 4 | 0 | 4.2e-06 at 01 (-2.1e-05 %, -0.000133 pA) | 0.000159 at 01, net3 (-1.32 µV) | 5.17e-06 at 11 (0.01211 against 0.01211) | 1.14e-07 at 00 (-1.1e-08 %) | least 00 in both, 5 pairs, 0 misordered |
| sg13g2_inv_1 | 2 | 2 | 0 | 2.86e-07 at 1 (+1.43e-06 %, +6.3e-06 pA) | 4.44e-12 at 0, Y (-2.22e-10 µV) | 2.78e-07 at 1 (0.009694 against 0.009694) | 2.1e-07 at 0 (-2.1e-08 %) | least 0 in both, 1 pair, 0 misordered |
| sg13g2_buf_1 | 2 | 2 | 0 | 1.99e-06 at 1 (+9.93e-06 %, +4.5e-05 pA) | 3.11e-10 at 0, net1 (+1.55e-08 µV) | 5.31e-07 at 1 (0.01978 against 0.01978) | 7.22e-08 at 1 (+7.2e-09 %) | least 1 in both, 1 pair, 0 misordered |
| sg13g2_nand2_1 | 4 | 4 | 0 | 1.02e-05 at 10 (-9.13e-05 %, -0.000102 pA) | 0.000159 at 10, net1 (-1.32 µV) | 4.58e-06 at 10 (0.0529 against 0.0529) | 6.96e-07 at 00 (+7e-08 %) | least 00 in both, 5 pairs, 0 misordered |

## Reference self-check

The first, middle and last state of every cell (25 states) were rerun with reltol 1e-06, abstol 1e-16 and vntol 1e-10. Leakage must agree within 1 %, the gate ratio within 1 %, and nodes within 1 % of their distance to the nearest rail, or 10 µV under 1 mV.

The worst agreement is 0.000 of its bound, at sg13g2_mux2_1 state 100 (gate ratio nominal 0.021281 tight 0.021281 bound 0.0002128). 0 of 137 figures missed.

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
