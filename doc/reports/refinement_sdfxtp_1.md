# Grid refinement

Written by `sard refine --from-kit --with-left-out --passes 3` at commit 84cad09, with ngspice-45, at tt_025C_1v80, on 8 workers. Each pass judges every table against direct runs at the centre of each table cell and at the middle of each cell edge. A centre misses when the direct run is off the bilinear interpolation of its table cell by more than 5 % and more than 2 ps. The delay and transition tables of a cell share their axes, and so do the constraint tables of a flip-flop, while its pulse widths have an axis of their own. Each set of axes gains points where a centre misses, in at most 3 passes for delay and transition axes and 3 for the constraint and pulse axes of a flip-flop, and the last axes are judged once more. A pulse-width interval in which a pulse one ramp wide starts to work gains the clock slew where it does, found by bisection, instead of its middle. A flip-flop's side states are screened on the first pass, and later passes run only those that set a table at one of its points. A constraint point that an earlier pass ran is taken over, and a new one is searched from the value that the table interpolates there. A cell's table keeps its axes unless no centre misses at the last pass. Cell (i, j) is the interval from point i of index_1 and point j of index_2, counting from 0.

| cell | pass | tables | grid | centres missing | worst centre | direct ns | interpolated ns | error |
|---|---|---|---|---|---|---|---|---|
| sdfxtp_1 | 1 | delay | 7 by 7 | 0 | CLK to Q cell_fall, cell (5, 2) | 0.4821 | 0.4740 | -1.69 % |
| sdfxtp_1 | 1 | constraint | 3 by 3 | 15 | SCE hold_rising rise_constraint, cell (1, 0) | -0.1050 | -0.0812 | -22.68 % |
| sdfxtp_1 | 1 | pulse | 3 by 1 | 2 | CLK min_pulse_width low, cell (0, 0) | 0.4260 | 0.5346 | +25.50 % |
| sdfxtp_1 | 2 | delay | 7 by 7 | 0 | CLK to Q cell_fall, cell (5, 2) | 0.4821 | 0.4740 | -1.69 % |
| sdfxtp_1 | 2 | constraint | 5 by 5 | 9 | SCE hold_rising rise_constraint, cell (3, 0) | -0.0678 | -0.0590 | -13.03 % |
| sdfxtp_1 | 2 | pulse | 5 by 1 | 0 | CLK min_pulse_width high, cell (0, 0) | 0.1594 | 0.1640 | +2.84 % |
| sdfxtp_1 | 3 | delay | 7 by 7 | 0 | CLK to Q cell_fall, cell (5, 2) | 0.4821 | 0.4740 | -1.69 % |
| sdfxtp_1 | 3 | constraint | 8 by 6 | 6 | SCD hold_rising fall_constraint, cell (5, 0) | -0.0569 | -0.0519 | -8.78 % |
| sdfxtp_1 | 3 | pulse | 5 by 1 | 0 | CLK min_pulse_width high, cell (0, 0) | 0.1594 | 0.1640 | +2.84 % |
| sdfxtp_1 | 4 | delay | 7 by 7 | 0 | CLK to Q cell_fall, cell (5, 2) | 0.4821 | 0.4740 | -1.69 % |
| sdfxtp_1 | 4 | constraint | 11 by 8 | 16 | SCE hold_rising fall_constraint, cell (9, 2) | -0.0321 | -0.0359 | +11.68 % |
| sdfxtp_1 | 4 | pulse | 5 by 1 | 0 | CLK min_pulse_width high, cell (0, 0) | 0.1594 | 0.1640 | +2.84 % |

These centres miss at the last pass.

| cell | tables | table | cell | direct ns | interpolated ns | error |
|---|---|---|---|---|---|---|
| sdfxtp_1 | constraint | D setup_rising rise_constraint | (8, 0) | 0.0466 | 0.0491 | +5.37 % |
| sdfxtp_1 | constraint | D setup_rising fall_constraint | (9, 0) | 0.0498 | 0.0523 | +5.02 % |
| sdfxtp_1 | constraint | D hold_rising fall_constraint | (3, 0) | -0.0307 | -0.0332 | +8.14 % |
| sdfxtp_1 | constraint | D hold_rising fall_constraint | (7, 0) | 0.0164 | 0.0139 | -15.23 % |
| sdfxtp_1 | constraint | D hold_rising fall_constraint | (8, 2) | -0.0320 | -0.0294 | -8.17 % |
| sdfxtp_1 | constraint | D hold_rising fall_constraint | (9, 2) | -0.0230 | -0.0252 | +9.70 % |
| sdfxtp_1 | constraint | SCD hold_rising fall_constraint | (7, 0) | -0.0378 | -0.0403 | +6.61 % |
| sdfxtp_1 | constraint | SCD hold_rising fall_constraint | (9, 0) | -0.0352 | -0.0314 | -10.66 % |
| sdfxtp_1 | constraint | SCE hold_rising rise_constraint | (3, 6) | -0.1847 | -0.1960 | +6.09 % |
| sdfxtp_1 | constraint | SCE hold_rising rise_constraint | (5, 4) | -0.1350 | -0.1276 | -5.51 % |
| sdfxtp_1 | constraint | SCE hold_rising rise_constraint | (9, 0) | -0.0351 | -0.0326 | -7.12 % |
| sdfxtp_1 | constraint | SCE hold_rising fall_constraint | (6, 1) | -0.0336 | -0.0361 | +7.45 % |
| sdfxtp_1 | constraint | SCE hold_rising fall_constraint | (8, 0) | 0.0046 | 0.0071 | +53.77 % |
| sdfxtp_1 | constraint | SCE hold_rising fall_constraint | (8, 1) | -0.0137 | -0.0162 | +18.28 % |
| sdfxtp_1 | constraint | SCE hold_rising fall_constraint | (9, 1) | -0.0155 | -0.0130 | -16.10 % |
| sdfxtp_1 | constraint | SCE hold_rising fall_constraint | (9, 2) | -0.0321 | -0.0359 | +11.68 % |

Axes of the last pass, index_1 by index_2, in ns and pF.

| cell | tables | axes |
|---|---|---|
| sdfxtp_1 | delay | [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5] by [0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974] |
| sdfxtp_1 | constraint | [0.01, 0.1325, 0.255, 0.3775, 0.5, 0.625, 0.75, 1.0, 1.25, 1.375, 1.5] by [0.01, 0.07125000000000001, 0.1325, 0.19375, 0.255, 0.5, 1.0, 1.5] |
| sdfxtp_1 | pulse | [0.01, 0.09996093750000001, 0.17652343750000002, 0.5, 1.5] |

Time of each pass on 8 workers, each ngspice run on one thread. A deck already in the cache costs nothing, and the searches of a pass count every transient of its constraint and pulse decks, the reference of each point included.

| cell | pass | decks run | decks from the cache | constraint and pulse transients | time s |
|---|---|---|---|---|---|
| sdfxtp_1 | 1 | 0 | 160 | 6319 | 2 |
| sdfxtp_1 | 2 | 0 | 116 | 8498 | 1 |
| sdfxtp_1 | 3 | 0 | 110 | 12672 | 1 |
| sdfxtp_1 | 4 | 0 | 110 | 22918 | 1 |

## Runs and times

The tables above were written from the cache of two runs of `sard --build build/refine refine sdfxtp_1 --from-kit --with-left-out`, both with the decks of commit 5445a06, which ran every deck of passes 1 to 4 without a cache. The first ran with `--jobs 6` under `taskset -c 2-7`, on cores that another refinement of 6 workers and our own builds shared, and was stopped in pass 3. The second ran with `--jobs 8` on all cores at a load average of 11 to 17 from other jobs, took passes 1 and 2 from the cache, and was stopped in pass 5, because 13 of the 16 misses of pass 4 are the time-step error of the constraint runs (the README gives the comparison under Grid refinement). No fifth or sixth pass is reported. This section was added below the generated tables from the logs of those runs, and `make refine` writes the tables alone.

The ngspice time of each pass without a cache, against the run before the searches from guesses, whose decks were those of commit 87b728e, on 8 cores. The transients are those of the constraint and pulse searches, counted by the runs, and for the whole-window bisection at every point and side state they are counted from the decks (14 a point), beyond pass 2 for the constraints alone. The later times were taken on a loaded machine and do not compare with the earlier ones, while the transient counts do. The bisection of the pulse bends after pass 1 is in neither.

| pass | grid | transients, whole window | transients, from guesses | time, whole window | time, from guesses |
|---|---|---|---|---|---|
| 1 | 3 by 3 | 8,680 | 6,319 | 6 min | 26.5 min, first run |
| 2 | 5 by 5 | 27,608 | 8,498 | 16 min | 20.5 min, first run |
| 3 | 8 by 6 | 55,440 | 12,672 | not run | 31.0 min, second run |
| 4 | 11 by 8 | 105,840 | 22,918 | not run | 52.6 min, second run |
