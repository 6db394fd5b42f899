# Off-grid error of the device tables at ss_1p08V_125C

Each type was swept by ngspice at 2,000 points drawn with seed 20261220: 1,000 over the whole table box, and 1,000 with the drain and the source each within 150 mV of a rail. A current's error is its distance from the sweep over the larger of the swept current and 1e-15 A. A charge row's error is its largest entry error over the row's largest swept entry.

## lv_nmos w0.74u l0.13u ng1

`sg13_lv_nmos_w740n_l130n_ng1_ad2.516e-13_as2.516e-13_pd2.16e-06_ps2.16e-06_m1`

| quantity | worst | p99 | at Vd, Vg, Vs (V) | swept there |
|---|---|---|---|---|
| drain current | 0.161 % | 0.0403 % | 0.0464, -0.2854, 1.0094 | -5.058e-15 A |
| gate current | 0.813 % | 0.229 % | -0.0996, -0.0870, -0.0948 | 5.630e-17 A |
| source current | 0.0988 % | 0.0423 % | 0.7347, 1.3648, 1.3342 | 7.073e-06 A |
| body current | 1.36 % | 0.191 % | 0.8129, -0.1360, -0.0854 | 1.430e-14 A |
| Qd row | 0.0434 % | 0.0191 % | 0.7347, 1.3648, 1.3342 | 8.494e-16 F |
| Qg row | 0.0571 % | 0.0206 % | 0.6752, -0.1428, -0.5862 | 1.059e-15 F |
| Qs row | 0.0333 % | 0.0182 % | 0.6752, -0.1428, -0.5862 | 1.277e-15 F |

## lv_pmos w1.12u l0.13u ng1

`sg13_lv_pmos_w1120n_l130n_ng1_ad3.808e-13_as3.808e-13_pd2.92e-06_ps2.92e-06_m1`

| quantity | worst | p99 | at Vd, Vg, Vs (V) | swept there |
|---|---|---|---|---|
| drain current | 1.15 % | 0.0355 % | 0.4339, 0.3439, 0.3598 | -2.414e-12 A |
| gate current | 19.3 % | 0.878 % | -0.1461, -0.0744, 0.0102 | -2.618e-16 A |
| source current | 0.136 % | 0.0329 % | 0.5694, 0.2210, 0.4819 | -3.524e-08 A |
| body current | 0.401 % | 0.0189 % | 1.1406, 1.1282, 0.9596 | 3.991e-13 A |
| Qd row | 0.0396 % | 0.0199 % | 1.4078, 1.1462, -0.2779 | 1.346e-15 F |
| Qg row | 0.0676 % | 0.0247 % | 1.6630, 1.3268, -0.3928 | 1.284e-15 F |
| Qs row | 0.0512 % | 0.019 % | 1.6630, 1.3268, -0.3928 | 7.165e-16 F |

The worst of each draw apart, terminal current and charge row, in %:

| type | draw | drain | gate | source | body | Qd | Qg | Qs |
|---|---|---|---|---|---|---|---|---|
| lv_nmos w0.74u l0.13u ng1 | box | 0.0988 | 0.785 | 0.0988 | 1.36 | 0.0434 | 0.0571 | 0.0333 |
| lv_nmos w0.74u l0.13u ng1 | rail | 0.161 | 0.813 | 0.0496 | 1.3 | 0.021 | 0.035 | 0.0293 |
| lv_pmos w1.12u l0.13u ng1 | box | 1.15 | 1.83 | 0.136 | 0.028 | 0.0396 | 0.0676 | 0.0512 |
| lv_pmos w1.12u l0.13u ng1 | rail | 0.0355 | 19.3 | 0.0345 | 0.401 | 0.026 | 0.0318 | 0.0236 |

Written by `python -m stackleak.cli table-study -j 1` at commit c7227c4.
