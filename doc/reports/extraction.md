# Extraction report

We compare the delay, transition and constraint tables of our Liberty files for tt_025C_1v80 with the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, the delay and transition tables with ngspice runs of the sign-off on our extracted netlists as well, and our pin capacitances with the kit's. An error is (ours - reference) / reference in percent. This file is written by `sard report` from the report.json and reference CSV of each sign-off run below.

## Run

| Item | Value |
| --- | --- |
| Corner | tt_025C_1v80 |
| Working tree | 568c3e3 |
| Build command | `make run, make three-state, make flip-flop` |

Each sign-off run judged one Liberty of ours, and each Liberty still has the SHA-256 that its run recorded. A run with `--only` is no sign-off, and its verdict is PARTIAL.

| Configuration | Version | Verdict | Failed checks | Checks run | Command | Liberty |
| --- | --- | --- | --- | --- | --- | --- |
| sard | 1.6c | PASS | none | all | `signoff run signoff/sard.toml` | build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib |
| three_state | 1.6c | FAIL | arcs, reference | all | `signoff run signoff/three_state.toml` | build/three-state/lib/tt_025C_1v80/sard_tt_025C_1v80.lib |
| flip_flop | 1.6c | PASS | none | all | `signoff run signoff/flip_flop.toml` | build/flip-flop/lib/tt_025C_1v80/sard_tt_025C_1v80.lib |

The runs recorded these inputs.

| Run | Input | SHA-256 (first 12 digits) |
| --- | --- | --- |
| sard | build/extract/sky130_fd_sc_hd__a221oi_2.spice | 97bfee2d8c45 |
| sard | build/extract/sky130_fd_sc_hd__clkinv_8.spice | bda707efbe19 |
| sard | build/extract/sky130_fd_sc_hd__fa_1.spice | e7d7dbf1d75f |
| sard | build/extract/sky130_fd_sc_hd__mux2i_1.spice | 424da666fcfd |
| sard | build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib | 3be23241d02a |
| three_state | build/three-state/extract/sky130_fd_sc_hd__ebufn_2.spice | 1aa95b07dc35 |
| three_state | build/three-state/lib/tt_025C_1v80/sard_tt_025C_1v80.lib | 04ea33d0896d |
| flip_flop | build/flip-flop/extract/sky130_fd_sc_hd__sdfxtp_1.spice | baceb14d80b1 |
| flip_flop | build/flip-flop/lib/tt_025C_1v80/sard_tt_025C_1v80.lib | 10e9d324b9aa |

## Against the kit

The sign-off wrote every entry of our tables next to the kit's value at the same grid point to the reference file of each run. The median error magnitude over the delays and slews of each file is compared with the figure that the run's report.json gives. The file holds rounded values, so the two can differ by up to 0.002 %, and a larger difference stops the report.

| Run | Reference file | Delays and slews | Median magnitude (%) | report.json (%) | Figure |
| --- | --- | ---: | ---: | ---: | --- |
| sard | build/signoff/sard/models/reference.tt_025C_1v80.csv | 4152 | 5.398 | 5.397 | `kit_median_error_tt_025C_1v80_extracted_pct` |
| three_state | build/signoff/three_state/models/reference.tt_025C_1v80.csv | 336 | 12.522 | 12.522 | `kit_median_error_tt_025C_1v80_extracted_pct` |
| flip_flop | build/signoff/flip_flop/models/reference.tt_025C_1v80.csv | 196 | 2.897 | 2.897 | `kit_median_error_tt_025C_1v80_extracted_pct` |

The tables below and the error histograms take the entries of all runs together, 4798 in all. The median error magnitude over the 4684 delays and slews among them is 5.608 %. The 114 constraints are left out of that median and summarised apart, in their own arc class and in ps under Constraints. A grid position such as `1 2` counts from 0 along index_1 and then index_2. In a delay or slew table index_1 is the input transition and index_2 the output load, in a constraint table index_1 is the clock transition and index_2 the data transition, and a min_pulse_width table has index_1 only.

### Per table

| Cell | Arc | Timing type | Table | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | cell_fall | 64 | 12.89 | +12.89 | +32.61 | 7 0 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | cell_rise | 64 | 0.79 | -0.14 | +2.19 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | fall_transition | 64 | 6.90 | +6.90 | +15.79 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | rise_transition | 64 | 1.91 | -1.91 | -3.08 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | cell_fall | 64 | 9.78 | +9.78 | +16.77 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | cell_rise | 64 | 4.02 | +4.02 | +5.82 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | fall_transition | 64 | 8.04 | +8.04 | +14.48 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | rise_transition | 64 | 3.30 | +3.30 | +6.48 | 3 0 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | cell_fall | 64 | 13.45 | +13.45 | +83.94 | 7 0 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | cell_rise | 64 | 2.66 | -2.66 | -4.26 | 0 7 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | fall_transition | 64 | 9.34 | +9.34 | +17.79 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | rise_transition | 64 | 4.34 | -4.34 | -5.88 | 6 6 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | cell_fall | 64 | 11.94 | +11.94 | +48.51 | 7 0 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | cell_rise | 64 | 4.37 | +4.37 | +6.65 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | fall_transition | 64 | 10.03 | +10.03 | +17.10 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | rise_transition | 64 | 3.39 | +3.39 | +6.44 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | cell_fall | 64 | 5.87 | +5.79 | -379.20 | 7 1 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | cell_rise | 64 | 7.91 | +7.91 | +14.83 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | fall_transition | 64 | 6.76 | +6.76 | +16.59 | 0 0 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | rise_transition | 64 | 3.49 | +3.49 | +7.40 | 3 0 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | cell_fall | 81 | 5.74 | -5.60 | -11.29 | 2 8 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | cell_rise | 81 | 5.85 | -5.85 | -13.77 | 0 7 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | fall_transition | 81 | 5.15 | -5.15 | -13.35 | 4 6 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | rise_transition | 81 | 6.94 | -6.94 | -14.64 | 4 6 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | combinational | cell_fall | 42 | 3.18 | +3.18 | +9.91 | 6 3 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | combinational | cell_rise | 42 | 15.18 | -15.18 | -23.72 | 0 0 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | combinational | fall_transition | 42 | 12.19 | -12.19 | -22.27 | 4 0 |
| sky130_fd_sc_hd__ebufn_2 | A-Z | combinational | rise_transition | 42 | 22.50 | -22.50 | -41.15 | 1 0 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | three_state_enable | cell_fall | 42 | 1.54 | +0.21 | +11.41 | 6 3 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | three_state_enable | cell_rise | 42 | 11.23 | -11.23 | -27.63 | 0 0 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | three_state_enable | fall_transition | 42 | 17.57 | -17.57 | -33.56 | 1 0 |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | three_state_enable | rise_transition | 42 | 21.03 | -21.03 | -40.59 | 1 0 |
| sky130_fd_sc_hd__fa_1 | A-COUT | combinational | cell_fall | 49 | 0.88 | +0.69 | -3.13 | 0 0 |
| sky130_fd_sc_hd__fa_1 | A-COUT | combinational | cell_rise | 49 | 5.58 | +5.58 | +11.00 | 0 6 |
| sky130_fd_sc_hd__fa_1 | A-COUT | combinational | fall_transition | 49 | 4.32 | +4.32 | +9.73 | 0 0 |
| sky130_fd_sc_hd__fa_1 | A-COUT | combinational | rise_transition | 49 | 12.20 | +12.20 | +14.81 | 0 0 |
| sky130_fd_sc_hd__fa_1 | A-SUM | combinational | cell_fall | 98 | 2.70 | +2.70 | +4.09 | 3 3 |
| sky130_fd_sc_hd__fa_1 | A-SUM | combinational | cell_rise | 98 | 7.90 | +7.90 | +12.27 | 0 4 |
| sky130_fd_sc_hd__fa_1 | A-SUM | combinational | fall_transition | 98 | 2.49 | +1.08 | +8.19 | 5 0 |
| sky130_fd_sc_hd__fa_1 | A-SUM | combinational | rise_transition | 98 | 11.24 | +11.24 | +15.90 | 1 0 |
| sky130_fd_sc_hd__fa_1 | B-COUT | combinational | cell_fall | 49 | 5.98 | +5.98 | +7.52 | 1 0 |
| sky130_fd_sc_hd__fa_1 | B-COUT | combinational | cell_rise | 49 | 9.87 | +9.87 | +14.22 | 6 0 |
| sky130_fd_sc_hd__fa_1 | B-COUT | combinational | fall_transition | 49 | 2.89 | +2.89 | +10.17 | 4 0 |
| sky130_fd_sc_hd__fa_1 | B-COUT | combinational | rise_transition | 49 | 10.16 | +10.16 | +12.19 | 0 5 |
| sky130_fd_sc_hd__fa_1 | B-SUM | combinational | cell_fall | 98 | 3.09 | +3.09 | +6.09 | 2 0 |
| sky130_fd_sc_hd__fa_1 | B-SUM | combinational | cell_rise | 98 | 11.38 | +11.38 | +14.62 | 0 0 |
| sky130_fd_sc_hd__fa_1 | B-SUM | combinational | fall_transition | 98 | 2.82 | +1.38 | +7.77 | 5 0 |
| sky130_fd_sc_hd__fa_1 | B-SUM | combinational | rise_transition | 98 | 11.29 | +11.29 | +16.07 | 3 0 |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | combinational | cell_fall | 49 | 3.45 | +3.45 | +4.30 | 3 3 |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | combinational | cell_rise | 49 | 7.17 | +7.17 | +12.02 | 6 0 |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | combinational | fall_transition | 49 | 4.13 | +4.13 | +10.54 | 3 0 |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | combinational | rise_transition | 49 | 10.82 | +10.32 | +12.27 | 0 5 |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | combinational | cell_fall | 98 | 3.54 | +3.54 | +7.46 | 2 1 |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | combinational | cell_rise | 98 | 10.81 | +10.81 | +17.71 | 6 0 |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | combinational | fall_transition | 98 | 2.90 | +1.44 | +7.77 | 4 0 |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | combinational | rise_transition | 98 | 11.20 | +11.20 | +16.47 | 0 0 |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | combinational | cell_fall | 49 | 1.05 | -0.75 | -13.11 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | combinational | cell_rise | 49 | 10.42 | +10.42 | +15.60 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | combinational | fall_transition | 49 | 1.36 | -0.32 | +3.07 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | combinational | rise_transition | 49 | 11.06 | +11.06 | +17.73 | 0 0 |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | combinational | cell_fall | 49 | 1.87 | -1.87 | -4.94 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | combinational | cell_rise | 49 | 5.01 | +5.01 | +9.58 | 0 0 |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | combinational | fall_transition | 49 | 1.99 | -1.99 | -3.61 | 5 6 |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | combinational | rise_transition | 49 | 4.96 | +4.96 | +12.08 | 0 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y | combinational | cell_fall | 98 | 3.03 | +3.03 | +30.59 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y | combinational | cell_rise | 98 | 10.43 | +6.14 | +23.30 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y | combinational | fall_transition | 98 | 2.05 | -0.23 | +6.77 | 0 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y | combinational | rise_transition | 98 | 9.40 | +9.40 | +20.64 | 1 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 3 | 0.12 | +0.04 | -2.15 | 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 3 | 0.12 | +0.04 | -4.34 | 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 9 | 15.53 | -13.90 | -31.93 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 9 | 17.83 | +17.65 | -382.85 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 9 | 5.46 | +2.31 | -1642.79 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 9 | 31.85 | +31.85 | +601.62 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-Q | rising_edge | cell_fall | 49 | 1.00 | -0.00 | -5.21 | 6 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-Q | rising_edge | cell_rise | 49 | 2.78 | +1.04 | +12.73 | 1 6 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-Q | rising_edge | fall_transition | 49 | 2.49 | -1.34 | +7.21 | 6 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-Q | rising_edge | rise_transition | 49 | 15.05 | +15.05 | +16.43 | 6 5 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 9 | 13.08 | -0.98 | +816.43 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 9 | 4.27 | +4.27 | +116.60 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 9 | 9.28 | +9.28 | +84.23 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 9 | 9.04 | +9.04 | +78.05 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 9 | 15.66 | -15.66 | -37.41 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 9 | 17.33 | +5.93 | +81.29 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 9 | 5.77 | +5.77 | +592.56 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 9 | 16.23 | +16.23 | +82.41 | 2 0 |

### Per cell

This table takes the delays and slews of each cell and leaves its constraints out, as the sign-off does when it names the cell furthest from the kit.

| Cell | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | 1280 | 5.24 | +5.20 | -379.20 | C1-Y cell_fall 7 1 |
| sky130_fd_sc_hd__clkinv_8 | 324 | 6.00 | -5.87 | -14.64 | A-Y rise_transition 4 6 |
| sky130_fd_sc_hd__ebufn_2 | 336 | 12.52 | -12.52 | -41.15 | A-Z rise_transition 1 0 |
| sky130_fd_sc_hd__fa_1 | 1764 | 5.98 | +5.96 | +17.71 | CIN-SUM cell_rise 6 0 |
| sky130_fd_sc_hd__mux2i_1 | 784 | 3.55 | +3.09 | +30.59 | S-Y cell_fall 6 0 |
| sky130_fd_sc_hd__sdfxtp_1 | 196 | 2.90 | +0.98 | +16.43 | CLK-Q rise_transition 6 5 |

### Per arc class

| Arc class | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | ---: | ---: | ---: | ---: | --- |
| combinational delay | 2160 | 5.76 | +4.76 | -379.20 | sky130_fd_sc_hd__a221oi_2 C1-Y cell_fall 7 1 |
| transition | 2342 | 5.64 | +3.58 | -41.15 | sky130_fd_sc_hd__ebufn_2 A-Z rise_transition 1 0 |
| three-state | 84 | 6.87 | -2.15 | -27.63 | sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_rise 0 0 |
| clock to output | 98 | 1.48 | +0.49 | +12.73 | sky130_fd_sc_hd__sdfxtp_1 CLK-Q cell_rise 1 6 |
| constraint | 114 | 13.74 | +5.61 | -1642.79 | sky130_fd_sc_hd__sdfxtp_1 CLK-D fall_constraint 2 0 |

### Constraints

A setup or hold time of the kit can lie near zero, where even a small difference is a large relative error, so each constraint table is summarised here by its difference ours - kit in ps. The worst difference is the one of largest magnitude.

| Cell | Arc | Timing type | Table | Entries | Median magnitude (ps) | Signed median (ps) | Worst (ps) | Worst at |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 3 | 1.00 | +1.00 | -5.17 | 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 3 | 1.00 | +1.00 | -7.27 | 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | fall_constraint | 9 | 21.52 | +5.55 | +96.93 | 0 2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 9 | 30.21 | -30.21 | -52.05 | 2 2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 9 | 15.58 | +15.58 | +43.88 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 9 | 44.10 | +44.10 | +64.41 | 2 2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | fall_constraint | 9 | 27.31 | +2.39 | +54.35 | 0 2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | hold_rising | rise_constraint | 9 | 7.75 | -4.46 | -24.96 | 2 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | fall_constraint | 9 | 37.69 | +37.69 | +77.59 | 2 2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCD | setup_rising | rise_constraint | 9 | 20.46 | +20.46 | +30.28 | 0 0 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | fall_constraint | 9 | 17.04 | +17.04 | +92.36 | 0 2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | hold_rising | rise_constraint | 9 | 12.43 | -7.63 | +83.21 | 2 2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | fall_constraint | 9 | 18.92 | +18.92 | +102.33 | 2 1 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-SCE | setup_rising | rise_constraint | 9 | 29.50 | +29.50 | +114.70 | 2 2 |

The sign-off gives a median error magnitude over the constraints of each run as well, and does not judge it, because the definitions of constraints vary. Ours over the same reference file stands next to it, and the two were not compared.

| Run | Constraint entries | Median magnitude (%) | report.json (%) | Figure |
| --- | ---: | ---: | ---: | --- |
| sard | 0 | no entries | not given | `kit_median_error_tt_025C_1v80_constraints_pct` |
| three_state | 0 | no entries | not given | `kit_median_error_tt_025C_1v80_constraints_pct` |
| flip_flop | 114 | 13.743 | 13.743 | `kit_median_error_tt_025C_1v80_constraints_pct` |

## Netlist variants

The resistance study characterises the sample cells once for each way of writing their netlists, and each resulting Liberty is signed off on its own. For every variant the report read the report.json and the reference CSV of its run, and nothing else, so the variant Liberty files and netlists were not read here and their hashes were not checked. report.json gives the median error magnitude as `kit_median_error_tt_025C_1v80_extracted_pct` for interconnect, all, no-diffusion, no-wells and c-only, and as `kit_median_error_tt_025C_1v80_plain_pct` for kit-plain. The median over each CSV was compared with that figure, and a difference above 0.002 % stops the report. Rise entries come from the `cell_rise` and `rise_transition` tables and fall entries from `cell_fall` and `fall_transition`. The working tree was at 568c3e3 when the report was written. report.json does not record the commit of its own run.

| Variant | Commands | Files read |
| --- | --- | --- |
| interconnect | `sard --build build/variants/interconnect run --sample --with-left-out --variant interconnect`, then `signoff run signoff/variants.toml -D variant=interconnect` | build/signoff/variants-interconnect/report.json, build/signoff/variants-interconnect/models/reference.tt_025C_1v80.csv |
| all | `sard --build build/variants/all run --sample --with-left-out --variant all`, then `signoff run signoff/variants.toml -D variant=all` | build/signoff/variants-all/report.json, build/signoff/variants-all/models/reference.tt_025C_1v80.csv |
| no-diffusion | `sard --build build/variants/no-diffusion run --sample --with-left-out --variant no-diffusion`, then `signoff run signoff/variants.toml -D variant=no-diffusion` | build/signoff/variants-no-diffusion/report.json, build/signoff/variants-no-diffusion/models/reference.tt_025C_1v80.csv |
| no-wells | `sard --build build/variants/no-wells run --sample --with-left-out --variant no-wells`, then `signoff run signoff/variants.toml -D variant=no-wells` | build/signoff/variants-no-wells/report.json, build/signoff/variants-no-wells/models/reference.tt_025C_1v80.csv |
| c-only | `sard --build build/variants/c-only run --sample --with-left-out --variant c-only`, then `signoff run signoff/variants.toml -D variant=c-only` | build/signoff/variants-c-only/report.json, build/signoff/variants-c-only/models/reference.tt_025C_1v80.csv |
| kit-plain | `sard --build build/variants/kit-plain run --sample --with-left-out --variant kit-plain`, then `signoff run signoff/variants.toml -D variant=kit-plain` | build/signoff/variants-kit-plain/report.json, build/signoff/variants-kit-plain/models/reference.tt_025C_1v80.csv |

### Per variant

| Variant | Netlist | Sign-off verdict | Entries | Median magnitude (%) | Signed median (%) |
| --- | --- | --- | ---: | ---: | ---: |
| interconnect | poly, local interconnect, metal and via resistance; no diffusion, diffusion contact or well resistance | PASS | 1604 | 5.41 | +3.84 |
| all | every resistance Magic extracts | FAIL (failed checks: reference) | 1604 | 13.66 | +13.65 |
| no-diffusion | every resistance but diffusion and diffusion contacts | PASS | 1604 | 5.46 | +3.90 |
| no-wells | every resistance but wells | FAIL (failed checks: reference) | 1604 | 14.05 | +14.03 |
| c-only | Magic's capacitance, no resistance | PASS | 1604 | 4.90 | +0.76 |
| kit-plain | the kit's SPICE netlist, no parasitics | PASS | 1604 | 10.03 | -9.86 |

### Per variant and cell

| Variant | Cell | Entries | Median magnitude (%) | Signed median (%) | Rise entries | Rise median magnitude (%) | Rise signed median (%) | Fall entries | Fall median magnitude (%) | Fall signed median (%) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| interconnect | sky130_fd_sc_hd__a221oi_2 | 1280 | 5.24 | +5.20 | 640 | 3.66 | +3.01 | 640 | 10.73 | +10.58 |
| interconnect | sky130_fd_sc_hd__clkinv_8 | 324 | 6.00 | -5.87 | 162 | 6.15 | -6.15 | 162 | 5.70 | -5.60 |
| all | sky130_fd_sc_hd__a221oi_2 | 1280 | 15.44 | +15.42 | 640 | 15.80 | +15.80 | 640 | 14.97 | +14.94 |
| all | sky130_fd_sc_hd__clkinv_8 | 324 | 1.98 | +0.38 | 162 | 1.65 | +0.30 | 162 | 2.72 | +0.62 |
| no-diffusion | sky130_fd_sc_hd__a221oi_2 | 1280 | 5.11 | +5.07 | 640 | 3.56 | +3.10 | 640 | 9.44 | +9.40 |
| no-diffusion | sky130_fd_sc_hd__clkinv_8 | 324 | 7.58 | -6.35 | 162 | 7.54 | -7.54 | 162 | 7.58 | -5.75 |
| no-wells | sky130_fd_sc_hd__a221oi_2 | 1280 | 15.95 | +15.91 | 640 | 15.98 | +15.98 | 640 | 15.81 | +15.79 |
| no-wells | sky130_fd_sc_hd__clkinv_8 | 324 | 1.55 | +0.15 | 162 | 1.30 | +0.25 | 162 | 1.96 | -0.03 |
| c-only | sky130_fd_sc_hd__a221oi_2 | 1280 | 4.55 | +2.02 | 640 | 2.64 | -0.83 | 640 | 6.43 | +6.41 |
| c-only | sky130_fd_sc_hd__clkinv_8 | 324 | 7.76 | -7.76 | 162 | 8.28 | -8.28 | 162 | 7.35 | -7.35 |
| kit-plain | sky130_fd_sc_hd__a221oi_2 | 1280 | 8.67 | -8.10 | 640 | 11.49 | -11.49 | 640 | 6.64 | -3.30 |
| kit-plain | sky130_fd_sc_hd__clkinv_8 | 324 | 17.22 | -17.22 | 162 | 17.75 | -17.75 | 162 | 17.13 | -17.13 |

## Against ngspice

The sign-off simulated 176 points of our tables in its own ngspice runs (check `arcs` of report.json of sard, three_state and flip_flop). It chose the points itself: 88 grid points (items without a suffix), 88 points between grid points (`between`) and 0 bend points (`bend1`, `bend2` and so on). Where an item lists more than one ngspice value (one for each side state its arc allows), a delay is compared with the slowest, because the table must hold the slowest side state, and a slew with the nearest, because the table holds the slew of the state whose delay is the slowest. The median error magnitude over all points is 0.292 %.

| Cell | Arc | Quantity | Edge | Points | Median magnitude (%) | Worst (%) | Worst at |
| --- | --- | --- | --- | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | delay | fall | 2 | 1.535 | -3.005 | between |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | delay | rise | 2 | 0.064 | -0.127 | between |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | slew | fall | 2 | 5.018 | +9.132 | grid |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | slew | rise | 2 | 0.109 | -0.120 | between |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | delay | fall | 2 | 0.670 | -1.330 | between |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | delay | rise | 2 | 0.525 | -1.028 | between |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | slew | fall | 2 | 1.505 | +1.507 | grid |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | slew | rise | 2 | 0.686 | +1.327 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | delay | fall | 2 | 0.016 | -0.032 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | delay | rise | 2 | 0.119 | -0.236 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | slew | fall | 2 | 0.312 | +0.496 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | slew | rise | 2 | 0.277 | -0.461 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | delay | fall | 2 | 0.879 | -1.741 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | delay | rise | 2 | 0.068 | -0.100 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | slew | fall | 2 | 0.527 | -0.912 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | slew | rise | 2 | 0.219 | -0.325 | grid |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | delay | fall | 2 | 0.132 | +0.214 | grid |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | delay | rise | 2 | 0.596 | -1.176 | between |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | slew | fall | 2 | 1.467 | +1.478 | between |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | slew | rise | 2 | 0.760 | +1.441 | between |
| sky130_fd_sc_hd__clkinv_8 | A-Y | delay | fall | 2 | 0.105 | -0.175 | between |
| sky130_fd_sc_hd__clkinv_8 | A-Y | delay | rise | 2 | 0.090 | -0.173 | between |
| sky130_fd_sc_hd__clkinv_8 | A-Y | slew | fall | 2 | 0.242 | -0.242 | grid |
| sky130_fd_sc_hd__clkinv_8 | A-Y | slew | rise | 2 | 0.229 | -0.350 | grid |
| sky130_fd_sc_hd__ebufn_2 | A-Z | delay | fall | 2 | 12.562 | -14.365 | grid |
| sky130_fd_sc_hd__ebufn_2 | A-Z | delay | rise | 2 | 17.534 | -18.880 | between |
| sky130_fd_sc_hd__ebufn_2 | A-Z | slew | fall | 2 | 39.274 | -39.400 | grid |
| sky130_fd_sc_hd__ebufn_2 | A-Z | slew | rise | 2 | 41.584 | -46.690 | grid |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z~neg | delay | fall | 2 | 6.928 | -10.718 | grid |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z~neg | delay | rise | 2 | 18.448 | -20.854 | grid |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z~neg | slew | fall | 2 | 28.661 | -52.211 | grid |
| sky130_fd_sc_hd__ebufn_2 | TE_B-Z~neg | slew | rise | 2 | 36.279 | -44.057 | grid |
| sky130_fd_sc_hd__fa_1 | A-COUT | delay | fall | 2 | 0.583 | -1.160 | between |
| sky130_fd_sc_hd__fa_1 | A-COUT | delay | rise | 2 | 0.155 | -0.254 | between |
| sky130_fd_sc_hd__fa_1 | A-COUT | slew | fall | 2 | 0.409 | -0.636 | between |
| sky130_fd_sc_hd__fa_1 | A-COUT | slew | rise | 2 | 0.336 | -0.540 | grid |
| sky130_fd_sc_hd__fa_1 | A-SUM~neg | delay | fall | 2 | 0.099 | -0.196 | between |
| sky130_fd_sc_hd__fa_1 | A-SUM~neg | delay | rise | 2 | 0.582 | +0.626 | grid |
| sky130_fd_sc_hd__fa_1 | A-SUM~neg | slew | fall | 2 | 0.685 | -1.045 | between |
| sky130_fd_sc_hd__fa_1 | A-SUM~neg | slew | rise | 2 | 1.185 | -1.229 | between |
| sky130_fd_sc_hd__fa_1 | A-SUM~pos | delay | fall | 2 | 0.415 | -0.783 | between |
| sky130_fd_sc_hd__fa_1 | A-SUM~pos | delay | rise | 2 | 0.211 | -0.378 | between |
| sky130_fd_sc_hd__fa_1 | A-SUM~pos | slew | fall | 2 | 0.462 | -0.717 | between |
| sky130_fd_sc_hd__fa_1 | A-SUM~pos | slew | rise | 2 | 0.156 | +0.225 | between |
| sky130_fd_sc_hd__fa_1 | B-COUT | delay | fall | 2 | 0.452 | -0.902 | between |
| sky130_fd_sc_hd__fa_1 | B-COUT | delay | rise | 2 | 0.130 | -0.177 | between |
| sky130_fd_sc_hd__fa_1 | B-COUT | slew | fall | 2 | 0.509 | -0.803 | between |
| sky130_fd_sc_hd__fa_1 | B-COUT | slew | rise | 2 | 0.406 | -0.561 | grid |
| sky130_fd_sc_hd__fa_1 | B-SUM~neg | delay | fall | 2 | 0.275 | +0.350 | grid |
| sky130_fd_sc_hd__fa_1 | B-SUM~neg | delay | rise | 2 | 0.527 | -0.883 | between |
| sky130_fd_sc_hd__fa_1 | B-SUM~neg | slew | fall | 2 | 0.358 | -0.408 | between |
| sky130_fd_sc_hd__fa_1 | B-SUM~neg | slew | rise | 2 | 0.576 | -0.812 | grid |
| sky130_fd_sc_hd__fa_1 | B-SUM~pos | delay | fall | 2 | 0.411 | -0.762 | between |
| sky130_fd_sc_hd__fa_1 | B-SUM~pos | delay | rise | 2 | 0.474 | -0.875 | between |
| sky130_fd_sc_hd__fa_1 | B-SUM~pos | slew | fall | 2 | 0.590 | -0.705 | between |
| sky130_fd_sc_hd__fa_1 | B-SUM~pos | slew | rise | 2 | 0.380 | -0.512 | grid |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | delay | fall | 2 | 0.377 | -0.735 | between |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | delay | rise | 2 | 0.291 | -0.291 | between |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | slew | fall | 2 | 0.876 | -1.409 | between |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | slew | rise | 2 | 0.284 | -0.293 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM~neg | delay | fall | 2 | 0.724 | -1.082 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM~neg | delay | rise | 2 | 1.030 | +1.129 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM~neg | slew | fall | 2 | 0.761 | -1.406 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM~neg | slew | rise | 2 | 0.544 | -1.004 | grid |
| sky130_fd_sc_hd__fa_1 | CIN-SUM~pos | delay | fall | 2 | 0.726 | -1.431 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM~pos | delay | rise | 2 | 0.120 | -0.198 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM~pos | slew | fall | 2 | 0.908 | +1.162 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM~pos | slew | rise | 2 | 0.320 | -0.562 | grid |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | delay | fall | 2 | 0.091 | +0.116 | grid |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | delay | rise | 2 | 1.000 | -1.966 | between |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | slew | fall | 2 | 0.277 | -0.395 | grid |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | slew | rise | 2 | 1.426 | -2.487 | between |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | delay | fall | 2 | 0.174 | -0.221 | between |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | delay | rise | 2 | 0.101 | -0.192 | between |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | slew | fall | 2 | 0.288 | -0.451 | grid |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | slew | rise | 2 | 1.267 | +2.191 | between |
| sky130_fd_sc_hd__mux2i_1 | S-Y~neg | delay | fall | 2 | 1.077 | -2.132 | between |
| sky130_fd_sc_hd__mux2i_1 | S-Y~neg | delay | rise | 2 | 0.304 | -0.593 | between |
| sky130_fd_sc_hd__mux2i_1 | S-Y~neg | slew | fall | 2 | 0.218 | -0.233 | grid |
| sky130_fd_sc_hd__mux2i_1 | S-Y~neg | slew | rise | 2 | 0.825 | +1.529 | between |
| sky130_fd_sc_hd__mux2i_1 | S-Y~pos | delay | fall | 2 | 0.805 | -1.576 | between |
| sky130_fd_sc_hd__mux2i_1 | S-Y~pos | delay | rise | 2 | 0.051 | -0.070 | between |
| sky130_fd_sc_hd__mux2i_1 | S-Y~pos | slew | fall | 2 | 0.157 | -0.227 | grid |
| sky130_fd_sc_hd__mux2i_1 | S-Y~pos | slew | rise | 2 | 0.189 | -0.206 | between |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-Q | delay | fall | 2 | 0.306 | -0.582 | between |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-Q | delay | rise | 2 | 0.505 | -0.742 | between |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-Q | slew | fall | 2 | 0.175 | -0.197 | grid |
| sky130_fd_sc_hd__sdfxtp_1 | CLK-Q | slew | rise | 2 | 0.248 | -0.370 | grid |

## Constraints in the sign-off's runs

These are the items of the kinds setup, hold, recovery, removal and pulse in check `arcs` of flip_flop, for tt_025C_1v80. Each text is quoted as report.json gives it, and no number was read from it.

| Run | Cell | Kind | Arc | Edge | Status | Text |
| --- | --- | --- | --- | --- | --- | --- |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | pulse | CLK-CLK | fall | pass | "the table gives 234.9 ps at slews CLK 10 ps; the cell works at 246.7 ps and is disturbed at 164.4 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | setup | CLK-D | fall | pass | "the table gives 408.3 ps at slews CLK 10 ps, D 500 ps; the cell works at 428.7 ps and is disturbed at 285.8 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | setup | CLK-D | rise | pass | "the table gives 270.1 ps at slews CLK 10 ps, D 500 ps; the cell works at 283.6 ps and is disturbed at 189.1 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | hold | CLK-D | fall | pass | "the table gives -277.3 ps at slews CLK 10 ps, D 500 ps; the cell works at -263.5 ps and is disturbed at -360.5 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | hold | CLK-D | rise | pass | "the table gives -206 ps at slews CLK 10 ps, D 500 ps; the cell works at -195.7 ps and is disturbed at -267.7 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | setup | CLK-SCD | fall | pass | "the table gives 453.5 ps at slews CLK 10 ps, SCD 500 ps; the cell works at 476.1 ps and is disturbed at 317.4 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | setup | CLK-SCD | rise | pass | "the table gives 286.4 ps at slews CLK 10 ps, SCD 500 ps; the cell works at 300.7 ps and is disturbed at 200.4 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | hold | CLK-SCD | rise | pass | "the table gives -215 ps at slews CLK 10 ps, SCD 500 ps; the cell works at -204.2 ps and is disturbed at -279.5 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | pulse | CLK-CLK | rise | pass | "the table gives 160.3 ps at slews CLK 10 ps; the cell works at 168.5 ps and is disturbed at 112.2 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | hold | CLK-SCD | fall | pass | "the table gives -292.7 ps at slews CLK 10 ps, SCD 500 ps; the cell works at -278 ps and is disturbed at -380.5 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | setup | CLK-SCE | fall | pass | "the table gives 400.2 ps at slews CLK 10 ps, SCE 500 ps; the cell works at 420.2 ps and is disturbed at 280.1 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | hold | CLK-SCE | fall | pass | "the table gives -273.7 ps at slews CLK 10 ps, SCE 500 ps; the cell works at -260 ps and is disturbed at -355.8 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | hold | CLK-SCE | rise | pass | "the table gives -222.2 ps at slews CLK 10 ps, SCE 500 ps; the cell works at -211.1 ps and is disturbed at -288.9 ps" |
| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | setup | CLK-SCE | rise | pass | "the table gives 356.8 ps at slews CLK 10 ps, SCE 500 ps; the cell works at 374.7 ps and is disturbed at 249.8 ps" |

No item of these kinds is in check `arcs` of sard and three_state.

The sign-off says that it compares these only roughly, and our own tighter check of the bisection is the sweep that each characterisation runs around its result, whose figures `sard run` prints.

## Pin capacitance

The sign-off compares pin capacitance with ngspice only roughly, so we compare ours with the kit's Liberty here, for every cell of the runs' Liberty files.

| Cell | Pin | Attribute | Ours (fF) | Kit (fF) | Error (%) |
| --- | --- | --- | ---: | ---: | ---: |
| sky130_fd_sc_hd__a221oi_2 | A1 | capacitance | 4.228 | 4.306 | -1.82 |
| sky130_fd_sc_hd__a221oi_2 | A1 | rise_capacitance | 4.322 | 4.479 | -3.50 |
| sky130_fd_sc_hd__a221oi_2 | A1 | fall_capacitance | 4.133 | 4.132 | +0.03 |
| sky130_fd_sc_hd__a221oi_2 | A2 | capacitance | 4.679 | 4.766 | -1.82 |
| sky130_fd_sc_hd__a221oi_2 | A2 | rise_capacitance | 4.821 | 5.000 | -3.57 |
| sky130_fd_sc_hd__a221oi_2 | A2 | fall_capacitance | 4.537 | 4.532 | +0.12 |
| sky130_fd_sc_hd__a221oi_2 | B1 | capacitance | 4.207 | 4.276 | -1.62 |
| sky130_fd_sc_hd__a221oi_2 | B1 | rise_capacitance | 4.415 | 4.527 | -2.47 |
| sky130_fd_sc_hd__a221oi_2 | B1 | fall_capacitance | 3.999 | 4.025 | -0.66 |
| sky130_fd_sc_hd__a221oi_2 | B2 | capacitance | 4.648 | 4.758 | -2.31 |
| sky130_fd_sc_hd__a221oi_2 | B2 | rise_capacitance | 4.908 | 5.071 | -3.21 |
| sky130_fd_sc_hd__a221oi_2 | B2 | fall_capacitance | 4.388 | 4.445 | -1.29 |
| sky130_fd_sc_hd__a221oi_2 | C1 | capacitance | 4.309 | 4.293 | +0.37 |
| sky130_fd_sc_hd__a221oi_2 | C1 | rise_capacitance | 4.753 | 4.647 | +2.29 |
| sky130_fd_sc_hd__a221oi_2 | C1 | fall_capacitance | 3.865 | 3.938 | -1.87 |
| sky130_fd_sc_hd__clkinv_8 | A | capacitance | 21.411 | 20.211 | +5.94 |
| sky130_fd_sc_hd__clkinv_8 | A | rise_capacitance | 21.910 | 21.581 | +1.52 |
| sky130_fd_sc_hd__clkinv_8 | A | fall_capacitance | 20.913 | 18.840 | +11.00 |
| sky130_fd_sc_hd__fa_1 | A | capacitance | 6.881 | 6.729 | +2.26 |
| sky130_fd_sc_hd__fa_1 | A | rise_capacitance | 6.911 | 6.896 | +0.22 |
| sky130_fd_sc_hd__fa_1 | A | fall_capacitance | 6.851 | 6.561 | +4.42 |
| sky130_fd_sc_hd__fa_1 | B | capacitance | 6.268 | 6.026 | +4.01 |
| sky130_fd_sc_hd__fa_1 | B | rise_capacitance | 6.323 | 6.181 | +2.29 |
| sky130_fd_sc_hd__fa_1 | B | fall_capacitance | 6.212 | 5.872 | +5.80 |
| sky130_fd_sc_hd__fa_1 | CIN | capacitance | 4.710 | 4.523 | +4.13 |
| sky130_fd_sc_hd__fa_1 | CIN | rise_capacitance | 4.752 | 4.583 | +3.68 |
| sky130_fd_sc_hd__fa_1 | CIN | fall_capacitance | 4.668 | 4.463 | +4.59 |
| sky130_fd_sc_hd__mux2i_1 | A0 | capacitance | 2.053 | 2.207 | -7.00 |
| sky130_fd_sc_hd__mux2i_1 | A0 | rise_capacitance | 2.156 | 2.315 | -6.87 |
| sky130_fd_sc_hd__mux2i_1 | A0 | fall_capacitance | 1.949 | 2.099 | -7.14 |
| sky130_fd_sc_hd__mux2i_1 | A1 | capacitance | 2.204 | 2.260 | -2.48 |
| sky130_fd_sc_hd__mux2i_1 | A1 | rise_capacitance | 2.326 | 2.364 | -1.59 |
| sky130_fd_sc_hd__mux2i_1 | A1 | fall_capacitance | 2.081 | 2.155 | -3.42 |
| sky130_fd_sc_hd__mux2i_1 | S | capacitance | 4.489 | 4.653 | -3.52 |
| sky130_fd_sc_hd__mux2i_1 | S | rise_capacitance | 4.642 | 4.829 | -3.87 |
| sky130_fd_sc_hd__mux2i_1 | S | fall_capacitance | 4.336 | 4.476 | -3.12 |
| sky130_fd_sc_hd__ebufn_2 | A | capacitance | 1.772 | 1.818 | -2.54 |
| sky130_fd_sc_hd__ebufn_2 | A | rise_capacitance | 1.846 | 1.893 | -2.49 |
| sky130_fd_sc_hd__ebufn_2 | A | fall_capacitance | 1.698 | 1.744 | -2.65 |
| sky130_fd_sc_hd__ebufn_2 | TE_B | capacitance | 3.903 | 4.083 | -4.40 |
| sky130_fd_sc_hd__ebufn_2 | TE_B | rise_capacitance | 3.988 | 4.410 | -9.56 |
| sky130_fd_sc_hd__ebufn_2 | TE_B | fall_capacitance | 3.819 | 3.755 | +1.69 |
| sky130_fd_sc_hd__ebufn_2 | Z | capacitance | 4.963 | 2.754 | +80.20 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | capacitance | 1.688 | 1.776 | -4.98 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | rise_capacitance | 1.747 | 1.858 | -5.99 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | fall_capacitance | 1.628 | 1.693 | -3.82 |
| sky130_fd_sc_hd__sdfxtp_1 | D | capacitance | 1.628 | 1.696 | -3.99 |
| sky130_fd_sc_hd__sdfxtp_1 | D | rise_capacitance | 1.740 | 1.776 | -2.03 |
| sky130_fd_sc_hd__sdfxtp_1 | D | fall_capacitance | 1.517 | 1.616 | -6.14 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | capacitance | 1.716 | 1.811 | -5.22 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | rise_capacitance | 1.757 | 1.899 | -7.45 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | fall_capacitance | 1.675 | 1.722 | -2.71 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | capacitance | 3.574 | 3.387 | +5.53 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | rise_capacitance | 3.670 | 3.583 | +2.43 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | fall_capacitance | 3.479 | 3.192 | +8.98 |

## Error histograms

These are the errors against the kit. The bins are 2.5 % wide from -30 % to +30 %, a value on an edge is counted in the bin above it, and the two outer bins hold everything beyond. The differences of the constraints are in ps, in bins 10 ps wide from -100 ps to +100 ps. No bar is longer than 50 characters, and the count follows each bar. No picture was made.

```
Error of combinational delay, 2160 values
     below -30.0 # 2
  [-30.0, -27.5)  0
  [-27.5, -25.0)  0
  [-25.0, -22.5) # 2
  [-22.5, -20.0) # 5
  [-20.0, -17.5) # 6
  [-17.5, -15.0) ## 11
  [-15.0, -12.5) ### 22
  [-12.5, -10.0) ##### 37
   [-10.0, -7.5) #### 29
    [-7.5, -5.0) ##### 36
    [-5.0, -2.5) ######### 80
    [-2.5, +0.0) ###################### 192
    [+0.0, +2.5) ############################# 251
    [+2.5, +5.0) ################################################## 445
    [+5.0, +7.5) ################################## 296
   [+7.5, +10.0) ######################### 218
  [+10.0, +12.5) ################################## 299
  [+12.5, +15.0) ############### 125
  [+15.0, +17.5) #### 29
  [+17.5, +20.0) ### 25
  [+20.0, +22.5) ## 10
  [+22.5, +25.0) # 8
  [+25.0, +27.5) # 3
  [+27.5, +30.0) # 6
 +30.0 and above ### 23
```

```
Error of transition, 2342 values
     below -30.0 ##### 33
  [-30.0, -27.5) ## 9
  [-27.5, -25.0) # 5
  [-25.0, -22.5) ## 10
  [-22.5, -20.0) ### 19
  [-20.0, -17.5) ## 10
  [-17.5, -15.0) ### 16
  [-15.0, -12.5) ###### 41
  [-12.5, -10.0) ########## 69
   [-10.0, -7.5) ### 19
    [-7.5, -5.0) ####### 46
    [-5.0, -2.5) ######################## 179
    [-2.5, +0.0) ##################################### 283
    [+0.0, +2.5) ################################# 248
    [+2.5, +5.0) ################################################## 383
    [+5.0, +7.5) ################################### 263
   [+7.5, +10.0) #################### 153
  [+10.0, +12.5) ############################################## 349
  [+12.5, +15.0) ################ 120
  [+15.0, +17.5) ########## 74
  [+17.5, +20.0) ## 10
  [+20.0, +22.5) # 3
  [+22.5, +25.0)  0
  [+25.0, +27.5)  0
  [+27.5, +30.0)  0
 +30.0 and above  0
```

```
Error of three-state, 84 values
     below -30.0  0
  [-30.0, -27.5) # 1
  [-27.5, -25.0) ## 2
  [-25.0, -22.5) # 1
  [-22.5, -20.0) #### 4
  [-20.0, -17.5) ## 2
  [-17.5, -15.0) #### 4
  [-15.0, -12.5) ##### 5
  [-12.5, -10.0) ###### 6
   [-10.0, -7.5) ######### 9
    [-7.5, -5.0) ### 3
    [-5.0, -2.5) ### 3
    [-2.5, +0.0) #################### 20
    [+0.0, +2.5) ######## 8
    [+2.5, +5.0) ##### 5
    [+5.0, +7.5) ##### 5
   [+7.5, +10.0) # 1
  [+10.0, +12.5) ##### 5
  [+12.5, +15.0)  0
  [+15.0, +17.5)  0
  [+17.5, +20.0)  0
  [+20.0, +22.5)  0
  [+22.5, +25.0)  0
  [+25.0, +27.5)  0
  [+27.5, +30.0)  0
 +30.0 and above  0
```

```
Error of clock to output, 98 values
     below -30.0  0
  [-30.0, -27.5)  0
  [-27.5, -25.0)  0
  [-25.0, -22.5)  0
  [-22.5, -20.0)  0
  [-20.0, -17.5)  0
  [-17.5, -15.0)  0
  [-15.0, -12.5)  0
  [-12.5, -10.0)  0
   [-10.0, -7.5)  0
    [-7.5, -5.0) ###### 6
    [-5.0, -2.5) ####### 7
    [-2.5, +0.0) ######################## 24
    [+0.0, +2.5) ######################################## 40
    [+2.5, +5.0) #### 4
    [+5.0, +7.5) ##### 5
   [+7.5, +10.0) ###### 6
  [+10.0, +12.5) ##### 5
  [+12.5, +15.0) # 1
  [+15.0, +17.5)  0
  [+17.5, +20.0)  0
  [+20.0, +22.5)  0
  [+22.5, +25.0)  0
  [+25.0, +27.5)  0
  [+27.5, +30.0)  0
 +30.0 and above  0
```

```
Error of constraint, 114 values
     below -30.0 ###### 6
  [-30.0, -27.5)  0
  [-27.5, -25.0) ## 2
  [-25.0, -22.5) ## 2
  [-22.5, -20.0) # 1
  [-20.0, -17.5)  0
  [-17.5, -15.0) #### 4
  [-15.0, -12.5) #### 4
  [-12.5, -10.0)  0
   [-10.0, -7.5) ## 2
    [-7.5, -5.0) # 1
    [-5.0, -2.5) ### 3
    [-2.5, +0.0) ########## 10
    [+0.0, +2.5) ############# 13
    [+2.5, +5.0) ####### 7
    [+5.0, +7.5) ####### 7
   [+7.5, +10.0) ########## 10
  [+10.0, +12.5) # 1
  [+12.5, +15.0) # 1
  [+15.0, +17.5) ######## 8
  [+17.5, +20.0) ####### 7
  [+20.0, +22.5) ### 3
  [+22.5, +25.0) ## 2
  [+25.0, +27.5) # 1
  [+27.5, +30.0) ### 3
 +30.0 and above ################ 16
```

```
Difference of constraints in ps, 114 values
      below -100  0
     [-100, -90)  0
      [-90, -80)  0
      [-80, -70)  0
      [-70, -60)  0
      [-60, -50) # 1
      [-50, -40)  0
      [-40, -30) ##### 5
      [-30, -20) #### 4
      [-20, -10) ############ 12
       [-10, +0) ############# 13
       [+0, +10) ################ 16
      [+10, +20) ############## 14
      [+20, +30) ############## 14
      [+30, +40) ######### 9
      [+40, +50) ############# 13
      [+50, +60) ##### 5
      [+60, +70) # 1
      [+70, +80) # 1
      [+80, +90) # 1
     [+90, +100) ### 3
  +100 and above ## 2
```

```
Error of pin capacitance, 55 values
     below -30.0  0
  [-30.0, -27.5)  0
  [-27.5, -25.0)  0
  [-25.0, -22.5)  0
  [-22.5, -20.0)  0
  [-20.0, -17.5)  0
  [-17.5, -15.0)  0
  [-15.0, -12.5)  0
  [-12.5, -10.0)  0
   [-10.0, -7.5) # 1
    [-7.5, -5.0) ####### 7
    [-5.0, -2.5) ############## 14
    [-2.5, +0.0) ############ 12
    [+0.0, +2.5) ########## 10
    [+2.5, +5.0) ##### 5
    [+5.0, +7.5) ### 3
   [+7.5, +10.0) # 1
  [+10.0, +12.5) # 1
  [+12.5, +15.0)  0
  [+15.0, +17.5)  0
  [+17.5, +20.0)  0
  [+20.0, +22.5)  0
  [+22.5, +25.0)  0
  [+25.0, +27.5)  0
  [+27.5, +30.0)  0
 +30.0 and above # 1
```
