# Standby leakage at tt_1p20V_27C

We list the leakage of every input state of the characterised cells, taken from the model results in `build/results/tt_1p20V_27C` (mos_tt, 1.2 V, 27 °C). The total is VDD times the standby current of equation 6 of "Gate Leakage Reduction for Scaled Devices Using Transistor Stacking", and it is the `value` of the state's `leakage_power` group in the library. To split the total, the current is traced to its sinks (VSS or an input held low), and each part is tagged by the last gate oxide (gate-source, gate-drain or gate-body) or junction it crossed. Current that crossed neither is channel current. The gate ratio is the sum of the three gate parts over the total.

Rank 1 is the least total. Ranks follow the unrounded totals, and states with exactly equal totals are ranked in table order, which is input vector order with the first input as the most significant bit. Under each table the states are also listed by gate leakage, least first, because Tables III and IV of the same paper rank input vectors both ways. Figures carry 6 significant digits.

The CSV file beside this report holds the same rows under the header `cell,when,total_pW,channel_pA,igs_pA,igd_pA,igb_pA,junction_pA,gate_ratio,rank`. The last line of this report names the command and commit that wrote both.

## sg13g2_nand3_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A&!B&!C` | 67.6182 | 1.99262 | 26.7667 | 27.5855 | 2.13194e-09 | 0.00364176 | 0.964573 | 5 |
| `!A&!B&C` | 72.6476 | 3.56205 | 28.0776 | 28.8964 | 2.75658e-09 | 0.00356009 | 0.941103 | 6 |
| `!A&B&!C` | 50.8938 | 0.0229372 | 20.7853 | 21.599 | 1.79534e-09 | 0.00422969 | 0.999359 | 3 |
| `!A&B&C` | 92.046 | 17.1058 | 29.3884 | 30.2073 | 3.38123e-09 | 0.00351056 | 0.776947 | 7 |
| `A&!B&!C` | 47.6393 | 3.49323 | 17.8453 | 18.3581 | 1.42129e-09 | 0.00282339 | 0.911937 | 2 |
| `A&!B&C` | 64.9225 | 15.3444 | 19.1568 | 19.5984 | 2.04594e-09 | 0.00256525 | 0.716333 | 4 |
| `A&B&!C` | 39.964 | 15.0512 | 8.92551 | 9.3225 | 7.10647e-10 | 0.00409243 | 0.547933 | 1 |
| `A&B&C` | 256.337 | 148.734 | 30.6997 | 33.6369 | 4.00587e-09 | 0.543634 | 0.301181 | 8 |

The least leakage is 39.964 pW at `A&B&!C`. The largest total is 6.41 times the least.

By gate leakage, least first: `A&B&!C`, `A&!B&!C`, `A&!B&C`, `!A&B&!C`, `!A&!B&!C`, `!A&!B&C`, `!A&B&C`, `A&B&C`.

## sg13g2_nor4_2

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A&!B&!C&!D` | 341.1 | 136.842 | 70.4151 | 76.966 | 5.55982e-09 | 0.0274367 | 0.518491 | 16 |
| `!A&!B&!C&D` | 298.306 | 99.1538 | 73.5569 | 75.515 | 6.87977e-09 | 0.362375 | 0.599674 | 15 |
| `!A&!B&C&!D` | 235.938 | 83.0386 | 56.1198 | 57.2997 | 5.48982e-09 | 0.156768 | 0.576861 | 14 |
| `!A&!B&C&D` | 217.565 | 25.4983 | 76.74 | 78.6981 | 8.19972e-09 | 0.367457 | 0.857334 | 13 |
| `!A&B&!C&!D` | 191.465 | 80.8197 | 38.7069 | 39.789 | 4.09986e-09 | 0.238679 | 0.49197 | 10 |
| `!A&B&!C&D` | 184.051 | 6.0488 | 72.5066 | 74.4536 | 7.84581e-09 | 0.367029 | 0.958169 | 8 |
| `!A&B&C&!D` | 173.301 | 24.3967 | 59.265 | 60.5782 | 6.80976e-09 | 0.177531 | 0.829839 | 6 |
| `!A&B&C&D` | 212.214 | 14.6839 | 79.9157 | 81.8738 | 9.51966e-09 | 0.371471 | 0.914867 | 11 |
| `A&!B&!C&!D` | 148.057 | 79.4165 | 21.3083 | 22.3338 | 2.70991e-09 | 0.322223 | 0.353719 | 3 |
| `A&!B&!C&D` | 148.574 | 0.253085 | 60.6203 | 62.5755 | 6.85407e-09 | 0.363096 | 0.995023 | 4 |
| `A&!B&C&!D` | 140.943 | 5.65295 | 55.0777 | 56.5173 | 6.46239e-09 | 0.204874 | 0.950126 | 2 |
| `A&!B&C&D` | 189.608 | 2.68757 | 76.4953 | 78.4481 | 9.22928e-09 | 0.375813 | 0.980612 | 9 |
| `A&B&!C&!D` | 130.876 | 23.9708 | 41.8145 | 43.0216 | 5.4198e-09 | 0.256819 | 0.777858 | 1 |
| `A&B&!C&D` | 174.323 | 0.169396 | 71.3899 | 73.3466 | 8.81256e-09 | 0.362903 | 0.996336 | 7 |
| `A&B&C&!D` | 168.824 | 14.2763 | 62.4265 | 63.7935 | 8.1297e-09 | 0.190566 | 0.89717 | 5 |
| `A&B&C&D` | 214.572 | 10.2985 | 83.0892 | 85.0473 | 1.08396e-08 | 0.375316 | 0.940307 | 12 |

The least leakage is 130.876 pW at `A&B&!C&!D`. The largest total is 2.61 times the least.

By gate leakage, least first: `A&!B&!C&!D`, `!A&B&!C&!D`, `A&B&!C&!D`, `A&!B&C&!D`, `!A&!B&C&!D`, `!A&B&C&!D`, `A&!B&!C&D`, `A&B&C&!D`, `A&B&!C&D`, `!A&B&!C&D`, `!A&!B&!C&!D`, `!A&!B&!C&D`, `A&!B&C&D`, `!A&!B&C&D`, `!A&B&C&D`, `A&B&C&D`.

## sg13g2_a21oi_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A1&!A2&!B1` | 91.0144 | 20.6679 | 26.7663 | 28.404 | 2.13194e-09 | 0.00707065 | 0.727406 | 2 |
| `!A1&!A2&B1` | 128.271 | 49.578 | 28.0772 | 29.0562 | 2.75658e-09 | 0.181212 | 0.534493 | 5 |
| `!A1&A2&!B1` | 110.413 | 34.2116 | 28.0772 | 29.7149 | 2.75658e-09 | 0.00702111 | 0.628101 | 4 |
| `!A1&A2&B1` | 131.418 | 49.5779 | 29.3884 | 30.3675 | 3.38123e-09 | 0.181212 | 0.545641 | 7 |
| `A1&!A2&!B1` | 83.2893 | 32.4502 | 17.8455 | 19.106 | 1.42129e-09 | 0.00607581 | 0.532382 | 1 |
| `A1&!A2&B1` | 131.418 | 49.5779 | 29.3884 | 30.3675 | 3.38123e-09 | 0.181212 | 0.545641 | 6 |
| `A1&A2&!B1` | 148.733 | 81.5248 | 20.5604 | 21.757 | 2.67058e-09 | 0.101892 | 0.341423 | 8 |
| `A1&A2&B1` | 99.5036 | 20.3185 | 30.7127 | 31.7047 | 4.00587e-09 | 0.183866 | 0.752744 | 3 |

The least leakage is 83.2893 pW at `A1&!A2&!B1`. The largest total is 1.79 times the least.

By gate leakage, least first: `A1&!A2&!B1`, `A1&A2&!B1`, `!A1&!A2&!B1`, `!A1&!A2&B1`, `!A1&A2&!B1`, `A1&!A2&B1`, `!A1&A2&B1`, `A1&A2&B1`.

## sg13g2_o21ai_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A1&!A2&!B1` | 81.2261 | 8.21386 | 29.326 | 30.1451 | 2.27149e-09 | 0.00357837 | 0.878599 | 1 |
| `!A1&!A2&B1` | 98.1577 | 41.872 | 19.5524 | 20.3704 | 1.51433e-09 | 0.0033348 | 0.488064 | 2 |
| `!A1&A2&!B1` | 114.383 | 23.4996 | 35.4985 | 36.3173 | 3.39482e-09 | 0.00352974 | 0.753427 | 4 |
| `!A1&A2&B1` | 171.933 | 57.6148 | 41.6712 | 43.6293 | 4.51814e-09 | 0.3624 | 0.595351 | 8 |
| `A1&!A2&!B1` | 114.383 | 23.4996 | 35.4985 | 36.3173 | 3.39482e-09 | 0.00352974 | 0.753427 | 3 |
| `A1&!A2&B1` | 144.212 | 54.3869 | 31.9779 | 33.5515 | 3.76098e-09 | 0.260079 | 0.545277 | 6 |
| `A1&A2&!B1` | 129.197 | 23.4996 | 41.6712 | 42.4901 | 4.51814e-09 | 0.00352974 | 0.7817 | 5 |
| `A1&A2&B1` | 163.536 | 38.2371 | 47.86 | 49.8181 | 5.64147e-09 | 0.364497 | 0.716747 | 7 |

The least leakage is 81.2261 pW at `!A1&!A2&!B1`. The largest total is 2.12 times the least.

By gate leakage, least first: `!A1&!A2&B1`, `!A1&!A2&!B1`, `A1&!A2&B1`, `A1&!A2&!B1`, `!A1&A2&!B1`, `A1&A2&!B1`, `!A1&A2&B1`, `A1&A2&B1`.

## sg13g2_mux2_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A0&!A1&!S` | 223.778 | 81.8799 | 50.59 | 53.8209 | 5.08967e-09 | 0.190921 | 0.559899 | 2 |
| `!A0&!A1&S` | 258.372 | 109.64 | 51.0014 | 54.3457 | 5.47017e-09 | 0.322955 | 0.48928 | 6 |
| `!A0&A1&!S` | 218.557 | 93.6622 | 42.7124 | 45.5661 | 4.45829e-09 | 0.189926 | 0.484699 | 1 |
| `!A0&A1&S` | 277.839 | 139.742 | 44.2397 | 47.1823 | 4.91806e-09 | 0.369242 | 0.394855 | 8 |
| `A0&!A1&!S` | 243.245 | 111.981 | 43.8283 | 46.6575 | 4.53756e-09 | 0.237208 | 0.446393 | 4 |
| `A0&!A1&S` | 253.151 | 121.423 | 43.1238 | 46.0909 | 4.83879e-09 | 0.32196 | 0.4229 | 5 |
| `A0&A1&!S` | 236.693 | 85.726 | 54.0057 | 57.1813 | 5.87285e-09 | 0.330942 | 0.563703 | 3 |
| `A0&A1&S` | 271.287 | 113.486 | 54.4171 | 57.7061 | 6.25335e-09 | 0.462976 | 0.495961 | 7 |

The least leakage is 218.557 pW at `!A0&A1&!S`. The largest total is 1.27 times the least.

By gate leakage, least first: `!A0&A1&!S`, `A0&!A1&S`, `A0&!A1&!S`, `!A0&A1&S`, `!A0&!A1&!S`, `!A0&!A1&S`, `A0&A1&!S`, `A0&A1&S`.

## sg13g2_xor2_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A&!B` | 195.49 | 72.8454 | 43.8346 | 46.042 | 4.01934e-09 | 0.186489 | 0.5517 | 3 |
| `!A&B` | 174.331 | 77.7318 | 32.6226 | 34.7543 | 2.95813e-09 | 0.167342 | 0.463785 | 2 |
| `A&!B` | 173.413 | 72.1719 | 35.0497 | 37.2123 | 3.66204e-09 | 0.0768137 | 0.500046 | 1 |
| `A&B` | 197.177 | 93.2297 | 34.3755 | 36.4434 | 4.48149e-09 | 0.265419 | 0.430997 | 4 |

The least leakage is 173.413 pW at `A&!B`. The largest total is 1.14 times the least.

By gate leakage, least first: `!A&B`, `A&B`, `A&!B`, `!A&!B`.

## sg13g2_inv_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A` | 42.9266 | 17.1058 | 8.92197 | 9.74083 | 7.10646e-10 | 0.00351056 | 0.521713 | 1 |
| `A` | 85.4458 | 49.5781 | 10.2332 | 11.2123 | 1.33529e-09 | 0.181212 | 0.301181 | 2 |

The least leakage is 42.9266 pW at `!A`. The largest total is 1.99 times the least.

By gate leakage, least first: `!A`, `A`.

## sg13g2_buf_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A` | 115.715 | 61.2118 | 16.7202 | 18.3134 | 1.86025e-09 | 0.183851 | 0.363309 | 2 |
| `A` | 107.79 | 56.4998 | 15.8203 | 17.3667 | 1.6161e-09 | 0.138183 | 0.369463 | 1 |

The least leakage is 107.79 pW at `A`. The largest total is 1.07 times the least.

By gate leakage, least first: `A`, `!A`.

## sg13g2_nand2_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A&!B` | 48.0878 | 3.56205 | 17.8443 | 18.6632 | 1.42129e-09 | 0.00356009 | 0.911023 | 2 |
| `!A&B` | 67.4863 | 17.1058 | 19.1552 | 19.9741 | 2.04594e-09 | 0.00351056 | 0.695773 | 3 |
| `A&!B` | 40.3627 | 15.3444 | 8.92353 | 9.36513 | 7.10646e-10 | 0.00256525 | 0.543729 | 1 |
| `A&B` | 170.892 | 99.1562 | 20.4665 | 22.4246 | 2.67058e-09 | 0.362424 | 0.301181 | 4 |

The least leakage is 40.3627 pW at `A&!B`. The largest total is 4.23 times the least.

By gate leakage, least first: `A&!B`, `!A&!B`, `!A&B`, `A&B`.

Written by `python -m stackleak.cli lib -j 4` at commit c7227c4.
