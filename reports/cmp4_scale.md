# cmp4 search at larger widths

`blocks/cmp4/cmp4.v` was mapped by `synth/cmp4.ys` with WIDTH set to each width below, onto the characterised cells of tt_1p20V_27C, and searched by branch and bound with a node limit of 1,000,000. The random search draws as many whole vectors as the branch and bound made evaluations of the netlist, with numpy's default generator and seed 1. Times are CPU seconds of one process. This is a measurement and gates nothing.

| width | inputs | instances | nodes | evaluations | time (s) | least found (pW) | floor (pW) | gap (pW) | proved | random least (pW) | random time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 8 | 31 | 105 | 205 | 0.0 | 2887.0 | 2887.0 | 0.0 | yes | 2887.6 | 0.0 |
| 16 | 32 | 103 | 1,000,000 | 1,999,933 | 133.7 | 8845.8 | 5838.4 | 3007.3 | no | 8795.6 | 176.6 |
| 32 | 64 | 217 | 1,000,000 | 1,999,965 | 319.1 | 20092.9 | 12761.6 | 7331.3 | no | 19609.2 | 356.1 |

Where the limit stops the search, the least found is the best vector so far and the floor is the least bound of the nodes left, so no vector leaks less than the floor.
At width 16 and 32 the random search found less than the branch and bound. The depth-first order spends its nodes under one setting of the most significant bits, while the random vectors spread over all of them.

Written by `python -m stackleak.cli scale` at commit 4d8631f.
