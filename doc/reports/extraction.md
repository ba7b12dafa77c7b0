# Extraction report

We compare the delay and transition tables of our Liberty files for tt_025C_1v80 with the kit's sky130_fd_sc_hd__tt_025C_1v80.lib and with ngspice runs of the sign-off on our extracted netlists, and our pin capacitances with the kit's. An error is (ours - reference) / reference in percent. This file is written by `sard report` from the report.json and reference CSV of each sign-off run below.

## Run

| Item | Value |
| --- | --- |
| Corner | tt_025C_1v80 |
| Working tree | 1af4e37 |
| Build command | `make run, make three-state` |

Each sign-off run judged one Liberty of ours, and each Liberty still has the SHA-256 that its run recorded. A run with `--only` is no sign-off, and its verdict is PARTIAL.

| Configuration | Version | Verdict | Failed checks | Checks run | Command | Liberty |
| --- | --- | --- | --- | --- | --- | --- |
| sard | 1.6c | PASS | none | all | `signoff run signoff/sard.toml` | build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib |
| three_state | 1.6c | FAIL | arcs, reference | all | `signoff run signoff/three_state.toml` | build/three-state/lib/tt_025C_1v80/sard_tt_025C_1v80.lib |

The runs recorded these inputs.

| Run | Input | SHA-256 (first 12 digits) |
| --- | --- | --- |
| sard | build/extract/sky130_fd_sc_hd__a221oi_2.spice | 97bfee2d8c45 |
| sard | build/extract/sky130_fd_sc_hd__clkinv_8.spice | bda707efbe19 |
| sard | build/extract/sky130_fd_sc_hd__fa_1.spice | e7d7dbf1d75f |
| sard | build/extract/sky130_fd_sc_hd__mux2i_1.spice | 424da666fcfd |
| sard | build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib | 644b1e5b9b01 |
| three_state | build/three-state/extract/sky130_fd_sc_hd__ebufn_2.spice | 1aa95b07dc35 |
| three_state | build/three-state/lib/tt_025C_1v80/sard_tt_025C_1v80.lib | 04ea33d0896d |

## Against the kit

The sign-off wrote every entry of our tables next to the kit's value at the same slew and load to the reference file of each run. The median error magnitude over each file is compared with the figure that the run's report.json gives. The file holds rounded values, so the two can differ by up to 0.002 %, and a larger difference stops the report.

| Run | Reference file | Entries | Median magnitude (%) | report.json (%) | Figure |
| --- | --- | ---: | ---: | ---: | --- |
| sard | build/signoff/sard/models/reference.tt_025C_1v80.csv | 2940 | 5.646 | 5.646 | `kit_median_error_tt_025C_1v80_extracted_pct` |
| three_state | build/signoff/three_state/models/reference.tt_025C_1v80.csv | 336 | 12.522 | 12.522 | `kit_median_error_tt_025C_1v80_extracted_pct` |

The tables below and the error histograms take the entries of all runs together, 3276 in all, with a median error magnitude of 5.970 %. A grid position such as `1 2` counts from 0 along index_1 (input transition) and then index_2 (output load).

### Per table

| Cell | Arc | Timing type | Table | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | cell_fall | 49 | 12.65 | +12.65 | +32.61 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | cell_rise | 49 | 0.55 | +0.03 | -1.58 | 2 6 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | fall_transition | 49 | 9.12 | +9.12 | +15.79 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | rise_transition | 49 | 1.77 | -1.77 | -2.60 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | cell_fall | 49 | 8.89 | +8.89 | +14.95 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | cell_rise | 49 | 4.05 | +4.05 | +5.82 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | fall_transition | 49 | 10.18 | +10.18 | +14.48 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | rise_transition | 49 | 4.04 | +4.04 | +6.48 | 3 0 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | cell_fall | 49 | 12.93 | +12.93 | +83.93 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | cell_rise | 49 | 2.34 | -2.34 | -4.26 | 0 6 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | fall_transition | 49 | 12.00 | +12.00 | +17.79 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | rise_transition | 49 | 4.13 | -4.13 | -5.12 | 5 6 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | cell_fall | 49 | 11.35 | +11.35 | +48.50 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | cell_rise | 49 | 4.43 | +4.43 | +6.12 | 0 0 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | fall_transition | 49 | 13.14 | +13.14 | +17.10 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | rise_transition | 49 | 3.99 | +3.99 | +6.44 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | cell_fall | 49 | 5.75 | +5.61 | -376.70 | 6 1 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | cell_rise | 49 | 8.06 | +8.06 | +13.34 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | fall_transition | 49 | 7.06 | +7.06 | +16.59 | 0 0 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | rise_transition | 49 | 3.84 | +3.84 | +7.40 | 3 0 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | cell_fall | 49 | 6.61 | -6.55 | -11.29 | 2 6 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | cell_rise | 49 | 6.55 | -6.55 | -13.78 | 0 5 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | fall_transition | 49 | 5.73 | -5.73 | -12.78 | 2 5 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | rise_transition | 49 | 7.32 | -7.32 | -13.32 | 4 6 |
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
| sky130_fd_sc_hd__fa_1 | A-SUM | combinational | cell_fall | 49 | 2.88 | +2.88 | +4.10 | 3 3 |
| sky130_fd_sc_hd__fa_1 | A-SUM | combinational | cell_rise | 49 | 5.82 | +5.82 | +9.45 | 3 6 |
| sky130_fd_sc_hd__fa_1 | A-SUM | combinational | fall_transition | 49 | 2.94 | +2.51 | +8.19 | 5 0 |
| sky130_fd_sc_hd__fa_1 | A-SUM | combinational | rise_transition | 49 | 10.68 | +10.14 | -17.58 | 6 0 |
| sky130_fd_sc_hd__fa_1 | B-COUT | combinational | cell_fall | 49 | 5.98 | +5.98 | +7.52 | 1 0 |
| sky130_fd_sc_hd__fa_1 | B-COUT | combinational | cell_rise | 49 | 9.87 | +9.87 | +14.22 | 6 0 |
| sky130_fd_sc_hd__fa_1 | B-COUT | combinational | fall_transition | 49 | 2.89 | +2.89 | +10.17 | 4 0 |
| sky130_fd_sc_hd__fa_1 | B-COUT | combinational | rise_transition | 49 | 10.16 | +10.16 | +12.19 | 0 5 |
| sky130_fd_sc_hd__fa_1 | B-SUM | combinational | cell_fall | 49 | 4.90 | +4.90 | +6.09 | 2 0 |
| sky130_fd_sc_hd__fa_1 | B-SUM | combinational | cell_rise | 49 | 11.22 | +11.22 | +12.24 | 1 0 |
| sky130_fd_sc_hd__fa_1 | B-SUM | combinational | fall_transition | 49 | 2.89 | +2.57 | +7.77 | 5 0 |
| sky130_fd_sc_hd__fa_1 | B-SUM | combinational | rise_transition | 49 | 10.60 | +10.28 | -22.39 | 6 0 |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | combinational | cell_fall | 49 | 3.45 | +3.45 | +4.30 | 3 3 |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | combinational | cell_rise | 49 | 7.17 | +7.17 | +12.02 | 6 0 |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | combinational | fall_transition | 49 | 4.13 | +4.13 | +10.54 | 3 0 |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | combinational | rise_transition | 49 | 10.82 | +10.32 | +12.27 | 0 5 |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | combinational | cell_fall | 49 | 5.80 | +5.80 | +7.47 | 2 1 |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | combinational | cell_rise | 49 | 8.65 | +8.65 | +10.51 | 2 6 |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | combinational | fall_transition | 49 | 2.97 | +1.69 | +7.77 | 4 0 |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | combinational | rise_transition | 49 | 9.85 | +8.65 | -32.84 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | combinational | cell_fall | 49 | 1.05 | -0.75 | -13.11 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | combinational | cell_rise | 49 | 10.42 | +10.42 | +15.60 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | combinational | fall_transition | 49 | 1.36 | -0.32 | +3.07 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | combinational | rise_transition | 49 | 11.06 | +11.06 | +17.73 | 0 0 |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | combinational | cell_fall | 49 | 1.87 | -1.87 | -4.94 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | combinational | cell_rise | 49 | 5.01 | +5.01 | +9.58 | 0 0 |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | combinational | fall_transition | 49 | 1.99 | -1.99 | -3.61 | 5 6 |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | combinational | rise_transition | 49 | 4.96 | +4.96 | +12.08 | 0 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y | combinational | cell_fall | 49 | 8.96 | +8.96 | +30.59 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y | combinational | cell_rise | 49 | 3.63 | +3.63 | +23.30 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y | combinational | fall_transition | 49 | 5.80 | -5.80 | -71.90 | 6 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y | combinational | rise_transition | 49 | 7.03 | +7.03 | +15.54 | 3 0 |

### Per cell

| Cell | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | 980 | 5.38 | +5.34 | -376.70 | C1-Y cell_fall 6 1 |
| sky130_fd_sc_hd__clkinv_8 | 196 | 6.55 | -6.51 | -13.78 | A-Y cell_rise 0 5 |
| sky130_fd_sc_hd__ebufn_2 | 336 | 12.52 | -12.52 | -41.15 | A-Z rise_transition 1 0 |
| sky130_fd_sc_hd__fa_1 | 1176 | 5.98 | +5.89 | -32.84 | CIN-SUM rise_transition 6 0 |
| sky130_fd_sc_hd__mux2i_1 | 588 | 4.50 | +3.12 | -71.90 | S-Y fall_transition 6 0 |

### Per arc class

| Arc class | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | ---: | ---: | ---: | ---: | --- |
| combinational delay | 1554 | 5.82 | +4.95 | -376.70 | sky130_fd_sc_hd__a221oi_2 C1-Y cell_fall 6 1 |
| transition | 1638 | 6.24 | +3.38 | -71.90 | sky130_fd_sc_hd__mux2i_1 S-Y fall_transition 6 0 |
| three-state | 84 | 6.87 | -2.15 | -27.63 | sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_rise 0 0 |

## Netlist variants

The resistance study characterises the sample cells once for each way of writing their netlists, and each resulting Liberty is signed off on its own. For every variant the report read the report.json and the reference CSV of its run, and nothing else, so the variant Liberty files and netlists were not read here and their hashes were not checked. report.json gives the median error magnitude as `kit_median_error_tt_025C_1v80_extracted_pct` for interconnect, all, no-diffusion, no-wells and c-only, and as `kit_median_error_tt_025C_1v80_plain_pct` for kit-plain. The median over each CSV was compared with that figure, and a difference above 0.002 % stops the report. Rise entries come from the `cell_rise` and `rise_transition` tables and fall entries from `cell_fall` and `fall_transition`. The working tree was at 1af4e37 when the report was written. report.json does not record the commit of its own run.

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
| interconnect | poly, local interconnect, metal and via resistance; no diffusion, diffusion contact or well resistance | PASS | 1176 | 5.61 | +4.27 |
| all | every resistance Magic extracts | FAIL (failed checks: reference) | 1176 | 14.18 | +14.16 |
| no-diffusion | every resistance but diffusion and diffusion contacts | PASS | 1176 | 5.53 | +4.00 |
| no-wells | every resistance but wells | FAIL (failed checks: reference) | 1176 | 14.98 | +14.97 |
| c-only | Magic's capacitance, no resistance | PASS | 1176 | 4.99 | +0.77 |
| kit-plain | the kit's SPICE netlist, no parasitics | PASS | 1176 | 11.88 | -11.85 |

### Per variant and cell

| Variant | Cell | Entries | Median magnitude (%) | Signed median (%) | Rise entries | Rise median magnitude (%) | Rise signed median (%) | Fall entries | Fall median magnitude (%) | Fall signed median (%) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| interconnect | sky130_fd_sc_hd__a221oi_2 | 980 | 5.38 | +5.34 | 490 | 3.77 | +3.19 | 490 | 10.77 | +10.73 |
| interconnect | sky130_fd_sc_hd__clkinv_8 | 196 | 6.55 | -6.51 | 98 | 6.69 | -6.69 | 98 | 6.46 | -6.22 |
| all | sky130_fd_sc_hd__a221oi_2 | 980 | 15.68 | +15.64 | 490 | 16.29 | +16.29 | 490 | 14.84 | +14.78 |
| all | sky130_fd_sc_hd__clkinv_8 | 196 | 1.83 | -0.23 | 98 | 1.56 | -0.10 | 98 | 2.42 | -0.44 |
| no-diffusion | sky130_fd_sc_hd__a221oi_2 | 980 | 5.06 | +5.06 | 490 | 3.64 | +3.17 | 490 | 9.22 | +9.16 |
| no-diffusion | sky130_fd_sc_hd__clkinv_8 | 196 | 8.28 | -8.08 | 98 | 8.42 | -8.42 | 98 | 8.28 | -7.37 |
| no-wells | sky130_fd_sc_hd__a221oi_2 | 980 | 16.27 | +16.24 | 490 | 16.58 | +16.58 | 490 | 15.99 | +15.91 |
| no-wells | sky130_fd_sc_hd__clkinv_8 | 196 | 1.36 | -0.12 | 98 | 1.22 | +0.06 | 98 | 1.65 | -0.44 |
| c-only | sky130_fd_sc_hd__a221oi_2 | 980 | 4.52 | +1.71 | 490 | 2.63 | -0.90 | 490 | 6.38 | +6.34 |
| c-only | sky130_fd_sc_hd__clkinv_8 | 196 | 8.72 | -8.72 | 98 | 9.34 | -9.34 | 98 | 8.25 | -8.25 |
| kit-plain | sky130_fd_sc_hd__a221oi_2 | 980 | 9.86 | -9.74 | 490 | 14.07 | -14.07 | 490 | 7.29 | -5.84 |
| kit-plain | sky130_fd_sc_hd__clkinv_8 | 196 | 18.32 | -18.32 | 98 | 18.37 | -18.37 | 98 | 17.79 | -17.79 |

## Against ngspice

The sign-off simulated 148 points of our tables in its own ngspice runs (check `arcs` of report.json of sard and three_state). It chose the points itself: 68 grid points (items without a suffix), 68 points between grid points (`between`) and 12 bend points (`bend1`, `bend2` and so on). Where an item lists more than one ngspice value (one for each side state its arc allows), a delay is compared with the slowest, because the table must hold the slowest side state, and a slew with the nearest, because the table holds the slew of the state whose delay is the slowest. The median error magnitude over all points is 0.292 %.

| Cell | Arc | Quantity | Edge | Points | Median magnitude (%) | Worst (%) | Worst at |
| --- | --- | --- | --- | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | delay | fall | 2 | 1.535 | -3.005 | between |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | delay | rise | 2 | 0.073 | -0.145 | between |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | slew | fall | 2 | 5.018 | +9.132 | grid |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | slew | rise | 2 | 0.115 | -0.133 | between |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | delay | fall | 2 | 1.907 | -3.791 | between |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | delay | rise | 2 | 0.525 | -1.028 | between |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | slew | fall | 2 | 0.670 | +1.020 | grid |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | slew | rise | 2 | 0.686 | +1.327 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | delay | fall | 2 | 0.018 | -0.032 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | delay | rise | 2 | 0.005 | +0.009 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | slew | fall | 2 | 0.328 | +0.496 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | slew | rise | 2 | 0.095 | -0.099 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | delay | fall | 2 | 2.148 | -4.279 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | delay | rise | 2 | 0.058 | -0.101 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | slew | fall | 2 | 0.963 | -1.783 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | slew | rise | 2 | 0.121 | -0.132 | between |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | delay | fall | 2 | 0.075 | -0.101 | grid |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | delay | rise | 2 | 0.596 | -1.176 | between |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | slew | fall | 2 | 0.828 | +1.478 | between |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | slew | rise | 2 | 0.760 | +1.441 | between |
| sky130_fd_sc_hd__clkinv_8 | A-Y | delay | fall | 5 | 0.036 | -0.330 | between |
| sky130_fd_sc_hd__clkinv_8 | A-Y | delay | rise | 5 | 0.113 | -2.227 | between |
| sky130_fd_sc_hd__clkinv_8 | A-Y | slew | fall | 5 | 0.394 | -0.765 | bend2 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | slew | rise | 5 | 0.597 | -2.363 | between |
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
| sky130_fd_sc_hd__fa_1 | A-SUM | delay | fall | 2 | 0.414 | -0.667 | between |
| sky130_fd_sc_hd__fa_1 | A-SUM | delay | rise | 2 | 0.995 | +1.384 | grid |
| sky130_fd_sc_hd__fa_1 | A-SUM | slew | fall | 2 | 0.987 | -1.393 | between |
| sky130_fd_sc_hd__fa_1 | A-SUM | slew | rise | 2 | 0.058 | +0.078 | grid |
| sky130_fd_sc_hd__fa_1 | B-COUT | delay | fall | 2 | 0.452 | -0.902 | between |
| sky130_fd_sc_hd__fa_1 | B-COUT | delay | rise | 2 | 0.130 | -0.177 | between |
| sky130_fd_sc_hd__fa_1 | B-COUT | slew | fall | 2 | 0.509 | -0.803 | between |
| sky130_fd_sc_hd__fa_1 | B-COUT | slew | rise | 2 | 0.405 | -0.561 | grid |
| sky130_fd_sc_hd__fa_1 | B-SUM | delay | fall | 2 | 0.389 | -0.714 | between |
| sky130_fd_sc_hd__fa_1 | B-SUM | delay | rise | 2 | 1.574 | +1.825 | between |
| sky130_fd_sc_hd__fa_1 | B-SUM | slew | fall | 2 | 0.794 | -1.399 | between |
| sky130_fd_sc_hd__fa_1 | B-SUM | slew | rise | 2 | 0.299 | -0.437 | between |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | delay | fall | 2 | 0.377 | -0.735 | between |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | delay | rise | 2 | 0.291 | -0.291 | between |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | slew | fall | 2 | 0.876 | -1.409 | between |
| sky130_fd_sc_hd__fa_1 | CIN-COUT | slew | rise | 2 | 0.284 | -0.293 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | delay | fall | 2 | 0.131 | +0.245 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | delay | rise | 2 | 0.692 | +0.694 | grid |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | slew | fall | 2 | 0.677 | -0.717 | between |
| sky130_fd_sc_hd__fa_1 | CIN-SUM | slew | rise | 2 | 1.054 | +1.943 | between |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | delay | fall | 2 | 0.091 | +0.116 | grid |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | delay | rise | 2 | 1.000 | -1.966 | between |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | slew | fall | 2 | 0.278 | -0.395 | grid |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | slew | rise | 2 | 1.426 | -2.487 | between |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | delay | fall | 2 | 0.174 | -0.221 | between |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | delay | rise | 2 | 0.101 | -0.192 | between |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | slew | fall | 2 | 0.288 | -0.451 | grid |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | slew | rise | 2 | 1.267 | +2.191 | between |
| sky130_fd_sc_hd__mux2i_1 | S-Y | delay | fall | 2 | 0.654 | -1.265 | between |
| sky130_fd_sc_hd__mux2i_1 | S-Y | delay | rise | 2 | 0.051 | -0.069 | between |
| sky130_fd_sc_hd__mux2i_1 | S-Y | slew | fall | 2 | 0.204 | -0.267 | grid |
| sky130_fd_sc_hd__mux2i_1 | S-Y | slew | rise | 2 | 0.092 | -0.122 | between |

## Pin capacitance

The sign-off compares pin capacitance with ngspice only roughly, so we compare ours with the kit's Liberty here, for every cell of the runs' Liberty files.

| Cell | Pin | Attribute | Ours (fF) | Kit (fF) | Error (%) |
| --- | --- | --- | ---: | ---: | ---: |
| sky130_fd_sc_hd__a221oi_2 | A1 | capacitance | 4.046 | 4.306 | -6.03 |
| sky130_fd_sc_hd__a221oi_2 | A1 | rise_capacitance | 4.074 | 4.479 | -9.04 |
| sky130_fd_sc_hd__a221oi_2 | A1 | fall_capacitance | 4.019 | 4.132 | -2.74 |
| sky130_fd_sc_hd__a221oi_2 | A2 | capacitance | 4.564 | 4.766 | -4.23 |
| sky130_fd_sc_hd__a221oi_2 | A2 | rise_capacitance | 4.707 | 5.000 | -5.86 |
| sky130_fd_sc_hd__a221oi_2 | A2 | fall_capacitance | 4.422 | 4.532 | -2.43 |
| sky130_fd_sc_hd__a221oi_2 | B1 | capacitance | 4.023 | 4.276 | -5.92 |
| sky130_fd_sc_hd__a221oi_2 | B1 | rise_capacitance | 4.151 | 4.527 | -8.30 |
| sky130_fd_sc_hd__a221oi_2 | B1 | fall_capacitance | 3.895 | 4.025 | -3.24 |
| sky130_fd_sc_hd__a221oi_2 | B2 | capacitance | 4.530 | 4.758 | -4.80 |
| sky130_fd_sc_hd__a221oi_2 | B2 | rise_capacitance | 4.781 | 5.071 | -5.73 |
| sky130_fd_sc_hd__a221oi_2 | B2 | fall_capacitance | 4.279 | 4.445 | -3.73 |
| sky130_fd_sc_hd__a221oi_2 | C1 | capacitance | 4.272 | 4.293 | -0.48 |
| sky130_fd_sc_hd__a221oi_2 | C1 | rise_capacitance | 4.719 | 4.647 | +1.55 |
| sky130_fd_sc_hd__a221oi_2 | C1 | fall_capacitance | 3.826 | 3.938 | -2.85 |
| sky130_fd_sc_hd__clkinv_8 | A | capacitance | 20.916 | 20.211 | +3.49 |
| sky130_fd_sc_hd__clkinv_8 | A | rise_capacitance | 21.641 | 21.581 | +0.28 |
| sky130_fd_sc_hd__clkinv_8 | A | fall_capacitance | 20.190 | 18.840 | +7.16 |
| sky130_fd_sc_hd__fa_1 | A | capacitance | 6.881 | 6.729 | +2.26 |
| sky130_fd_sc_hd__fa_1 | A | rise_capacitance | 6.911 | 6.896 | +0.22 |
| sky130_fd_sc_hd__fa_1 | A | fall_capacitance | 6.851 | 6.561 | +4.42 |
| sky130_fd_sc_hd__fa_1 | B | capacitance | 6.268 | 6.026 | +4.01 |
| sky130_fd_sc_hd__fa_1 | B | rise_capacitance | 6.323 | 6.181 | +2.29 |
| sky130_fd_sc_hd__fa_1 | B | fall_capacitance | 6.213 | 5.872 | +5.80 |
| sky130_fd_sc_hd__fa_1 | CIN | capacitance | 4.710 | 4.523 | +4.13 |
| sky130_fd_sc_hd__fa_1 | CIN | rise_capacitance | 4.751 | 4.583 | +3.67 |
| sky130_fd_sc_hd__fa_1 | CIN | fall_capacitance | 4.668 | 4.463 | +4.60 |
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

## Error histograms

These are the errors against the kit. The bins are 2.5 % wide from -30 % to +30 %, a value on an edge is counted in the bin above it, and the two outer bins hold everything beyond. No bar is longer than 50 characters, and the count follows each bar. No picture was made.

```
Error of combinational delay, 1554 values
     below -30.0 # 2
  [-30.0, -27.5)  0
  [-27.5, -25.0)  0
  [-25.0, -22.5) # 2
  [-22.5, -20.0) # 5
  [-20.0, -17.5) # 4
  [-17.5, -15.0) ## 10
  [-15.0, -12.5) #### 19
  [-12.5, -10.0) ##### 28
   [-10.0, -7.5) #### 20
    [-7.5, -5.0) ##### 28
    [-5.0, -2.5) ########## 57
    [-2.5, +0.0) ###################### 134
    [+0.0, +2.5) ########################## 161
    [+2.5, +5.0) ################################################## 313
    [+5.0, +7.5) ############################################ 273
   [+7.5, +10.0) ############################### 188
  [+10.0, +12.5) ############################### 191
  [+12.5, +15.0) ########## 60
  [+15.0, +17.5) ### 15
  [+17.5, +20.0) ### 15
  [+20.0, +22.5) # 6
  [+22.5, +25.0) # 4
  [+25.0, +27.5) # 3
  [+27.5, +30.0) # 4
 +30.0 and above ## 12
```

```
Error of transition, 1638 values
     below -30.0 ########## 48
  [-30.0, -27.5) ## 10
  [-27.5, -25.0) ## 6
  [-25.0, -22.5) ## 10
  [-22.5, -20.0) ##### 23
  [-20.0, -17.5) ### 13
  [-17.5, -15.0) #### 19
  [-15.0, -12.5) ####### 33
  [-12.5, -10.0) ########### 54
   [-10.0, -7.5) #### 20
    [-7.5, -5.0) ######## 40
    [-5.0, -2.5) ######################## 118
    [-2.5, +0.0) ################################### 175
    [+0.0, +2.5) ############################## 151
    [+2.5, +5.0) ################################################## 253
    [+5.0, +7.5) ########################################### 213
   [+7.5, +10.0) ########################## 127
  [+10.0, +12.5) ############################################ 220
  [+12.5, +15.0) ############## 67
  [+15.0, +17.5) ####### 33
  [+17.5, +20.0) # 5
  [+20.0, +22.5)  0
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
Error of pin capacitance, 43 values
     below -30.0  0
  [-30.0, -27.5)  0
  [-27.5, -25.0)  0
  [-25.0, -22.5)  0
  [-22.5, -20.0)  0
  [-20.0, -17.5)  0
  [-17.5, -15.0)  0
  [-15.0, -12.5)  0
  [-12.5, -10.0)  0
   [-10.0, -7.5) ### 3
    [-7.5, -5.0) ####### 7
    [-5.0, -2.5) ############# 13
    [-2.5, +0.0) ##### 5
    [+0.0, +2.5) ###### 6
    [+2.5, +5.0) ###### 6
    [+5.0, +7.5) ## 2
   [+7.5, +10.0)  0
  [+10.0, +12.5)  0
  [+12.5, +15.0)  0
  [+15.0, +17.5)  0
  [+17.5, +20.0)  0
  [+20.0, +22.5)  0
  [+22.5, +25.0)  0
  [+25.0, +27.5)  0
  [+27.5, +30.0)  0
 +30.0 and above # 1
```
