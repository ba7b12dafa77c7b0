# Wires

Written by `sard wires --check stage,pi` at commit 8319471, with the Liberty build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib. Each wire is a straight minimum-width run from the driver's output pin to a clkinv_8 receiver, extracted by Magic under the resistance rule of the cells and split into a ladder of sections of at most 10 um (20 at least on a held-back wire). OpenSTA times it with our Liberty and the wire's SPEF, and ngspice drives the ladder with the driver's transistor netlist, both from an input slew of 0.1 ns. The stage delay runs from the driver's input to the receiver's input pin at 50 %, and the two must agree within 10 %.

| wire | layer | length (um) | sections | R (ohm) | C (fF) | OpenSTA fall (ps) | ngspice fall (ps) | error | OpenSTA rise (ps) | ngspice rise (ps) | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| met1_50 | met1 | 50 | 8 | 73.6 | 8.81 | 68.98 | 66.92 | +3.1 % | 80.31 | 80.35 | -0.0 % |
| met1_100 | met1 | 100 | 13 | 118.2 | 13.12 | 73.59 | 72.00 | +2.2 % | 84.78 | 85.13 | -0.4 % |
| met1_200 | met1 | 200 | 23 | 207.5 | 21.92 | 83.03 | 82.05 | +1.2 % | 94.01 | 94.57 | -0.6 % |
| met1_500 | met1 | 500 | 53 | 475.4 | 47.85 | 111.88 | 110.67 | +1.1 % | 122.49 | 122.88 | -0.3 % |
| met1_1000 | met1 | 1000 | 103 | 921.8 | 90.50 | 159.27 | 160.42 | -0.7 % | 169.33 | 174.75 | -3.1 % |
| met1_2000 | met1 | 2000 | 203 | 1814.7 | 175.44 | 286.03 | 289.29 | -1.1 % | 295.52 | 312.74 | -5.5 % |
| met1_75 | met1 | 75 | 23 | 95.9 | 10.94 | 71.26 | 69.44 | +2.6 % | 82.52 | 82.73 | -0.3 % |
| met1_350 | met1 | 350 | 38 | 341.5 | 34.95 | 97.16 | 96.50 | +0.7 % | 107.92 | 108.64 | -0.7 % |
| met1_1500 | met1 | 1500 | 153 | 1368.2 | 133.00 | 215.82 | 218.72 | -1.3 % | 225.77 | 237.19 | -4.8 % |
| met2_50 | met2 | 50 | 9 | 86.3 | 8.65 | 68.86 | 66.80 | +3.1 % | 80.30 | 80.26 | +0.1 % |
| met2_100 | met2 | 100 | 14 | 131.0 | 12.62 | 73.23 | 71.52 | +2.4 % | 84.47 | 84.72 | -0.3 % |
| met2_200 | met2 | 200 | 24 | 220.2 | 20.71 | 82.02 | 80.91 | +1.4 % | 93.07 | 93.55 | -0.5 % |
| met2_500 | met2 | 500 | 54 | 488.1 | 44.58 | 108.88 | 107.75 | +1.0 % | 119.64 | 120.10 | -0.4 % |
| met2_1000 | met2 | 1000 | 104 | 934.5 | 83.84 | 153.47 | 154.29 | -0.5 % | 163.72 | 168.67 | -2.9 % |
| met2_2000 | met2 | 2000 | 204 | 1827.4 | 161.99 | 270.94 | 274.21 | -1.2 % | 281.27 | 297.28 | -5.4 % |
| met2_75 | met2 | 75 | 24 | 108.6 | 10.61 | 71.07 | 69.15 | +2.8 % | 82.36 | 82.48 | -0.1 % |
| met2_350 | met2 | 350 | 39 | 354.2 | 32.71 | 95.16 | 94.47 | +0.7 % | 106.04 | 106.73 | -0.6 % |
| met2_1500 | met2 | 1500 | 154 | 1381.0 | 122.95 | 206.08 | 208.64 | -1.2 % | 216.26 | 226.96 | -4.7 % |
| a221oi_2_met1_350 | met1 | 350 | 38 | 341.5 | 33.47 | 241.49 | 232.89 | +3.7 % | 882.88 | 910.13 | -3.0 % |

The wire delay alone, from the driver's output pin to the receiver pin, is shown beside it and not held to a bound. OpenSTA places the driver pin's 50 % point on a modelled waveform, so the split between the driver's delay and the wire's need not be the transistors' even where the stage agrees.

| wire | OpenSTA fall (ps) | ngspice fall (ps) | error | OpenSTA rise (ps) | ngspice rise (ps) | error |
|---|---|---|---|---|---|---|
| met1_50 | 1.43 | 1.36 | +5.1 % | 1.63 | 1.53 | +6.6 % |
| met1_100 | 2.65 | 2.60 | +2.2 % | 2.99 | 2.90 | +3.2 % |
| met1_200 | 5.66 | 5.61 | +0.8 % | 6.27 | 6.25 | +0.4 % |
| met1_500 | 18.65 | 18.78 | -0.7 % | 20.05 | 21.18 | -5.3 % |
| met1_1000 | 52.09 | 55.34 | -5.9 % | 54.18 | 62.05 | -12.7 % |
| met1_2000 | 172.01 | 180.03 | -4.5 % | 174.48 | 197.20 | -11.5 % |
| met1_75 | 2.02 | 1.96 | +3.2 % | 2.29 | 2.19 | +4.5 % |
| met1_350 | 11.44 | 11.40 | +0.3 % | 12.46 | 12.86 | -3.1 % |
| met1_1500 | 104.10 | 109.73 | -5.1 % | 106.32 | 121.75 | -12.7 % |
| met2_50 | 1.61 | 1.51 | +6.5 % | 1.84 | 1.70 | +8.1 % |
| met2_100 | 2.83 | 2.74 | +3.2 % | 3.19 | 3.06 | +4.3 % |
| met2_200 | 5.78 | 5.70 | +1.4 % | 6.42 | 6.32 | +1.6 % |
| met2_500 | 18.25 | 18.29 | -0.2 % | 19.67 | 20.73 | -5.1 % |
| met2_1000 | 49.68 | 52.71 | -5.7 % | 51.84 | 59.26 | -12.5 % |
| met2_2000 | 161.34 | 168.74 | -4.4 % | 163.87 | 185.28 | -11.6 % |
| met2_75 | 2.20 | 2.11 | +4.4 % | 2.49 | 2.36 | +5.8 % |
| met2_350 | 11.36 | 11.29 | +0.6 % | 12.40 | 12.75 | -2.7 % |
| met2_1500 | 98.13 | 103.41 | -5.1 % | 100.49 | 115.01 | -12.6 % |
| a221oi_2_met1_350 | 11.46 | 12.17 | -5.8 % | 12.55 | 22.53 | -44.3 % |

Second reference: wire met2_1500 driven by a step into 2 fF: 65.70 ps in ngspice on its ladder against 65.92 ps for the distributed line (0.377 R C + 0.693 R Cload), -0.34 %.

## Pi models

Each ladder is reduced to the first three moments of its driving-point admittance, with coupling to ground, and to the uniform line with the same first two moments (C = y1, R = -3 y2 / y1^2). A straight line in length is fitted to those values over the wires of the fit, and the pi of a held-back length is the pi of the fitted line (C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3). ngspice drives that pi and the wire's own ladder with the driver's transistor netlist at the smallest, middle and largest input slew of the driver's index, and the delay and slew at the driver's output must agree within 5 % or 2 ps, whichever is larger.

| layer | R (ohm/um) | R at 0 um (ohm) | C (fF/um) | C at 0 um (fF) |
|---|---|---|---|---|
| met1 | 0.8932 | 27.11 | 0.08543 | 4.787 |
| met2 | 0.8933 | 40.39 | 0.07862 | 4.950 |

| wire | Elmore delay of its ladder to the receiver pin (ps) | pi near (fF) | pi R (ohm) | pi far (fF) |
|---|---|---|---|---|
| met1_75 | 0.47 | 1.866 | 45.17 | 9.328 |
| met1_350 | 5.78 | 5.781 | 163.07 | 28.907 |
| met1_1500 | 90.29 | 22.156 | 656.12 | 110.780 |
| met2_75 | 0.50 | 1.808 | 51.54 | 9.039 |
| met2_350 | 5.56 | 5.411 | 169.46 | 27.056 |
| met2_1500 | 84.02 | 20.480 | 662.57 | 102.401 |
| a221oi_2_met1_350 | 5.54 | 5.781 | 163.07 | 28.907 |

| wire | input slew (ns) | figure | pi (ps) | full RC (ps) | error |
|---|---|---|---|---|---|
| met1_75 | 0.01 | delay falling | 35.35 | 34.82 | +1.51 % |
| met1_75 | 0.01 | delay rising | 35.93 | 35.39 | +1.52 % |
| met1_75 | 0.01 | slew falling | 36.18 | 35.81 | +1.03 % |
| met1_75 | 0.01 | slew rising | 41.58 | 41.50 | +0.21 % |
| met1_75 | 0.282311 | delay falling | 97.95 | 97.24 | +0.73 % |
| met1_75 | 0.282311 | delay rising | 135.79 | 135.05 | +0.55 % |
| met1_75 | 0.282311 | slew falling | 86.58 | 85.94 | +0.74 % |
| met1_75 | 0.282311 | slew rising | 88.10 | 87.85 | +0.29 % |
| met1_75 | 1.5 | delay falling | 144.78 | 143.54 | +0.87 % |
| met1_75 | 1.5 | delay rising | 346.92 | 345.51 | +0.41 % |
| met1_75 | 1.5 | slew falling | 249.56 | 248.93 | +0.25 % |
| met1_75 | 1.5 | slew rising | 245.80 | 245.59 | +0.08 % |
| met1_350 | 0.01 | delay falling | 46.73 | 45.68 | +2.30 % |
| met1_350 | 0.01 | delay rising | 47.08 | 45.67 | +3.09 % |
| met1_350 | 0.01 | slew falling | 59.29 | 58.84 | +0.78 % |
| met1_350 | 0.01 | slew rising | 67.98 | 68.20 | -0.32 % |
| met1_350 | 0.282311 | delay falling | 125.36 | 124.48 | +0.70 % |
| met1_350 | 0.282311 | delay rising | 159.26 | 158.11 | +0.73 % |
| met1_350 | 0.282311 | slew falling | 105.51 | 104.31 | +1.15 % |
| met1_350 | 0.282311 | slew rising | 107.61 | 107.33 | +0.26 % |
| met1_350 | 1.5 | delay falling | 216.24 | 215.71 | +0.24 % |
| met1_350 | 1.5 | delay rising | 413.59 | 412.37 | +0.29 % |
| met1_350 | 1.5 | slew falling | 289.71 | 289.22 | +0.17 % |
| met1_350 | 1.5 | slew rising | 288.78 | 290.31 | -0.53 % |
| met1_1500 | 0.01 | delay falling | 57.34 | 57.08 | +0.45 % |
| met1_1500 | 0.01 | delay rising | 55.35 | 54.90 | +0.82 % |
| met1_1500 | 0.01 | slew falling | 136.89 | 133.75 | +2.35 % |
| met1_1500 | 0.01 | slew rising | 158.22 | 153.48 | +3.09 % |
| met1_1500 | 0.282311 | delay falling | 169.16 | 167.11 | +1.22 % |
| met1_1500 | 0.282311 | delay rising | 193.50 | 190.88 | +1.37 % |
| met1_1500 | 0.282311 | slew falling | 167.85 | 165.54 | +1.39 % |
| met1_1500 | 0.282311 | slew rising | 180.35 | 175.67 | +2.67 % |
| met1_1500 | 1.5 | delay falling | 381.09 | 377.99 | +0.82 % |
| met1_1500 | 1.5 | delay rising | 564.84 | 560.66 | +0.75 % |
| met1_1500 | 1.5 | slew falling | 409.12 | 403.61 | +1.36 % |
| met1_1500 | 1.5 | slew rising | 417.25 | 413.36 | +0.94 % |
| met2_75 | 0.01 | delay falling | 34.99 | 34.49 | +1.44 % |
| met2_75 | 0.01 | delay rising | 35.58 | 35.05 | +1.50 % |
| met2_75 | 0.01 | slew falling | 35.85 | 35.48 | +1.06 % |
| met2_75 | 0.01 | slew rising | 41.30 | 41.22 | +0.21 % |
| met2_75 | 0.282311 | delay falling | 97.31 | 96.63 | +0.71 % |
| met2_75 | 0.282311 | delay rising | 135.20 | 134.49 | +0.53 % |
| met2_75 | 0.282311 | slew falling | 86.18 | 85.57 | +0.71 % |
| met2_75 | 0.282311 | slew rising | 87.83 | 87.57 | +0.29 % |
| met2_75 | 1.5 | delay falling | 143.41 | 142.23 | +0.83 % |
| met2_75 | 1.5 | delay rising | 345.58 | 344.24 | +0.39 % |
| met2_75 | 1.5 | slew falling | 248.87 | 248.28 | +0.24 % |
| met2_75 | 1.5 | slew rising | 245.18 | 244.99 | +0.08 % |
| met2_350 | 0.01 | delay falling | 45.26 | 44.21 | +2.38 % |
| met2_350 | 0.01 | delay rising | 45.63 | 44.20 | +3.23 % |
| met2_350 | 0.01 | slew falling | 57.14 | 56.69 | +0.80 % |
| met2_350 | 0.01 | slew rising | 65.74 | 65.95 | -0.32 % |
| met2_350 | 0.282311 | delay falling | 122.72 | 121.84 | +0.73 % |
| met2_350 | 0.282311 | delay rising | 156.93 | 155.77 | +0.74 % |
| met2_350 | 0.282311 | slew falling | 103.68 | 102.49 | +1.16 % |
| met2_350 | 0.282311 | slew rising | 105.94 | 105.66 | +0.27 % |
| met2_350 | 1.5 | delay falling | 209.87 | 209.31 | +0.27 % |
| met2_350 | 1.5 | delay rising | 407.50 | 406.26 | +0.31 % |
| met2_350 | 1.5 | slew falling | 286.13 | 285.59 | +0.19 % |
| met2_350 | 1.5 | slew rising | 285.32 | 286.83 | -0.53 % |
| met2_1500 | 0.01 | delay falling | 54.36 | 53.95 | +0.76 % |
| met2_1500 | 0.01 | delay rising | 52.41 | 51.84 | +1.10 % |
| met2_1500 | 0.01 | slew falling | 127.96 | 124.86 | +2.49 % |
| met2_1500 | 0.01 | slew rising | 148.32 | 143.72 | +3.20 % |
| met2_1500 | 0.282311 | delay falling | 164.53 | 162.41 | +1.31 % |
| met2_1500 | 0.282311 | delay rising | 189.57 | 186.83 | +1.47 % |
| met2_1500 | 0.282311 | slew falling | 160.85 | 158.88 | +1.24 % |
| met2_1500 | 0.282311 | slew rising | 171.79 | 167.49 | +2.57 % |
| met2_1500 | 1.5 | delay falling | 366.52 | 363.39 | +0.86 % |
| met2_1500 | 1.5 | delay rising | 551.36 | 547.13 | +0.77 % |
| met2_1500 | 1.5 | slew falling | 398.18 | 392.55 | +1.44 % |
| met2_1500 | 1.5 | slew rising | 406.89 | 403.17 | +0.92 % |
| a221oi_2_met1_350 | 0.01 | delay falling | 179.43 | 174.66 | +2.73 % |
| a221oi_2_met1_350 | 0.01 | delay rising | 861.81 | 842.17 | +2.33 % |
| a221oi_2_met1_350 | 0.01 | slew falling | 277.06 | 273.26 | +1.39 % |
| a221oi_2_met1_350 | 0.01 | slew rising | 1055.58 | 1038.02 | +1.69 % |
| a221oi_2_met1_350 | 0.282311 | delay falling | 275.29 | 270.53 | +1.76 % |
| a221oi_2_met1_350 | 0.282311 | delay rising | 964.06 | 944.38 | +2.08 % |
| a221oi_2_met1_350 | 0.282311 | slew falling | 284.84 | 281.42 | +1.22 % |
| a221oi_2_met1_350 | 0.282311 | slew rising | 1055.59 | 1038.05 | +1.69 % |
| a221oi_2_met1_350 | 1.5 | delay falling | 546.27 | 538.15 | +1.51 % |
| a221oi_2_met1_350 | 1.5 | delay rising | 1347.94 | 1328.40 | +1.47 % |
| a221oi_2_met1_350 | 1.5 | slew falling | 535.97 | 531.70 | +0.80 % |
| a221oi_2_met1_350 | 1.5 | slew rising | 1086.87 | 1070.49 | +1.53 % |
