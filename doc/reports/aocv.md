# AOCV

Written by `sard aocv` at commit 79ac9ff, at tt_025C_1v80. Each stage of a chain is clkinv_8 driving the full RC network of the met2_200 wire to the next stage, and a tap after stage N sees the load of the last stage of a chain of depth N. The fit chain of 16 stages is tapped after stages 1, 2, 4, 8 and 16, and the check chain of 12 after stages 3 and 12. Both sit in one deck, driven by one ramp, and each of 200 Monte Carlo samples times every tap from a rising and a falling input. The late derate at depth N is (mean + 3 sigma + 2.5 SE) over OpenSTA's nominal delay of the same path, and the early one (mean - 3 sigma - 2.5 SE), where mean and sigma come from the fits below and SE is the standard error of mean plus 3 sigma from 200 samples. The derate of each depth is the worse of the two input edges, and beyond 16 the value at 16 holds.

## Fit depths

| depth | input | mean (ps) | sigma (ps) | fitted mean (ps) | fitted sigma (ps) | OpenSTA nominal (ps) |
|---|---|---|---|---|---|---|
| 1 | rise | 114.24 | 5.23 | 123.86 | 3.10 | 120.68 |
| 2 | rise | 200.80 | 5.44 | 195.41 | 4.31 | 204.42 |
| 4 | rise | 342.88 | 5.73 | 338.53 | 5.88 | 334.25 |
| 8 | rise | 626.86 | 7.16 | 624.77 | 7.68 | 589.64 |
| 16 | rise | 1195.04 | 8.90 | 1197.25 | 8.80 | 1100.43 |
| 1 | fall | 151.85 | 0.99 | 153.54 | 1.63 | 151.60 |
| 2 | fall | 225.25 | 2.18 | 224.68 | 2.31 | 228.25 |
| 4 | fall | 367.64 | 3.26 | 366.96 | 3.28 | 358.95 |
| 8 | fall | 652.66 | 4.76 | 651.53 | 4.68 | 614.35 |
| 16 | fall | 1219.96 | 6.74 | 1220.66 | 6.75 | 1125.13 |

From a rise input: mean = 71.559 ps N + 52.296 ps, and sigma^2 = a N + b N^2 with a = 9.9054 ps^2 and b = -0.3168 ps^2. OpenSTA's nominal delay of depth 1 is 120.68 ps against ngspice's 115.00 ps.

From a fall input: mean = 71.142 ps N + 82.393 ps, and sigma^2 = a N + b N^2 with a = 2.6299 ps^2 and b = 0.0138 ps^2. OpenSTA's nominal delay of depth 1 is 151.60 ps against ngspice's 151.77 ps.

## Derates

| depth | early | late |
|---|---|---|
| 1 | 0.8840 | 1.1159 |
| 2 | 0.8840 | 1.1159 |
| 3 | 0.9255 | 1.1159 |
| 4 | 0.9528 | 1.1159 |
| 5 | 0.9769 | 1.1159 |
| 6 | 0.9914 | 1.1159 |
| 7 | 1.0062 | 1.1159 |
| 8 | 1.0151 | 1.1159 |
| 9 | 1.0253 | 1.1159 |
| 10 | 1.0314 | 1.1159 |
| 11 | 1.0390 | 1.1159 |
| 12 | 1.0435 | 1.1159 |
| 13 | 1.0495 | 1.1159 |
| 14 | 1.0530 | 1.1159 |
| 15 | 1.0579 | 1.1159 |
| 16 | 1.0607 | 1.1153 |

## Check in OpenSTA

OpenSTA times the check chain with the derate script. The late arrival must be at least ngspice's mean plus 3 sigma and at most 10 % above it, and the early arrival at most the mean less 3 sigma and at most 10 % below it.

| depth | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |
|---|---|---|---|---|---|---|---|---|
| 3 | rise | 249.47 | 249.27 | -0.1 % | 284.77 | 300.54 | +5.5 % | within |
| 3 | fall | 291.54 | 273.86 | -6.1 % | 310.29 | 330.19 | +6.4 % | within |
| 12 | rise | 886.42 | 850.01 | -4.1 % | 934.82 | 942.96 | +0.9 % | within |
| 12 | fall | 918.30 | 872.65 | -5.0 % | 955.69 | 970.53 | +1.6 % | within |

## Cost

The stage ran 9 ngspice jobs, and the Monte Carlo took 3196 ngspice seconds.
