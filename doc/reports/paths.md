# Timed paths

Written by `sard paths --table tests/cases/paths/paths.toml --liberty build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib` at commit 006cdcb. OpenSTA times each path on `build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib` and its SPEF, and ngspice on the extracted cells and the same ladders. The figure is the arrival at the path end from the input port, and the bound is 10 % of ngspice's. A stage is a cell and the wire it drives, from its input pin to the next stage's, and its errors are the means over the stages after the first, by the stage's output edge.

| path | stages | wire | side receivers | input | OpenSTA ps | ngspice ps | error | stage 1 | stages with a rising output | stages with a falling output |
|---|---|---|---|---|---|---|---|---|---|---|
| fanout4_met1_100 | 16 | met1 100 um, 20 sections | 3 of 5 fF | rising | 2396.98 | 2321.93 | +3.23 % | +6.3 % | -5.2 % | +11.9 % |
| fanout4_met1_100 | 16 | met1 100 um, 20 sections | 3 of 5 fF | falling | 2401.32 | 2340.80 | +2.59 % | +26.2 % | -5.4 % | +12.1 % |
| chain_met1_500 | 24 | met1 500 um, 51 sections | 0 of 0 fF | rising | 2873.06 | 2825.60 | +1.68 % | +3.4 % | -0.9 % | +3.9 % |
| chain_met1_500 | 24 | met1 500 um, 51 sections | 0 of 0 fF | falling | 2878.60 | 2837.65 | +1.44 % | +10.3 % | -1.0 % | +4.0 % |
| chain_fanout1 | 20 | none | 0 of 0 fF | rising | 983.08 | 902.76 | +8.90 % | +7.5 % | +4.3 % | +13.9 % |
| chain_fanout1 | 20 | none | 0 of 0 fF | falling | 989.74 | 914.18 | +8.26 % | +19.0 % | +4.5 % | +13.7 % |
| fanout4_no_wire | 20 | none | 3 of 5 fF | rising | 2570.20 | 2399.58 | +7.11 % | +7.4 % | -2.0 % | +17.4 % |
| fanout4_no_wire | 20 | none | 3 of 5 fF | falling | 2574.38 | 2416.82 | +6.52 % | +29.3 % | -2.2 % | +17.6 % |
| a221oi_2_chain | 12 | none | 0 of 0 fF | rising | 2579.88 | 2513.12 | +2.66 % | -0.3 % | +0.5 % | +9.9 % |
| a221oi_2_chain | 12 | none | 0 of 0 fF | falling | 2647.03 | 2448.22 | +8.12 % | +10.4 % | +7.5 % | +10.1 % |
