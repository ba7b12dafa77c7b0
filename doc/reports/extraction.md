# Extraction report

We compare the delay and transition tables of our Liberty for tt_025C_1v80 with the kit's sky130_fd_sc_hd__tt_025C_1v80.lib and with ngspice runs of the sign-off on our extracted netlists, and our pin capacitances with the kit's. An error is (ours - reference) / reference in percent. This file is written by `sard report` from the sign-off's report.json and reference CSV of the run below.

## Run

| Item | Value |
| --- | --- |
| Sign-off configuration | sample, version 1.6c |
| Sign-off verdict | PASS (failed checks: none) |
| Corner | tt_025C_1v80 |
| Working tree | ed8a1bd |
| Commands | `sard run --sample`, then `signoff run signoff/sample.toml` |

The sign-off recorded these inputs, and build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib still has the SHA-256 recorded for it.

| Input | SHA-256 (first 12 digits) |
| --- | --- |
| build/extract/sky130_fd_sc_hd__a221oi_2.spice | 97bfee2d8c45 |
| build/extract/sky130_fd_sc_hd__clkinv_8.spice | bda707efbe19 |
| build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib | cc412a48d31d |
| lib/sard_tt_025C_1v80.lib | cc412a48d31d |

## Against the kit

The sign-off wrote every entry of our tables next to the kit's value at the same slew and load to build/signoff/sample/models/reference.tt_025C_1v80.csv. Over its 1176 entries the median error magnitude is 5.606 %, and report.json gives 5.606 % (`kit_median_error_tt_025C_1v80_extracted_pct`). The file holds rounded values, so the two can differ by up to 0.002 %, and a larger difference stops the report. A grid position such as `1 2` counts from 0 along index_1 (input transition) and then index_2 (output load).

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

### Per cell

| Cell | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | 980 | 5.38 | +5.34 | -376.70 | C1-Y cell_fall 6 1 |
| sky130_fd_sc_hd__clkinv_8 | 196 | 6.55 | -6.51 | -13.78 | A-Y cell_rise 0 5 |

### Per arc class

| Arc class | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | ---: | ---: | ---: | ---: | --- |
| combinational delay | 588 | 6.14 | +5.05 | -376.70 | sky130_fd_sc_hd__a221oi_2 C1-Y cell_fall 6 1 |
| transition | 588 | 4.96 | +3.40 | +17.79 | sky130_fd_sc_hd__a221oi_2 B1-Y fall_transition 1 0 |

## Netlist variants

The resistance study characterises the sample cells once for each way of writing their netlists, and each resulting Liberty is signed off on its own. For every variant the report read the report.json and the reference CSV of its run, and nothing else, so the variant Liberty files and netlists were not read here and their hashes were not checked. report.json gives the median error magnitude as `kit_median_error_tt_025C_1v80_extracted_pct` for interconnect, all, no-diffusion, no-wells and c-only, and as `kit_median_error_tt_025C_1v80_plain_pct` for kit-plain. The median over each CSV was compared with that figure, and a difference above 0.002 % stops the report. Rise entries come from the `cell_rise` and `rise_transition` tables and fall entries from `cell_fall` and `fall_transition`. The working tree was at ed8a1bd when the report was written. report.json does not record the commit of its own run.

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

The sign-off simulated 60 points of our tables in its own ngspice runs (check `arcs` of report.json). It chose the points itself: 24 grid points (items without a suffix), 24 points between grid points (`between`) and 12 bend points (`bend1`, `bend2` and so on). Where an item lists more than one ngspice value (one for each side state its arc allows), a delay is compared with the slowest, because the table must hold the slowest side state, and a slew with the nearest, because the table holds the slew of the state whose delay is the slowest. The median error magnitude over all points is 0.144 %.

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

## Pin capacitance

The sign-off compares pin capacitance with ngspice only roughly, so we compare ours with the kit's Liberty here.

| Cell | Pin | Attribute | Ours (fF) | Kit (fF) | Error (%) |
| --- | --- | --- | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | A | capacitance | 22.150 | 20.211 | +9.59 |
| sky130_fd_sc_hd__clkinv_8 | A | rise_capacitance | 22.160 | 21.581 | +2.68 |
| sky130_fd_sc_hd__clkinv_8 | A | fall_capacitance | 22.139 | 18.840 | +17.51 |
| sky130_fd_sc_hd__a221oi_2 | A1 | capacitance | 4.619 | 4.306 | +7.27 |
| sky130_fd_sc_hd__a221oi_2 | A1 | rise_capacitance | 4.603 | 4.479 | +2.77 |
| sky130_fd_sc_hd__a221oi_2 | A1 | fall_capacitance | 4.635 | 4.132 | +12.18 |
| sky130_fd_sc_hd__a221oi_2 | A2 | capacitance | 4.932 | 4.766 | +3.48 |
| sky130_fd_sc_hd__a221oi_2 | A2 | rise_capacitance | 4.934 | 5.000 | -1.31 |
| sky130_fd_sc_hd__a221oi_2 | A2 | fall_capacitance | 4.929 | 4.532 | +8.77 |
| sky130_fd_sc_hd__a221oi_2 | B1 | capacitance | 4.641 | 4.276 | +8.53 |
| sky130_fd_sc_hd__a221oi_2 | B1 | rise_capacitance | 4.626 | 4.527 | +2.19 |
| sky130_fd_sc_hd__a221oi_2 | B1 | fall_capacitance | 4.655 | 4.025 | +15.65 |
| sky130_fd_sc_hd__a221oi_2 | B2 | capacitance | 4.997 | 4.758 | +5.03 |
| sky130_fd_sc_hd__a221oi_2 | B2 | rise_capacitance | 5.000 | 5.071 | -1.40 |
| sky130_fd_sc_hd__a221oi_2 | B2 | fall_capacitance | 4.994 | 4.445 | +12.35 |
| sky130_fd_sc_hd__a221oi_2 | C1 | capacitance | 4.768 | 4.293 | +11.07 |
| sky130_fd_sc_hd__a221oi_2 | C1 | rise_capacitance | 4.766 | 4.647 | +2.57 |
| sky130_fd_sc_hd__a221oi_2 | C1 | fall_capacitance | 4.770 | 3.938 | +21.13 |

## Error histograms

These are the errors against the kit. The bins are 2.5 % wide from -30 % to +30 %, a value on an edge is counted in the bin above it, and the two outer bins hold everything beyond. No bar is longer than 50 characters, and the count follows each bar. No picture was made.

```
Error of combinational delay, 588 values
     below -30.0 ## 2
  [-30.0, -27.5)  0
  [-27.5, -25.0)  0
  [-25.0, -22.5)  0
  [-22.5, -20.0)  0
  [-20.0, -17.5)  0
  [-17.5, -15.0)  0
  [-15.0, -12.5) #### 7
  [-12.5, -10.0) ########### 20
   [-10.0, -7.5) ######### 16
    [-7.5, -5.0) ################ 28
    [-5.0, -2.5) ##################### 38
    [-2.5, +0.0) ############################### 56
    [+0.0, +2.5) ################# 31
    [+2.5, +5.0) ################################################## 93
    [+5.0, +7.5) ######################################### 75
   [+7.5, +10.0) ############################### 56
  [+10.0, +12.5) ############################################## 84
  [+12.5, +15.0) ######################### 45
  [+15.0, +17.5) ##### 8
  [+17.5, +20.0) ##### 9
  [+20.0, +22.5) ## 3
  [+22.5, +25.0) ## 2
  [+25.0, +27.5) ## 3
  [+27.5, +30.0) ## 2
 +30.0 and above ###### 10
```

```
Error of transition, 588 values
     below -30.0  0
  [-30.0, -27.5)  0
  [-27.5, -25.0)  0
  [-25.0, -22.5)  0
  [-22.5, -20.0)  0
  [-20.0, -17.5)  0
  [-17.5, -15.0)  0
  [-15.0, -12.5) ###### 13
  [-12.5, -10.0) ########## 23
   [-10.0, -7.5) #### 8
    [-7.5, -5.0) ######## 18
    [-5.0, -2.5) ########################## 63
    [-2.5, +0.0) ############################ 68
    [+0.0, +2.5) ################### 46
    [+2.5, +5.0) ################################################## 122
    [+5.0, +7.5) ##################################### 89
   [+7.5, +10.0) ############ 29
  [+10.0, +12.5) ################# 41
  [+12.5, +15.0) ################ 38
  [+15.0, +17.5) ############ 28
  [+17.5, +20.0) # 2
  [+20.0, +22.5)  0
  [+22.5, +25.0)  0
  [+25.0, +27.5)  0
  [+27.5, +30.0)  0
 +30.0 and above  0
```

```
Error of pin capacitance, 18 values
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
    [-7.5, -5.0)  0
    [-5.0, -2.5)  0
    [-2.5, +0.0) ## 2
    [+0.0, +2.5) # 1
    [+2.5, +5.0) #### 4
    [+5.0, +7.5) ## 2
   [+7.5, +10.0) ### 3
  [+10.0, +12.5) ### 3
  [+12.5, +15.0)  0
  [+15.0, +17.5) # 1
  [+17.5, +20.0) # 1
  [+20.0, +22.5) # 1
  [+22.5, +25.0)  0
  [+25.0, +27.5)  0
  [+27.5, +30.0)  0
 +30.0 and above  0
```
