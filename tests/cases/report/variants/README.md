# Variant cases

These folders stand in for the sign-off output of the resistance study, one folder for each netlist variant, laid out as `signoff run signoff/variants.toml -D variant=NAME` leaves them. The values are made up. Every kit value is 100 ps, so the error of an entry in percent is its own value less 100.

| Folder | Holds | Used for |
| --- | --- | --- |
| variants-interconnect | report.json and reference CSV, 12 entries, figure `kit_median_error_tt_025C_1v80_extracted_pct` | medians of rise and fall per cell, tolerance |
| variants-kit-plain | report.json and reference CSV, 4 entries, figure `kit_median_error_tt_025C_1v80_plain_pct`, verdict FAIL | even count, the plain figure name, a failed check |
| variants-all | report.json only | a missing reference CSV |
| variants-no-wells | reference CSV only | a missing report.json |
