# POCV

Written by `sard pocv clkinv_8 a221oi_2 mux2i_1 fa_1` at commit d07685d, at tt_025C_1v80. Sigma is the root sum of squares over the devices of the delay change over plus and minus one standard deviation of `vth0` and of `toxe`, halved. The Monte Carlo draws 200 samples in blocks of 25 per ngspice process, sample k with `setseed` 4001 + k and `mc_source` (the kit's threshold draw of section tt_mm) and an oxide drawn for each device from the same seed, for every cell. One deck holds every transient of one input and side state, so each draw serves every arc measured under that state. The paired sigma is the sensitivity model evaluated on each sample's own draws, so the ratio of the Monte Carlo sigma to it carries almost no sampling noise. The sensitivity sigma, read through its table, must be within 10 % or 0.5 ps of the Monte Carlo sigma at each compared point: the smallest, middle and largest point of the sigma grid, and the middle of its last interval in both axes for the first group of a cell, of its first interval for the second, and so on alternately.

Where several side states sensitise a group, the unconditional table holds at each point the slowest of them, so each sigma entry comes from the state whose delay of that output edge is the greatest there in the conditional Liberty, and each compared point is simulated in that state.

## Error per arc class

Error of the sensitivity sigma against the Monte Carlo sigma, in percent, over every compared point and table of the class.

| error (%) | unate delay | unate transition | non-unate delay | non-unate transition |
|---|---|---|---|---|
| below -20 | 0 | 0 | 0 | 0 |
| [-20, -15) | 0 | 1 | 0 | 0 |
| [-15, -10) | 0 | 1 | 1 | 0 |
| [-10, -5) | 2 | 6 | 6 | 2 |
| [-5, +0) | 8 | 19 | 24 | 26 |
| [+0, +5) | 37 | 23 | 27 | 29 |
| [+5, +10) | 33 | 17 | 6 | 6 |
| [+10, +15) | 2 | 11 | 0 | 1 |
| [+15, +20) | 6 | 10 | 0 | 0 |
| +20 and above | 0 | 0 | 0 | 0 |
| compared | 88 | 88 | 64 | 64 |
| within the bound | 85 | 76 | 63 | 64 |
| median error (%) | +4.7 | +3.5 | +0.4 | +1.7 |
| largest error (%) | +19.8 | -19.2 | -10.4 | +11.2 |
| median Monte Carlo over paired | 1.001 | 1.003 | 1.003 | 1.000 |

## Timing groups

| cell | arc | sense | class | devices (runs a sigma point) | sigma grid | side states (delay entries) | largest error | paired ratios | common shifts within 5 % | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A to Y | negative_unate | unate | 20 (89) | 8 by 8 | none (128) | -19.2 % (fall_transition at middle) | 0.98 to 1.31 | 256 of 256 | within |
| a221oi_2 | A1 to Y | negative_unate | unate | 20 (89) | 8 by 8 | A2&!B1&!B2&!C1 (64), A2&B1&!B2&!C1 (64) | +15.8 % (rise_transition at largest) | 0.98 to 1.12 | 256 of 256 | miss |
| a221oi_2 | A2 to Y | negative_unate | unate | 20 (89) | 4 by 4 | A1&!B1&!B2&!C1 (16), A1&B1&!B2&!C1 (16) | +16.1 % (rise_transition at middle) | 0.98 to 1.11 | 63 of 64 | miss |
| a221oi_2 | B1 to Y | negative_unate | unate | 20 (89) | 8 by 8 | A1&!A2&B2&!C1 (128) | +15.5 % (rise_transition at largest) | 0.98 to 1.06 | 256 of 256 | miss |
| a221oi_2 | B2 to Y | negative_unate | unate | 20 (89) | 4 by 4 | A1&!A2&B1&!C1 (32) | +17.6 % (fall_transition at middle) | 0.89 to 1.03 | 63 of 64 | miss |
| a221oi_2 | C1 to Y | negative_unate | unate | 20 (89) | 8 by 8 | A1&!A2&B1&!B2 (128) | +19.8 % (cell_rise at smallest) | 0.94 to 1.11 | 254 of 256 | miss |
| mux2i_1 | A0 to Y | negative_unate | unate | 10 (49) | 8 by 8 | !A1&!S (64), A1&!S (64) | +6.5 % (cell_rise at smallest) | 1.00 to 1.08 | 256 of 256 | within |
| mux2i_1 | A1 to Y | negative_unate | unate | 10 (49) | 4 by 4 | !A0&S (16), A0&S (16) | -7.3 % (cell_rise at largest) | 0.98 to 1.05 | 64 of 64 | within |
| mux2i_1 | S to Y | positive_unate | non-unate | 10 (49) | 4 by 4 | A0&!A1 (32) | +6.7 % (rise_transition at smallest) | 1.00 to 1.02 | 61 of 64 | miss |
| mux2i_1 | S to Y | negative_unate | non-unate | 10 (49) | 4 by 4 | !A0&A1 (32) | +5.9 % (cell_fall at between) | 1.00 to 1.02 | 64 of 64 | within |
| fa_1 | A to COUT | positive_unate | unate | 28 (121) | 6 by 6 | !B&CIN (72) | +11.1 % (fall_transition at smallest) | 0.97 to 1.01 | 142 of 144 | miss |
| fa_1 | B to COUT | positive_unate | unate | 28 (121) | 4 by 4 | !A&CIN (22), A&!CIN (10) | +9.3 % (fall_transition at smallest) | 0.98 to 1.07 | 61 of 64 | miss |
| fa_1 | CIN to COUT | positive_unate | unate | 28 (121) | 6 by 6 | !A&B (64), A&!B (8) | +7.1 % (cell_rise at smallest) | 0.98 to 1.03 | 142 of 144 | miss |
| fa_1 | A to SUM | positive_unate | non-unate | 28 (121) | 4 by 4 | !B&!CIN (16), B&CIN (16) | -4.9 % (fall_transition at largest) | 0.93 to 1.01 | 62 of 64 | miss |
| fa_1 | A to SUM | negative_unate | non-unate | 28 (121) | 6 by 6 | !B&CIN (72) | +11.2 % (rise_transition at smallest) | 0.97 to 1.01 | 144 of 144 | within |
| fa_1 | B to SUM | positive_unate | non-unate | 28 (121) | 4 by 4 | !A&!CIN (16), A&CIN (16) | -10.4 % (cell_rise at largest) | 0.93 to 1.04 | 62 of 64 | miss |
| fa_1 | B to SUM | negative_unate | non-unate | 28 (121) | 6 by 6 | !A&CIN (69), A&!CIN (3) | -4.9 % (fall_transition at largest) | 0.96 to 1.08 | 144 of 144 | within |
| fa_1 | CIN to SUM | positive_unate | non-unate | 28 (121) | 4 by 4 | !A&!B (16), A&B (16) | +5.7 % (rise_transition at smallest) | 0.93 to 1.06 | 60 of 64 | miss |
| fa_1 | CIN to SUM | negative_unate | non-unate | 28 (121) | 6 by 6 | !A&B (72) | -7.1 % (cell_rise at smallest) | 0.99 to 1.01 | 144 of 144 | within |

sky130_fd_sc_hd__clkinv_8 A to Y (negative_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_rise, cell_fall, rise_transition, fall_transition, and then the 6 by 6 table missed there in cell_fall, fall_transition.

sky130_fd_sc_hd__a221oi_2 A1 to Y (negative_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_rise, rise_transition, fall_transition, and then the 6 by 6 table missed there in rise_transition.

sky130_fd_sc_hd__a221oi_2 B1 to Y (negative_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_rise, rise_transition, fall_transition, and then the 6 by 6 table missed there in rise_transition.

sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_rise, rise_transition, fall_transition, and then the 6 by 6 table missed there in cell_rise, rise_transition.

sky130_fd_sc_hd__mux2i_1 A0 to Y (negative_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_rise, fall_transition, and then the 6 by 6 table missed there in fall_transition.

sky130_fd_sc_hd__fa_1 A to COUT (positive_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_fall.

sky130_fd_sc_hd__fa_1 CIN to COUT (positive_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_fall.

sky130_fd_sc_hd__fa_1 A to SUM (negative_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_rise.

sky130_fd_sc_hd__fa_1 B to SUM (negative_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_rise.

sky130_fd_sc_hd__fa_1 CIN to SUM (negative_unate): sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_rise.

## Misses

- sky130_fd_sc_hd__a221oi_2 A1 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A2&B1&!B2&!C1): sensitivity 18.129 ps, Monte Carlo 15.662 ps (+15.8 %), paired 15.924 ps (ratio 0.984).
- sky130_fd_sc_hd__a221oi_2 A1 to Y (negative_unate) rise_transition at the between point (0.65074 ns, 0.040017 pF, state A2&B1&!B2&!C1): sensitivity 8.116 ps, Monte Carlo 7.091 ps (+14.5 %), paired 7.040 ps (ratio 1.007).
- sky130_fd_sc_hd__a221oi_2 A2 to Y (negative_unate) rise_transition at the middle point (0.28231 ns, 0.016657 pF, state A1&B1&!B2&!C1): sensitivity 4.438 ps, Monte Carlo 3.823 ps (+16.1 %), paired 3.820 ps (ratio 1.001).
- sky130_fd_sc_hd__a221oi_2 A2 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A1&B1&!B2&!C1): sensitivity 18.347 ps, Monte Carlo 15.806 ps (+16.1 %), paired 15.872 ps (ratio 0.996).
- sky130_fd_sc_hd__a221oi_2 B1 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A1&!A2&B2&!C1): sensitivity 17.967 ps, Monte Carlo 15.558 ps (+15.5 %), paired 15.796 ps (ratio 0.985).
- sky130_fd_sc_hd__a221oi_2 B1 to Y (negative_unate) rise_transition at the between point (0.65074 ns, 0.040017 pF, state A1&!A2&B2&!C1): sensitivity 7.994 ps, Monte Carlo 7.045 ps (+13.5 %), paired 6.964 ps (ratio 1.012).
- sky130_fd_sc_hd__a221oi_2 B2 to Y (negative_unate) rise_transition at the middle point (0.28231 ns, 0.016657 pF, state A1&!A2&B1&!C1): sensitivity 4.483 ps, Monte Carlo 3.816 ps (+17.5 %), paired 3.858 ps (ratio 0.989).
- sky130_fd_sc_hd__a221oi_2 B2 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A1&!A2&B1&!C1): sensitivity 18.158 ps, Monte Carlo 15.629 ps (+16.2 %), paired 15.667 ps (ratio 0.998).
- sky130_fd_sc_hd__a221oi_2 B2 to Y (negative_unate) fall_transition at the largest point (1.50000 ns, 0.096140 pF, state A1&!A2&B1&!C1): sensitivity 5.230 ps, Monte Carlo 4.655 ps (+12.3 %), paired 4.992 ps (ratio 0.933).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) cell_rise at the middle point (0.28231 ns, 0.016657 pF, state A1&!A2&B1&!B2): sensitivity 5.267 ps, Monte Carlo 4.419 ps (+19.2 %), paired 4.424 ps (ratio 0.999).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) rise_transition at the middle point (0.28231 ns, 0.016657 pF, state A1&!A2&B1&!B2): sensitivity 4.633 ps, Monte Carlo 3.981 ps (+16.4 %), paired 3.965 ps (ratio 1.004).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) cell_rise at the largest point (1.50000 ns, 0.096140 pF, state A1&!A2&B1&!B2): sensitivity 21.450 ps, Monte Carlo 18.189 ps (+17.9 %), paired 18.182 ps (ratio 1.000).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A1&!A2&B1&!B2): sensitivity 17.802 ps, Monte Carlo 15.407 ps (+15.5 %), paired 15.489 ps (ratio 0.995).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) cell_rise at the between point (0.65074 ns, 0.040017 pF, state A1&!A2&B1&!B2): sensitivity 10.048 ps, Monte Carlo 8.486 ps (+18.4 %), paired 8.488 ps (ratio 1.000).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) rise_transition at the between point (0.65074 ns, 0.040017 pF, state A1&!A2&B1&!B2): sensitivity 8.380 ps, Monte Carlo 7.234 ps (+15.8 %), paired 7.229 ps (ratio 1.001).
- sky130_fd_sc_hd__fa_1 B to SUM (positive_unate) cell_rise at the largest point (1.50000 ns, 0.155650 pF, state A&CIN): sensitivity 86.556 ps, Monte Carlo 96.649 ps (-10.4 %), paired 96.774 ps (ratio 0.999).
- sky130_fd_sc_hd__a221oi_2 A2 to Y (negative_unate) common shift of toxe of the PMOS devices on cell_rise at point (3, 0), 9.7642 ps summed against 9.2006 ps together.
- sky130_fd_sc_hd__a221oi_2 B2 to Y (negative_unate) common shift of toxe of the PMOS devices on cell_rise at point (3, 0), 7.7587 ps summed against 8.2804 ps together.
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) common shift of toxe of the NMOS devices on cell_fall at point (5, 1), 5.4001 ps summed against 5.7288 ps together.
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) common shift of toxe of the NMOS devices on cell_fall at point (7, 0), 11.3372 ps summed against 10.4185 ps together.
- sky130_fd_sc_hd__mux2i_1 S to Y (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 0), -3.4303 ps summed against -3.2295 ps together.
- sky130_fd_sc_hd__mux2i_1 S to Y (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 1), -3.2829 ps summed against -2.8339 ps together.
- sky130_fd_sc_hd__mux2i_1 S to Y (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 2), -0.3421 ps summed against -0.4029 ps together.
- sky130_fd_sc_hd__fa_1 A to COUT (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (5, 0), 4.8905 ps summed against 4.4984 ps together.
- sky130_fd_sc_hd__fa_1 A to COUT (positive_unate) common shift of toxe of the NMOS devices on cell_fall at point (5, 1), 1.5664 ps summed against 1.4448 ps together.
- sky130_fd_sc_hd__fa_1 B to COUT (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 0), 3.2367 ps summed against 2.6550 ps together.
- sky130_fd_sc_hd__fa_1 B to COUT (positive_unate) common shift of vth0 of the PMOS devices on cell_rise at point (3, 1), -0.1907 ps summed against -0.2345 ps together.
- sky130_fd_sc_hd__fa_1 B to COUT (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 2), 2.3800 ps summed against 2.6015 ps together.
- sky130_fd_sc_hd__fa_1 CIN to COUT (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (5, 0), 2.9599 ps summed against 3.3097 ps together.
- sky130_fd_sc_hd__fa_1 CIN to COUT (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (5, 2), 3.6155 ps summed against 3.3735 ps together.
- sky130_fd_sc_hd__fa_1 A to SUM (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 0), 5.1639 ps summed against 5.4665 ps together.
- sky130_fd_sc_hd__fa_1 A to SUM (positive_unate) common shift of vth0 of the PMOS devices on cell_rise at point (3, 1), -0.6986 ps summed against -0.7357 ps together.
- sky130_fd_sc_hd__fa_1 B to SUM (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 0), 3.4881 ps summed against 3.0543 ps together.
- sky130_fd_sc_hd__fa_1 B to SUM (positive_unate) common shift of toxe of the NMOS devices on cell_fall at point (3, 1), 0.8668 ps summed against 0.8105 ps together.
- sky130_fd_sc_hd__fa_1 CIN to SUM (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 0), 0.6197 ps summed against 0.1080 ps together.
- sky130_fd_sc_hd__fa_1 CIN to SUM (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 1), -0.9944 ps summed against -0.8255 ps together.
- sky130_fd_sc_hd__fa_1 CIN to SUM (positive_unate) common shift of toxe of the NMOS devices on cell_fall at point (3, 1), -0.1395 ps summed against -0.0165 ps together.
- sky130_fd_sc_hd__fa_1 CIN to SUM (positive_unate) common shift of vth0 of the NMOS devices on cell_fall at point (3, 2), -0.8640 ps summed against -0.7970 ps together.

## Drawn mismatch

The standard deviation of each device's drawn `delvto` and `toxe` over the samples, against the sigma that the sensitivity runs take. Every deck of a cell draws the same samples, so a device drawn narrow or wide moves the Monte Carlo sigma of every arc it drives, while the paired sigma follows it.

| cell | device | type | vth0 sigma (mV) | drawn (mV) | drawn over model | toxe sigma (pm) | drawn (pm) | drawn over model |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | X0 | NMOS | 55.45 | 57.61 | 1.039 | 56.90 | 52.66 | 0.926 |
| clkinv_8 | X1 | PMOS | 14.20 | 14.01 | 0.986 | 36.87 | 37.20 | 1.009 |
| clkinv_8 | X2 | NMOS | 55.45 | 63.52 | 1.146 | 56.90 | 51.85 | 0.911 |
| clkinv_8 | X3 | NMOS | 55.45 | 55.07 | 0.993 | 56.90 | 57.96 | 1.019 |
| clkinv_8 | X4 | PMOS | 14.20 | 14.19 | 0.999 | 36.87 | 37.88 | 1.027 |
| clkinv_8 | X5 | PMOS | 14.20 | 15.07 | 1.061 | 36.87 | 37.20 | 1.009 |
| clkinv_8 | X6 | PMOS | 14.20 | 15.50 | 1.092 | 36.87 | 37.32 | 1.012 |
| clkinv_8 | X7 | NMOS | 55.45 | 59.83 | 1.079 | 56.90 | 58.03 | 1.020 |
| clkinv_8 | X8 | PMOS | 14.20 | 14.76 | 1.039 | 36.87 | 34.83 | 0.945 |
| clkinv_8 | X9 | NMOS | 55.45 | 52.45 | 0.946 | 56.90 | 58.30 | 1.025 |
| clkinv_8 | X10 | PMOS | 14.20 | 15.15 | 1.067 | 36.87 | 38.04 | 1.032 |
| clkinv_8 | X11 | PMOS | 14.20 | 14.51 | 1.022 | 36.87 | 40.05 | 1.086 |
| clkinv_8 | X12 | NMOS | 55.45 | 62.86 | 1.134 | 56.90 | 54.28 | 0.954 |
| clkinv_8 | X13 | PMOS | 14.20 | 14.44 | 1.017 | 36.87 | 41.83 | 1.134 |
| clkinv_8 | X14 | PMOS | 14.20 | 14.61 | 1.029 | 36.87 | 38.10 | 1.033 |
| clkinv_8 | X15 | NMOS | 55.45 | 55.96 | 1.009 | 56.90 | 56.10 | 0.986 |
| clkinv_8 | X16 | PMOS | 14.20 | 14.67 | 1.033 | 36.87 | 36.52 | 0.990 |
| clkinv_8 | X17 | PMOS | 14.20 | 14.56 | 1.025 | 36.87 | 37.61 | 1.020 |
| clkinv_8 | X18 | PMOS | 14.20 | 14.11 | 0.993 | 36.87 | 38.01 | 1.031 |
| clkinv_8 | X19 | NMOS | 55.45 | 52.97 | 0.955 | 56.90 | 56.37 | 0.991 |
| a221oi_2 | X0 | NMOS | 32.19 | 33.45 | 1.039 | 45.74 | 42.33 | 0.926 |
| a221oi_2 | X1 | PMOS | 14.20 | 14.01 | 0.986 | 36.87 | 37.20 | 1.009 |
| a221oi_2 | X2 | PMOS | 14.20 | 16.27 | 1.146 | 36.87 | 33.61 | 0.911 |
| a221oi_2 | X3 | NMOS | 32.19 | 29.54 | 0.918 | 45.74 | 46.59 | 1.019 |
| a221oi_2 | X4 | NMOS | 32.19 | 31.68 | 0.984 | 45.74 | 46.98 | 1.027 |
| a221oi_2 | X5 | PMOS | 14.20 | 15.07 | 1.061 | 36.87 | 37.20 | 1.009 |
| a221oi_2 | X6 | PMOS | 14.20 | 15.50 | 1.092 | 36.87 | 37.32 | 1.012 |
| a221oi_2 | X7 | NMOS | 32.19 | 34.74 | 1.079 | 45.74 | 46.65 | 1.020 |
| a221oi_2 | X8 | PMOS | 14.20 | 14.76 | 1.039 | 36.87 | 34.83 | 0.945 |
| a221oi_2 | X9 | PMOS | 14.20 | 13.43 | 0.946 | 36.87 | 37.78 | 1.025 |
| a221oi_2 | X10 | NMOS | 32.19 | 31.60 | 0.982 | 45.74 | 47.19 | 1.032 |
| a221oi_2 | X11 | NMOS | 32.19 | 32.90 | 1.022 | 45.74 | 49.67 | 1.086 |
| a221oi_2 | X12 | PMOS | 14.20 | 13.39 | 0.943 | 36.87 | 35.18 | 0.954 |
| a221oi_2 | X13 | NMOS | 32.19 | 32.73 | 1.017 | 45.74 | 51.88 | 1.134 |
| a221oi_2 | X14 | NMOS | 32.19 | 28.93 | 0.899 | 45.74 | 47.26 | 1.033 |
| a221oi_2 | X15 | NMOS | 32.19 | 33.40 | 1.037 | 45.74 | 45.10 | 0.986 |
| a221oi_2 | X16 | PMOS | 14.20 | 12.40 | 0.873 | 36.87 | 36.52 | 0.990 |
| a221oi_2 | X17 | PMOS | 14.20 | 15.32 | 1.079 | 36.87 | 37.61 | 1.020 |
| a221oi_2 | X18 | NMOS | 32.19 | 32.18 | 1.000 | 45.74 | 47.15 | 1.031 |
| a221oi_2 | X19 | PMOS | 14.20 | 13.63 | 0.960 | 36.87 | 36.53 | 0.991 |
| mux2i_1 | X0 | PMOS | 14.20 | 14.75 | 1.039 | 36.87 | 34.13 | 0.926 |
| mux2i_1 | X1 | NMOS | 32.19 | 36.63 | 1.138 | 45.74 | 46.14 | 1.009 |
| mux2i_1 | X2 | PMOS | 14.20 | 16.27 | 1.146 | 36.87 | 33.61 | 0.911 |
| mux2i_1 | X3 | NMOS | 32.19 | 29.54 | 0.918 | 45.74 | 46.59 | 1.019 |
| mux2i_1 | X4 | PMOS | 14.20 | 13.97 | 0.984 | 36.87 | 37.88 | 1.027 |
| mux2i_1 | X5 | PMOS | 14.20 | 14.65 | 1.032 | 36.87 | 37.20 | 1.009 |
| mux2i_1 | X6 | PMOS | 14.20 | 13.12 | 0.924 | 36.87 | 37.32 | 1.012 |
| mux2i_1 | X7 | NMOS | 32.19 | 32.00 | 0.994 | 45.74 | 46.65 | 1.020 |
| mux2i_1 | X8 | NMOS | 32.19 | 31.92 | 0.992 | 45.74 | 43.20 | 0.945 |
| mux2i_1 | X9 | NMOS | 32.19 | 30.45 | 0.946 | 45.74 | 46.86 | 1.025 |
| fa_1 | X0 | NMOS | 55.45 | 57.61 | 1.039 | 56.90 | 52.66 | 0.926 |
| fa_1 | X1 | NMOS | 55.45 | 54.68 | 0.986 | 56.90 | 57.40 | 1.009 |
| fa_1 | X2 | PMOS | 21.91 | 20.71 | 0.945 | 56.90 | 51.85 | 0.911 |
| fa_1 | X3 | NMOS | 55.45 | 55.07 | 0.993 | 56.90 | 57.96 | 1.019 |
| fa_1 | X4 | PMOS | 21.91 | 21.90 | 0.999 | 56.90 | 58.45 | 1.027 |
| fa_1 | X5 | PMOS | 21.91 | 23.25 | 1.061 | 56.90 | 57.40 | 1.009 |
| fa_1 | X6 | NMOS | 55.45 | 60.53 | 1.092 | 56.90 | 57.58 | 1.012 |
| fa_1 | X7 | PMOS | 21.91 | 23.12 | 1.055 | 56.90 | 58.03 | 1.020 |
| fa_1 | X8 | NMOS | 55.45 | 57.62 | 1.039 | 56.90 | 53.75 | 0.945 |
| fa_1 | X9 | PMOS | 21.91 | 20.86 | 0.952 | 56.90 | 58.30 | 1.025 |
| fa_1 | X10 | NMOS | 32.19 | 34.34 | 1.067 | 45.74 | 47.19 | 1.032 |
| fa_1 | X11 | NMOS | 55.45 | 50.00 | 0.902 | 56.90 | 61.79 | 1.086 |
| fa_1 | X12 | NMOS | 55.45 | 52.74 | 0.951 | 56.90 | 54.28 | 0.954 |
| fa_1 | X13 | PMOS | 21.91 | 22.82 | 1.041 | 56.90 | 64.54 | 1.134 |
| fa_1 | X14 | PMOS | 21.91 | 21.46 | 0.979 | 56.90 | 58.80 | 1.033 |
| fa_1 | X15 | PMOS | 21.91 | 22.73 | 1.037 | 56.90 | 56.10 | 0.986 |
| fa_1 | X16 | NMOS | 55.45 | 56.39 | 1.017 | 56.90 | 56.35 | 0.990 |
| fa_1 | X17 | NMOS | 55.45 | 59.81 | 1.079 | 56.90 | 58.03 | 1.020 |
| fa_1 | X18 | NMOS | 55.45 | 52.97 | 0.955 | 56.90 | 58.65 | 1.031 |
| fa_1 | X19 | PMOS | 21.91 | 20.12 | 0.918 | 56.90 | 56.37 | 0.991 |
| fa_1 | X20 | PMOS | 21.91 | 23.72 | 1.082 | 56.90 | 57.92 | 1.018 |
| fa_1 | X21 | NMOS | 55.45 | 55.69 | 1.004 | 56.90 | 53.94 | 0.948 |
| fa_1 | X22 | NMOS | 55.45 | 53.43 | 0.964 | 56.90 | 58.94 | 1.036 |
| fa_1 | X23 | PMOS | 14.20 | 13.98 | 0.984 | 36.87 | 35.28 | 0.957 |
| fa_1 | X24 | PMOS | 21.91 | 22.80 | 1.040 | 56.90 | 56.48 | 0.993 |
| fa_1 | X25 | PMOS | 14.20 | 14.96 | 1.053 | 36.87 | 38.20 | 1.036 |
| fa_1 | X26 | PMOS | 21.91 | 22.48 | 1.026 | 56.90 | 55.54 | 0.976 |
| fa_1 | X27 | NMOS | 32.19 | 32.98 | 1.025 | 45.74 | 44.36 | 0.970 |

## Cost

Over the 19 timing groups, the sensitivity runs at the compared points took 3623 ngspice seconds and the Monte Carlo at the same points 7489 seconds, a ratio of 0.48. The whole sensitivity tables took 29144 seconds. Seconds are each job's own ngspice time, taken when it ran, so a job from the cache keeps the time of the run that made it, and a Monte Carlo deck shared by several transients is shared out equally among them.

OpenSTA read the POCV Liberty with no warning, and with `sta::set_pocv_mode normal` two sky130_fd_sc_hd__clkinv_8 A to Y in a row from a 0.1 ns input slew into 0.01 pF have a path sigma of 2.212 ps from a rising and 1.131 ps from a falling input. Each stage's sigma is our table read at OpenSTA's slew and load within 1 %, and the path sigma the root sum of squares of the stages.

## Compared points

| cell | arc | point | slew (ns) | load (pF) | table | state | sensitivity (ps) | Monte Carlo (ps) | error | paired (ps) | Monte Carlo over paired | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | none | 0.090 | 0.085 | +6.1 % | 0.085 | 0.999 | within |
| clkinv_8 | A to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | none | 0.437 | 0.404 | +8.2 % | 0.405 | 0.996 | within |
| clkinv_8 | A to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | none | 0.054 | 0.051 | +6.7 % | 0.052 | 0.981 | within |
| clkinv_8 | A to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | none | 0.227 | 0.213 | +6.8 % | 0.211 | 1.008 | within |
| clkinv_8 | A to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.098454 | cell_rise | none | 1.116 | 1.051 | +6.1 % | 1.059 | 0.993 | within |
| clkinv_8 | A to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.098454 | cell_fall | none | 5.975 | 5.520 | +8.2 % | 5.542 | 0.996 | within |
| clkinv_8 | A to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.098454 | rise_transition | none | 0.172 | 0.197 | -12.7 % | 0.164 | 1.197 | within |
| clkinv_8 | A to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.098454 | fall_transition | none | 0.489 | 0.604 | -19.2 % | 0.463 | 1.307 | within |
| clkinv_8 | A to Y (negative_unate) | largest (7, 7) | 1.50000 | 1.381540 | cell_rise | none | 8.525 | 8.102 | +5.2 % | 8.114 | 0.998 | within |
| clkinv_8 | A to Y (negative_unate) | largest (7, 7) | 1.50000 | 1.381540 | cell_fall | none | 39.951 | 36.806 | +8.5 % | 37.087 | 0.992 | within |
| clkinv_8 | A to Y (negative_unate) | largest (7, 7) | 1.50000 | 1.381540 | rise_transition | none | 7.346 | 6.997 | +5.0 % | 7.031 | 0.995 | within |
| clkinv_8 | A to Y (negative_unate) | largest (7, 7) | 1.50000 | 1.381540 | fall_transition | none | 26.052 | 24.049 | +8.3 % | 24.247 | 0.992 | within |
| clkinv_8 | A to Y (negative_unate) | between | 0.65074 | 0.368806 | cell_rise | none | 2.774 | 2.541 | +9.2 % | 2.547 | 0.997 | within |
| clkinv_8 | A to Y (negative_unate) | between | 0.65074 | 0.368806 | cell_fall | none | 14.278 | 13.042 | +9.5 % | 13.172 | 0.990 | within |
| clkinv_8 | A to Y (negative_unate) | between | 0.65074 | 0.368806 | rise_transition | none | 1.492 | 1.452 | +2.8 % | 1.482 | 0.980 | within |
| clkinv_8 | A to Y (negative_unate) | between | 0.65074 | 0.368806 | fall_transition | none | 4.577 | 4.262 | +7.4 % | 4.081 | 1.044 | within |
| a221oi_2 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A2&B1&!B2&!C1 | 1.608 | 1.474 | +9.0 % | 1.478 | 0.998 | within |
| a221oi_2 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A2&!B1&!B2&!C1 | 1.280 | 1.237 | +3.5 % | 1.219 | 1.015 | within |
| a221oi_2 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A2&B1&!B2&!C1 | 1.362 | 1.337 | +1.8 % | 1.345 | 0.994 | within |
| a221oi_2 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A2&!B1&!B2&!C1 | 1.232 | 1.152 | +6.9 % | 1.138 | 1.012 | within |
| a221oi_2 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A2&B1&!B2&!C1 | 4.930 | 4.677 | +5.4 % | 4.664 | 1.003 | within |
| a221oi_2 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A2&!B1&!B2&!C1 | 6.796 | 6.704 | +1.4 % | 6.663 | 1.006 | within |
| a221oi_2 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A2&B1&!B2&!C1 | 4.009 | 3.604 | +11.2 % | 3.614 | 0.997 | within |
| a221oi_2 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A2&!B1&!B2&!C1 | 0.965 | 0.932 | +3.6 % | 0.913 | 1.021 | within |
| a221oi_2 | A1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_rise | A2&B1&!B2&!C1 | 21.132 | 20.299 | +4.1 % | 20.244 | 1.003 | within |
| a221oi_2 | A1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_fall | A2&!B1&!B2&!C1 | 35.107 | 34.653 | +1.3 % | 34.575 | 1.002 | within |
| a221oi_2 | A1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | rise_transition | A2&B1&!B2&!C1 | 18.129 | 15.662 | +15.8 % | 15.924 | 0.984 | miss |
| a221oi_2 | A1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | fall_transition | A2&!B1&!B2&!C1 | 3.934 | 3.957 | -0.6 % | 3.776 | 1.048 | within |
| a221oi_2 | A1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_rise | A2&B1&!B2&!C1 | 9.810 | 9.364 | +4.8 % | 9.350 | 1.002 | within |
| a221oi_2 | A1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_fall | A2&!B1&!B2&!C1 | 15.380 | 15.175 | +1.4 % | 15.159 | 1.001 | within |
| a221oi_2 | A1 to Y (negative_unate) | between | 0.65074 | 0.040017 | rise_transition | A2&B1&!B2&!C1 | 8.116 | 7.091 | +14.5 % | 7.040 | 1.007 | miss |
| a221oi_2 | A1 to Y (negative_unate) | between | 0.65074 | 0.040017 | fall_transition | A2&!B1&!B2&!C1 | 1.835 | 1.806 | +1.6 % | 1.610 | 1.122 | within |
| a221oi_2 | A2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&B1&!B2&!C1 | 2.045 | 1.804 | +13.4 % | 1.780 | 1.013 | within |
| a221oi_2 | A2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A1&!B1&!B2&!C1 | 1.251 | 1.204 | +3.9 % | 1.179 | 1.022 | within |
| a221oi_2 | A2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&B1&!B2&!C1 | 1.880 | 1.655 | +13.6 % | 1.688 | 0.981 | within |
| a221oi_2 | A2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A1&!B1&!B2&!C1 | 1.234 | 1.130 | +9.2 % | 1.138 | 0.993 | within |
| a221oi_2 | A2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A1&B1&!B2&!C1 | 5.360 | 4.917 | +9.0 % | 4.897 | 1.004 | within |
| a221oi_2 | A2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A1&!B1&!B2&!C1 | 7.069 | 7.018 | +0.7 % | 6.983 | 1.005 | within |
| a221oi_2 | A2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A1&B1&!B2&!C1 | 4.438 | 3.823 | +16.1 % | 3.820 | 1.001 | miss |
| a221oi_2 | A2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A1&!B1&!B2&!C1 | 1.419 | 1.522 | -6.8 % | 1.375 | 1.108 | within |
| a221oi_2 | A2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | cell_rise | A1&B1&!B2&!C1 | 21.533 | 20.244 | +6.4 % | 20.206 | 1.002 | within |
| a221oi_2 | A2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | cell_fall | A1&!B1&!B2&!C1 | 35.945 | 35.919 | +0.1 % | 35.822 | 1.003 | within |
| a221oi_2 | A2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | rise_transition | A1&B1&!B2&!C1 | 18.347 | 15.806 | +16.1 % | 15.872 | 0.996 | miss |
| a221oi_2 | A2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | fall_transition | A1&!B1&!B2&!C1 | 4.949 | 4.918 | +0.6 % | 4.726 | 1.041 | within |
| a221oi_2 | A2 to Y (negative_unate) | between | 0.02305 | 0.001201 | cell_rise | A1&B1&!B2&!C1 | 2.179 | 1.923 | +13.3 % | 1.926 | 0.998 | within |
| a221oi_2 | A2 to Y (negative_unate) | between | 0.02305 | 0.001201 | cell_fall | A1&!B1&!B2&!C1 | 1.448 | 1.384 | +4.7 % | 1.361 | 1.016 | within |
| a221oi_2 | A2 to Y (negative_unate) | between | 0.02305 | 0.001201 | rise_transition | A1&B1&!B2&!C1 | 1.958 | 1.724 | +13.6 % | 1.755 | 0.983 | within |
| a221oi_2 | A2 to Y (negative_unate) | between | 0.02305 | 0.001201 | fall_transition | A1&!B1&!B2&!C1 | 1.247 | 1.207 | +3.3 % | 1.235 | 0.977 | within |
| a221oi_2 | B1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&!A2&B2&!C1 | 1.670 | 1.523 | +9.6 % | 1.519 | 1.003 | within |
| a221oi_2 | B1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A1&!A2&B2&!C1 | 1.042 | 0.960 | +8.6 % | 0.962 | 0.998 | within |
| a221oi_2 | B1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&!A2&B2&!C1 | 1.381 | 1.384 | -0.2 % | 1.380 | 1.003 | within |
| a221oi_2 | B1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A1&!A2&B2&!C1 | 0.935 | 0.875 | +6.9 % | 0.877 | 0.997 | within |
| a221oi_2 | B1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A1&!A2&B2&!C1 | 4.849 | 4.492 | +8.0 % | 4.484 | 1.002 | within |
| a221oi_2 | B1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A1&!A2&B2&!C1 | 6.718 | 6.298 | +6.7 % | 6.333 | 0.994 | within |
| a221oi_2 | B1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A1&!A2&B2&!C1 | 4.052 | 3.629 | +11.7 % | 3.673 | 0.988 | within |
| a221oi_2 | B1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A1&!A2&B2&!C1 | 0.979 | 0.968 | +1.1 % | 0.964 | 1.004 | within |
| a221oi_2 | B1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_rise | A1&!A2&B2&!C1 | 20.886 | 19.327 | +8.1 % | 19.303 | 1.001 | within |
| a221oi_2 | B1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_fall | A1&!A2&B2&!C1 | 34.927 | 32.840 | +6.4 % | 33.040 | 0.994 | within |
| a221oi_2 | B1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | rise_transition | A1&!A2&B2&!C1 | 17.967 | 15.558 | +15.5 % | 15.796 | 0.985 | miss |
| a221oi_2 | B1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | fall_transition | A1&!A2&B2&!C1 | 4.083 | 4.049 | +0.8 % | 3.883 | 1.043 | within |
| a221oi_2 | B1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_rise | A1&!A2&B2&!C1 | 9.631 | 8.914 | +8.0 % | 8.910 | 1.000 | within |
| a221oi_2 | B1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_fall | A1&!A2&B2&!C1 | 15.249 | 14.330 | +6.4 % | 14.415 | 0.994 | within |
| a221oi_2 | B1 to Y (negative_unate) | between | 0.65074 | 0.040017 | rise_transition | A1&!A2&B2&!C1 | 7.994 | 7.045 | +13.5 % | 6.964 | 1.012 | miss |
| a221oi_2 | B1 to Y (negative_unate) | between | 0.65074 | 0.040017 | fall_transition | A1&!A2&B2&!C1 | 1.823 | 1.877 | -2.8 % | 1.763 | 1.064 | within |
| a221oi_2 | B2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&!A2&B1&!C1 | 2.124 | 1.822 | +16.6 % | 1.804 | 1.010 | within |
| a221oi_2 | B2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A1&!A2&B1&!C1 | 1.044 | 0.963 | +8.4 % | 0.964 | 1.000 | within |
| a221oi_2 | B2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&!A2&B1&!C1 | 1.869 | 1.656 | +12.9 % | 1.679 | 0.986 | within |
| a221oi_2 | B2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A1&!A2&B1&!C1 | 0.940 | 0.882 | +6.6 % | 0.880 | 1.001 | within |
| a221oi_2 | B2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A1&!A2&B1&!C1 | 5.307 | 4.892 | +8.5 % | 4.898 | 0.999 | within |
| a221oi_2 | B2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A1&!A2&B1&!C1 | 6.973 | 6.937 | +0.5 % | 6.935 | 1.000 | within |
| a221oi_2 | B2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A1&!A2&B1&!C1 | 4.483 | 3.816 | +17.5 % | 3.858 | 0.989 | miss |
| a221oi_2 | B2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A1&!A2&B1&!C1 | 1.556 | 1.323 | +17.6 % | 1.483 | 0.892 | within |
| a221oi_2 | B2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | cell_rise | A1&!A2&B1&!C1 | 21.295 | 20.303 | +4.9 % | 20.311 | 1.000 | within |
| a221oi_2 | B2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | cell_fall | A1&!A2&B1&!C1 | 35.757 | 35.792 | -0.1 % | 35.695 | 1.003 | within |
| a221oi_2 | B2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | rise_transition | A1&!A2&B1&!C1 | 18.158 | 15.629 | +16.2 % | 15.667 | 0.998 | miss |
| a221oi_2 | B2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | fall_transition | A1&!A2&B1&!C1 | 5.230 | 4.655 | +12.3 % | 4.992 | 0.933 | miss |
| a221oi_2 | B2 to Y (negative_unate) | between | 0.02305 | 0.001201 | cell_rise | A1&!A2&B1&!C1 | 2.252 | 1.934 | +16.4 % | 1.937 | 0.998 | within |
| a221oi_2 | B2 to Y (negative_unate) | between | 0.02305 | 0.001201 | cell_fall | A1&!A2&B1&!C1 | 1.249 | 1.141 | +9.4 % | 1.116 | 1.022 | within |
| a221oi_2 | B2 to Y (negative_unate) | between | 0.02305 | 0.001201 | rise_transition | A1&!A2&B1&!C1 | 1.956 | 1.725 | +13.4 % | 1.722 | 1.001 | within |
| a221oi_2 | B2 to Y (negative_unate) | between | 0.02305 | 0.001201 | fall_transition | A1&!A2&B1&!C1 | 0.982 | 0.953 | +3.0 % | 0.922 | 1.034 | within |
| a221oi_2 | C1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&!A2&B1&!B2 | 2.048 | 1.710 | +19.8 % | 1.705 | 1.003 | within |
| a221oi_2 | C1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A1&!A2&B1&!B2 | 0.472 | 0.455 | +3.7 % | 0.456 | 0.998 | within |
| a221oi_2 | C1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&!A2&B1&!B2 | 1.872 | 1.663 | +12.6 % | 1.674 | 0.994 | within |
| a221oi_2 | C1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A1&!A2&B1&!B2 | 0.861 | 0.845 | +2.0 % | 0.840 | 1.006 | within |
| a221oi_2 | C1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A1&!A2&B1&!B2 | 5.267 | 4.419 | +19.2 % | 4.424 | 0.999 | miss |
| a221oi_2 | C1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A1&!A2&B1&!B2 | 6.621 | 6.396 | +3.5 % | 6.378 | 1.003 | within |
| a221oi_2 | C1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A1&!A2&B1&!B2 | 4.633 | 3.981 | +16.4 % | 3.965 | 1.004 | miss |
| a221oi_2 | C1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A1&!A2&B1&!B2 | 0.514 | 0.564 | -8.7 % | 0.508 | 1.109 | within |
| a221oi_2 | C1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_rise | A1&!A2&B1&!B2 | 21.450 | 18.189 | +17.9 % | 18.182 | 1.000 | miss |
| a221oi_2 | C1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_fall | A1&!A2&B1&!B2 | 34.959 | 33.792 | +3.5 % | 33.662 | 1.004 | within |
| a221oi_2 | C1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | rise_transition | A1&!A2&B1&!B2 | 17.802 | 15.407 | +15.5 % | 15.489 | 0.995 | miss |
| a221oi_2 | C1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | fall_transition | A1&!A2&B1&!B2 | 2.627 | 2.493 | +5.4 % | 2.651 | 0.940 | within |
| a221oi_2 | C1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_rise | A1&!A2&B1&!B2 | 10.048 | 8.486 | +18.4 % | 8.488 | 1.000 | miss |
| a221oi_2 | C1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_fall | A1&!A2&B1&!B2 | 15.186 | 14.674 | +3.5 % | 14.613 | 1.004 | within |
| a221oi_2 | C1 to Y (negative_unate) | between | 0.65074 | 0.040017 | rise_transition | A1&!A2&B1&!B2 | 8.380 | 7.234 | +15.8 % | 7.229 | 1.001 | miss |
| a221oi_2 | C1 to Y (negative_unate) | between | 0.65074 | 0.040017 | fall_transition | A1&!A2&B1&!B2 | 1.152 | 1.133 | +1.6 % | 1.197 | 0.947 | within |
| mux2i_1 | A0 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&!S | 1.856 | 1.744 | +6.5 % | 1.748 | 0.998 | within |
| mux2i_1 | A0 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A1&!S | 1.393 | 1.393 | +0.0 % | 1.379 | 1.010 | within |
| mux2i_1 | A0 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&!S | 1.663 | 1.588 | +4.7 % | 1.591 | 0.998 | within |
| mux2i_1 | A0 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A1&!S | 0.880 | 0.862 | +2.1 % | 0.859 | 1.004 | within |
| mux2i_1 | A0 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_rise | A1&!S | 7.078 | 6.695 | +5.7 % | 6.713 | 0.997 | within |
| mux2i_1 | A0 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_fall | !A1&!S | 9.606 | 9.652 | -0.5 % | 9.640 | 1.001 | within |
| mux2i_1 | A0 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | rise_transition | A1&!S | 6.502 | 6.181 | +5.2 % | 6.194 | 0.998 | within |
| mux2i_1 | A0 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | fall_transition | !A1&!S | 1.763 | 1.877 | -6.1 % | 1.738 | 1.080 | within |
| mux2i_1 | A0 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.068674 | cell_rise | A1&!S | 30.672 | 29.011 | +5.7 % | 29.091 | 0.997 | within |
| mux2i_1 | A0 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.068674 | cell_fall | !A1&!S | 50.064 | 50.400 | -0.7 % | 50.330 | 1.001 | within |
| mux2i_1 | A0 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.068674 | rise_transition | A1&!S | 26.234 | 24.988 | +5.0 % | 25.082 | 0.996 | within |
| mux2i_1 | A0 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.068674 | fall_transition | !A1&!S | 6.880 | 7.106 | -3.2 % | 6.813 | 1.043 | within |
| mux2i_1 | A0 to Y (negative_unate) | between | 0.65074 | 0.030234 | cell_rise | A1&!S | 14.261 | 13.492 | +5.7 % | 13.526 | 0.997 | within |
| mux2i_1 | A0 to Y (negative_unate) | between | 0.65074 | 0.030234 | cell_fall | !A1&!S | 21.871 | 21.998 | -0.6 % | 21.993 | 1.000 | within |
| mux2i_1 | A0 to Y (negative_unate) | between | 0.65074 | 0.030234 | rise_transition | A1&!S | 12.522 | 11.921 | +5.0 % | 11.941 | 0.998 | within |
| mux2i_1 | A0 to Y (negative_unate) | between | 0.65074 | 0.030234 | fall_transition | !A1&!S | 3.551 | 3.375 | +5.2 % | 3.388 | 0.996 | within |
| mux2i_1 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A0&S | 1.858 | 1.874 | -0.8 % | 1.866 | 1.004 | within |
| mux2i_1 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A0&S | 1.574 | 1.489 | +5.7 % | 1.485 | 1.003 | within |
| mux2i_1 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A0&S | 1.658 | 1.553 | +6.7 % | 1.542 | 1.007 | within |
| mux2i_1 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A0&S | 1.028 | 0.988 | +4.0 % | 0.981 | 1.007 | within |
| mux2i_1 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_rise | A0&S | 7.035 | 7.527 | -6.5 % | 7.503 | 1.003 | within |
| mux2i_1 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_fall | !A0&S | 9.659 | 9.125 | +5.9 % | 9.128 | 1.000 | within |
| mux2i_1 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | rise_transition | A0&S | 6.435 | 6.663 | -3.4 % | 6.596 | 1.010 | within |
| mux2i_1 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | fall_transition | !A0&S | 2.056 | 1.987 | +3.5 % | 2.024 | 0.981 | within |
| mux2i_1 | A1 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.068674 | cell_rise | A0&S | 30.400 | 32.790 | -7.3 % | 32.661 | 1.004 | within |
| mux2i_1 | A1 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.068674 | cell_fall | !A0&S | 50.197 | 47.396 | +5.9 % | 47.445 | 0.999 | within |
| mux2i_1 | A1 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.068674 | rise_transition | A0&S | 25.903 | 27.469 | -5.7 % | 27.271 | 1.007 | within |
| mux2i_1 | A1 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.068674 | fall_transition | !A0&S | 6.986 | 7.214 | -3.2 % | 6.903 | 1.045 | within |
| mux2i_1 | A1 to Y (negative_unate) | between | 0.02305 | 0.001136 | cell_rise | A0&S | 2.090 | 2.123 | -1.6 % | 2.115 | 1.004 | within |
| mux2i_1 | A1 to Y (negative_unate) | between | 0.02305 | 0.001136 | cell_fall | !A0&S | 1.873 | 1.803 | +3.9 % | 1.800 | 1.002 | within |
| mux2i_1 | A1 to Y (negative_unate) | between | 0.02305 | 0.001136 | rise_transition | A0&S | 1.876 | 1.766 | +6.2 % | 1.752 | 1.008 | within |
| mux2i_1 | A1 to Y (negative_unate) | between | 0.02305 | 0.001136 | fall_transition | !A0&S | 1.122 | 1.191 | -5.8 % | 1.195 | 0.997 | within |
| mux2i_1 | S to Y (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A0&!A1 | 2.230 | 2.178 | +2.4 % | 2.175 | 1.001 | within |
| mux2i_1 | S to Y (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A0&!A1 | 2.355 | 2.380 | -1.0 % | 2.387 | 0.997 | within |
| mux2i_1 | S to Y (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A0&!A1 | 1.655 | 1.551 | +6.7 % | 1.539 | 1.008 | within |
| mux2i_1 | S to Y (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A0&!A1 | 0.798 | 0.778 | +2.5 % | 0.781 | 0.996 | within |
| mux2i_1 | S to Y (positive_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_rise | A0&!A1 | 10.822 | 11.347 | -4.6 % | 11.360 | 0.999 | within |
| mux2i_1 | S to Y (positive_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_fall | A0&!A1 | 6.158 | 6.344 | -2.9 % | 6.327 | 1.003 | within |
| mux2i_1 | S to Y (positive_unate) | middle (2, 2) | 0.28231 | 0.013310 | rise_transition | A0&!A1 | 6.506 | 6.721 | -3.2 % | 6.680 | 1.006 | within |
| mux2i_1 | S to Y (positive_unate) | middle (2, 2) | 0.28231 | 0.013310 | fall_transition | A0&!A1 | 4.429 | 4.489 | -1.3 % | 4.441 | 1.011 | within |
| mux2i_1 | S to Y (positive_unate) | largest (3, 3) | 1.50000 | 0.068674 | cell_rise | A0&!A1 | 48.030 | 50.989 | -5.8 % | 51.050 | 0.999 | within |
| mux2i_1 | S to Y (positive_unate) | largest (3, 3) | 1.50000 | 0.068674 | cell_fall | A0&!A1 | 25.769 | 26.941 | -4.4 % | 26.837 | 1.004 | within |
| mux2i_1 | S to Y (positive_unate) | largest (3, 3) | 1.50000 | 0.068674 | rise_transition | A0&!A1 | 28.562 | 30.340 | -5.9 % | 30.165 | 1.006 | within |
| mux2i_1 | S to Y (positive_unate) | largest (3, 3) | 1.50000 | 0.068674 | fall_transition | A0&!A1 | 20.175 | 20.684 | -2.5 % | 20.305 | 1.019 | within |
| mux2i_1 | S to Y (positive_unate) | between | 0.65074 | 0.030234 | cell_rise | A0&!A1 | 23.900 | 24.036 | -0.6 % | 24.070 | 0.999 | within |
| mux2i_1 | S to Y (positive_unate) | between | 0.65074 | 0.030234 | cell_fall | A0&!A1 | 13.224 | 12.447 | +6.2 % | 12.400 | 1.004 | within |
| mux2i_1 | S to Y (positive_unate) | between | 0.65074 | 0.030234 | rise_transition | A0&!A1 | 13.283 | 13.922 | -4.6 % | 13.841 | 1.006 | within |
| mux2i_1 | S to Y (positive_unate) | between | 0.65074 | 0.030234 | fall_transition | A0&!A1 | 9.069 | 9.414 | -3.7 % | 9.193 | 1.024 | within |
| mux2i_1 | S to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | !A0&A1 | 1.875 | 1.793 | +4.5 % | 1.798 | 0.998 | within |
| mux2i_1 | S to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A0&A1 | 1.532 | 1.474 | +3.9 % | 1.469 | 1.003 | within |
| mux2i_1 | S to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | !A0&A1 | 1.660 | 1.586 | +4.7 % | 1.590 | 0.998 | within |
| mux2i_1 | S to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A0&A1 | 1.015 | 0.972 | +4.4 % | 0.970 | 1.002 | within |
| mux2i_1 | S to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_rise | !A0&A1 | 7.155 | 6.994 | +2.3 % | 7.013 | 0.997 | within |
| mux2i_1 | S to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_fall | !A0&A1 | 10.159 | 9.978 | +1.8 % | 9.964 | 1.001 | within |
| mux2i_1 | S to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | rise_transition | !A0&A1 | 6.495 | 6.172 | +5.2 % | 6.184 | 0.998 | within |
| mux2i_1 | S to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | fall_transition | !A0&A1 | 3.261 | 3.098 | +5.3 % | 3.111 | 0.996 | within |
| mux2i_1 | S to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.068674 | cell_rise | !A0&A1 | 30.686 | 30.179 | +1.7 % | 30.274 | 0.997 | within |
| mux2i_1 | S to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.068674 | cell_fall | !A0&A1 | 51.802 | 50.826 | +1.9 % | 50.859 | 0.999 | within |
| mux2i_1 | S to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.068674 | rise_transition | !A0&A1 | 27.323 | 25.971 | +5.2 % | 26.030 | 0.998 | within |
| mux2i_1 | S to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.068674 | fall_transition | !A0&A1 | 11.821 | 11.550 | +2.4 % | 11.331 | 1.019 | within |
| mux2i_1 | S to Y (negative_unate) | between | 0.02305 | 0.001136 | cell_rise | !A0&A1 | 2.110 | 2.004 | +5.3 % | 2.010 | 0.997 | within |
| mux2i_1 | S to Y (negative_unate) | between | 0.02305 | 0.001136 | cell_fall | !A0&A1 | 1.884 | 1.780 | +5.9 % | 1.774 | 1.003 | within |
| mux2i_1 | S to Y (negative_unate) | between | 0.02305 | 0.001136 | rise_transition | !A0&A1 | 1.877 | 1.779 | +5.5 % | 1.783 | 0.998 | within |
| mux2i_1 | S to Y (negative_unate) | between | 0.02305 | 0.001136 | fall_transition | !A0&A1 | 1.163 | 1.152 | +1.0 % | 1.146 | 1.006 | within |
| fa_1 | A to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | !B&CIN | 6.522 | 6.076 | +7.3 % | 6.130 | 0.991 | within |
| fa_1 | A to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !B&CIN | 13.804 | 13.397 | +3.0 % | 13.332 | 1.005 | within |
| fa_1 | A to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | !B&CIN | 0.870 | 0.824 | +5.6 % | 0.832 | 0.990 | within |
| fa_1 | A to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !B&CIN | 1.637 | 1.473 | +11.1 % | 1.511 | 0.975 | within |
| fa_1 | A to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | cell_rise | !B&CIN | 18.617 | 18.093 | +2.9 % | 17.982 | 1.006 | within |
| fa_1 | A to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | cell_fall | !B&CIN | 18.857 | 18.103 | +4.2 % | 18.089 | 1.001 | within |
| fa_1 | A to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | rise_transition | !B&CIN | 6.290 | 6.472 | -2.8 % | 6.423 | 1.008 | within |
| fa_1 | A to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | fall_transition | !B&CIN | 4.661 | 4.518 | +3.2 % | 4.564 | 0.990 | within |
| fa_1 | A to COUT (positive_unate) | largest (5, 5) | 1.50000 | 0.156565 | cell_rise | !B&CIN | 89.022 | 87.813 | +1.4 % | 87.472 | 1.004 | within |
| fa_1 | A to COUT (positive_unate) | largest (5, 5) | 1.50000 | 0.156565 | cell_fall | !B&CIN | 44.409 | 43.520 | +2.0 % | 43.542 | 1.000 | within |
| fa_1 | A to COUT (positive_unate) | largest (5, 5) | 1.50000 | 0.156565 | rise_transition | !B&CIN | 40.582 | 41.774 | -2.9 % | 41.372 | 1.010 | within |
| fa_1 | A to COUT (positive_unate) | largest (5, 5) | 1.50000 | 0.156565 | fall_transition | !B&CIN | 29.947 | 30.706 | -2.5 % | 30.274 | 1.014 | within |
| fa_1 | A to COUT (positive_unate) | between | 0.65074 | 0.060081 | cell_rise | !B&CIN | 40.313 | 39.327 | +2.5 % | 39.158 | 1.004 | within |
| fa_1 | A to COUT (positive_unate) | between | 0.65074 | 0.060081 | cell_fall | !B&CIN | 25.401 | 24.226 | +4.8 % | 24.226 | 1.000 | within |
| fa_1 | A to COUT (positive_unate) | between | 0.65074 | 0.060081 | rise_transition | !B&CIN | 15.799 | 16.270 | -2.9 % | 16.156 | 1.007 | within |
| fa_1 | A to COUT (positive_unate) | between | 0.65074 | 0.060081 | fall_transition | !B&CIN | 10.931 | 10.944 | -0.1 % | 10.872 | 1.007 | within |
| fa_1 | B to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A&!CIN | 7.053 | 7.288 | -3.2 % | 7.154 | 1.019 | within |
| fa_1 | B to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A&CIN | 14.301 | 13.915 | +2.8 % | 13.846 | 1.005 | within |
| fa_1 | B to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A&!CIN | 0.888 | 0.874 | +1.7 % | 0.872 | 1.002 | within |
| fa_1 | B to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A&CIN | 1.613 | 1.476 | +9.3 % | 1.486 | 0.993 | within |
| fa_1 | B to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | cell_rise | A&!CIN | 17.804 | 17.751 | +0.3 % | 17.685 | 1.004 | within |
| fa_1 | B to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | cell_fall | !A&CIN | 19.238 | 18.849 | +2.1 % | 18.809 | 1.002 | within |
| fa_1 | B to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | rise_transition | A&!CIN | 6.271 | 6.453 | -2.8 % | 6.378 | 1.012 | within |
| fa_1 | B to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | fall_transition | !A&CIN | 4.594 | 4.528 | +1.5 % | 4.511 | 1.004 | within |
| fa_1 | B to COUT (positive_unate) | largest (3, 3) | 1.50000 | 0.156565 | cell_rise | A&!CIN | 86.227 | 84.250 | +2.3 % | 84.178 | 1.001 | within |
| fa_1 | B to COUT (positive_unate) | largest (3, 3) | 1.50000 | 0.156565 | cell_fall | !A&CIN | 43.485 | 42.927 | +1.3 % | 42.630 | 1.007 | within |
| fa_1 | B to COUT (positive_unate) | largest (3, 3) | 1.50000 | 0.156565 | rise_transition | A&!CIN | 40.578 | 41.806 | -2.9 % | 41.399 | 1.010 | within |
| fa_1 | B to COUT (positive_unate) | largest (3, 3) | 1.50000 | 0.156565 | fall_transition | !A&CIN | 30.183 | 30.685 | -1.6 % | 30.532 | 1.005 | within |
| fa_1 | B to COUT (positive_unate) | between | 0.02305 | 0.001303 | cell_rise | !A&CIN | 7.297 | 6.817 | +7.0 % | 6.809 | 1.001 | within |
| fa_1 | B to COUT (positive_unate) | between | 0.02305 | 0.001303 | cell_fall | !A&CIN | 14.626 | 14.368 | +1.8 % | 14.302 | 1.005 | within |
| fa_1 | B to COUT (positive_unate) | between | 0.02305 | 0.001303 | rise_transition | !A&CIN | 1.052 | 1.157 | -9.1 % | 1.086 | 1.065 | within |
| fa_1 | B to COUT (positive_unate) | between | 0.02305 | 0.001303 | fall_transition | !A&CIN | 1.706 | 1.578 | +8.1 % | 1.618 | 0.975 | within |
| fa_1 | CIN to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A&!B | 6.482 | 6.050 | +7.1 % | 6.158 | 0.982 | within |
| fa_1 | CIN to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A&B | 12.885 | 12.772 | +0.9 % | 12.611 | 1.013 | within |
| fa_1 | CIN to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A&!B | 0.847 | 0.828 | +2.3 % | 0.808 | 1.026 | within |
| fa_1 | CIN to COUT (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A&B | 1.443 | 1.485 | -2.8 % | 1.492 | 0.995 | within |
| fa_1 | CIN to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | cell_rise | !A&B | 17.791 | 17.893 | -0.6 % | 17.904 | 0.999 | within |
| fa_1 | CIN to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | cell_fall | !A&B | 18.141 | 17.998 | +0.8 % | 17.864 | 1.007 | within |
| fa_1 | CIN to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | rise_transition | !A&B | 6.227 | 6.443 | -3.3 % | 6.396 | 1.007 | within |
| fa_1 | CIN to COUT (positive_unate) | middle (2, 2) | 0.28231 | 0.023056 | fall_transition | !A&B | 4.860 | 4.671 | +4.0 % | 4.727 | 0.988 | within |
| fa_1 | CIN to COUT (positive_unate) | largest (5, 5) | 1.50000 | 0.156565 | cell_rise | !A&B | 86.115 | 86.016 | +0.1 % | 86.400 | 0.996 | within |
| fa_1 | CIN to COUT (positive_unate) | largest (5, 5) | 1.50000 | 0.156565 | cell_fall | !A&B | 43.406 | 42.471 | +2.2 % | 42.441 | 1.001 | within |
| fa_1 | CIN to COUT (positive_unate) | largest (5, 5) | 1.50000 | 0.156565 | rise_transition | !A&B | 40.562 | 41.780 | -2.9 % | 41.378 | 1.010 | within |
| fa_1 | CIN to COUT (positive_unate) | largest (5, 5) | 1.50000 | 0.156565 | fall_transition | !A&B | 29.841 | 30.476 | -2.1 % | 30.059 | 1.014 | within |
| fa_1 | CIN to COUT (positive_unate) | between | 0.65074 | 0.060081 | cell_rise | !A&B | 39.037 | 38.792 | +0.6 % | 38.914 | 0.997 | within |
| fa_1 | CIN to COUT (positive_unate) | between | 0.65074 | 0.060081 | cell_fall | !A&B | 24.205 | 23.581 | +2.6 % | 23.458 | 1.005 | within |
| fa_1 | CIN to COUT (positive_unate) | between | 0.65074 | 0.060081 | rise_transition | !A&B | 15.779 | 16.271 | -3.0 % | 16.091 | 1.011 | within |
| fa_1 | CIN to COUT (positive_unate) | between | 0.65074 | 0.060081 | fall_transition | !A&B | 10.965 | 10.880 | +0.8 % | 10.740 | 1.013 | within |
| fa_1 | A to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | B&CIN | 6.204 | 6.301 | -1.5 % | 6.219 | 1.013 | within |
| fa_1 | A to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !B&!CIN | 14.300 | 14.346 | -0.3 % | 14.307 | 1.003 | within |
| fa_1 | A to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | B&CIN | 0.772 | 0.798 | -3.3 % | 0.793 | 1.006 | within |
| fa_1 | A to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !B&!CIN | 2.013 | 1.973 | +2.0 % | 2.120 | 0.931 | within |
| fa_1 | A to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_rise | B&CIN | 18.502 | 18.712 | -1.1 % | 18.653 | 1.003 | within |
| fa_1 | A to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_fall | !B&!CIN | 18.716 | 19.393 | -3.5 % | 19.312 | 1.004 | within |
| fa_1 | A to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | rise_transition | B&CIN | 6.174 | 5.937 | +4.0 % | 5.907 | 1.005 | within |
| fa_1 | A to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | fall_transition | !B&!CIN | 4.302 | 4.274 | +0.7 % | 4.284 | 0.998 | within |
| fa_1 | A to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | cell_rise | B&CIN | 88.129 | 87.066 | +1.2 % | 87.309 | 0.997 | within |
| fa_1 | A to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | cell_fall | !B&!CIN | 44.415 | 46.613 | -4.7 % | 46.821 | 0.996 | within |
| fa_1 | A to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | rise_transition | B&CIN | 40.453 | 38.734 | +4.4 % | 38.615 | 1.003 | within |
| fa_1 | A to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | fall_transition | !B&!CIN | 30.108 | 31.675 | -4.9 % | 31.700 | 0.999 | within |
| fa_1 | A to SUM (positive_unate) | between | 0.02305 | 0.001302 | cell_rise | B&CIN | 6.628 | 6.732 | -1.6 % | 6.643 | 1.013 | within |
| fa_1 | A to SUM (positive_unate) | between | 0.02305 | 0.001302 | cell_fall | !B&!CIN | 14.524 | 14.662 | -0.9 % | 14.589 | 1.005 | within |
| fa_1 | A to SUM (positive_unate) | between | 0.02305 | 0.001302 | rise_transition | B&CIN | 0.924 | 0.935 | -1.2 % | 0.939 | 0.996 | within |
| fa_1 | A to SUM (positive_unate) | between | 0.02305 | 0.001302 | fall_transition | !B&!CIN | 2.066 | 2.131 | -3.0 % | 2.278 | 0.936 | within |
| fa_1 | A to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | !B&CIN | 23.913 | 23.367 | +2.3 % | 23.124 | 1.011 | within |
| fa_1 | A to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !B&CIN | 12.014 | 12.595 | -4.6 % | 12.607 | 0.999 | within |
| fa_1 | A to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | !B&CIN | 0.734 | 0.660 | +11.2 % | 0.680 | 0.971 | within |
| fa_1 | A to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !B&CIN | 1.106 | 1.118 | -1.1 % | 1.135 | 0.986 | within |
| fa_1 | A to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_rise | !B&CIN | 25.667 | 24.753 | +3.7 % | 24.506 | 1.010 | within |
| fa_1 | A to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_fall | !B&CIN | 21.881 | 22.159 | -1.3 % | 22.116 | 1.002 | within |
| fa_1 | A to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | rise_transition | !B&CIN | 6.171 | 5.898 | +4.6 % | 5.876 | 1.004 | within |
| fa_1 | A to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | fall_transition | !B&CIN | 4.422 | 4.632 | -4.5 % | 4.685 | 0.989 | within |
| fa_1 | A to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | cell_rise | !B&CIN | 49.543 | 46.775 | +5.9 % | 46.474 | 1.006 | within |
| fa_1 | A to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | cell_fall | !B&CIN | 88.653 | 88.027 | +0.7 % | 87.776 | 1.003 | within |
| fa_1 | A to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | rise_transition | !B&CIN | 40.376 | 38.705 | +4.3 % | 38.536 | 1.004 | within |
| fa_1 | A to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | fall_transition | !B&CIN | 31.254 | 32.892 | -5.0 % | 32.976 | 0.997 | within |
| fa_1 | A to SUM (negative_unate) | between | 0.65074 | 0.059789 | cell_rise | !B&CIN | 30.251 | 28.329 | +6.8 % | 28.084 | 1.009 | within |
| fa_1 | A to SUM (negative_unate) | between | 0.65074 | 0.059789 | cell_fall | !B&CIN | 41.902 | 41.520 | +0.9 % | 41.439 | 1.002 | within |
| fa_1 | A to SUM (negative_unate) | between | 0.65074 | 0.059789 | rise_transition | !B&CIN | 15.714 | 15.062 | +4.3 % | 14.975 | 1.006 | within |
| fa_1 | A to SUM (negative_unate) | between | 0.65074 | 0.059789 | fall_transition | !B&CIN | 11.503 | 12.077 | -4.7 % | 12.034 | 1.004 | within |
| fa_1 | B to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A&CIN | 6.179 | 6.222 | -0.7 % | 6.131 | 1.015 | within |
| fa_1 | B to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A&!CIN | 14.360 | 14.379 | -0.1 % | 14.328 | 1.004 | within |
| fa_1 | B to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A&CIN | 0.817 | 0.807 | +1.2 % | 0.821 | 0.984 | within |
| fa_1 | B to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A&!CIN | 2.001 | 1.973 | +1.4 % | 2.109 | 0.936 | within |
| fa_1 | B to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_rise | A&CIN | 17.971 | 19.809 | -9.3 % | 19.763 | 1.002 | within |
| fa_1 | B to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_fall | !A&!CIN | 18.621 | 18.129 | +2.7 % | 18.053 | 1.004 | within |
| fa_1 | B to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | rise_transition | A&CIN | 6.180 | 5.926 | +4.3 % | 5.899 | 1.005 | within |
| fa_1 | B to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | fall_transition | !A&!CIN | 4.384 | 4.276 | +2.5 % | 4.382 | 0.976 | within |
| fa_1 | B to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | cell_rise | A&CIN | 86.556 | 96.649 | -10.4 % | 96.774 | 0.999 | miss |
| fa_1 | B to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | cell_fall | !A&!CIN | 43.832 | 41.606 | +5.3 % | 41.765 | 0.996 | within |
| fa_1 | B to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | rise_transition | A&CIN | 40.427 | 38.725 | +4.4 % | 38.585 | 1.004 | within |
| fa_1 | B to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | fall_transition | !A&!CIN | 30.101 | 31.690 | -5.0 % | 31.638 | 1.002 | within |
| fa_1 | B to SUM (positive_unate) | between | 0.02305 | 0.001302 | cell_rise | A&CIN | 6.559 | 6.616 | -0.9 % | 6.521 | 1.015 | within |
| fa_1 | B to SUM (positive_unate) | between | 0.02305 | 0.001302 | cell_fall | !A&!CIN | 14.582 | 14.645 | -0.4 % | 14.560 | 1.006 | within |
| fa_1 | B to SUM (positive_unate) | between | 0.02305 | 0.001302 | rise_transition | A&CIN | 0.969 | 0.942 | +2.9 % | 0.908 | 1.038 | within |
| fa_1 | B to SUM (positive_unate) | between | 0.02305 | 0.001302 | fall_transition | !A&!CIN | 2.058 | 2.130 | -3.4 % | 2.286 | 0.932 | within |
| fa_1 | B to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | !A&CIN | 24.285 | 23.582 | +3.0 % | 23.334 | 1.011 | within |
| fa_1 | B to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A&CIN | 13.399 | 14.060 | -4.7 % | 14.084 | 0.998 | within |
| fa_1 | B to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | !A&CIN | 0.626 | 0.634 | -1.2 % | 0.590 | 1.075 | within |
| fa_1 | B to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A&CIN | 1.351 | 1.317 | +2.6 % | 1.379 | 0.955 | within |
| fa_1 | B to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_rise | !A&CIN | 25.972 | 25.340 | +2.5 % | 25.080 | 1.010 | within |
| fa_1 | B to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_fall | !A&CIN | 23.864 | 24.301 | -1.8 % | 24.277 | 1.001 | within |
| fa_1 | B to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | rise_transition | !A&CIN | 6.169 | 5.896 | +4.6 % | 5.863 | 1.006 | within |
| fa_1 | B to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | fall_transition | !A&CIN | 4.326 | 4.418 | -2.1 % | 4.453 | 0.992 | within |
| fa_1 | B to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | cell_rise | !A&CIN | 49.064 | 47.468 | +3.4 % | 46.918 | 1.012 | within |
| fa_1 | B to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | cell_fall | A&!CIN | 86.096 | 89.764 | -4.1 % | 89.843 | 0.999 | within |
| fa_1 | B to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | rise_transition | !A&CIN | 40.382 | 38.702 | +4.3 % | 38.539 | 1.004 | within |
| fa_1 | B to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | fall_transition | A&!CIN | 30.916 | 32.514 | -4.9 % | 32.599 | 0.997 | within |
| fa_1 | B to SUM (negative_unate) | between | 0.65074 | 0.059789 | cell_rise | !A&CIN | 29.965 | 28.666 | +4.5 % | 28.394 | 1.010 | within |
| fa_1 | B to SUM (negative_unate) | between | 0.65074 | 0.059789 | cell_fall | !A&CIN | 43.854 | 43.653 | +0.5 % | 43.550 | 1.002 | within |
| fa_1 | B to SUM (negative_unate) | between | 0.65074 | 0.059789 | rise_transition | !A&CIN | 15.710 | 15.062 | +4.3 % | 14.974 | 1.006 | within |
| fa_1 | B to SUM (negative_unate) | between | 0.65074 | 0.059789 | fall_transition | !A&CIN | 11.480 | 11.962 | -4.0 % | 11.975 | 0.999 | within |
| fa_1 | CIN to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A&B | 6.433 | 6.396 | +0.6 % | 6.330 | 1.010 | within |
| fa_1 | CIN to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A&!B | 15.072 | 14.967 | +0.7 % | 14.871 | 1.006 | within |
| fa_1 | CIN to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A&B | 0.847 | 0.801 | +5.7 % | 0.844 | 0.949 | within |
| fa_1 | CIN to SUM (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A&!B | 2.008 | 1.968 | +2.0 % | 2.103 | 0.935 | within |
| fa_1 | CIN to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_rise | A&B | 17.233 | 16.716 | +3.1 % | 16.743 | 0.998 | within |
| fa_1 | CIN to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_fall | !A&!B | 19.085 | 18.931 | +0.8 % | 18.852 | 1.004 | within |
| fa_1 | CIN to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | rise_transition | A&B | 6.193 | 5.946 | +4.1 % | 5.941 | 1.001 | within |
| fa_1 | CIN to SUM (positive_unate) | middle (2, 2) | 0.28231 | 0.022966 | fall_transition | !A&!B | 4.237 | 4.271 | -0.8 % | 4.224 | 1.011 | within |
| fa_1 | CIN to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | cell_rise | A&B | 83.590 | 80.696 | +3.6 % | 80.943 | 0.997 | within |
| fa_1 | CIN to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | cell_fall | !A&!B | 42.844 | 41.772 | +2.6 % | 41.702 | 1.002 | within |
| fa_1 | CIN to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | rise_transition | A&B | 40.404 | 38.744 | +4.3 % | 38.613 | 1.003 | within |
| fa_1 | CIN to SUM (positive_unate) | largest (3, 3) | 1.50000 | 0.155650 | fall_transition | !A&!B | 30.203 | 31.722 | -4.8 % | 31.760 | 0.999 | within |
| fa_1 | CIN to SUM (positive_unate) | between | 0.02305 | 0.001302 | cell_rise | A&B | 6.836 | 6.802 | +0.5 % | 6.739 | 1.009 | within |
| fa_1 | CIN to SUM (positive_unate) | between | 0.02305 | 0.001302 | cell_fall | !A&!B | 15.296 | 15.248 | +0.3 % | 15.157 | 1.006 | within |
| fa_1 | CIN to SUM (positive_unate) | between | 0.02305 | 0.001302 | rise_transition | A&B | 0.981 | 0.937 | +4.7 % | 0.881 | 1.063 | within |
| fa_1 | CIN to SUM (positive_unate) | between | 0.02305 | 0.001302 | fall_transition | !A&!B | 2.065 | 2.128 | -3.0 % | 2.285 | 0.932 | within |
| fa_1 | CIN to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | !A&B | 23.428 | 25.209 | -7.1 % | 24.899 | 1.012 | within |
| fa_1 | CIN to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A&B | 13.554 | 14.296 | -5.2 % | 14.326 | 0.998 | within |
| fa_1 | CIN to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | !A&B | 0.603 | 0.608 | -0.8 % | 0.615 | 0.989 | within |
| fa_1 | CIN to SUM (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A&B | 1.320 | 1.326 | -0.4 % | 1.339 | 0.990 | within |
| fa_1 | CIN to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_rise | !A&B | 25.049 | 26.528 | -5.6 % | 26.225 | 1.012 | within |
| fa_1 | CIN to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | cell_fall | !A&B | 23.210 | 24.505 | -5.3 % | 24.528 | 0.999 | within |
| fa_1 | CIN to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | rise_transition | !A&B | 6.224 | 5.951 | +4.6 % | 5.932 | 1.003 | within |
| fa_1 | CIN to SUM (negative_unate) | middle (2, 2) | 0.28231 | 0.022966 | fall_transition | !A&B | 4.325 | 4.414 | -2.0 % | 4.464 | 0.989 | within |
| fa_1 | CIN to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | cell_rise | !A&B | 49.538 | 49.016 | +1.1 % | 48.775 | 1.005 | within |
| fa_1 | CIN to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | cell_fall | !A&B | 89.681 | 91.980 | -2.5 % | 92.376 | 0.996 | within |
| fa_1 | CIN to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | rise_transition | !A&B | 40.414 | 38.692 | +4.5 % | 38.557 | 1.003 | within |
| fa_1 | CIN to SUM (negative_unate) | largest (5, 5) | 1.50000 | 0.155650 | fall_transition | !A&B | 31.576 | 33.056 | -4.5 % | 33.184 | 0.996 | within |
| fa_1 | CIN to SUM (negative_unate) | between | 0.65074 | 0.059789 | cell_rise | !A&B | 29.387 | 29.682 | -1.0 % | 29.404 | 1.009 | within |
| fa_1 | CIN to SUM (negative_unate) | between | 0.65074 | 0.059789 | cell_fall | !A&B | 43.318 | 44.772 | -3.2 % | 44.861 | 0.998 | within |
| fa_1 | CIN to SUM (negative_unate) | between | 0.65074 | 0.059789 | rise_transition | !A&B | 15.727 | 15.061 | +4.4 % | 15.065 | 1.000 | within |
| fa_1 | CIN to SUM (negative_unate) | between | 0.65074 | 0.059789 | fall_transition | !A&B | 11.539 | 11.890 | -3.0 % | 11.883 | 1.001 | within |
