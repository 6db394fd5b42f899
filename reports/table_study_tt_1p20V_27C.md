# Off-grid error of the device tables at tt_1p20V_27C

Each type was swept by ngspice at 2,000 points drawn with seed 20261220: 1,000 over the whole table box, and 1,000 with the drain and the source each within 150 mV of a rail. A current's error is its distance from the sweep over the larger of the swept current and 1e-15 A. A charge row's error is its largest entry error over the row's largest swept entry.

## lv_nmos w0.74u l0.13u ng1

`sg13_lv_nmos_w740n_l130n_ng1_ad2.516e-13_as2.516e-13_pd2.16e-06_ps2.16e-06_m1`

| quantity | worst | p99 | at Vd, Vg, Vs (V) | swept there |
|---|---|---|---|---|
| drain current | 0.242 % | 0.0967 % | 0.9161, 1.3837, 1.6693 | -3.667e-07 A |
| gate current | 1.72 % | 0.444 % | 1.2490, 1.2703, 1.2472 | 2.766e-16 A |
| source current | 0.242 % | 0.101 % | 0.9161, 1.3837, 1.6693 | 3.667e-07 A |
| body current | 6.37 % | 1.48 % | 0.5140, 0.4628, -0.2331 | 1.072e-15 A |
| Qd row | 0.0634 % | 0.029 % | 0.7423, -0.1315, -0.5855 | 6.534e-16 F |
| Qg row | 0.105 % | 0.0393 % | 0.7423, -0.1315, -0.5855 | 1.100e-15 F |
| Qs row | 0.107 % | 0.0297 % | 0.7423, -0.1315, -0.5855 | 1.171e-15 F |

## lv_pmos w1.12u l0.13u ng1

`sg13_lv_pmos_w1120n_l130n_ng1_ad3.808e-13_as3.808e-13_pd2.92e-06_ps2.92e-06_m1`

| quantity | worst | p99 | at Vd, Vg, Vs (V) | swept there |
|---|---|---|---|---|
| drain current | 42 % | 0.233 % | 0.4682, 0.5614, 0.2156 | -2.588e-16 A |
| gate current | 9.95 % | 0.991 % | 1.1831, 1.0486, 0.9237 | -2.280e-15 A |
| source current | 15.6 % | 0.336 % | 1.1045, 1.2348, 1.1092 | 1.032e-15 A |
| body current | 0.401 % | 0.107 % | 1.3295, 0.4387, 0.4382 | 7.148e-15 A |
| Qd row | 0.116 % | 0.0439 % | 1.7821, 1.4430, -0.3819 | 1.548e-15 F |
| Qg row | 0.137 % | 0.0544 % | 1.7821, 1.4430, -0.3819 | 1.324e-15 F |
| Qs row | 0.111 % | 0.0434 % | 1.7821, 1.4430, -0.3819 | 6.785e-16 F |

The worst of each draw apart, terminal current and charge row, in %:

| type | draw | drain | gate | source | body | Qd | Qg | Qs |
|---|---|---|---|---|---|---|---|---|
| lv_nmos w0.74u l0.13u ng1 | box | 0.242 | 0.906 | 0.242 | 6.37 | 0.0634 | 0.105 | 0.107 |
| lv_nmos w0.74u l0.13u ng1 | rail | 0.151 | 1.72 | 0.192 | 0.867 | 0.048 | 0.0541 | 0.0512 |
| lv_pmos w1.12u l0.13u ng1 | box | 42 | 9.95 | 10.1 | 0.401 | 0.116 | 0.137 | 0.111 |
| lv_pmos w1.12u l0.13u ng1 | rail | 1.25 | 7.28 | 15.6 | 0.0684 | 0.0634 | 0.075 | 0.0633 |

Written by `python -m stackleak.cli table-study -j 1` at commit c7227c4.
