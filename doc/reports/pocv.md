# POCV

Written by `sard pocv clkinv_8 a221oi_2 mux2i_1` at commit 31cf336, at tt_025C_1v80. Sigma is the root sum of squares over the devices of the delay change over plus and minus one standard deviation of `vth0` and of `toxe`, halved. The Monte Carlo draws 200 samples in blocks of 25 per ngspice process, sample k with `setseed` 4001 + k and `mc_source` (the kit's threshold draw of section tt_mm) and an oxide drawn for each device from the same seed, for every cell. One deck holds every transient of one input and side state, so each draw serves every arc measured under that state. The paired sigma is the sensitivity model evaluated on each sample's own draws, so the ratio of the Monte Carlo sigma to it carries almost no sampling noise. The sensitivity sigma, read through its table, must be within 10 % or 0.5 ps of the Monte Carlo sigma at each compared point: the smallest, middle and largest point of the sigma grid, the middle of its last interval in both axes for the first group of a cell, of its first interval for the second, and so on alternately, and each point listed for the group in the table of points that the command names. The sigma grid starts as 4 by 4 points in equal ratios over the span of the delay table's axes. Where the point between misses, two points are added to each axis at a third and two thirds of the interval around it, at most twice. Then each table, read at the centre of every cell of its grid, must be within 10 % or 0.5 ps of a direct sensitivity run there. Where a centre misses, the midpoints of the cell's four edges are run too, and the cell's slew interval is split at its middle where a table read at an edge across it misses, its load interval where an edge across that misses, and both where no edge misses, at most three times. The largest time step of every run is 1/500 of the run or 1/20 of the point's smaller nominal output transition, whichever is less.

Where several side states sensitise a group, the unconditional table holds at each point the slowest of them, so each sigma entry comes from the state whose delay of that output edge is the greatest there in the conditional Liberty, and each compared point is simulated in that state.

## Error per arc class

Error of the sensitivity sigma against the Monte Carlo sigma, in percent, over every compared point and table of the class.

| error (%) | unate delay | unate transition | non-unate delay | non-unate transition |
|---|---|---|---|---|
| below -20 | 0 | 0 | 0 | 0 |
| [-20, -15) | 0 | 0 | 0 | 0 |
| [-15, -10) | 0 | 0 | 0 | 0 |
| [-10, -5) | 2 | 1 | 1 | 1 |
| [-5, +0) | 8 | 6 | 5 | 5 |
| [+0, +5) | 16 | 15 | 8 | 7 |
| [+5, +10) | 32 | 23 | 2 | 3 |
| [+10, +15) | 2 | 15 | 0 | 0 |
| [+15, +20) | 6 | 6 | 0 | 0 |
| +20 and above | 0 | 0 | 0 | 0 |
| compared | 66 | 66 | 16 | 16 |
| within the bound | 63 | 55 | 16 | 16 |
| median error (%) | +5.8 | +6.3 | +1.6 | +3.4 |
| largest error (%) | +19.9 | +17.8 | +6.5 | +6.8 |
| median Monte Carlo over paired | 1.002 | 1.003 | 0.999 | 1.005 |

## Timing groups

| cell | arc | sense | class | devices (runs a sigma point) | sigma grid | side states (delay entries) | largest error | paired ratios | common shifts within 5 % | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A to Y | negative_unate | unate | 20 (89) | 7 by 8 | none (112) | +15.1 % (rise_transition at listed) | 0.97 to 1.09 | 224 of 224 | within |
| a221oi_2 | A1 to Y | negative_unate | unate | 20 (89) | 8 by 8 | A2&!B1&!B2&!C1 (64), A2&B1&!B2&!C1 (64) | +13.8 % (rise_transition at largest) | 0.99 to 1.02 | 256 of 256 | miss |
| a221oi_2 | A2 to Y | negative_unate | unate | 20 (89) | 4 by 4 | A1&!B1&!B2&!C1 (16), A1&B1&!B2&!C1 (16) | +16.6 % (rise_transition at middle) | 0.99 to 1.03 | 64 of 64 | miss |
| a221oi_2 | B1 to Y | negative_unate | unate | 20 (89) | 8 by 8 | A1&!A2&B2&!C1 (128) | +13.0 % (rise_transition at largest) | 0.99 to 1.02 | 256 of 256 | miss |
| a221oi_2 | B2 to Y | negative_unate | unate | 20 (89) | 5 by 5 | A1&!A2&B1&!C1 (50) | +17.0 % (cell_rise at smallest) | 0.98 to 1.01 | 100 of 100 | miss |
| a221oi_2 | C1 to Y | negative_unate | unate | 20 (89) | 8 by 8 | A1&!A2&B1&!B2 (128) | +19.9 % (cell_rise at smallest) | 0.99 to 1.03 | 256 of 256 | miss |
| mux2i_1 | A0 to Y | negative_unate | unate | 10 (49) | 6 by 6 | !A1&!S (36), A1&!S (36) | +6.5 % (rise_transition at between) | 1.00 to 1.02 | 144 of 144 | within |
| mux2i_1 | A1 to Y | negative_unate | unate | 10 (49) | 5 by 4 | !A0&S (20), A0&S (20) | +9.3 % (fall_transition at between) | 0.99 to 1.01 | 80 of 80 | within |
| mux2i_1 | S to Y | positive_unate | non-unate | 10 (49) | 4 by 4 | A0&!A1 (32) | +6.8 % (rise_transition at smallest) | 1.00 to 1.01 | 64 of 64 | within |
| mux2i_1 | S to Y | negative_unate | non-unate | 10 (49) | 5 by 6 | !A0&A1 (60) | +6.5 % (cell_fall at between) | 1.00 to 1.00 | 120 of 120 | within |

## Between grid values

Each table read at the centre of every cell of its grid against a direct sensitivity run there, held to 10 % or 0.5 ps. The worst is the figure furthest over, or nearest to, that bound.

| cell | arc | sense | centres | figures within | worst |
|---|---|---|---|---|---|
| clkinv_8 | A to Y | negative_unate | 42 | 168 of 168 | fall_transition at the centre (1.33990 ns, 0.167962 pF): the table gives 5.384 ps and a direct run 5.925 ps (-9.1 %) |
| a221oi_2 | A1 to Y | negative_unate | 49 | 196 of 196 | fall_transition at the centre (1.17981 ns, 0.048854 pF): the table gives 6.324 ps and a direct run 5.957 ps (+6.2 %) |
| a221oi_2 | A2 to Y | negative_unate | 9 | 36 of 36 | fall_transition at the centre (0.89116 ns, 0.056399 pF): the table gives 6.012 ps and a direct run 5.474 ps (+9.8 %) |
| a221oi_2 | B1 to Y | negative_unate | 49 | 196 of 196 | fall_transition at the centre (1.17981 ns, 0.048854 pF): the table gives 6.374 ps and a direct run 5.884 ps (+8.3 %) |
| a221oi_2 | B2 to Y | negative_unate | 16 | 64 of 64 | rise_transition at the centre (1.19558 ns, 0.009771 pF): the table gives 3.408 ps and a direct run 3.190 ps (+6.8 %) |
| a221oi_2 | C1 to Y | negative_unate | 49 | 196 of 196 | fall_transition at the centre (1.17981 ns, 0.048854 pF): the table gives 4.946 ps and a direct run 5.235 ps (-5.5 %) |
| mux2i_1 | A0 to Y | negative_unate | 25 | 100 of 100 | rise_transition at the centre (0.67612 ns, 0.007945 pF): the table gives 4.695 ps and a direct run 4.302 ps (+9.1 %) |
| mux2i_1 | A1 to Y | negative_unate | 12 | 48 of 48 | rise_transition at the centre (0.58673 ns, 0.007945 pF): the table gives 4.617 ps and a direct run 4.241 ps (+8.8 %) |
| mux2i_1 | S to Y | positive_unate | 9 | 36 of 36 | cell_fall at the centre (0.89116 ns, 0.040992 pF): the table gives 17.366 ps and a direct run 16.018 ps (+8.4 %) |
| mux2i_1 | S to Y | negative_unate | 20 | 80 of 80 | fall_transition at the centre (0.58673 ns, 0.040992 pF): the table gives 11.432 ps and a direct run 10.756 ps (+6.3 %) |

sky130_fd_sc_hd__clkinv_8 A to Y (negative_unate): the 4 by 4 table missed the Monte Carlo at the point between in rise_transition, fall_transition, so two points were added to each axis around it, and then the 6 by 6 table missed its direct runs at 1 of its 25 centres (cell_rise at (1.17981 ns, 0.052735 pF)), so it was split there to 6 by 7, and then the 6 by 7 table missed its direct runs at 1 of its 30 centres (cell_rise at (1.17981 ns, 0.029876 pF)), so it was split there to 7 by 8.

sky130_fd_sc_hd__a221oi_2 A1 to Y (negative_unate): the 4 by 4 table missed the Monte Carlo at the point between in rise_transition, so two points were added to each axis around it, and then the 6 by 6 table missed the Monte Carlo at the point between in rise_transition, so two points were added to each axis around it.

sky130_fd_sc_hd__a221oi_2 B1 to Y (negative_unate): the 4 by 4 table missed the Monte Carlo at the point between in cell_rise, rise_transition, so two points were added to each axis around it, and then the 6 by 6 table missed the Monte Carlo at the point between in rise_transition, so two points were added to each axis around it.

sky130_fd_sc_hd__a221oi_2 B2 to Y (negative_unate): the 4 by 4 table missed its direct runs at 1 of its 9 centres (fall_transition at (0.89116 ns, 0.056399 pF)), so it was split there to 5 by 5.

sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate): the 4 by 4 table missed the Monte Carlo at the point between in cell_rise, rise_transition, so two points were added to each axis around it, and then the 6 by 6 table missed the Monte Carlo at the point between in cell_rise, rise_transition, so two points were added to each axis around it.

sky130_fd_sc_hd__mux2i_1 A0 to Y (negative_unate): the 4 by 4 table missed the Monte Carlo at the point between in rise_transition, so two points were added to each axis around it.

sky130_fd_sc_hd__mux2i_1 A1 to Y (negative_unate): the 4 by 4 table missed its direct runs at 2 of its 9 centres (rise_transition at (0.89116 ns, 0.001540 pF), rise_transition at (0.89116 ns, 0.007945 pF)), so it was split there to 5 by 4.

sky130_fd_sc_hd__mux2i_1 S to Y (negative_unate): the 4 by 4 table missed its direct runs at 2 of its 9 centres (rise_transition at (0.89116 ns, 0.001540 pF), rise_transition at (0.89116 ns, 0.007945 pF)), so it was split there to 5 by 6.

## Misses

- sky130_fd_sc_hd__a221oi_2 A1 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A2&B1&!B2&!C1): sensitivity 17.604 ps, Monte Carlo 15.465 ps (+13.8 %), paired 15.509 ps (ratio 0.997).
- sky130_fd_sc_hd__a221oi_2 A1 to Y (negative_unate) rise_transition at the between point (0.65074 ns, 0.040017 pF, state A2&B1&!B2&!C1): sensitivity 7.835 ps, Monte Carlo 6.969 ps (+12.4 %), paired 6.924 ps (ratio 1.006).
- sky130_fd_sc_hd__a221oi_2 A2 to Y (negative_unate) rise_transition at the middle point (0.28231 ns, 0.016657 pF, state A1&B1&!B2&!C1): sensitivity 4.330 ps, Monte Carlo 3.714 ps (+16.6 %), paired 3.726 ps (ratio 0.997).
- sky130_fd_sc_hd__a221oi_2 A2 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A1&B1&!B2&!C1): sensitivity 17.906 ps, Monte Carlo 15.595 ps (+14.8 %), paired 15.549 ps (ratio 1.003).
- sky130_fd_sc_hd__a221oi_2 B1 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A1&!A2&B2&!C1): sensitivity 17.160 ps, Monte Carlo 15.181 ps (+13.0 %), paired 15.206 ps (ratio 0.998).
- sky130_fd_sc_hd__a221oi_2 B1 to Y (negative_unate) rise_transition at the between point (0.65074 ns, 0.040017 pF, state A1&!A2&B2&!C1): sensitivity 7.739 ps, Monte Carlo 6.872 ps (+12.6 %), paired 6.900 ps (ratio 0.996).
- sky130_fd_sc_hd__a221oi_2 B2 to Y (negative_unate) rise_transition at the middle point (0.28231 ns, 0.016657 pF, state A1&!A2&B1&!C1): sensitivity 4.259 ps, Monte Carlo 3.642 ps (+16.9 %), paired 3.663 ps (ratio 0.994).
- sky130_fd_sc_hd__a221oi_2 B2 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A1&!A2&B1&!C1): sensitivity 17.468 ps, Monte Carlo 15.320 ps (+14.0 %), paired 15.275 ps (ratio 1.003).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) cell_rise at the middle point (0.28231 ns, 0.016657 pF, state A1&!A2&B1&!B2): sensitivity 5.823 ps, Monte Carlo 4.878 ps (+19.4 %), paired 4.877 ps (ratio 1.000).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) rise_transition at the middle point (0.28231 ns, 0.016657 pF, state A1&!A2&B1&!B2): sensitivity 4.215 ps, Monte Carlo 3.579 ps (+17.8 %), paired 3.602 ps (ratio 0.993).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) cell_rise at the largest point (1.50000 ns, 0.096140 pF, state A1&!A2&B1&!B2): sensitivity 25.027 ps, Monte Carlo 21.142 ps (+18.4 %), paired 21.146 ps (ratio 1.000).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) rise_transition at the largest point (1.50000 ns, 0.096140 pF, state A1&!A2&B1&!B2): sensitivity 17.335 ps, Monte Carlo 14.907 ps (+16.3 %), paired 14.907 ps (ratio 1.000).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) cell_rise at the between point (0.65074 ns, 0.040017 pF, state A1&!A2&B1&!B2): sensitivity 11.521 ps, Monte Carlo 9.707 ps (+18.7 %), paired 9.709 ps (ratio 1.000).
- sky130_fd_sc_hd__a221oi_2 C1 to Y (negative_unate) rise_transition at the between point (0.65074 ns, 0.040017 pF, state A1&!A2&B1&!B2): sensitivity 8.022 ps, Monte Carlo 6.853 ps (+17.1 %), paired 6.853 ps (ratio 1.000).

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

## Cost

Over the 10 timing groups, the sensitivity runs at the compared points took 745 ngspice seconds and the Monte Carlo at the same points 1775 seconds, a ratio of 0.42. The whole sensitivity tables took 16346 seconds. Seconds are each job's own ngspice time, taken when it ran, so a job from the cache keeps the time of the run that made it, and a Monte Carlo deck shared by several transients is shared out equally among them.

OpenSTA read the POCV Liberty with no warning, and with `sta::set_pocv_mode normal` two sky130_fd_sc_hd__clkinv_8 A to Y in a row from a 0.1 ns input slew into 0.01 pF have a path sigma of 2.386 ps from a rising and 1.383 ps from a falling input. Each stage's sigma is our table read at OpenSTA's slew and load within 1 %, and the path sigma the root sum of squares of the stages.

OpenSTA read the POCV Liberty with no warning, and with `sta::set_pocv_mode normal` two sky130_fd_sc_hd__mux2i_1 A0 to Y in a row from a 0.1 ns input slew into 0.01 pF have a path sigma of 6.594 ps from a rising and 7.230 ps from a falling input. Each stage's sigma is our table read at OpenSTA's slew and load within 1 %, and the path sigma the root sum of squares of the stages.

OpenSTA read the POCV Liberty with no warning, and with `sta::set_pocv_mode normal` two sky130_fd_sc_hd__mux2i_1 A1 to Y in a row from a 0.1 ns input slew into 0.01 pF have a path sigma of 6.719 ps from a rising and 7.459 ps from a falling input. Each stage's sigma is our table read at OpenSTA's slew and load within 1 %, and the path sigma the root sum of squares of the stages.

## Compared points

| cell | arc | point | slew (ns) | load (pF) | table | state | sensitivity (ps) | Monte Carlo (ps) | error | paired (ps) | Monte Carlo over paired | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | none | 0.103 | 0.097 | +6.7 % | 0.097 | 0.995 | within |
| clkinv_8 | A to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | none | 0.488 | 0.450 | +8.3 % | 0.453 | 0.995 | within |
| clkinv_8 | A to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | none | 0.046 | 0.044 | +4.2 % | 0.044 | 0.999 | within |
| clkinv_8 | A to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | none | 0.201 | 0.188 | +6.6 % | 0.187 | 1.010 | within |
| clkinv_8 | A to Y (negative_unate) | middle (2, 4) | 0.28231 | 0.098454 | cell_rise | none | 1.418 | 1.342 | +5.7 % | 1.345 | 0.997 | within |
| clkinv_8 | A to Y (negative_unate) | middle (2, 4) | 0.28231 | 0.098454 | cell_fall | none | 7.088 | 6.503 | +9.0 % | 6.574 | 0.989 | within |
| clkinv_8 | A to Y (negative_unate) | middle (2, 4) | 0.28231 | 0.098454 | rise_transition | none | 0.602 | 0.565 | +6.5 % | 0.569 | 0.993 | within |
| clkinv_8 | A to Y (negative_unate) | middle (2, 4) | 0.28231 | 0.098454 | fall_transition | none | 2.552 | 2.316 | +10.2 % | 2.378 | 0.974 | within |
| clkinv_8 | A to Y (negative_unate) | largest (6, 7) | 1.50000 | 1.381540 | cell_rise | none | 10.538 | 9.992 | +5.5 % | 10.002 | 0.999 | within |
| clkinv_8 | A to Y (negative_unate) | largest (6, 7) | 1.50000 | 1.381540 | cell_fall | none | 50.414 | 46.422 | +8.6 % | 46.792 | 0.992 | within |
| clkinv_8 | A to Y (negative_unate) | largest (6, 7) | 1.50000 | 1.381540 | rise_transition | none | 7.686 | 7.220 | +6.5 % | 7.321 | 0.986 | within |
| clkinv_8 | A to Y (negative_unate) | largest (6, 7) | 1.50000 | 1.381540 | fall_transition | none | 30.670 | 28.386 | +8.0 % | 28.531 | 0.995 | within |
| clkinv_8 | A to Y (negative_unate) | between | 0.65074 | 0.368806 | cell_rise | none | 3.731 | 3.506 | +6.4 % | 3.515 | 0.997 | within |
| clkinv_8 | A to Y (negative_unate) | between | 0.65074 | 0.368806 | cell_fall | none | 18.190 | 16.885 | +7.7 % | 17.050 | 0.990 | within |
| clkinv_8 | A to Y (negative_unate) | between | 0.65074 | 0.368806 | rise_transition | none | 2.073 | 1.954 | +6.1 % | 1.880 | 1.039 | within |
| clkinv_8 | A to Y (negative_unate) | between | 0.65074 | 0.368806 | fall_transition | none | 8.521 | 7.755 | +9.9 % | 7.745 | 1.001 | within |
| clkinv_8 | A to Y (negative_unate) | listed | 0.15000 | 0.050000 | cell_rise | none | 0.762 | 0.730 | +4.4 % | 0.734 | 0.994 | within |
| clkinv_8 | A to Y (negative_unate) | listed | 0.15000 | 0.050000 | cell_fall | none | 3.830 | 3.558 | +7.6 % | 3.585 | 0.993 | within |
| clkinv_8 | A to Y (negative_unate) | listed | 0.15000 | 0.050000 | rise_transition | none | 0.345 | 0.300 | +15.1 % | 0.275 | 1.092 | within |
| clkinv_8 | A to Y (negative_unate) | listed | 0.15000 | 0.050000 | fall_transition | none | 1.368 | 1.212 | +12.8 % | 1.209 | 1.003 | within |
| a221oi_2 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A2&B1&!B2&!C1 | 1.615 | 1.489 | +8.4 % | 1.488 | 1.001 | within |
| a221oi_2 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A2&!B1&!B2&!C1 | 1.298 | 1.260 | +3.1 % | 1.239 | 1.017 | within |
| a221oi_2 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A2&B1&!B2&!C1 | 1.369 | 1.337 | +2.4 % | 1.351 | 0.990 | within |
| a221oi_2 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A2&!B1&!B2&!C1 | 1.204 | 1.114 | +8.1 % | 1.111 | 1.003 | within |
| a221oi_2 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A2&B1&!B2&!C1 | 5.278 | 5.071 | +4.1 % | 5.057 | 1.003 | within |
| a221oi_2 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A2&!B1&!B2&!C1 | 8.184 | 8.094 | +1.1 % | 8.027 | 1.008 | within |
| a221oi_2 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A2&B1&!B2&!C1 | 3.900 | 3.486 | +11.9 % | 3.515 | 0.992 | within |
| a221oi_2 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A2&!B1&!B2&!C1 | 2.503 | 2.404 | +4.1 % | 2.398 | 1.003 | within |
| a221oi_2 | A1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_rise | A2&B1&!B2&!C1 | 22.977 | 22.297 | +3.1 % | 22.271 | 1.001 | within |
| a221oi_2 | A1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_fall | A2&!B1&!B2&!C1 | 38.198 | 37.958 | +0.6 % | 37.622 | 1.009 | within |
| a221oi_2 | A1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | rise_transition | A2&B1&!B2&!C1 | 17.604 | 15.465 | +13.8 % | 15.509 | 0.997 | miss |
| a221oi_2 | A1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | fall_transition | A2&!B1&!B2&!C1 | 10.764 | 10.623 | +1.3 % | 10.442 | 1.017 | within |
| a221oi_2 | A1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_rise | A2&B1&!B2&!C1 | 10.603 | 10.242 | +3.5 % | 10.221 | 1.002 | within |
| a221oi_2 | A1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_fall | A2&!B1&!B2&!C1 | 17.184 | 17.017 | +1.0 % | 16.838 | 1.011 | within |
| a221oi_2 | A1 to Y (negative_unate) | between | 0.65074 | 0.040017 | rise_transition | A2&B1&!B2&!C1 | 7.835 | 6.969 | +12.4 % | 6.924 | 1.006 | miss |
| a221oi_2 | A1 to Y (negative_unate) | between | 0.65074 | 0.040017 | fall_transition | A2&!B1&!B2&!C1 | 4.964 | 4.902 | +1.3 % | 4.861 | 1.009 | within |
| a221oi_2 | A2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&B1&!B2&!C1 | 2.078 | 1.816 | +14.4 % | 1.811 | 1.003 | within |
| a221oi_2 | A2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A1&!B1&!B2&!C1 | 1.287 | 1.231 | +4.6 % | 1.212 | 1.015 | within |
| a221oi_2 | A2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&B1&!B2&!C1 | 1.853 | 1.655 | +12.0 % | 1.665 | 0.994 | within |
| a221oi_2 | A2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A1&!B1&!B2&!C1 | 1.175 | 1.118 | +5.1 % | 1.089 | 1.027 | within |
| a221oi_2 | A2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A1&B1&!B2&!C1 | 5.687 | 5.281 | +7.7 % | 5.260 | 1.004 | within |
| a221oi_2 | A2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A1&!B1&!B2&!C1 | 8.016 | 7.928 | +1.1 % | 7.925 | 1.000 | within |
| a221oi_2 | A2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A1&B1&!B2&!C1 | 4.330 | 3.714 | +16.6 % | 3.726 | 0.997 | miss |
| a221oi_2 | A2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A1&!B1&!B2&!C1 | 2.262 | 2.142 | +5.6 % | 2.129 | 1.006 | within |
| a221oi_2 | A2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | cell_rise | A1&B1&!B2&!C1 | 23.359 | 22.197 | +5.2 % | 22.177 | 1.001 | within |
| a221oi_2 | A2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | cell_fall | A1&!B1&!B2&!C1 | 38.567 | 38.432 | +0.4 % | 38.472 | 0.999 | within |
| a221oi_2 | A2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | rise_transition | A1&B1&!B2&!C1 | 17.906 | 15.595 | +14.8 % | 15.549 | 1.003 | miss |
| a221oi_2 | A2 to Y (negative_unate) | largest (3, 3) | 1.50000 | 0.096140 | fall_transition | A1&!B1&!B2&!C1 | 8.633 | 8.386 | +2.9 % | 8.267 | 1.014 | within |
| a221oi_2 | A2 to Y (negative_unate) | between | 0.02305 | 0.001201 | cell_rise | A1&B1&!B2&!C1 | 2.229 | 1.954 | +14.1 % | 1.943 | 1.005 | within |
| a221oi_2 | A2 to Y (negative_unate) | between | 0.02305 | 0.001201 | cell_fall | A1&!B1&!B2&!C1 | 1.593 | 1.471 | +8.3 % | 1.455 | 1.011 | within |
| a221oi_2 | A2 to Y (negative_unate) | between | 0.02305 | 0.001201 | rise_transition | A1&B1&!B2&!C1 | 1.951 | 1.724 | +13.1 % | 1.735 | 0.994 | within |
| a221oi_2 | A2 to Y (negative_unate) | between | 0.02305 | 0.001201 | fall_transition | A1&!B1&!B2&!C1 | 1.211 | 1.139 | +6.3 % | 1.135 | 1.003 | within |
| a221oi_2 | B1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&!A2&B2&!C1 | 1.676 | 1.533 | +9.3 % | 1.526 | 1.005 | within |
| a221oi_2 | B1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A1&!A2&B2&!C1 | 1.070 | 0.986 | +8.6 % | 0.989 | 0.997 | within |
| a221oi_2 | B1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&!A2&B2&!C1 | 1.374 | 1.384 | -0.7 % | 1.374 | 1.008 | within |
| a221oi_2 | B1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A1&!A2&B2&!C1 | 0.925 | 0.869 | +6.5 % | 0.868 | 1.000 | within |
| a221oi_2 | B1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A1&!A2&B2&!C1 | 5.351 | 5.015 | +6.7 % | 5.006 | 1.002 | within |
| a221oi_2 | B1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A1&!A2&B2&!C1 | 7.639 | 7.157 | +6.7 % | 7.202 | 0.994 | within |
| a221oi_2 | B1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A1&!A2&B2&!C1 | 3.805 | 3.457 | +10.1 % | 3.456 | 1.000 | within |
| a221oi_2 | B1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A1&!A2&B2&!C1 | 2.514 | 2.319 | +8.4 % | 2.331 | 0.995 | within |
| a221oi_2 | B1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_rise | A1&!A2&B2&!C1 | 23.996 | 22.405 | +7.1 % | 22.409 | 1.000 | within |
| a221oi_2 | B1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_fall | A1&!A2&B2&!C1 | 37.787 | 35.496 | +6.5 % | 35.748 | 0.993 | within |
| a221oi_2 | B1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | rise_transition | A1&!A2&B2&!C1 | 17.160 | 15.181 | +13.0 % | 15.206 | 0.998 | miss |
| a221oi_2 | B1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | fall_transition | A1&!A2&B2&!C1 | 10.636 | 10.005 | +6.3 % | 9.853 | 1.015 | within |
| a221oi_2 | B1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_rise | A1&!A2&B2&!C1 | 10.929 | 10.232 | +6.8 % | 10.223 | 1.001 | within |
| a221oi_2 | B1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_fall | A1&!A2&B2&!C1 | 16.685 | 15.649 | +6.6 % | 15.752 | 0.993 | within |
| a221oi_2 | B1 to Y (negative_unate) | between | 0.65074 | 0.040017 | rise_transition | A1&!A2&B2&!C1 | 7.739 | 6.872 | +12.6 % | 6.900 | 0.996 | miss |
| a221oi_2 | B1 to Y (negative_unate) | between | 0.65074 | 0.040017 | fall_transition | A1&!A2&B2&!C1 | 4.898 | 4.607 | +6.3 % | 4.573 | 1.007 | within |
| a221oi_2 | B2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&!A2&B1&!C1 | 2.144 | 1.832 | +17.0 % | 1.824 | 1.005 | within |
| a221oi_2 | B2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A1&!A2&B1&!C1 | 1.067 | 0.998 | +7.0 % | 0.988 | 1.010 | within |
| a221oi_2 | B2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&!A2&B1&!C1 | 1.865 | 1.656 | +12.6 % | 1.675 | 0.989 | within |
| a221oi_2 | B2 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A1&!A2&B1&!C1 | 0.924 | 0.877 | +5.4 % | 0.865 | 1.014 | within |
| a221oi_2 | B2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A1&!A2&B1&!C1 | 5.765 | 5.477 | +5.3 % | 5.472 | 1.001 | within |
| a221oi_2 | B2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A1&!A2&B1&!C1 | 7.639 | 7.655 | -0.2 % | 7.609 | 1.006 | within |
| a221oi_2 | B2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A1&!A2&B1&!C1 | 4.259 | 3.642 | +16.9 % | 3.663 | 0.994 | miss |
| a221oi_2 | B2 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A1&!A2&B1&!C1 | 2.184 | 2.080 | +5.0 % | 2.112 | 0.985 | within |
| a221oi_2 | B2 to Y (negative_unate) | largest (4, 4) | 1.50000 | 0.096140 | cell_rise | A1&!A2&B1&!C1 | 24.364 | 23.869 | +2.1 % | 23.880 | 1.000 | within |
| a221oi_2 | B2 to Y (negative_unate) | largest (4, 4) | 1.50000 | 0.096140 | cell_fall | A1&!A2&B1&!C1 | 38.108 | 38.179 | -0.2 % | 38.070 | 1.003 | within |
| a221oi_2 | B2 to Y (negative_unate) | largest (4, 4) | 1.50000 | 0.096140 | rise_transition | A1&!A2&B1&!C1 | 17.468 | 15.320 | +14.0 % | 15.275 | 1.003 | miss |
| a221oi_2 | B2 to Y (negative_unate) | largest (4, 4) | 1.50000 | 0.096140 | fall_transition | A1&!A2&B1&!C1 | 8.692 | 8.434 | +3.1 % | 8.448 | 0.998 | within |
| a221oi_2 | B2 to Y (negative_unate) | between | 0.02305 | 0.001201 | cell_rise | A1&!A2&B1&!C1 | 2.279 | 1.963 | +16.1 % | 1.959 | 1.002 | within |
| a221oi_2 | B2 to Y (negative_unate) | between | 0.02305 | 0.001201 | cell_fall | A1&!A2&B1&!C1 | 1.361 | 1.247 | +9.1 % | 1.238 | 1.008 | within |
| a221oi_2 | B2 to Y (negative_unate) | between | 0.02305 | 0.001201 | rise_transition | A1&!A2&B1&!C1 | 1.956 | 1.725 | +13.4 % | 1.747 | 0.987 | within |
| a221oi_2 | B2 to Y (negative_unate) | between | 0.02305 | 0.001201 | fall_transition | A1&!A2&B1&!C1 | 0.969 | 0.913 | +6.2 % | 0.908 | 1.006 | within |
| a221oi_2 | C1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&!A2&B1&!B2 | 2.062 | 1.719 | +19.9 % | 1.715 | 1.003 | within |
| a221oi_2 | C1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A1&!A2&B1&!B2 | 0.525 | 0.508 | +3.3 % | 0.507 | 1.001 | within |
| a221oi_2 | C1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&!A2&B1&!B2 | 1.877 | 1.663 | +12.9 % | 1.678 | 0.991 | within |
| a221oi_2 | C1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A1&!A2&B1&!B2 | 0.787 | 0.790 | -0.3 % | 0.768 | 1.028 | within |
| a221oi_2 | C1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_rise | A1&!A2&B1&!B2 | 5.823 | 4.878 | +19.4 % | 4.877 | 1.000 | miss |
| a221oi_2 | C1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | cell_fall | A1&!A2&B1&!B2 | 6.972 | 6.734 | +3.5 % | 6.716 | 1.003 | within |
| a221oi_2 | C1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | rise_transition | A1&!A2&B1&!B2 | 4.215 | 3.579 | +17.8 % | 3.602 | 0.993 | miss |
| a221oi_2 | C1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.016657 | fall_transition | A1&!A2&B1&!B2 | 1.866 | 1.817 | +2.7 % | 1.803 | 1.008 | within |
| a221oi_2 | C1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_rise | A1&!A2&B1&!B2 | 25.027 | 21.142 | +18.4 % | 21.146 | 1.000 | miss |
| a221oi_2 | C1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | cell_fall | A1&!A2&B1&!B2 | 36.006 | 34.787 | +3.5 % | 34.668 | 1.003 | within |
| a221oi_2 | C1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | rise_transition | A1&!A2&B1&!B2 | 17.335 | 14.907 | +16.3 % | 14.907 | 1.000 | miss |
| a221oi_2 | C1 to Y (negative_unate) | largest (7, 7) | 1.50000 | 0.096140 | fall_transition | A1&!A2&B1&!B2 | 7.920 | 7.607 | +4.1 % | 7.638 | 0.996 | within |
| a221oi_2 | C1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_rise | A1&!A2&B1&!B2 | 11.521 | 9.707 | +18.7 % | 9.709 | 1.000 | miss |
| a221oi_2 | C1 to Y (negative_unate) | between | 0.65074 | 0.040017 | cell_fall | A1&!A2&B1&!B2 | 15.677 | 15.196 | +3.2 % | 15.132 | 1.004 | within |
| a221oi_2 | C1 to Y (negative_unate) | between | 0.65074 | 0.040017 | rise_transition | A1&!A2&B1&!B2 | 8.022 | 6.853 | +17.1 % | 6.853 | 1.000 | miss |
| a221oi_2 | C1 to Y (negative_unate) | between | 0.65074 | 0.040017 | fall_transition | A1&!A2&B1&!B2 | 3.610 | 3.443 | +4.8 % | 3.376 | 1.020 | within |
| mux2i_1 | A0 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A1&!S | 1.875 | 1.760 | +6.5 % | 1.765 | 0.997 | within |
| mux2i_1 | A0 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A1&!S | 1.436 | 1.438 | -0.1 % | 1.422 | 1.011 | within |
| mux2i_1 | A0 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A1&!S | 1.663 | 1.588 | +4.7 % | 1.592 | 0.998 | within |
| mux2i_1 | A0 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A1&!S | 0.863 | 0.853 | +1.2 % | 0.842 | 1.013 | within |
| mux2i_1 | A0 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_rise | A1&!S | 8.001 | 7.564 | +5.8 % | 7.583 | 0.997 | within |
| mux2i_1 | A0 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_fall | !A1&!S | 11.773 | 11.897 | -1.0 % | 11.817 | 1.007 | within |
| mux2i_1 | A0 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | rise_transition | A1&!S | 6.022 | 5.701 | +5.6 % | 5.728 | 0.995 | within |
| mux2i_1 | A0 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | fall_transition | !A1&!S | 4.112 | 4.202 | -2.1 % | 4.136 | 1.016 | within |
| mux2i_1 | A0 to Y (negative_unate) | largest (5, 5) | 1.50000 | 0.068674 | cell_rise | A1&!S | 36.313 | 34.362 | +5.7 % | 34.439 | 0.998 | within |
| mux2i_1 | A0 to Y (negative_unate) | largest (5, 5) | 1.50000 | 0.068674 | cell_fall | !A1&!S | 57.440 | 58.160 | -1.2 % | 57.752 | 1.007 | within |
| mux2i_1 | A0 to Y (negative_unate) | largest (5, 5) | 1.50000 | 0.068674 | rise_transition | A1&!S | 26.005 | 24.695 | +5.3 % | 24.803 | 0.996 | within |
| mux2i_1 | A0 to Y (negative_unate) | largest (5, 5) | 1.50000 | 0.068674 | fall_transition | !A1&!S | 19.709 | 20.104 | -2.0 % | 19.981 | 1.006 | within |
| mux2i_1 | A0 to Y (negative_unate) | between | 0.65074 | 0.030234 | cell_rise | A1&!S | 16.669 | 15.739 | +5.9 % | 15.775 | 0.998 | within |
| mux2i_1 | A0 to Y (negative_unate) | between | 0.65074 | 0.030234 | cell_fall | !A1&!S | 25.589 | 25.986 | -1.5 % | 25.835 | 1.006 | within |
| mux2i_1 | A0 to Y (negative_unate) | between | 0.65074 | 0.030234 | rise_transition | A1&!S | 12.244 | 11.492 | +6.5 % | 11.531 | 0.997 | within |
| mux2i_1 | A0 to Y (negative_unate) | between | 0.65074 | 0.030234 | fall_transition | !A1&!S | 8.856 | 9.001 | -1.6 % | 8.835 | 1.019 | within |
| mux2i_1 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A0&S | 1.874 | 1.892 | -0.9 % | 1.884 | 1.004 | within |
| mux2i_1 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A0&S | 1.614 | 1.526 | +5.8 % | 1.522 | 1.003 | within |
| mux2i_1 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A0&S | 1.658 | 1.554 | +6.7 % | 1.542 | 1.008 | within |
| mux2i_1 | A1 to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A0&S | 1.020 | 0.978 | +4.3 % | 0.974 | 1.004 | within |
| mux2i_1 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_rise | A0&S | 7.972 | 8.547 | -6.7 % | 8.528 | 1.002 | within |
| mux2i_1 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_fall | !A0&S | 11.987 | 11.328 | +5.8 % | 11.325 | 1.000 | within |
| mux2i_1 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | rise_transition | A0&S | 5.960 | 6.125 | -2.7 % | 6.090 | 1.006 | within |
| mux2i_1 | A1 to Y (negative_unate) | middle (2, 2) | 0.28231 | 0.013310 | fall_transition | !A0&S | 4.209 | 4.059 | +3.7 % | 4.025 | 1.008 | within |
| mux2i_1 | A1 to Y (negative_unate) | largest (4, 3) | 1.50000 | 0.068674 | cell_rise | A0&S | 36.083 | 38.986 | -7.4 % | 38.862 | 1.003 | within |
| mux2i_1 | A1 to Y (negative_unate) | largest (4, 3) | 1.50000 | 0.068674 | cell_fall | !A0&S | 57.728 | 54.659 | +5.6 % | 54.557 | 1.002 | within |
| mux2i_1 | A1 to Y (negative_unate) | largest (4, 3) | 1.50000 | 0.068674 | rise_transition | A0&S | 25.687 | 27.292 | -5.9 % | 27.082 | 1.008 | within |
| mux2i_1 | A1 to Y (negative_unate) | largest (4, 3) | 1.50000 | 0.068674 | fall_transition | !A0&S | 19.868 | 18.917 | +5.0 % | 19.014 | 0.995 | within |
| mux2i_1 | A1 to Y (negative_unate) | between | 0.02305 | 0.001136 | cell_rise | A0&S | 2.139 | 2.169 | -1.4 % | 2.161 | 1.004 | within |
| mux2i_1 | A1 to Y (negative_unate) | between | 0.02305 | 0.001136 | cell_fall | !A0&S | 2.091 | 1.933 | +8.1 % | 1.929 | 1.002 | within |
| mux2i_1 | A1 to Y (negative_unate) | between | 0.02305 | 0.001136 | rise_transition | A0&S | 1.857 | 1.769 | +5.0 % | 1.754 | 1.008 | within |
| mux2i_1 | A1 to Y (negative_unate) | between | 0.02305 | 0.001136 | fall_transition | !A0&S | 1.155 | 1.056 | +9.3 % | 1.045 | 1.011 | within |
| mux2i_1 | S to Y (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | A0&!A1 | 2.264 | 2.213 | +2.3 % | 2.211 | 1.001 | within |
| mux2i_1 | S to Y (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | A0&!A1 | 2.368 | 2.393 | -1.0 % | 2.401 | 0.996 | within |
| mux2i_1 | S to Y (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | A0&!A1 | 1.657 | 1.552 | +6.8 % | 1.541 | 1.007 | within |
| mux2i_1 | S to Y (positive_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | A0&!A1 | 0.785 | 0.778 | +0.9 % | 0.768 | 1.012 | within |
| mux2i_1 | S to Y (positive_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_rise | A0&!A1 | 10.780 | 11.303 | -4.6 % | 11.310 | 0.999 | within |
| mux2i_1 | S to Y (positive_unate) | middle (2, 2) | 0.28231 | 0.013310 | cell_fall | A0&!A1 | 6.617 | 6.801 | -2.7 % | 6.783 | 1.003 | within |
| mux2i_1 | S to Y (positive_unate) | middle (2, 2) | 0.28231 | 0.013310 | rise_transition | A0&!A1 | 6.507 | 6.723 | -3.2 % | 6.678 | 1.007 | within |
| mux2i_1 | S to Y (positive_unate) | middle (2, 2) | 0.28231 | 0.013310 | fall_transition | A0&!A1 | 4.408 | 4.486 | -1.7 % | 4.425 | 1.014 | within |
| mux2i_1 | S to Y (positive_unate) | largest (3, 3) | 1.50000 | 0.068674 | cell_rise | A0&!A1 | 45.386 | 48.042 | -5.5 % | 48.091 | 0.999 | within |
| mux2i_1 | S to Y (positive_unate) | largest (3, 3) | 1.50000 | 0.068674 | cell_fall | A0&!A1 | 25.607 | 26.870 | -4.7 % | 26.651 | 1.008 | within |
| mux2i_1 | S to Y (positive_unate) | largest (3, 3) | 1.50000 | 0.068674 | rise_transition | A0&!A1 | 28.573 | 30.340 | -5.8 % | 30.166 | 1.006 | within |
| mux2i_1 | S to Y (positive_unate) | largest (3, 3) | 1.50000 | 0.068674 | fall_transition | A0&!A1 | 20.325 | 20.680 | -1.7 % | 20.475 | 1.010 | within |
| mux2i_1 | S to Y (positive_unate) | between | 0.65074 | 0.030234 | cell_rise | A0&!A1 | 23.014 | 23.101 | -0.4 % | 23.164 | 0.997 | within |
| mux2i_1 | S to Y (positive_unate) | between | 0.65074 | 0.030234 | cell_fall | A0&!A1 | 13.452 | 12.749 | +5.5 % | 12.701 | 1.004 | within |
| mux2i_1 | S to Y (positive_unate) | between | 0.65074 | 0.030234 | rise_transition | A0&!A1 | 13.253 | 13.922 | -4.8 % | 13.843 | 1.006 | within |
| mux2i_1 | S to Y (positive_unate) | between | 0.65074 | 0.030234 | fall_transition | A0&!A1 | 9.159 | 9.434 | -2.9 % | 9.336 | 1.010 | within |
| mux2i_1 | S to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | !A0&A1 | 1.892 | 1.812 | +4.4 % | 1.817 | 0.998 | within |
| mux2i_1 | S to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | !A0&A1 | 1.588 | 1.531 | +3.7 % | 1.527 | 1.003 | within |
| mux2i_1 | S to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | !A0&A1 | 1.659 | 1.586 | +4.7 % | 1.589 | 0.998 | within |
| mux2i_1 | S to Y (negative_unate) | smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | !A0&A1 | 1.011 | 0.970 | +4.2 % | 0.965 | 1.005 | within |
| mux2i_1 | S to Y (negative_unate) | middle (2, 4) | 0.28231 | 0.013310 | cell_rise | !A0&A1 | 7.886 | 7.781 | +1.4 % | 7.799 | 0.998 | within |
| mux2i_1 | S to Y (negative_unate) | middle (2, 4) | 0.28231 | 0.013310 | cell_fall | !A0&A1 | 11.729 | 11.499 | +2.0 % | 11.513 | 0.999 | within |
| mux2i_1 | S to Y (negative_unate) | middle (2, 4) | 0.28231 | 0.013310 | rise_transition | !A0&A1 | 6.211 | 5.901 | +5.3 % | 5.920 | 0.997 | within |
| mux2i_1 | S to Y (negative_unate) | middle (2, 4) | 0.28231 | 0.013310 | fall_transition | !A0&A1 | 3.945 | 3.794 | +4.0 % | 3.808 | 0.996 | within |
| mux2i_1 | S to Y (negative_unate) | largest (4, 5) | 1.50000 | 0.068674 | cell_rise | !A0&A1 | 34.961 | 34.691 | +0.8 % | 34.780 | 0.997 | within |
| mux2i_1 | S to Y (negative_unate) | largest (4, 5) | 1.50000 | 0.068674 | cell_fall | !A0&A1 | 56.918 | 55.903 | +1.8 % | 55.901 | 1.000 | within |
| mux2i_1 | S to Y (negative_unate) | largest (4, 5) | 1.50000 | 0.068674 | rise_transition | !A0&A1 | 26.780 | 25.482 | +5.1 % | 25.576 | 0.996 | within |
| mux2i_1 | S to Y (negative_unate) | largest (4, 5) | 1.50000 | 0.068674 | fall_transition | !A0&A1 | 17.315 | 16.845 | +2.8 % | 16.788 | 1.003 | within |
| mux2i_1 | S to Y (negative_unate) | between | 0.02305 | 0.001136 | cell_rise | !A0&A1 | 2.158 | 2.058 | +4.8 % | 2.065 | 0.997 | within |
| mux2i_1 | S to Y (negative_unate) | between | 0.02305 | 0.001136 | cell_fall | !A0&A1 | 2.059 | 1.932 | +6.5 % | 1.929 | 1.002 | within |
| mux2i_1 | S to Y (negative_unate) | between | 0.02305 | 0.001136 | rise_transition | !A0&A1 | 1.858 | 1.778 | +4.5 % | 1.782 | 0.998 | within |
| mux2i_1 | S to Y (negative_unate) | between | 0.02305 | 0.001136 | fall_transition | !A0&A1 | 1.154 | 1.108 | +4.2 % | 1.102 | 1.005 | within |
