# Timed paths

Written by `sard paths --table tests/cases/paths/paths.toml --liberty build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib` at commit 31cf336. OpenSTA times each path on `build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib` and its SPEF, and ngspice on the extracted cells and the same ladders. The figure is the arrival at the path end from the input port, and the bound is 10 % of ngspice's. A stage is a cell and the wire it drives, from its input pin to the next stage's, and its errors are the means over the stages after the first, by the stage's output edge.

| path | stages | wire | side receivers | input | OpenSTA ps | ngspice ps | error | stage 1 | stages with a rising output | stages with a falling output |
|---|---|---|---|---|---|---|---|---|---|---|
| fanout4_met1_100 | 16 | met1 100 um, 20 sections | 3 of 5 fF | rising | 2324.00 | 2321.93 | +0.09 % | +5.5 % | -6.3 % | +6.3 % |
| fanout4_met1_100 | 16 | met1 100 um, 20 sections | 3 of 5 fF | falling | 2330.38 | 2340.80 | -0.45 % | +19.5 % | -6.6 % | +6.5 % |
| chain_met1_500 | 24 | met1 500 um, 51 sections | 0 of 0 fF | rising | 2830.73 | 2825.60 | +0.18 % | +2.2 % | -1.9 % | +2.0 % |
| chain_met1_500 | 24 | met1 500 um, 51 sections | 0 of 0 fF | falling | 2839.84 | 2837.65 | +0.08 % | +8.3 % | -2.0 % | +2.1 % |
| chain_fanout1 | 20 | none | 0 of 0 fF | rising | 954.29 | 902.76 | +5.71 % | +5.8 % | +2.5 % | +9.3 % |
| chain_fanout1 | 20 | none | 0 of 0 fF | falling | 964.29 | 914.18 | +5.48 % | +14.5 % | +2.8 % | +9.1 % |
| fanout4_no_wire | 20 | none | 3 of 5 fF | rising | 2467.53 | 2399.58 | +2.83 % | +6.5 % | -4.5 % | +10.8 % |
| fanout4_no_wire | 20 | none | 3 of 5 fF | falling | 2473.95 | 2416.82 | +2.36 % | +21.8 % | -4.7 % | +10.9 % |
| a221oi_2_chain | 12 | none | 0 of 0 fF | rising | 2531.02 | 2513.12 | +0.71 % | -2.1 % | -1.4 % | +7.1 % |
| a221oi_2_chain | 12 | none | 0 of 0 fF | falling | 2594.88 | 2570.24 | +0.96 % | +7.4 % | -1.4 % | +7.1 % |
| chain2_from_1500ps | 2 | none | 0 of 0 fF | rising | 292.07 | 272.92 | +7.02 % | -2.0 % | none | +18.0 % |
| chain2_from_1500ps | 2 | none | 0 of 0 fF | falling | 456.30 | 445.46 | +2.43 % | +7.2 % | +10.9 % | none |
| chain8_from_500ps | 8 | none | 0 of 0 fF | rising | 503.97 | 472.05 | +6.76 % | +3.9 % | +3.3 % | +11.3 % |
| chain8_from_500ps | 8 | none | 0 of 0 fF | falling | 559.61 | 531.43 | +5.30 % | +14.2 % | +5.1 % | +9.8 % |
| chain8_from_1500ps | 8 | none | 0 of 0 fF | rising | 551.76 | 517.64 | +6.59 % | -2.0 % | +4.0 % | +11.5 % |
| chain8_from_1500ps | 8 | none | 0 of 0 fF | falling | 716.12 | 690.19 | +3.76 % | +7.2 % | +4.9 % | +10.5 % |
| fanout4_chain8_from_1500ps | 8 | none | 3 of 5 fF | rising | 1169.19 | 1106.31 | +5.68 % | +8.3 % | -3.8 % | +13.1 % |
| fanout4_chain8_from_1500ps | 8 | none | 3 of 5 fF | falling | 1334.66 | 1285.29 | +3.84 % | +22.9 % | -2.5 % | +11.6 % |
