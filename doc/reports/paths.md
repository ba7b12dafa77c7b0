# Timed paths

Written by `sard paths --table tests/cases/paths/paths.toml --liberty build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib` at commit 0f94faa. OpenSTA times each path on `build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib` and its SPEF, and ngspice on the extracted cells and the same ladders. The figure is the arrival at the path end from the input port, and the bound is 10 % of ngspice's. A stage is a cell and the wire it drives, from its input pin to the next stage's, and its errors are the means over the stages after the first, by the stage's output edge.

| path | stages | wire | side receivers | input | OpenSTA ps | ngspice ps | error | stage 1 | stages with a rising output | stages with a falling output |
|---|---|---|---|---|---|---|---|---|---|---|
| fanout4_met1_100 | 16 | met1 100 um, 20 sections | 3 of 5 fF | rising | 2396.98 | 2321.83 | +3.24 % | +6.4 % | -5.2 % | +11.9 % |
| fanout4_met1_100 | 16 | met1 100 um, 20 sections | 3 of 5 fF | falling | 2401.32 | 2340.75 | +2.59 % | +26.2 % | -5.4 % | +12.1 % |
| chain_met1_500 | 24 | met1 500 um, 51 sections | 0 of 0 fF | rising | 2873.06 | 2825.84 | +1.67 % | +3.5 % | -0.9 % | +3.9 % |
| chain_met1_500 | 24 | met1 500 um, 51 sections | 0 of 0 fF | falling | 2878.60 | 2837.92 | +1.43 % | +10.3 % | -1.0 % | +4.0 % |
