# Report cases

These files stand in for further sign-off runs of the report, a partial run (`--only`) of the three-state cell and a whole run of the scan flip-flop. The values are made up, and only the header of each Liberty follows a Liberty written by sard.

| File | Holds | Used for |
| --- | --- | --- |
| `three_state/report.json` | a run of configuration three_state with `--only liberty,logic,reference`, verdict PARTIAL, no check `arcs`, figure `kit_median_error_tt_025C_1v80_extracted_pct` of 5.0 | a run left out of the comparison with ngspice, the list of checks run |
| `three_state/models/reference.tt_025C_1v80.csv` | 6 entries of sky130_fd_sc_hd__ebufn_2, every kit value 100 ps, so an error in percent is the own value less 100 | the union of two runs' entries, the three-state class, the median of each run |
| `sard_tt_025C_1v80_three_state.lib` | sky130_fd_sc_hd__ebufn_2 with the capacitance of pins A, TE_B and Z only, its SHA-256 recorded in `three_state/report.json` | the hash check and the pin capacitance of a second Liberty |
| `flip_flop/report.json` | a whole run of configuration flip_flop, verdict PASS, whose check `arcs` holds a capacitance item, a delay and a slew item with ngspice values, and two setup items, a hold item and a pulse item with their texts, figure `kit_median_error_tt_025C_1v80_extracted_pct` of 3.0 and figure `kit_median_error_tt_025C_1v80_constraints_pct` of 17.5 | the list of the sign-off's constraint items, the constraints figure next to our own median, garbled item names |
| `flip_flop/models/reference.tt_025C_1v80.csv` | 13 entries of sky130_fd_sc_hd__sdfxtp_1, of which 5 are clock to output delays and slews with errors of +2, +3, -2, +4 and -5 %, and 8 are setup, hold and min_pulse_width entries that differ from the kit by whole tens of ps, except for +42.5 ps against a kit value of -2.5 ps | the per-cell median without constraints, the constraint tables in ps, the histogram in ps |
| `sard_tt_025C_1v80_flip_flop.lib` | sky130_fd_sc_hd__sdfxtp_1 with the capacitance of pins CLK, D, SCD and SCE only, its SHA-256 recorded in `flip_flop/report.json` | the hash check and the pin capacitance of a flip-flop |

`sard_tt_025C_1v80.lib` is the Liberty of the sign-off fixture run, and the variant cases are described in their own README. A change to `sard_tt_025C_1v80_three_state.lib` or `sard_tt_025C_1v80_flip_flop.lib` needs its new SHA-256 in the report.json of its run.
