# Standby leakage at ss_1p08V_125C

We list the leakage of every input state of the characterised cells, taken from the model results in `build/results/ss_1p08V_125C` (mos_ss, 1.08 V, 125 °C). The total is VDD times the standby current of equation 6 of "Gate Leakage Reduction for Scaled Devices Using Transistor Stacking", and it is the `value` of the state's `leakage_power` group in the library. To split the total, the current is traced to its sinks (VSS or an input held low), and each part is tagged by the last gate oxide (gate-source, gate-drain or gate-body) or junction it crossed. Current that crossed neither is channel current. The gate ratio is the sum of the three gate parts over the total.

Rank 1 is the least total. Ranks follow the unrounded totals, and states with exactly equal totals are ranked in table order, which is input vector order with the first input as the most significant bit. Under each table the states are also listed by gate leakage, least first, because Tables III and IV of the same paper rank input vectors both ways. Figures carry 6 significant digits.

The CSV file beside this report holds the same rows under the header `cell,when,total_pW,channel_pA,igs_pA,igd_pA,igb_pA,junction_pA,gate_ratio,rank`. The last line of this report names the command and commit that wrote both.

## sg13g2_nand3_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A&!B&!C` | 37.1394 | 16.1563 | 8.63004 | 8.93526 | 1.13309e-09 | 0.666799 | 0.510792 | 1 |
| `!A&!B&C` | 48.1961 | 28.3781 | 7.6809 | 7.98611 | 1.18305e-09 | 0.580967 | 0.351073 | 4 |
| `!A&B&!C` | 44.8771 | 26.3452 | 7.10226 | 7.40173 | 1.05241e-09 | 0.703708 | 0.349049 | 3 |
| `!A&B&C` | 141.283 | 116.582 | 6.73174 | 7.03695 | 1.23302e-09 | 0.466387 | 0.105251 | 7 |
| `A&!B&!C` | 44.1572 | 27.7651 | 5.75375 | 5.93881 | 7.55394e-10 | 1.42858 | 0.285978 | 2 |
| `A&!B&C` | 124.782 | 104.487 | 4.80487 | 4.95873 | 8.05357e-10 | 1.28874 | 0.0845048 | 6 |
| `A&B&!C` | 118.97 | 102.176 | 2.87821 | 3.01244 | 3.77697e-10 | 2.09067 | 0.0534749 | 5 |
| `A&B&C` | 1426.11 | 969.504 | 5.7827 | 7.01738 | 1.28296e-09 | 338.166 | 0.00969358 | 8 |

The least leakage is 37.1394 pW at `!A&!B&!C`. The largest total is 38.4 times the least.

By gate leakage, least first: `A&B&!C`, `A&!B&C`, `A&!B&!C`, `A&B&C`, `!A&B&C`, `!A&B&!C`, `!A&!B&C`, `!A&!B&!C`.

## sg13g2_nor4_2

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A&!B&!C&!D` | 1062 | 932.655 | 22.7242 | 25.1659 | 2.95494e-09 | 2.78574 | 0.0487019 | 12 |
| `!A&!B&!C&D` | 987.601 | 646.292 | 20.9483 | 21.7714 | 3.08413e-09 | 225.434 | 0.0467165 | 11 |
| `!A&!B&C&!D` | 1278.01 | 555.777 | 15.3485 | 15.7972 | 2.3454e-09 | 596.416 | 0.0263201 | 14 |
| `!A&!B&C&D` | 523.245 | 195.708 | 19.1908 | 20.014 | 3.21331e-09 | 249.574 | 0.0809204 | 5 |
| `!A&B&!C&!D` | 1630.91 | 541.088 | 9.77121 | 10.1607 | 1.60667e-09 | 949.086 | 0.013199 | 15 |
| `!A&B&!C&D` | 531.112 | 183.358 | 18.4614 | 19.2841 | 3.11004e-09 | 270.667 | 0.0767544 | 6 |
| `!A&B&C&!D` | 906.72 | 186.375 | 13.5816 | 14.0593 | 2.47457e-09 | 625.539 | 0.0329233 | 9 |
| `!A&B&C&D` | 445.084 | 108.709 | 17.4292 | 18.2524 | 3.34248e-09 | 267.725 | 0.0865817 | 3 |
| `A&!B&!C&!D` | 1977.3 | 532.082 | 4.20987 | 4.56266 | 8.67965e-10 | 1289.98 | 0.00479154 | 16 |
| `A&!B&!C&D` | 538.092 | 172.135 | 17.7773 | 18.5993 | 3.01312e-09 | 289.722 | 0.0730112 | 7 |
| `A&!B&C&!D` | 912.859 | 174.071 | 12.9088 | 13.3853 | 2.37928e-09 | 644.875 | 0.0311085 | 10 |
| `A&!B&C&D` | 444.497 | 99.2418 | 17.1018 | 17.9246 | 3.29606e-09 | 277.304 | 0.085104 | 2 |
| `A&B&!C&!D` | 1276.32 | 184.343 | 7.99939 | 8.41229 | 1.73584e-09 | 981.026 | 0.0138873 | 13 |
| `A&B&!C&D` | 458.978 | 99.2456 | 16.4878 | 17.3101 | 3.20949e-09 | 291.936 | 0.0795283 | 4 |
| `A&B&C&!D` | 836.124 | 105.248 | 11.8177 | 12.3024 | 2.60374e-09 | 644.821 | 0.0311553 | 8 |
| `A&B&C&D` | 415.579 | 70.1416 | 15.6645 | 16.4877 | 3.47166e-09 | 282.502 | 0.0835565 | 1 |

The least leakage is 415.579 pW at `A&B&C&D`. The largest total is 4.76 times the least.

By gate leakage, least first: `A&!B&!C&!D`, `A&B&!C&!D`, `!A&B&!C&!D`, `A&B&C&!D`, `A&!B&C&!D`, `!A&B&C&!D`, `!A&!B&C&!D`, `A&B&C&D`, `A&B&!C&D`, `A&!B&C&D`, `!A&B&C&D`, `A&!B&!C&D`, `!A&B&!C&D`, `!A&!B&C&D`, `!A&!B&!C&D`, `!A&!B&!C&!D`.

## sg13g2_a21oi_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A1&!A2&!B1` | 176.989 | 144.961 | 8.62984 | 9.24027 | 1.13309e-09 | 1.04737 | 0.109045 | 1 |
| `!A1&!A2&B1` | 487.794 | 323.165 | 7.68069 | 8.09225 | 1.18305e-09 | 112.723 | 0.0349221 | 7 |
| `!A1&A2&!B1` | 270.076 | 233.166 | 7.68068 | 8.29111 | 1.18305e-09 | 0.932973 | 0.0638691 | 3 |
| `!A1&A2&B1` | 485.741 | 323.162 | 6.73174 | 7.1433 | 1.23302e-09 | 112.723 | 0.0308499 | 6 |
| `A1&!A2&!B1` | 253.576 | 221.07 | 5.75381 | 6.21289 | 7.55393e-10 | 1.75532 | 0.0509672 | 2 |
| `A1&!A2&B1` | 485.741 | 323.162 | 6.73173 | 7.1433 | 1.23302e-09 | 112.723 | 0.0308499 | 5 |
| `A1&A2&!B1` | 1015.11 | 546.927 | 3.90086 | 4.35932 | 8.55319e-10 | 384.727 | 0.00878822 | 8 |
| `A1&A2&B1` | 308.849 | 148.997 | 5.78846 | 6.20568 | 1.28298e-09 | 124.98 | 0.0419418 | 4 |

The least leakage is 176.989 pW at `!A1&!A2&!B1`. The largest total is 5.74 times the least.

By gate leakage, least first: `A1&A2&!B1`, `A1&!A2&!B1`, `A1&A2&B1`, `A1&!A2&B1`, `!A1&A2&B1`, `!A1&!A2&B1`, `!A1&A2&!B1`, `!A1&!A2&!B1`.

## sg13g2_o21ai_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A1&!A2&!B1` | 108.599 | 81.0139 | 9.32136 | 9.62669 | 1.226e-09 | 0.592926 | 0.188435 | 1 |
| `!A1&!A2&B1` | 412.865 | 367.899 | 6.21505 | 6.49196 | 8.17331e-10 | 1.67596 | 0.0332399 | 5 |
| `!A1&A2&!B1` | 245.85 | 208.032 | 9.41794 | 9.72316 | 1.49166e-09 | 0.466485 | 0.0840852 | 3 |
| `!A1&A2&B1` | 894.92 | 583.332 | 9.51461 | 10.3377 | 1.75731e-09 | 225.445 | 0.023958 | 7 |
| `A1&!A2&!B1` | 245.85 | 208.032 | 9.41794 | 9.72315 | 1.49166e-09 | 0.466485 | 0.0840852 | 2 |
| `A1&!A2&B1` | 1058.68 | 555.699 | 6.44805 | 7.08431 | 1.34865e-09 | 411.028 | 0.0138049 | 8 |
| `A1&A2&!B1` | 246.06 | 208.033 | 9.51465 | 9.81986 | 1.75732e-09 | 0.466584 | 0.0848624 | 4 |
| `A1&A2&B1` | 704.667 | 396.527 | 9.61901 | 10.4421 | 2.02298e-09 | 235.881 | 0.0307465 | 6 |

The least leakage is 108.599 pW at `!A1&!A2&!B1`. The largest total is 9.75 times the least.

By gate leakage, least first: `!A1&!A2&B1`, `A1&!A2&B1`, `!A1&!A2&!B1`, `A1&!A2&!B1`, `!A1&A2&!B1`, `A1&A2&!B1`, `!A1&A2&B1`, `A1&A2&B1`.

## sg13g2_mux2_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A0&!A1&!S` | 743.28 | 545.691 | 13.5712 | 14.8222 | 2.13582e-09 | 114.138 | 0.0412562 | 1 |
| `!A0&!A1&S` | 1011.19 | 711.86 | 12.782 | 14.1099 | 2.14903e-09 | 197.537 | 0.0287218 | 4 |
| `!A0&A1&!S` | 820.594 | 621.802 | 11.0309 | 12.1304 | 1.80126e-09 | 114.846 | 0.0304831 | 2 |
| `!A0&A1&S` | 1481 | 898.953 | 10.6127 | 11.7897 | 1.85759e-09 | 449.941 | 0.0163367 | 8 |
| `A0&!A1&!S` | 1213.09 | 732.786 | 11.4019 | 12.502 | 1.84439e-09 | 366.542 | 0.0212814 | 7 |
| `A0&!A1&S` | 1088.51 | 787.973 | 10.2417 | 11.4182 | 1.81446e-09 | 198.245 | 0.0214905 | 5 |
| `A0&A1&!S` | 876.59 | 571.581 | 13.3016 | 14.5682 | 2.27204e-09 | 212.207 | 0.034337 | 3 |
| `A0&A1&S` | 1144.5 | 737.749 | 12.5124 | 13.856 | 2.28525e-09 | 295.606 | 0.0248823 | 6 |

The least leakage is 743.28 pW at `!A0&!A1&!S`. The largest total is 1.99 times the least.

By gate leakage, least first: `A0&!A1&S`, `!A0&A1&S`, `!A0&A1&!S`, `A0&!A1&!S`, `A0&A1&S`, `!A0&!A1&S`, `A0&A1&!S`, `!A0&!A1&!S`.

## sg13g2_xor2_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A&!B` | 667.584 | 478.282 | 12.7624 | 13.6318 | 1.85218e-09 | 113.458 | 0.0426999 | 1 |
| `!A&B` | 683.28 | 510.576 | 9.5987 | 10.424 | 1.37997e-09 | 102.068 | 0.0316481 | 2 |
| `A&!B` | 828.883 | 482.304 | 9.02083 | 9.83092 | 1.47307e-09 | 266.328 | 0.024563 | 3 |
| `A&B` | 1236.07 | 634.86 | 6.51712 | 7.34184 | 1.43535e-09 | 495.787 | 0.0121091 | 4 |

The least leakage is 667.584 pW at `!A&!B`. The largest total is 1.85 times the least.

By gate leakage, least first: `A&B`, `A&!B`, `!A&B`, `!A&!B`.

## sg13g2_inv_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A` | 132.957 | 116.583 | 2.87654 | 3.18176 | 3.77697e-10 | 0.466286 | 0.0492113 | 1 |
| `A` | 475.371 | 323.169 | 1.9276 | 2.33917 | 4.27661e-10 | 112.723 | 0.0096937 | 2 |

The least leakage is 132.957 pW at `!A`. The largest total is 3.58 times the least.

By gate leakage, least first: `A`, `!A`.

## sg13g2_buf_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A` | 564.298 | 400.726 | 4.02083 | 4.66131 | 7.04469e-10 | 113.09 | 0.0166166 | 2 |
| `A` | 489.795 | 360.309 | 4.18056 | 4.79162 | 6.67709e-10 | 84.2329 | 0.0197837 | 1 |

The least leakage is 489.795 pW at `A`. The largest total is 1.15 times the least.

By gate leakage, least first: `!A`, `A`.

## sg13g2_nand2_1

| when | total (pW) | channel (pA) | gate-source (pA) | gate-drain (pA) | gate-body (pA) | junction (pA) | gate ratio | rank |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| `!A&!B` | 44.0325 | 28.3781 | 5.7533 | 6.05852 | 7.55394e-10 | 0.58096 | 0.289712 | 1 |
| `!A&B` | 137.12 | 116.583 | 4.80414 | 5.10936 | 8.05357e-10 | 0.466337 | 0.078082 | 3 |
| `A&!B` | 120.619 | 104.487 | 2.87727 | 3.03114 | 3.77697e-10 | 1.2887 | 0.0529027 | 2 |
| `A&B` | 950.741 | 646.337 | 3.85517 | 4.6783 | 8.55317e-10 | 225.445 | 0.00969365 | 4 |

The least leakage is 44.0325 pW at `!A&!B`. The largest total is 21.6 times the least.

By gate leakage, least first: `A&!B`, `A&B`, `!A&B`, `!A&!B`.

Written by `python -m stackleak.cli lib -j 4` at commit c7227c4.
