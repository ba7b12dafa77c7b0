# Grid refinement

Written by `sard refine --from-kit --with-left-out --passes 1` at commit 0a48d4e, with ngspice-45, at tt_025C_1v80. Each pass runs every table again at the centre of each table cell and at the middle of each cell edge. A centre misses when the direct run is off the bilinear interpolation of its table cell by more than 5 % and more than 2 ps. The delay and transition tables of a cell share their axes, and so do the constraint tables of a flip-flop, while its pulse widths have an axis of their own. Each set of axes gains a point where a centre misses, in at most one pass, and the last axes are judged once more. A cell's table keeps its axes unless no centre misses at the last pass. Cell (i, j) is the interval from point i of index_1 and point j of index_2, counting from 0.

| cell | pass | tables | grid | centres missing | worst centre | direct ns | interpolated ns | error |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | 1 | delay | 7 by 7 | 0 | CLK to Q cell_fall, cell (5, 2) | 0.4821 | 0.4740 | -1.69 % |
| sdfxtp_1 | 1 | constraint | 3 by 3 | 15 | SCE hold_rising rise_constraint, cell (1, 0) | -0.1042 | -0.0812 | -22.07 % |
| sdfxtp_1 | 1 | pulse | 3 by 1 | 2 | CLK min_pulse_width low, cell (0, 0) | 0.4260 | 0.5346 | +25.50 % |
| sdfxtp_1 | 2 | delay | 7 by 7 | 0 | CLK to Q cell_fall, cell (5, 2) | 0.4821 | 0.4740 | -1.69 % |
| sdfxtp_1 | 2 | constraint | 5 by 5 | 11 | SCE hold_rising rise_constraint, cell (3, 0) | -0.0678 | -0.0587 | -13.34 % |
| sdfxtp_1 | 2 | pulse | 4 by 1 | 2 | CLK min_pulse_width high, cell (0, 0) | 0.2218 | 0.2932 | +32.15 % |

These centres miss at the last pass.

| cell | tables | table | cell | direct ns | interpolated ns | error |
|---|---|---|---|---|---|---|
| sdfxtp_1 | constraint | D setup_rising rise_constraint | (0, 0) | 0.1316 | 0.1409 | +7.06 % |
| sdfxtp_1 | constraint | D setup_rising fall_constraint | (2, 0) | 0.1231 | 0.1292 | +5.02 % |
| sdfxtp_1 | constraint | D setup_rising fall_constraint | (3, 0) | 0.0936 | 0.0991 | +5.92 % |
| sdfxtp_1 | constraint | D hold_rising fall_constraint | (0, 0) | -0.1105 | -0.1190 | +7.63 % |
| sdfxtp_1 | constraint | D hold_rising fall_constraint | (1, 0) | -0.0741 | -0.0787 | +6.28 % |
| sdfxtp_1 | constraint | D hold_rising fall_constraint | (2, 0) | -0.0434 | -0.0473 | +8.96 % |
| sdfxtp_1 | constraint | SCD setup_rising rise_constraint | (0, 0) | 0.1521 | 0.1623 | +6.77 % |
| sdfxtp_1 | constraint | SCD hold_rising rise_constraint | (0, 0) | -0.1084 | -0.1139 | +5.03 % |
| sdfxtp_1 | constraint | SCE hold_rising rise_constraint | (0, 0) | -0.1028 | -0.1086 | +5.71 % |
| sdfxtp_1 | constraint | SCE hold_rising rise_constraint | (3, 0) | -0.0678 | -0.0587 | -13.34 % |
| sdfxtp_1 | constraint | SCE hold_rising fall_constraint | (2, 0) | -0.0531 | -0.0560 | +5.58 % |
| sdfxtp_1 | pulse | CLK min_pulse_width high | (0, 0) | 0.2218 | 0.2932 | +32.15 % |
| sdfxtp_1 | pulse | CLK min_pulse_width low | (0, 0) | 0.2658 | 0.3305 | +24.33 % |
