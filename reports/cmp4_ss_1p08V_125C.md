# cmp4 macro at ss_1p08V_125C

`blocks/cmp4/cmp4.v` was mapped by Yosys (`synth/cmp4.ys`, `abc -liberty`) onto the characterised cells of this corner's library, giving `build/cmp4/ss_1p08V_125C/cmp4_mapped.json`. It holds 31 instances (sg13g2_a21oi_1 5, sg13g2_inv_1 12, sg13g2_nand2_1 7, sg13g2_nand3_1 1, sg13g2_nor4_2 1, sg13g2_o21ai_1 3, sg13g2_xor2_1 2) with an area of 248.5728 µm², and uses no other cell. The leakage of a standby vector is the sum of the leakage of the state that each instance sees, from the logic of the mapped netlist and the cells' own solved states (mos_ss, 1.08 V, 125 °C).

## Least-leakage vector

| figure | vector | condition | leakage (pW) | nodes | evaluations |
|---|---|---|---|---|---|
| branch and bound | 11000000 | `a[3]&a[2]&!a[1]&!a[0]&!b[3]&!b[2]&!b[1]&!b[0]` | 10620.96 | 65 | 123 |
| every vector listed | 11000000 | `a[3]&a[2]&!a[1]&!a[0]&!b[3]&!b[2]&!b[1]&!b[0]` | 10620.96 | 256 | 256 |
| greatest leakage | 11111110 | `a[3]&a[2]&a[1]&a[0]&b[3]&b[2]&b[1]&!b[0]` | 17404.39 | | |
| mean of all vectors | | | 13317.80 | | |

The search branches on the inputs from the most significant pair down (a[3], b[3], a[2] and so on), with a node limit of 1,000,000, and its least leakage equals that of the exhaustive listing. With the limit one node short (64 nodes) it stops with the best vector so far, 11000000 at 10620.96 pW, a floor of 10367.38 pW and a gap of 253.58 pW, and claims no minimum.

The second least vector here is 10000000 at 10807.24 pW, 1.75 % above the least.

A block is parked in one vector at every corner. The least vector of each corner costs this much at each corner (pW, and above that corner's least):

| least at | vector | ss_1p08V_125C | tt_1p20V_27C |
|---|---|---|---|
| ss_1p08V_125C | 11000000 | 10620.96 (+0 %) | 2918.58 (+1.1 %) |
| tt_1p20V_27C | 00000111 | 13303.64 (+25.3 %) | 2886.96 (+0 %) |

## Proof against flat ngspice

Each vector was run as an operating point of `build/cmp4/ss_1p08V_125C/cmp4.sp`, the mapped netlist on the kit's cell SPICE, through `decks/block_vectors.sp` (reltol 1e-05, abstol 1e-15, vntol 1e-09, gmin 1e-15). Its total leakage (the VDD current plus the currents into inputs held high) must agree with the macro within 5 % or 10 pA, and its output levels with the macro's logic.

256 of 256 vectors were run (all of them). 256 pass and 0 miss. The worst leakage error, as a share of its bound, is 0.00025 at 00100000 (-0.00125 %, -0.154 pA).

The committed sample (8 vectors) was rerun with reltol 1e-06, abstol 1e-16 and vntol 1e-10, and must agree within 1 %. The worst is 0.000 of that bound, at 10000101, and 0 missed.

Where gmin and source stepping both fail, ngspice falls back to a transient operating point, which the deck runs over 10 ms so that the stack nodes settle. 0 of 256 operating points at the nominal tolerances and 0 of 8 at the tight ones fell back so.

## Speed

In this run the macro model took 78 µs of CPU a vector (the least of three passes over all 256 vectors) and ngspice 0.309 s a vector (79.12 s of CPU for 256 operating points, in sessions that include loading the models), so the model is 3,938 times faster.

## Every vector

Macro leakage in pW. Every vector is also in the CSV beside this report, with the ngspice figure where the vector was run.

| a \ b | 0000 | 0001 | 0010 | 0011 | 0100 | 0101 | 0110 | 0111 | 1000 | 1001 | 1010 | 1011 | 1100 | 1101 | 1110 | 1111 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0000 | 13943.5 | 13390.2 | 12874.5 | 12948.9 | 12918.1 | 13744.9 | 13229.1 | 13303.6 | 11051.8 | 11878.6 | 11362.8 | 11437.3 | 11672.5 | 12499.2 | 11983.5 | 12058.0 |
| 0001 | 15285.9 | 14611.8 | 14209.7 | 13542.8 | 14174.7 | 13603.0 | 14564.4 | 13897.5 | 12308.4 | 11736.7 | 12698.1 | 12031.2 | 12929.0 | 12357.3 | 13318.7 | 12651.8 |
| 0010 | 13295.0 | 13369.5 | 14837.9 | 14284.6 | 14043.7 | 14118.2 | 13812.5 | 14639.3 | 12177.4 | 12251.9 | 11946.2 | 12773.0 | 12798.0 | 12872.5 | 12566.8 | 13393.6 |
| 0011 | 14276.0 | 13963.3 | 16180.3 | 15506.2 | 15378.9 | 14712.1 | 15069.1 | 14497.4 | 13512.6 | 12845.8 | 13202.8 | 12631.1 | 14133.3 | 13466.4 | 13823.4 | 13251.7 |
| 0100 | 11711.7 | 12633.6 | 12117.9 | 12192.4 | 14482.7 | 13929.4 | 13413.7 | 13488.2 | 11363.8 | 12190.6 | 11674.8 | 11749.3 | 11591.1 | 12417.8 | 11902.1 | 11976.6 |
| 0101 | 12614.1 | 12396.6 | 13098.9 | 12786.2 | 15825.2 | 15151.1 | 14748.9 | 14082.0 | 12620.4 | 12048.7 | 13010.1 | 12343.2 | 12847.6 | 12275.9 | 13237.3 | 12570.4 |
| 0110 | 12483.1 | 12557.6 | 12606.1 | 13528.0 | 13834.2 | 13908.7 | 15377.1 | 14823.8 | 12489.4 | 12563.9 | 12258.2 | 13085.0 | 12716.7 | 12791.1 | 12485.5 | 13312.2 |
| 0111 | 13464.1 | 13151.4 | 13508.5 | 13291.0 | 14815.2 | 14502.5 | 16719.6 | 16045.5 | 13824.6 | 13157.8 | 13514.8 | 12943.1 | 14051.9 | 13385.0 | 13742.0 | 13170.3 |
| 1000 | 10807.2 | 11729.1 | 11213.4 | 11287.9 | 11509.7 | 12431.6 | 11915.9 | 11990.4 | 14628.3 | 14075.0 | 13559.3 | 13633.8 | 13603.0 | 14429.7 | 13914.0 | 13988.5 |
| 1001 | 11709.6 | 11492.1 | 12194.4 | 11881.7 | 12412.1 | 12194.6 | 12896.9 | 12584.2 | 15970.8 | 15296.7 | 14894.5 | 14227.6 | 14859.5 | 14287.8 | 15249.2 | 14582.3 |
| 1010 | 11578.6 | 11653.1 | 11701.6 | 12623.5 | 12281.1 | 12355.6 | 12404.1 | 13326.0 | 13979.8 | 14054.3 | 15522.7 | 14969.4 | 14728.6 | 14803.0 | 14497.4 | 15324.1 |
| 1011 | 12559.6 | 12246.9 | 12604.0 | 12386.5 | 13262.1 | 12949.4 | 13306.5 | 13089.0 | 14960.8 | 14648.1 | 16865.2 | 16191.1 | 16063.8 | 15396.9 | 15753.9 | 15182.2 |
| 1100 | 10621.0 | 11542.8 | 11027.1 | 11101.6 | 11346.5 | 12268.3 | 11752.6 | 11827.1 | 12396.6 | 13318.4 | 12802.7 | 12877.2 | 15167.6 | 14614.2 | 14098.5 | 14173.0 |
| 1101 | 11523.3 | 11305.8 | 12008.1 | 11695.4 | 12248.8 | 12031.3 | 12733.6 | 12421.0 | 13298.9 | 13081.4 | 13783.7 | 13471.0 | 16510.0 | 15835.9 | 15433.7 | 14766.8 |
| 1110 | 11392.3 | 11466.8 | 11515.4 | 12437.2 | 12117.8 | 12192.3 | 12240.9 | 13162.7 | 13167.9 | 13242.4 | 13291.0 | 14212.8 | 14519.0 | 14593.5 | 16062.0 | 15508.6 |
| 1111 | 12373.3 | 12060.7 | 12417.7 | 12200.2 | 13098.8 | 12786.2 | 13143.2 | 12925.7 | 14148.9 | 13836.3 | 14193.3 | 13975.8 | 15500.0 | 15187.4 | 17404.4 | 16730.3 |

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
