# AOCV

Written by `sard aocv clkinv_8 a221oi_2 mux2i_1 --paths --shared` at commit 7ca5107, at tt_025C_1v80. Each stage of a chain is a cell driving the full RC network of the met2_200 wire to the next stage, and a tap after stage N sees the load of the last stage of a chain of depth N. The fit chain of 16 stages is tapped after stages 1, 2, 4, 8 and 16, and the check chain of 12 after every stage. Both sit in one deck, driven by one ramp, and each of 200 Monte Carlo samples times every tap from a rising and a falling input. The late derate at depth N is (mean + 3 sigma + 2.5 SE) over OpenSTA's nominal delay of the same path, and the early one (mean - 3 sigma - 2.5 SE), where mean and sigma come from the fits below and SE is the standard error of mean plus 3 sigma from 200 samples. The derate of each depth is the worse of the two input edges, each depth holds the least early and greatest late derate of every deeper one, and beyond 16 the value at 16 holds. The script derates each instance and net by the depth of the shortest path through it.

## Cells

The side inputs of each chained cell are held in the side state whose summed rise and fall delay of the chain input is the greatest at the chain's slew and load in the conditional Liberty. A cell that misses a check is left out of the derates and listed.

| cell | chain input | side inputs | depth 3 and 12 check | derates |
|---|---|---|---|---|
| clkinv_8 | A | none | within | written |
| a221oi_2 | A1 | A2=1, B1=1, B2=0, C1=0 | miss | left out |
| mux2i_1 | A0 | A1=1, S=0 | within | left out |

## clkinv_8

### Fit depths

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

### Derates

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

### Check in OpenSTA

OpenSTA times the check chain with the derate script, whose endpoints are the taps after stages 3 and 12. The late arrival must be at least ngspice's mean plus 3 sigma and at most 10 % above it, and the early arrival at most the mean less 3 sigma and at most 10 % below it.

| path | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |
|---|---|---|---|---|---|---|---|---|
| depth 3 | rise | 249.47 | 249.27 | -0.1 % | 284.77 | 300.54 | +5.5 % | within |
| depth 3 | fall | 291.54 | 273.86 | -6.1 % | 310.29 | 330.19 | +6.4 % | within |
| depth 12 | rise | 886.42 | 850.01 | -4.1 % | 934.82 | 942.96 | +0.9 % | within |
| depth 12 | fall | 918.30 | 872.65 | -5.0 % | 955.69 | 970.53 | +1.6 % | within |

## a221oi_2

### Fit depths

| depth | input | mean (ps) | sigma (ps) | fitted mean (ps) | fitted sigma (ps) | OpenSTA nominal (ps) |
|---|---|---|---|---|---|---|
| 1 | rise | 197.52 | 5.58 | 286.00 | 8.58 | 208.99 |
| 2 | rise | 752.65 | 9.33 | 714.16 | 12.50 | 746.55 |
| 4 | rise | 1623.18 | 28.96 | 1570.46 | 18.66 | 1564.94 |
| 8 | rise | 3302.54 | 22.60 | 3283.08 | 28.96 | 3201.72 |
| 16 | rise | 6686.12 | 47.96 | 6708.31 | 47.41 | 6475.27 |
| 1 | fall | 543.80 | 6.32 | 450.12 | 10.08 | 584.74 |
| 2 | fall | 795.46 | 12.51 | 860.19 | 15.06 | 849.84 |
| 4 | fall | 1639.07 | 46.19 | 1680.33 | 23.38 | 1668.23 |
| 8 | fall | 3320.12 | 17.93 | 3320.62 | 38.29 | 3305.01 |
| 16 | fall | 6614.00 | 67.93 | 6601.19 | 66.52 | 6578.57 |

From a rise input: mean = 428.154 ps N + -142.150 ps, and sigma^2 = a N + b N^2 with a = 69.2073 ps^2 and b = 4.4534 ps^2. OpenSTA's nominal delay of depth 1 is 208.99 ps against ngspice's 197.00 ps.

From a fall input: mean = 410.072 ps N + 40.044 ps, and sigma^2 = a N + b N^2 with a = 90.0059 ps^2 and b = 11.6620 ps^2. OpenSTA's nominal delay of depth 1 is 584.74 ps against ngspice's 543.35 ps.

### Derates

| depth | early | late |
|---|---|---|
| 1 | 0.7109 | 1.5087 |
| 2 | 0.8582 | 1.1823 |
| 3 | 0.8582 | 1.1823 |
| 4 | 0.8991 | 1.1320 |
| 5 | 0.8991 | 1.1320 |
| 6 | 0.9185 | 1.1122 |
| 7 | 0.9185 | 1.1122 |
| 8 | 0.9298 | 1.1014 |
| 9 | 0.9298 | 1.1014 |
| 10 | 0.9373 | 1.0946 |
| 11 | 0.9373 | 1.0946 |
| 12 | 0.9426 | 1.0900 |
| 13 | 0.9426 | 1.0900 |
| 14 | 0.9465 | 1.0865 |
| 15 | 0.9465 | 1.0865 |
| 16 | 0.9689 | 1.0610 |

### Check in OpenSTA

OpenSTA times the check chain with the derate script, whose endpoints are the taps after stages 3 and 12. The late arrival must be at least ngspice's mean plus 3 sigma and at most 10 % above it, and the early arrival at most the mean less 3 sigma and at most 10 % below it.

| path | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |
|---|---|---|---|---|---|---|---|---|
| depth 3 | rise | 934.14 | 836.35 | -10.5 % | 1064.75 | 1196.07 | +12.3 % | miss |
| depth 3 | fall | 1290.20 | 1158.83 | -10.2 % | 1478.53 | 1658.91 | +12.2 % | miss |
| depth 12 | rise | 4879.11 | 4200.05 | -13.9 % | 5155.69 | 5367.15 | +4.1 % | miss |
| depth 12 | fall | 4784.83 | 4289.83 | -10.3 % | 5070.10 | 5515.88 | +8.8 % | miss |

from a rise input, OpenSTA gives 208.99 ps at depth 1 and ngspice 197.00 ps, +6.1 % (at most 5 %)

from a fall input, OpenSTA gives 584.74 ps at depth 1 and ngspice 543.35 ps, +7.6 % (at most 5 %)

from a rise input, depth 3: the late arrival 1196.07 ps is +12.3 % above mean plus 3 sigma, 1064.75 ps (at most 10 %); the early arrival 836.35 ps is -10.5 % below mean less 3 sigma, 934.14 ps (at most 10 %)

from a fall input, depth 3: the late arrival 1658.91 ps is +12.2 % above mean plus 3 sigma, 1478.53 ps (at most 10 %); the early arrival 1158.83 ps is -10.2 % below mean less 3 sigma, 1290.20 ps (at most 10 %)

from a rise input, depth 12: the early arrival 4200.05 ps is -13.9 % below mean less 3 sigma, 4879.11 ps (at most 10 %)

from a fall input, depth 12: the early arrival 4289.83 ps is -10.3 % below mean less 3 sigma, 4784.83 ps (at most 10 %)

## mux2i_1

### Fit depths

| depth | input | mean (ps) | sigma (ps) | fitted mean (ps) | fitted sigma (ps) | OpenSTA nominal (ps) |
|---|---|---|---|---|---|---|
| 1 | rise | 188.94 | 7.14 | 248.84 | 12.82 | 198.25 |
| 2 | rise | 741.97 | 14.67 | 712.42 | 18.52 | 705.23 |
| 4 | rise | 1671.67 | 34.46 | 1639.59 | 27.24 | 1564.43 |
| 8 | rise | 3506.38 | 38.19 | 3493.92 | 41.35 | 3282.78 |
| 16 | rise | 7188.39 | 66.01 | 7202.59 | 65.73 | 6719.48 |
| 1 | fall | 479.90 | 8.44 | 395.14 | 19.07 | 478.80 |
| 2 | fall | 800.27 | 20.93 | 849.39 | 27.36 | 804.89 |
| 4 | fall | 1713.79 | 51.07 | 1757.90 | 39.76 | 1664.07 |
| 8 | fall | 3568.12 | 54.15 | 3574.92 | 59.15 | 3382.42 |
| 16 | fall | 7224.21 | 91.80 | 7208.95 | 91.35 | 6819.12 |

From a rise input: mean = 463.584 ps N + -214.748 ps, and sigma^2 = a N + b N^2 with a = 157.3979 ps^2 and b = 7.0395 ps^2. OpenSTA's nominal delay of depth 1 is 198.25 ps against ngspice's 188.55 ps.

From a fall input: mean = 454.254 ps N + -59.116 ps, and sigma^2 = a N + b N^2 with a = 353.1105 ps^2 and b = 10.5266 ps^2. OpenSTA's nominal delay of depth 1 is 478.80 ps against ngspice's 479.30 ps.

### Derates

| depth | early | late |
|---|---|---|
| 1 | 0.6892 | 1.4761 |
| 2 | 0.8876 | 1.2170 |
| 3 | 0.8876 | 1.2170 |
| 4 | 0.9368 | 1.1686 |
| 5 | 0.9368 | 1.1686 |
| 6 | 0.9600 | 1.1493 |
| 7 | 0.9600 | 1.1493 |
| 8 | 0.9736 | 1.1388 |
| 9 | 0.9736 | 1.1388 |
| 10 | 0.9828 | 1.1321 |
| 11 | 0.9828 | 1.1321 |
| 12 | 0.9893 | 1.1275 |
| 13 | 0.9893 | 1.1275 |
| 14 | 0.9942 | 1.1240 |
| 15 | 0.9942 | 1.1240 |
| 16 | 1.0114 | 1.1053 |

### Check in OpenSTA

OpenSTA times the check chain with the derate script, whose endpoints are the taps after stages 3 and 12. The late arrival must be at least ngspice's mean plus 3 sigma and at most 10 % above it, and the early arrival at most the mean less 3 sigma and at most 10 % below it.

| path | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |
|---|---|---|---|---|---|---|---|---|
| depth 3 | rise | 965.91 | 911.48 | -5.6 % | 1172.25 | 1255.04 | +7.1 % | within |
| depth 3 | fall | 1281.46 | 1160.49 | -9.4 % | 1495.65 | 1628.34 | +8.9 % | within |
| depth 12 | rise | 5126.63 | 4690.83 | -8.5 % | 5556.27 | 5730.85 | +3.1 % | within |
| depth 12 | fall | 5143.58 | 4759.33 | -7.5 % | 5601.70 | 5870.65 | +4.8 % | within |

from a rise input, OpenSTA gives 198.25 ps at depth 1 and ngspice 188.55 ps, +5.1 % (at most 5 %)

## Shared instance

One clkinv_8 (s1) drives a short path of 2 stages and a long path of 16, each over its own copy of the wire, in a deck of its own with 200 samples from its own seeds. The script gives each instance the depth of the shortest path through it, so s1 takes depth 2. Both paths are held to the bound.

| path | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |
|---|---|---|---|---|---|---|---|---|
| short, depth 2 | rise | 237.12 | 234.16 | -1.2 % | 273.88 | 295.58 | +7.9 % | within |
| short, depth 2 | fall | 265.47 | 248.37 | -6.4 % | 283.80 | 313.51 | +10.5 % | miss |
| long, depth 16 | rise | 1227.14 | 1203.90 | -1.9 % | 1278.73 | 1296.97 | +1.4 % | within |
| long, depth 16 | fall | 1250.40 | 1217.56 | -2.6 % | 1293.47 | 1316.48 | +1.8 % | within |

With s1 and its net derated by the longest path through them (depth 16), the short path comes out as follows.

| path | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |
|---|---|---|---|---|---|---|---|---|
| short, depth 2 | rise | 237.12 | 263.64 | +11.2 % | 273.88 | 295.48 | +7.9 % | miss |
| short, depth 2 | fall | 265.47 | 282.72 | +6.5 % | 283.80 | 313.40 | +10.4 % | miss |

Retimed by `sard aocv --paths`, each endpoint's path takes the derate of its own depth.

| path | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |
|---|---|---|---|---|---|---|---|---|
| short, depth 2 | rise | 237.12 | 234.16 | -1.2 % | 273.88 | 295.58 | +7.9 % | within |
| short, depth 2 | fall | 265.47 | 248.37 | -6.4 % | 283.80 | 313.51 | +10.5 % | miss |
| long, depth 16 | rise | 1227.14 | 1233.37 | +0.5 % | 1278.73 | 1296.87 | +1.4 % | miss |
| long, depth 16 | fall | 1250.40 | 1251.92 | +0.1 % | 1293.47 | 1316.37 | +1.8 % | miss |

## Tapped chain

Every stage output of the check chain is also captured, so stage k lies on a path of depth k and the script derates it at depth k. The script's figures are reported at every endpoint. The depth 3 and 12 endpoints retimed by their own paths are held to the bound, and the others are reported.

| path | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |
|---|---|---|---|---|---|---|---|---|
| depth 1 | rise | 96.99 | 106.68 | +10.0 % | 130.72 | 134.66 | +3.0 % | miss |
| depth 1 | fall | 148.49 | 134.02 | -9.7 % | 155.18 | 169.17 | +9.0 % | within |
| depth 2 | rise | 182.81 | 180.71 | -1.1 % | 217.99 | 228.11 | +4.6 % | within |
| depth 2 | fall | 218.24 | 201.77 | -7.5 % | 232.70 | 254.69 | +9.5 % | within |
| depth 3 | rise | 249.47 | 240.79 | -3.5 % | 284.77 | 300.54 | +5.5 % | within |
| depth 3 | fall | 291.54 | 264.38 | -9.3 % | 310.29 | 330.19 | +6.4 % | within |
| depth 4 | rise | 324.29 | 302.63 | -6.7 % | 360.20 | 372.98 | +3.5 % | within |
| depth 4 | fall | 358.13 | 324.46 | -9.4 % | 378.07 | 400.55 | +5.9 % | within |
| depth 5 | rise | 391.22 | 364.16 | -6.9 % | 427.65 | 443.25 | +3.6 % | within |
| depth 5 | fall | 432.37 | 387.70 | -10.3 % | 454.05 | 472.78 | +4.1 % | miss |
| depth 6 | rise | 465.38 | 428.33 | -8.0 % | 503.26 | 515.48 | +2.4 % | within |
| depth 6 | fall | 499.03 | 450.13 | -9.8 % | 522.07 | 543.05 | +4.0 % | within |
| depth 7 | rise | 531.09 | 491.69 | -7.4 % | 571.52 | 585.74 | +2.5 % | within |
| depth 7 | fall | 572.95 | 515.26 | -10.1 % | 598.28 | 615.27 | +2.8 % | miss |
| depth 8 | rise | 605.32 | 557.39 | -7.9 % | 646.91 | 657.97 | +1.7 % | within |
| depth 8 | fall | 639.33 | 579.18 | -9.4 % | 666.65 | 685.54 | +2.8 % | within |
| depth 9 | rise | 671.11 | 621.95 | -7.3 % | 715.85 | 728.24 | +1.7 % | within |
| depth 9 | fall | 713.13 | 645.54 | -9.5 % | 742.66 | 757.77 | +2.0 % | within |
| depth 10 | rise | 745.71 | 688.71 | -7.6 % | 791.06 | 800.46 | +1.2 % | within |
| depth 10 | fall | 778.36 | 710.49 | -8.7 % | 812.02 | 828.03 | +2.0 % | within |
| depth 11 | rise | 811.90 | 754.14 | -7.1 % | 859.51 | 870.73 | +1.3 % | within |
| depth 11 | fall | 852.13 | 777.74 | -8.7 % | 887.87 | 900.26 | +1.4 % | within |
| depth 12 | rise | 886.42 | 821.68 | -7.3 % | 934.82 | 942.96 | +0.9 % | within |
| depth 12 | fall | 918.30 | 843.44 | -8.2 % | 955.69 | 970.53 | +1.6 % | within |

Retimed by `sard aocv --paths`, the path to each endpoint takes the derate of its own depth.

| path | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |
|---|---|---|---|---|---|---|---|---|
| depth 1 | rise | 96.99 | 106.68 | +10.0 % | 130.72 | 134.66 | +3.0 % | miss |
| depth 1 | fall | 148.49 | 134.02 | -9.7 % | 155.18 | 169.17 | +9.0 % | within |
| depth 2 | rise | 182.81 | 180.71 | -1.1 % | 217.99 | 228.10 | +4.6 % | within |
| depth 2 | fall | 218.24 | 201.77 | -7.5 % | 232.70 | 254.69 | +9.5 % | within |
| depth 3 | rise | 249.47 | 249.27 | -0.1 % | 284.77 | 300.54 | +5.5 % | within |
| depth 3 | fall | 291.54 | 273.86 | -6.1 % | 310.29 | 330.18 | +6.4 % | within |
| depth 4 | rise | 324.29 | 318.46 | -1.8 % | 360.20 | 372.98 | +3.5 % | within |
| depth 4 | fall | 358.13 | 342.00 | -4.5 % | 378.07 | 400.55 | +5.9 % | within |
| depth 5 | rise | 391.22 | 388.06 | -0.8 % | 427.65 | 443.25 | +3.6 % | within |
| depth 5 | fall | 432.37 | 413.92 | -4.3 % | 454.05 | 472.78 | +4.1 % | within |
| depth 6 | rise | 465.38 | 457.98 | -1.6 % | 503.26 | 515.48 | +2.4 % | within |
| depth 6 | fall | 499.03 | 482.48 | -3.3 % | 522.07 | 543.05 | +4.0 % | within |
| depth 7 | rise | 531.09 | 528.16 | -0.6 % | 571.52 | 585.74 | +2.5 % | within |
| depth 7 | fall | 572.95 | 554.78 | -3.2 % | 598.28 | 615.27 | +2.8 % | within |
| depth 8 | rise | 605.32 | 598.54 | -1.1 % | 646.91 | 657.97 | +1.7 % | within |
| depth 8 | fall | 639.33 | 623.62 | -2.5 % | 666.65 | 685.54 | +2.8 % | within |
| depth 9 | rise | 671.11 | 669.12 | -0.3 % | 715.85 | 728.24 | +1.7 % | within |
| depth 9 | fall | 713.13 | 696.25 | -2.4 % | 742.66 | 757.77 | +2.0 % | within |
| depth 10 | rise | 745.71 | 739.85 | -0.8 % | 791.06 | 800.46 | +1.2 % | within |
| depth 10 | fall | 778.36 | 765.34 | -1.7 % | 812.02 | 828.03 | +2.0 % | within |
| depth 11 | rise | 811.90 | 810.75 | -0.1 % | 859.51 | 870.73 | +1.3 % | within |
| depth 11 | fall | 852.13 | 838.24 | -1.6 % | 887.87 | 900.26 | +1.4 % | within |
| depth 12 | rise | 886.42 | 881.78 | -0.5 % | 934.82 | 942.96 | +0.9 % | within |
| depth 12 | fall | 918.30 | 907.56 | -1.2 % | 955.69 | 970.53 | +1.6 % | within |

## Listed misses

- `case:aocv-tapped-script`: the script on the tapped chain: from a rise input, depth 1: the early arrival 106.68 ps is above mean less 3 sigma, 96.99 ps; from a fall input, depth 5: the early arrival 387.70 ps is -10.3 % below mean less 3 sigma, 432.37 ps (at most 10 %); from a fall input, depth 7: the early arrival 515.26 ps is -10.1 % below mean less 3 sigma, 572.95 ps (at most 10 %)
- `case:aocv-paths-tapped`: the tapped chain retimed by its own paths, off the check depths: from a rise input, depth 1: the early arrival 106.68 ps is above mean less 3 sigma, 96.99 ps
- `case:aocv-shared-instance`: the shared-instance netlist by the script: from a fall input, depth 2: the late arrival 313.51 ps is +10.5 % above mean plus 3 sigma, 283.80 ps (at most 10 %); retimed by its own paths: from a fall input, depth 2: the late arrival 313.51 ps is +10.5 % above mean plus 3 sigma, 283.80 ps (at most 10 %); from a rise input, depth 16: the early arrival 1233.37 ps is above mean less 3 sigma, 1227.14 ps; from a fall input, depth 16: the early arrival 1251.92 ps is above mean less 3 sigma, 1250.40 ps
- `case:aocv-longest-path-late`: derated by its longest path, the shared instance leaves the short path's late arrival above its 3-sigma late delay (from a rise input +7.9 %, from a fall input +10.4 %)
- `item5:aocv:chain:a221oi_2`: the chain of a221oi_2 missed: from a rise input, OpenSTA gives 208.99 ps at depth 1 and ngspice 197.00 ps, +6.1 % (at most 5 %); from a fall input, OpenSTA gives 584.74 ps at depth 1 and ngspice 543.35 ps, +7.6 % (at most 5 %); from a rise input, depth 3: the late arrival 1196.07 ps is +12.3 % above mean plus 3 sigma, 1064.75 ps (at most 10 %); the early arrival 836.35 ps is -10.5 % below mean less 3 sigma, 934.14 ps (at most 10 %); from a fall input, depth 3: the late arrival 1658.91 ps is +12.2 % above mean plus 3 sigma, 1478.53 ps (at most 10 %); the early arrival 1158.83 ps is -10.2 % below mean less 3 sigma, 1290.20 ps (at most 10 %); from a rise input, depth 12: the early arrival 4200.05 ps is -13.9 % below mean less 3 sigma, 4879.11 ps (at most 10 %); from a fall input, depth 12: the early arrival 4289.83 ps is -10.3 % below mean less 3 sigma, 4784.83 ps (at most 10 %)
- `item5:aocv:chain:mux2i_1`: the chain of mux2i_1 missed: from a rise input, OpenSTA gives 198.25 ps at depth 1 and ngspice 188.55 ps, +5.1 % (at most 5 %)

## Cost

| cell | ngspice jobs | Monte Carlo ngspice seconds |
|---|---|---|
| clkinv_8 | 10 | 7214 |
| a221oi_2 | 5 | 3975 |
| mux2i_1 | 5 | 1377 |
