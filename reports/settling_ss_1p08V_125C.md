# Settling at ss_1p08V_125C

We give the settling time t90 of every internal net after every single-input change of the characterised cells (mos_ss, 1.08 V, 125 °C), from the transient solver on the device tables. Each input ramps rail to rail in 50 ps from 100 ps, and t90 is the last time the net is outside a band around its final DC value, from the 50 % point of the ramp. The band is 10 % of the net's DC excursion and never under 1 mV. A net has a figure where its largest departure from the final DC value reaches 10 mV. The CSV file beside this report holds every figure of the model under the header `cell,input,from,to,net,dc_before_V,dc_after_V,peak_V,t90_s,slope_s_per_V`. The last line of this report names the command and commit that wrote both.

The proof ran `decks/cell_settling.sp` in ngspice for every change of the model. Each t90 must agree with the reference within 5 %, and the final DC value of each net with a figure within 5 % of the reference band. Model and reference must agree on whether a figure is due, unless the smaller peak departure is within 5 % of 10 mV.

| cell | changes | nets with a figure | nets without | changes proved | figures proved | misses | worst t90 error | worst DC error |
|---|---:|---:|---:|---:|---:|---:|---|---|
| sg13g2_nand3_1 | 25 | 73 | 2 | 25 | 73 | 0 | sg13g2_nand3_1 A 111 to 011 net2: 50.3 ps against 51.26 ps (-1.88 %) | sg13g2_nand3_1 C 100 to 101 net2: 913.977 mV against 913.979 mV, 0.00613 of its bound |
| sg13g2_nor4_2 | 64 | 213 | 43 | 64 | 213 | 0 | sg13g2_nor4_2 B 0111 to 0011 net1: 923.4 ns against 931.6 ns (-0.88 %) | sg13g2_nor4_2 A 0110 to 1110 net1: 176.347 mV against 176.347 mV, 0.0135 of its bound |
| sg13g2_a21oi_1 | 24 | 68 | 4 | 24 | 68 | 0 | sg13g2_a21oi_1 A2 001 to 011 net1: 34.31 ps against 34.67 ps (-1.01 %) | sg13g2_a21oi_1 A1 000 to 100 net1: 913.977 mV against 913.978 mV, 0.000306 of its bound |
| sg13g2_o21ai_1 | 24 | 68 | 4 | 24 | 68 | 0 | sg13g2_o21ai_1 B1 101 to 100 net1: 36.82 ps against 37.21 ps (-1.06 %) | sg13g2_o21ai_1 A1 011 to 111 net14: 1044.94 mV against 1044.94 mV, 0.000208 of its bound |
| sg13g2_mux2_1 | 24 | 140 | 28 | 24 | 140 | 0 | sg13g2_mux2_1 S 100 to 101 net3: 34.31 ps against 34.66 ps (-1.01 %) | sg13g2_mux2_1 A0 001 to 101 net1: 913.977 mV against 913.978 mV, 0.000306 of its bound |
| sg13g2_xor2_1 | 8 | 40 | 0 | 8 | 40 | 0 | sg13g2_xor2_1 A 00 to 10 net3: 34.31 ps against 34.66 ps (-1.01 %) | sg13g2_xor2_1 A 11 to 01 net3: 913.977 mV against 913.978 mV, 0.000288 of its bound |
| sg13g2_inv_1 | 2 | 2 | 0 | 2 | 2 | 0 | sg13g2_inv_1 A 0 to 1 Y: 32.14 ps against 32.47 ps (-1.00 %) | sg13g2_inv_1 A 1 to 0 Y: 1080 mV against 1080 mV, 4.11e-14 of its bound |
| sg13g2_buf_1 | 2 | 4 | 0 | 2 | 4 | 0 | sg13g2_buf_1 A 0 to 1 net1: 77.2 ps against 77.57 ps (-0.48 %) | sg13g2_buf_1 A 1 to 0 net1: 1080 mV against 1080 mV, 2.88e-12 of its bound |
| sg13g2_nand2_1 | 8 | 16 | 0 | 8 | 16 | 0 | sg13g2_nand2_1 A 11 to 01 net1: 32.07 ps against 32.39 ps (-1.01 %) | sg13g2_nand2_1 A 00 to 10 net1: 913.977 mV against 913.979 mV, 0.000306 of its bound |

The worst t90 error is sg13g2_nand3_1 A 111 to 011 net2: 50.3 ps against 51.26 ps (-1.88 %). The worst final DC error is sg13g2_nor4_2 A 0110 to 1110 net1: 176.347 mV against 176.347 mV, 0.0135 of its bound.

For the same 181 changes the model took 63.0 s and ngspice 1087.6 s, each summed over its runs on one thread (ngspice with every span it tried).

## Self-check

The committed sample was rerun at reltol 1e-08 and vntol 1e-11 with a 2.5 ps edge step, and sg13g2_nand3_1 000 to 100 also at abstol 1e-16. Each t90 must agree with the normal run within 1 %.

34 figures, 0 missed; the worst is sg13g2_o21ai_1 B1 001 to 000 net14: 64.8 ps against 64.85 ps (-0.09 %).

## Misses

None.

## Longest settling

| cell | t90 | change | net |
|---|---:|---|---|
| sg13g2_nand3_1 | 37.82 us | sg13g2_nand3_1 A 100 to 000 | net3 |
| sg13g2_nor4_2 | 12.57 us | sg13g2_nor4_2 D 1100 to 1101 | net3 |
| sg13g2_a21oi_1 | 11.22 us | sg13g2_a21oi_1 A1 100 to 000 | net1 |
| sg13g2_o21ai_1 | 5.584 us | sg13g2_o21ai_1 B1 001 to 000 | net1 |
| sg13g2_mux2_1 | 11.22 us | sg13g2_mux2_1 A1 010 to 000 | net3 |
| sg13g2_xor2_1 | 6.524 us | sg13g2_xor2_1 B 01 to 00 | net3 |
| sg13g2_inv_1 | 36.58 ps | sg13g2_inv_1 A 1 to 0 | Y |
| sg13g2_buf_1 | 93.03 ps | sg13g2_buf_1 A 1 to 0 | net1 |
| sg13g2_nand2_1 | 11.22 us | sg13g2_nand2_1 A 10 to 00 | net1 |

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
