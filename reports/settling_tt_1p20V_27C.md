# Settling at tt_1p20V_27C

We give the settling time t90 of every internal net after every single-input change of the characterised cells (mos_tt, 1.2 V, 27 °C), from the transient solver on the device tables. Each input ramps rail to rail in 50 ps from 100 ps, and t90 is the last time the net is outside a band around its final DC value, from the 50 % point of the ramp. The band is 10 % of the net's DC excursion and never under 1 mV. A net has a figure where its largest departure from the final DC value reaches 10 mV. The CSV file beside this report holds every figure of the model under the header `cell,input,from,to,net,dc_before_V,dc_after_V,peak_V,t90_s,slope_s_per_V`. The last line of this report names the command and commit that wrote both.

The proof ran `decks/cell_settling.sp` in ngspice for every change of the model. Each t90 must agree with the reference within 5 %, and the final DC value of each net with a figure within 5 % of the reference band. Model and reference must agree on whether a figure is due, unless the smaller peak departure is within 5 % of 10 mV.

| cell | changes | nets with a figure | nets without | changes proved | figures proved | misses | worst t90 error | worst DC error |
|---|---:|---:|---:|---:|---:|---:|---|---|
| sg13g2_nand3_1 | 25 | 73 | 2 | 25 | 73 | 0 | sg13g2_nand3_1 A 111 to 011 net2: 39.33 ps against 40.32 ps (-2.46 %) | sg13g2_nand3_1 B 000 to 010 net2: 208.218 mV against 208.224 mV, 0.00855 of its bound |
| sg13g2_nor4_2 | 64 | 216 | 40 | 64 | 216 | 0 | sg13g2_nor4_2 A 1111 to 0111 net2: 9.343 us against 9.433 us (-0.95 %) | sg13g2_nor4_2 B 1101 to 1001 net1: 1010.01 mV against 1010.01 mV, 0.0251 of its bound |
| sg13g2_a21oi_1 | 24 | 68 | 4 | 24 | 68 | 0 | sg13g2_a21oi_1 A1 011 to 111 net1: 31.61 ps against 31.97 ps (-1.15 %) | sg13g2_a21oi_1 A1 000 to 100 net1: 1030.94 mV against 1030.94 mV, 0.000179 of its bound |
| sg13g2_o21ai_1 | 24 | 68 | 4 | 24 | 68 | 0 | sg13g2_o21ai_1 B1 101 to 100 net1: 31.31 ps against 31.75 ps (-1.37 %) | sg13g2_o21ai_1 A1 011 to 111 net14: 1165.49 mV against 1165.49 mV, 0.00032 of its bound |
| sg13g2_mux2_1 | 24 | 137 | 31 | 24 | 137 | 0 | sg13g2_mux2_1 S 100 to 101 net3: 29.97 ps against 30.3 ps (-1.07 %) | sg13g2_mux2_1 A1 000 to 010 net3: 1030.94 mV against 1030.94 mV, 0.000179 of its bound |
| sg13g2_xor2_1 | 8 | 40 | 0 | 8 | 40 | 0 | sg13g2_xor2_1 A 00 to 10 net3: 29.97 ps against 30.3 ps (-1.07 %) | sg13g2_xor2_1 A 11 to 01 net3: 1030.94 mV against 1030.94 mV, 0.000171 of its bound |
| sg13g2_inv_1 | 2 | 2 | 0 | 2 | 2 | 0 | sg13g2_inv_1 A 0 to 1 Y: 24.63 ps against 24.98 ps (-1.38 %) | sg13g2_inv_1 A 1 to 0 Y: 1200 mV against 1200 mV, 1.48e-13 of its bound |
| sg13g2_buf_1 | 2 | 4 | 0 | 2 | 4 | 0 | sg13g2_buf_1 A 0 to 1 net1: 53.12 ps against 53.46 ps (-0.64 %) | sg13g2_buf_1 A 1 to 0 net1: 1200 mV against 1200 mV, 7.22e-12 of its bound |
| sg13g2_nand2_1 | 8 | 16 | 0 | 8 | 16 | 0 | sg13g2_nand2_1 A 11 to 01 net1: 28.95 ps against 29.4 ps (-1.54 %) | sg13g2_nand2_1 A 00 to 10 net1: 1030.94 mV against 1030.94 mV, 0.000179 of its bound |

The worst t90 error is sg13g2_nand3_1 A 111 to 011 net2: 39.33 ps against 40.32 ps (-2.46 %). The worst final DC error is sg13g2_nor4_2 B 1101 to 1001 net1: 1010.01 mV against 1010.01 mV, 0.0251 of its bound.

For the same 181 changes the model took 63.6 s and ngspice 1822.5 s, each summed over its runs on one thread (ngspice with every span it tried).

## Self-check

The committed sample was rerun at reltol 1e-08 and vntol 1e-11 with a 2.5 ps edge step, and sg13g2_nand3_1 000 to 100 also at abstol 1e-16. Each t90 must agree with the normal run within 1 %.

34 figures, 0 missed; the worst is sg13g2_o21ai_1 B1 001 to 000 Y: 50.52 ps against 50.55 ps (-0.07 %).

## Misses

None.

## Longest settling

| cell | t90 | change | net |
|---|---:|---|---|
| sg13g2_nand3_1 | 309.8 us | sg13g2_nand3_1 A 100 to 000 | net3 |
| sg13g2_nor4_2 | 428.2 us | sg13g2_nor4_2 B 1001 to 1101 | net1 |
| sg13g2_a21oi_1 | 88.99 us | sg13g2_a21oi_1 A1 100 to 000 | net1 |
| sg13g2_o21ai_1 | 56.7 us | sg13g2_o21ai_1 B1 001 to 000 | net1 |
| sg13g2_mux2_1 | 88.99 us | sg13g2_mux2_1 A0 101 to 001 | net1 |
| sg13g2_xor2_1 | 51.15 us | sg13g2_xor2_1 B 01 to 00 | net3 |
| sg13g2_inv_1 | 27.87 ps | sg13g2_inv_1 A 1 to 0 | Y |
| sg13g2_buf_1 | 65.13 ps | sg13g2_buf_1 A 1 to 0 | net1 |
| sg13g2_nand2_1 | 88.99 us | sg13g2_nand2_1 A 10 to 00 | net1 |

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
