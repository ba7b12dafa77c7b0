# Grid refinement

Written by `sard refine --from-kit` at commit 4100fb3, with ngspice-45, at tt_025C_1v80. Each pass runs every table again at the centre of each table cell and at the middle of each cell edge. A centre misses when the direct run is off the bilinear interpolation of its table cell by more than 5 % and more than 2 ps. The delay and transition tables of a cell share their axes, and so do the constraint tables of a flip-flop, while its pulse widths have an axis of their own. Each set of axes gains a point where a centre misses, in at most 3 passes, and the last axes are judged once more. A cell's table keeps its axes unless no centre misses at the last pass. Cell (i, j) is the interval from point i of index_1 and point j of index_2, counting from 0.

| cell | pass | tables | grid | centres missing | worst centre | direct ns | interpolated ns | error |
|---|---|---|---|---|---|---|---|---|
| a221oi_2 | 1 | delay | 7 by 7 | 6 | C1 to Y cell_fall, cell (5, 1) | 0.0418 | 0.0376 | -9.98 % |
| a221oi_2 | 2 | delay | 8 by 8 | 0 | C1 to Y cell_fall, cell (4, 3) | 0.1200 | 0.1141 | -4.85 % |
| clkinv_8 | 1 | delay | 7 by 7 | 12 | A to Y cell_fall, cell (5, 3) | 0.2318 | 0.2140 | -7.70 % |
| clkinv_8 | 2 | delay | 9 by 9 | 0 | A to Y cell_fall, cell (3, 2) | 0.0730 | 0.0697 | -4.49 % |
| ebufn_2 | none | | | | left out of the Liberty, not refined | | | |
| fa_1 | 1 | delay COUT | 7 by 7 | 0 | CIN to COUT rise_transition, cell (4, 1) | 0.0569 | 0.0591 | +3.86 % |
| fa_1 | 1 | delay SUM | 7 by 7 | 0 | CIN to SUM cell_rise, cell (5, 0) | 0.3242 | 0.3149 | -2.86 % |
| mux2i_1 | 1 | delay | 7 by 7 | 0 | A0 to Y cell_fall, cell (5, 0) | 0.1085 | 0.1033 | -4.83 % |
| sdfxtp_1 | none | | | | left out of the Liberty, not refined | | | |

No centre misses at the last pass of any cell.
