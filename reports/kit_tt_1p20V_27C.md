# Kit leakage at tt_1p20V_27C

We pair every input state of our library with the kit's `leakage_power` group that holds at the same input vector, with the outputs resolved through the kit pin's `function`, since many kit `when` strings name the output. Each side's values are converted to watts by its own `leakage_power_unit`. The error of a state is (ours - kit) / kit, and the corner's figure is the median of its magnitude over every paired state, which must not exceed 40 %.

Our library is `build/lib/stackleak_sg13g2_tt_1p20V_27C.lib` and the kit library is `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`. The kit table typ_1p20V_25C is at 25 °C, 2 °C from this corner.

Our library also holds cmp4, our own macro, which has no counterpart in the kit's library and is not compared.

| figure | value |
|---|---|
| median of the error magnitude | 1.30 % |
| bound | 40 % |
| verdict | PASS |
| paired states | 60 |
| worst state | sg13g2_nand3_1 `A&B&!C` (-11.74 %, 39.964 pW against 45.2796 pW) |

## Cells

| cell | states | median of the error magnitude | worst state | worst error | ours (pW) | kit (pW) |
|---|---:|---:|---|---:|---:|---:|
| sg13g2_nand3_1 | 8 | 3.38 % | `A&B&!C` | -11.74 % | 39.964 | 45.2796 |
| sg13g2_nor4_2 | 16 | 1.51 % | `A&B&!C&!D` | -5.82 % | 130.876 | 138.96 |
| sg13g2_a21oi_1 | 8 | 2.31 % | `A1&!A2&!B1` | -4.18 % | 83.2893 | 86.9195 |
| sg13g2_o21ai_1 | 8 | 0.84 % | `!A1&!A2&B1` | -1.77 % | 98.1577 | 99.9283 |
| sg13g2_mux2_1 | 8 | 0.66 % | `A0&A1&S` | +1.47 % | 271.287 | 267.359 |
| sg13g2_xor2_1 | 4 | 0.67 % | `A&B` | +1.32 % | 197.177 | 194.606 |
| sg13g2_inv_1 | 2 | 2.51 % | `A` | +3.61 % | 85.4458 | 82.469 |
| sg13g2_buf_1 | 2 | 1.29 % | `!A` | +1.51 % | 115.715 | 113.99 |
| sg13g2_nand2_1 | 4 | 2.84 % | `A&!B` | -6.90 % | 40.3627 | 43.355 |

## Histogram

The signed errors are counted in bins with edges at -100, -40, -20, -10, -5, 0, 5, 10, 20, 40, 100 and 200 %, the last bin being open. Each bin holds its lower edge. The same counts are drawn in the SVG file beside this report.

| signed error | states |
|---|---:|
| -100 to -40 % | 0 |
| -40 to -20 % | 0 |
| -20 to -10 % | 1 |
| -10 to -5 % | 4 |
| -5 to 0 % | 22 |
| 0 to 5 % | 33 |
| 5 to 10 % | 0 |
| 10 to 20 % | 0 |
| 20 to 40 % | 0 |
| 40 to 100 % | 0 |
| 100 to 200 % | 0 |
| 200 % and up | 0 |

The CSV file beside this report holds every state under the header `cell,when,stackleak_pW,kit_pW,error_pct`, with values in pW. Its last line is a comment starting with `#` that names the command and commit.

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
