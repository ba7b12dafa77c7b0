# Model cards

Written by `sard cards` from section tt of the kit's combined library (119 files) at commit 91b4626. The section loads 451 MOS cards, 1 of which do not evaluate (listed with their errors in the full report, `build/reports/cards.md`).

| level | cards |
|---|---|
| 49 | 6 |
| 54 | 444 |

| value | given | default | computed |
|---|---|---|---|
| vth0 | 450 | 0 | 0 |
| u0 | 450 | 0 | 0 |
| toxe | 450 | 0 | 0 |
| lint | 450 | 0 | 0 |
| wint | 450 | 0 | 0 |
| cgso | 450 | 0 | 0 |
| cgdo | 450 | 0 | 0 |
| cjs | 450 | 0 | 0 |
| tnom | 450 | 0 | 0 |
| kt1 | 450 | 0 | 0 |
| kt2 | 450 | 0 | 0 |
| ute | 450 | 0 | 0 |
| at | 450 | 0 | 0 |

showmod: the 98 cards of sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__special_nfet_01v8 were instantiated inside their bins in one ngspice deck, and 1274 values agree with the reader within 0.1 %. The same deck holds the 9 device sizes of the netlists of clkinv_8, a221oi_2, mux2i_1, ebufn_2, fa_1, sdfxtp_1, and each took the card the reader's bin rule picks.
