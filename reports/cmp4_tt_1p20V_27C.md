# cmp4 macro at tt_1p20V_27C

`blocks/cmp4/cmp4.v` was mapped by Yosys (`synth/cmp4.ys`, `abc -liberty`) onto the characterised cells of this corner's library, giving `build/cmp4/tt_1p20V_27C/cmp4_mapped.json`. It holds 31 instances (sg13g2_a21oi_1 5, sg13g2_inv_1 12, sg13g2_nand2_1 7, sg13g2_nand3_1 1, sg13g2_nor4_2 1, sg13g2_o21ai_1 3, sg13g2_xor2_1 2) with an area of 248.5728 µm², and uses no other cell. The leakage of a standby vector is the sum of the leakage of the state that each instance sees, from the logic of the mapped netlist and the cells' own solved states (mos_tt, 1.2 V, 27 °C).

## Least-leakage vector

| figure | vector | condition | leakage (pW) | nodes | evaluations |
|---|---|---|---|---|---|
| branch and bound | 00000111 | `!a[3]&!a[2]&!a[1]&!a[0]&!b[3]&b[2]&b[1]&b[0]` | 2886.96 | 105 | 205 |
| every vector listed | 00000111 | `!a[3]&!a[2]&!a[1]&!a[0]&!b[3]&b[2]&b[1]&b[0]` | 2886.96 | 256 | 256 |
| greatest leakage | 11111110 | `a[3]&a[2]&a[1]&a[0]&b[3]&b[2]&b[1]&!b[0]` | 3546.11 | | |
| mean of all vectors | | | 3096.04 | | |

The search branches on the inputs from the most significant pair down (a[3], b[3], a[2] and so on), with a node limit of 1,000,000, and its least leakage equals that of the exhaustive listing. With the limit one node short (104 nodes) it stops with the best vector so far, 00000111 at 2886.96 pW, a floor of 2854.36 pW and a gap of 32.60 pW, and claims no minimum.

The second least vector here is 00000100 at 2887.60 pW, 0.0224 % above the least.

A block is parked in one vector at every corner. The least vector of each corner costs this much at each corner (pW, and above that corner's least):

| least at | vector | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|---|
| tt_1p20V_27C | 00000111 | 2886.96 (+0 %) | 13303.64 (+25.3 %) |
| ss_1p08V_125C | 11000000 | 2918.58 (+1.1 %) | 10620.96 (+0 %) |

## Proof against flat ngspice

Each vector was run as an operating point of `build/cmp4/tt_1p20V_27C/cmp4.sp`, the mapped netlist on the kit's cell SPICE, through `decks/block_vectors.sp` (reltol 1e-05, abstol 1e-15, vntol 1e-09, gmin 1e-15). Its total leakage (the VDD current plus the currents into inputs held high) must agree with the macro within 5 % or 10 pA, and its output levels with the macro's logic.

256 of 256 vectors were run (all of them). 256 pass and 0 miss. The worst leakage error, as a share of its bound, is 4.36e-05 at 00110011 (-0.000218 %, -0.00602 pA).

The committed sample (8 vectors) was rerun with reltol 1e-06, abstol 1e-16 and vntol 1e-10, and must agree within 1 %. The worst is 0.000 of that bound, at 11111111, and 0 missed.

Where gmin and source stepping both fail, ngspice falls back to a transient operating point, which the deck runs over 10 ms so that the stack nodes settle. 0 of 256 operating points at the nominal tolerances and 0 of 8 at the tight ones fell back so.

## Speed

In this run the macro model took 89 µs of CPU a vector (the least of three passes over all 256 vectors) and ngspice 0.316 s a vector (80.99 s of CPU for 256 operating points, in sessions that include loading the models), so the model is 3,545 times faster.

## Every vector

Macro leakage in pW. Every vector is also in the CSV beside this report, with the ngspice figure where the vector was run.

| a \ b | 0000 | 0001 | 0010 | 0011 | 0100 | 0101 | 0110 | 0111 | 1000 | 1001 | 1010 | 1011 | 1100 | 1101 | 1110 | 1111 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0000 | 3239.8 | 3141.9 | 3106.6 | 3094.6 | 2887.6 | 2934.2 | 2898.9 | 2887.0 | 2961.9 | 3008.6 | 2973.2 | 2961.3 | 2958.0 | 3004.6 | 2969.3 | 2957.4 |
| 0001 | 3358.0 | 3297.7 | 3198.1 | 3164.5 | 2990.0 | 2972.6 | 2990.4 | 2956.8 | 3064.3 | 3047.0 | 3064.8 | 3031.1 | 3060.4 | 3043.1 | 3060.9 | 3027.2 |
| 0010 | 3148.9 | 3136.9 | 3256.9 | 3159.0 | 2935.8 | 2923.9 | 2904.7 | 2951.3 | 3010.1 | 2998.2 | 2979.0 | 3025.6 | 3006.2 | 2994.3 | 2975.1 | 3021.7 |
| 0011 | 3244.9 | 3206.8 | 3375.1 | 3314.8 | 3027.4 | 2993.7 | 3007.1 | 2989.7 | 3101.7 | 3068.1 | 3081.4 | 3064.1 | 3097.8 | 3064.2 | 3077.5 | 3060.1 |
| 0100 | 2911.2 | 2974.0 | 2938.7 | 2926.8 | 3325.8 | 3227.8 | 3192.5 | 3180.6 | 2992.5 | 3039.1 | 3003.8 | 2991.8 | 3047.9 | 3094.5 | 3059.2 | 3047.2 |
| 0101 | 3018.1 | 2996.2 | 3034.8 | 2996.6 | 3444.0 | 3383.7 | 3284.1 | 3250.4 | 3094.9 | 3077.5 | 3095.3 | 3061.7 | 3150.3 | 3132.9 | 3150.7 | 3117.1 |
| 0110 | 2963.9 | 2952.0 | 2928.3 | 2991.1 | 3234.8 | 3222.9 | 3342.9 | 3244.9 | 3040.7 | 3028.8 | 3009.6 | 3056.2 | 3096.1 | 3084.2 | 3065.0 | 3111.6 |
| 0111 | 3059.9 | 3021.8 | 3035.2 | 3013.3 | 3330.9 | 3292.7 | 3461.1 | 3400.8 | 3132.2 | 3098.6 | 3112.0 | 3094.6 | 3187.6 | 3154.0 | 3167.4 | 3150.0 |
| 1000 | 2905.4 | 2968.2 | 2932.9 | 2921.0 | 2953.0 | 3015.9 | 2980.5 | 2968.6 | 3324.9 | 3226.9 | 3191.6 | 3179.7 | 2972.6 | 3019.3 | 2983.9 | 2972.0 |
| 1001 | 3012.3 | 2990.4 | 3029.0 | 2990.8 | 3059.9 | 3038.0 | 3076.6 | 3038.4 | 3443.1 | 3382.8 | 3283.1 | 3249.5 | 3075.1 | 3057.7 | 3075.5 | 3041.8 |
| 1010 | 2958.1 | 2946.1 | 2922.4 | 2985.3 | 3005.7 | 2993.8 | 2970.1 | 3032.9 | 3233.9 | 3222.0 | 3342.0 | 3244.0 | 3020.9 | 3008.9 | 2989.7 | 3036.3 |
| 1011 | 3054.1 | 3016.0 | 3029.4 | 3007.5 | 3101.8 | 3063.6 | 3077.0 | 3055.1 | 3330.0 | 3291.8 | 3460.1 | 3399.9 | 3112.4 | 3078.8 | 3092.1 | 3074.8 |
| 1100 | 2918.6 | 2981.5 | 2946.1 | 2934.2 | 2991.3 | 3054.2 | 3018.9 | 3006.9 | 2996.2 | 3059.1 | 3023.8 | 3011.8 | 3410.8 | 3312.9 | 3277.6 | 3265.6 |
| 1101 | 3025.5 | 3003.6 | 3042.2 | 3004.0 | 3098.2 | 3076.4 | 3114.9 | 3076.8 | 3103.1 | 3081.3 | 3119.8 | 3081.7 | 3529.0 | 3468.7 | 3369.1 | 3335.5 |
| 1110 | 2971.3 | 2959.4 | 2935.7 | 2998.5 | 3044.0 | 3032.1 | 3008.4 | 3071.3 | 3048.9 | 3037.0 | 3013.3 | 3076.2 | 3319.9 | 3307.9 | 3427.9 | 3330.0 |
| 1111 | 3067.4 | 3029.2 | 3042.6 | 3020.7 | 3140.1 | 3102.0 | 3115.3 | 3093.4 | 3145.0 | 3106.9 | 3120.2 | 3098.3 | 3415.9 | 3377.8 | 3546.1 | 3485.8 |

Written by `python -m stackleak.cli proof -j 4 --settling every --vectors every` at commit c7227c4.
