# Kit leakage at ss_1p08V_125C

We pair every input state of our library with the kit's `leakage_power` group that holds at the same input vector, with the outputs resolved through the kit pin's `function`, since many kit `when` strings name the output. Each side's values are converted to watts by its own `leakage_power_unit`. The error of a state is (ours - kit) / kit, and the corner's figure is the median of its magnitude over every paired state, which must not exceed 40 %.

Our library is `build/lib/stackleak_sg13g2_ss_1p08V_125C.lib` and the kit library is `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib`. The kit table slow_1p08V_125C is at the temperature of this corner.

Our library also holds cmp4, our own macro, which has no counterpart in the kit's library and is not compared.

| figure | value |
|---|---|
| median of the error magnitude | 0.82 % |
| bound | 40 % |
| verdict | PASS |
| paired states | 60 |
| worst state | sg13g2_nand3_1 `A&!B&!C` (-6.93 %, 44.1572 pW against 47.4457 pW) |

## Cells

| cell | states | median of the error magnitude | worst state | worst error | ours (pW) | kit (pW) |
|---|---:|---:|---|---:|---:|---:|
| sg13g2_nand3_1 | 8 | 3.17 % | `A&!B&!C` | -6.93 % | 44.1572 | 47.4457 |
| sg13g2_nor4_2 | 16 | 0.68 % | `!A&!B&!C&!D` | -1.78 % | 1062 | 1081.28 |
| sg13g2_a21oi_1 | 8 | 0.57 % | `A1&!A2&!B1` | -2.28 % | 253.576 | 259.487 |
| sg13g2_o21ai_1 | 8 | 0.94 % | `!A1&!A2&!B1` | -1.54 % | 108.599 | 110.302 |
| sg13g2_mux2_1 | 8 | 0.94 % | `!A0&A1&!S` | -1.27 % | 820.594 | 831.179 |
| sg13g2_xor2_1 | 4 | 1.01 % | `!A&B` | -1.19 % | 683.28 | 691.5 |
| sg13g2_inv_1 | 2 | 1.11 % | `!A` | -1.72 % | 132.957 | 135.288 |
| sg13g2_buf_1 | 2 | 0.88 % | `A` | -0.94 % | 489.795 | 494.464 |
| sg13g2_nand2_1 | 4 | 2.36 % | `!A&!B` | -3.32 % | 44.0325 | 45.5462 |

## Histogram

The signed errors are counted in bins with edges at -100, -40, -20, -10, -5, 0, 5, 10, 20, 40, 100 and 200 %, the last bin being open. Each bin holds its lower edge. The same counts are drawn in the SVG file beside this report.

| signed error | states |
|---|---:|
| -100 to -40 % | 0 |
| -40 to -20 % | 0 |
| -20 to -10 % | 0 |
| -10 to -5 % | 1 |
| -5 to 0 % | 59 |
| 0 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 to 20 % | 0 |
| 20 to 40 % | 0 |
| 40 to 100 % | 0 |
| 100 to 200 % | 0 |
| 200 % and up | 0 |

The CSV file beside this report holds every state under the header `cell,when,stackleak_pW,kit_pW,error_pct`, with values in pW. Its last line is a comment starting with `#` that names the command and commit.

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
