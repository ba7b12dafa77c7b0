# Timed paths

Written by `sard paths --table tests/cases/paths/paths.toml --liberty build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib` at commit 8319471. OpenSTA times each path on `build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib` and its SPEF, and ngspice on the extracted cells and the same ladders. The figure is the arrival at the path end from the input port, and the bound is 10 % of ngspice's. A stage is a cell and the wire it drives, from its input pin to the next stage's, and its errors are the means over the stages after the first, by the stage's output edge. OpenSTA also times each path on the kit's own library, `sky130_fd_sc_hd__tt_025C_1v80.lib`, against the same ngspice runs; its figures are given beside, and are not held to the bound.

| path | stages | wire | side receivers | input | OpenSTA ps | ngspice ps | error | stage 1 | stages with a rising output | stages with a falling output | kit's library, OpenSTA ps | kit's library, error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fanout4_met1_100 | 16 | met1 100 um, 20 sections | 3 of 5 fF | rising | 2190.28 | 2321.93 | -5.67 % | +1.3 % | -11.6 % | -0.2 % | 2220.29 | -4.38 % |
| fanout4_met1_100 | 16 | met1 100 um, 20 sections | 3 of 5 fF | falling | 2197.70 | 2340.80 | -6.11 % | +12.4 % | -11.9 % | -0.1 % | 2225.86 | -4.91 % |
| fanout4_met1_500 | 16 | met1 500 um, 51 sections | 3 of 5 fF | rising | 3212.82 | 3538.23 | -9.20 % | -3.9 % | -14.6 % | -4.2 % | 3225.97 | -8.83 % |
| fanout4_met1_500 | 16 | met1 500 um, 51 sections | 3 of 5 fF | falling | 3218.69 | 3562.43 | -9.65 % | +6.6 % | -14.9 % | -4.1 % | 3228.87 | -9.36 % |
| fanout4_met1_700 | 16 | met1 700 um, 71 sections | 3 of 5 fF | rising | 3842.35 | 4220.88 | -8.97 % | -5.4 % | -14.1 % | -4.0 % | 3855.27 | -8.66 % |
| fanout4_met1_700 | 16 | met1 700 um, 71 sections | 3 of 5 fF | falling | 3847.43 | 4247.67 | -9.42 % | +5.0 % | -14.6 % | -3.8 % | 3857.86 | -9.18 % |
| chain_met1_500 | 24 | met1 500 um, 51 sections | 0 of 0 fF | rising | 2766.61 | 2825.60 | -2.09 % | -0.1 % | -3.9 % | -0.4 % | 2774.18 | -1.82 % |
| chain_met1_500 | 24 | met1 500 um, 51 sections | 0 of 0 fF | falling | 2777.29 | 2837.65 | -2.13 % | +5.8 % | -4.0 % | -0.4 % | 2782.60 | -1.94 % |
| chain_fanout1 | 20 | none | 0 of 0 fF | rising | 911.81 | 902.76 | +1.00 % | +1.8 % | -1.7 % | +3.8 % | 937.36 | +3.83 % |
| chain_fanout1 | 20 | none | 0 of 0 fF | falling | 923.26 | 914.18 | +0.99 % | +9.2 % | -1.5 % | +3.6 % | 948.13 | +3.71 % |
| fanout4_no_wire | 20 | none | 3 of 5 fF | rising | 2309.17 | 2399.58 | -3.77 % | +1.8 % | -10.2 % | +2.8 % | 2364.64 | -1.46 % |
| fanout4_no_wire | 20 | none | 3 of 5 fF | falling | 2316.83 | 2416.82 | -4.14 % | +13.8 % | -10.4 % | +2.9 % | 2370.57 | -1.91 % |
| a221oi_2_chain | 12 | none | 0 of 0 fF | rising | 2513.85 | 2513.12 | +0.03 % | -2.6 % | -1.9 % | +5.9 % | 2365.03 | -5.89 % |
| a221oi_2_chain | 12 | none | 0 of 0 fF | falling | 2577.67 | 2570.24 | +0.29 % | +6.2 % | -1.9 % | +5.9 % | 2438.71 | -5.12 % |
| chain2_from_1500ps | 2 | none | 0 of 0 fF | rising | 277.12 | 272.92 | +1.54 % | -5.3 % | none | +12.3 % | 292.57 | +7.20 % |
| chain2_from_1500ps | 2 | none | 0 of 0 fF | falling | 445.15 | 445.46 | -0.07 % | +2.1 % | +6.9 % | none | 469.88 | +5.48 % |
| chain8_from_500ps | 8 | none | 0 of 0 fF | rising | 481.57 | 472.05 | +2.02 % | +0.2 % | -1.0 % | +5.7 % | 496.79 | +5.24 % |
| chain8_from_500ps | 8 | none | 0 of 0 fF | falling | 539.63 | 531.43 | +1.54 % | +8.9 % | +0.7 % | +4.3 % | 557.30 | +4.87 % |
| chain8_from_1500ps | 8 | none | 0 of 0 fF | rising | 524.91 | 517.64 | +1.40 % | -5.3 % | -0.3 % | +6.0 % | 546.82 | +5.64 % |
| chain8_from_1500ps | 8 | none | 0 of 0 fF | falling | 693.04 | 690.19 | +0.41 % | +2.1 % | +0.7 % | +5.0 % | 724.13 | +4.92 % |
| fanout4_chain8_from_1500ps | 8 | none | 3 of 5 fF | rising | 1096.49 | 1106.31 | -0.89 % | +4.1 % | -9.5 % | +5.0 % | 1122.53 | +1.47 % |
| fanout4_chain8_from_1500ps | 8 | none | 3 of 5 fF | falling | 1265.42 | 1285.29 | -1.55 % | +15.7 % | -8.2 % | +3.5 % | 1301.00 | +1.22 % |
| fanout4_chain2_from_1500ps | 2 | none | 3 of 5 fF | rising | 422.97 | 404.39 | +4.59 % | +4.1 % | none | +10.6 % | 436.88 | +8.03 % |
| fanout4_chain2_from_1500ps | 2 | none | 3 of 5 fF | falling | 591.75 | 583.34 | +1.44 % | +15.7 % | -2.9 % | none | 615.40 | +5.50 % |
| fanout4_chain2_20ff_from_1500ps | 2 | none | 3 of 20 fF | rising | 422.97 | 401.76 | +5.28 % | +4.1 % | none | +13.5 % | 436.88 | +8.74 % |
| fanout4_chain2_20ff_from_1500ps | 2 | none | 3 of 20 fF | falling | 591.75 | 579.75 | +2.07 % | +15.6 % | -0.4 % | none | 615.40 | +6.15 % |

The kit's library holds the bound on every path.
