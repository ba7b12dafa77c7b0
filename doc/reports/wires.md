# Wires

Written by `sard wires` at commit 2ae7a11, with the Liberty build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib. Each wire is a straight minimum-width run from the driver's output pin to a clkinv_8 receiver, extracted by Magic under the resistance rule of the cells and split into a ladder of sections of at most 10 um (20 at least on a held-back wire). OpenSTA times it with our Liberty and the wire's SPEF, and ngspice drives the ladder with the driver's transistor netlist, both from an input slew of 0.1 ns. The stage delay runs from the driver's input to the receiver's input pin at 50 %, and the two must agree within 10 %.

| wire | layer | length (um) | sections | R (ohm) | C (fF) | OpenSTA fall (ps) | ngspice fall (ps) | error | OpenSTA rise (ps) | ngspice rise (ps) | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| met1_50 | met1 | 50 | 8 | 73.6 | 8.81 | 68.29 | 64.44 | +6.0 % | 76.85 | 76.17 | +0.9 % |
| met1_100 | met1 | 100 | 13 | 118.2 | 13.12 | 72.37 | 68.88 | +5.1 % | 80.73 | 80.16 | +0.7 % |
| met1_200 | met1 | 200 | 23 | 207.5 | 21.92 | 80.77 | 77.51 | +4.2 % | 88.77 | 87.94 | +0.9 % |
| met1_500 | met1 | 500 | 53 | 475.4 | 47.85 | 106.23 | 101.92 | +4.2 % | 113.52 | 112.52 | +0.9 % |
| met1_1000 | met1 | 1000 | 103 | 921.8 | 90.50 | 151.06 | 148.34 | +1.8 % | 157.49 | 162.30 | -3.0 % |
| met1_2000 | met1 | 2000 | 203 | 1814.7 | 175.44 | 277.17 | 276.72 | +0.2 % | 282.82 | 300.49 | -5.9 % |
| met1_75 | met1 | 75 | 23 | 95.9 | 10.94 | 70.31 | 66.66 | +5.5 % | 78.76 | 78.15 | +0.8 % |
| met1_350 | met1 | 350 | 38 | 341.5 | 34.95 | 93.32 | 89.68 | +4.1 % | 100.99 | 99.77 | +1.2 % |
| met1_1500 | met1 | 1500 | 153 | 1368.2 | 133.00 | 207.46 | 205.93 | +0.7 % | 213.39 | 224.54 | -5.0 % |
| met2_50 | met2 | 50 | 9 | 86.3 | 8.65 | 68.29 | 64.34 | +6.1 % | 76.87 | 76.11 | +1.0 % |
| met2_100 | met2 | 100 | 14 | 131.0 | 12.62 | 72.09 | 68.49 | +5.3 % | 80.50 | 79.83 | +0.8 % |
| met2_200 | met2 | 200 | 24 | 220.2 | 20.71 | 79.91 | 76.57 | +4.4 % | 88.01 | 87.15 | +1.0 % |
| met2_500 | met2 | 500 | 54 | 488.1 | 44.58 | 103.68 | 99.46 | +4.2 % | 111.15 | 110.10 | +0.9 % |
| met2_1000 | met2 | 1000 | 104 | 934.5 | 83.84 | 145.77 | 142.67 | +2.2 % | 152.31 | 156.57 | -2.7 % |
| met2_2000 | met2 | 2000 | 204 | 1827.4 | 161.99 | 263.13 | 261.97 | +0.4 % | 269.02 | 285.27 | -5.7 % |
| met2_75 | met2 | 75 | 24 | 108.6 | 10.61 | 70.16 | 66.41 | +5.7 % | 78.66 | 77.96 | +0.9 % |
| met2_350 | met2 | 350 | 39 | 354.2 | 32.71 | 91.63 | 88.05 | +4.1 % | 99.43 | 98.20 | +1.3 % |
| met2_1500 | met2 | 1500 | 154 | 1381.0 | 122.95 | 198.36 | 196.23 | +1.1 % | 204.42 | 214.58 | -4.7 % |
| a221oi_2_met1_350 | met1 | 350 | 38 | 341.5 | 33.47 | 235.09 | 217.73 | +8.0 % | 883.45 | 900.14 | -1.9 % |

The wire delay alone, from the driver's output pin to the receiver pin, is shown beside it and not held to a bound. OpenSTA places the driver pin's 50 % point on a modelled waveform, so the split between the driver's delay and the wire's need not be the transistors' even where the stage agrees.

| wire | OpenSTA fall (ps) | ngspice fall (ps) | error | OpenSTA rise (ps) | ngspice rise (ps) | error |
|---|---|---|---|---|---|---|
| met1_50 | 1.61 | 1.34 | +20.2 % | 1.68 | 1.47 | +13.8 % |
| met1_100 | 2.96 | 2.55 | +16.0 % | 3.07 | 2.81 | +9.4 % |
| met1_200 | 6.20 | 5.49 | +13.0 % | 6.40 | 5.96 | +7.4 % |
| met1_500 | 19.66 | 18.53 | +6.1 % | 20.14 | 21.73 | -7.3 % |
| met1_1000 | 55.16 | 57.08 | -3.4 % | 55.26 | 65.04 | -15.0 % |
| met1_2000 | 177.85 | 184.20 | -3.4 % | 176.92 | 202.60 | -12.7 % |
| met1_75 | 2.26 | 1.93 | +17.5 % | 2.35 | 2.12 | +11.0 % |
| met1_350 | 12.28 | 11.08 | +10.8 % | 12.62 | 12.83 | -1.6 % |
| met1_1500 | 109.06 | 113.15 | -3.6 % | 108.60 | 126.38 | -14.1 % |
| met2_50 | 1.82 | 1.49 | +21.8 % | 1.89 | 1.64 | +15.3 % |
| met2_100 | 3.16 | 2.69 | +17.3 % | 3.28 | 2.96 | +10.6 % |
| met2_200 | 6.34 | 5.57 | +13.9 % | 6.55 | 6.07 | +7.9 % |
| met2_500 | 19.28 | 17.92 | +7.6 % | 19.77 | 21.11 | -6.4 % |
| met2_1000 | 52.71 | 54.03 | -2.4 % | 52.88 | 61.98 | -14.7 % |
| met2_2000 | 167.09 | 172.23 | -3.0 % | 166.38 | 190.20 | -12.5 % |
| met2_75 | 2.47 | 2.07 | +19.1 % | 2.56 | 2.28 | +12.4 % |
| met2_350 | 12.22 | 10.96 | +11.4 % | 12.57 | 12.56 | +0.1 % |
| met2_1500 | 103.06 | 106.25 | -3.0 % | 102.76 | 119.23 | -13.8 % |
| a221oi_2_met1_350 | 12.41 | 12.19 | +1.7 % | 12.80 | 22.53 | -43.2 % |

Second reference: wire met2_1500 driven by a step into 2 fF: 65.70 ps in ngspice on its ladder against 65.92 ps for the distributed line (0.377 R C + 0.693 R Cload), -0.34 %.
