# Report cases

These files stand in for a second sign-off run of the report, a partial run (`--only`) of the three-state cell. The values are made up, and only the header of the Liberty follows a Liberty written by sard.

| File | Holds | Used for |
| --- | --- | --- |
| `three_state/report.json` | a run of configuration three_state with `--only liberty,logic,reference`, verdict PARTIAL, no check `arcs`, figure `kit_median_error_tt_025C_1v80_extracted_pct` of 5.0 | a run left out of the comparison with ngspice, the list of checks run |
| `three_state/models/reference.tt_025C_1v80.csv` | 6 entries of sky130_fd_sc_hd__ebufn_2, every kit value 100 ps, so an error in percent is the own value less 100 | the union of two runs' entries, the three-state class, the median of each run |
| `sard_tt_025C_1v80_three_state.lib` | sky130_fd_sc_hd__ebufn_2 with the capacitance of pins A, TE_B and Z only, its SHA-256 recorded in `three_state/report.json` | the hash check and the pin capacitance of a second Liberty |

`sard_tt_025C_1v80.lib` is the Liberty of the sign-off fixture run, and the variant cases are described in their own README. A change to `sard_tt_025C_1v80_three_state.lib` needs its new SHA-256 in `three_state/report.json`.
