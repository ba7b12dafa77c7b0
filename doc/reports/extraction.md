# Extraction report

We compare the delay and transition tables of our Liberty for tt_025C_1v80 with the kit's sky130_fd_sc_hd__tt_025C_1v80.lib and with ngspice runs of the sign-off on our extracted netlists, and our pin capacitances with the kit's. An error is (ours - reference) / reference in percent. This file is written by `sard report` from the sign-off's report.json and reference CSV of the run below.

## Run

| Item | Value |
| --- | --- |
| Sign-off configuration | sample, version 1.6c |
| Sign-off verdict | FAIL (failed checks: liberty, rebuilt, reference) |
| Corner | tt_025C_1v80 |
| Working tree | 2e42423 |
| Commands | `sard run --sample --with-left-out`, then `signoff run signoff/sample.toml` |

The sign-off recorded these inputs, and build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib still has the SHA-256 recorded for it.

| Input | SHA-256 (first 12 digits) |
| --- | --- |
| build/extract/sky130_fd_sc_hd__a221oi_2.spice | f1c724dbdbad |
| build/extract/sky130_fd_sc_hd__clkinv_8.spice | b60e9eab8bc0 |
| build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib | f1ea6bc4cf34 |
| lib/sard_tt_025C_1v80.lib | 51d339858264 |

## Against the kit

The sign-off wrote every entry of our tables next to the kit's value at the same slew and load to build/signoff/sample/models/reference.tt_025C_1v80.csv. Over its 1176 entries the median error magnitude is 14.184 %, and report.json gives 14.184 % (`kit_median_error_tt_025C_1v80_extracted_pct`). The file holds rounded values, so the two can differ by up to 0.002 %, and a larger difference stops the report. A grid position such as `1 2` counts from 0 along index_1 (input transition) and then index_2 (output load).

### Per table

| Cell | Arc | Timing type | Table | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | cell_fall | 49 | 14.14 | +14.14 | +37.43 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | cell_rise | 49 | 13.99 | +13.99 | +16.36 | 0 6 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | fall_transition | 49 | 18.55 | +18.55 | +54.48 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | combinational | rise_transition | 49 | 18.03 | +18.03 | +21.89 | 0 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | cell_fall | 49 | 13.75 | +13.75 | +20.19 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | cell_rise | 49 | 15.47 | +15.47 | +20.25 | 0 6 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | fall_transition | 49 | 22.39 | +22.39 | +60.52 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | combinational | rise_transition | 49 | 21.71 | +21.71 | +26.43 | 0 0 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | cell_fall | 49 | 17.10 | +17.10 | +95.49 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | cell_rise | 49 | 12.01 | +12.01 | +13.83 | 0 4 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | fall_transition | 49 | 19.10 | +19.10 | +25.74 | 1 5 |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | combinational | rise_transition | 49 | 15.36 | +15.36 | +20.82 | 0 0 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | cell_fall | 49 | 16.44 | +16.44 | +58.36 | 6 0 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | cell_rise | 49 | 14.73 | +14.73 | +18.16 | 0 6 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | fall_transition | 49 | 23.46 | +23.46 | +26.80 | 1 3 |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | combinational | rise_transition | 49 | 20.31 | +20.31 | +26.21 | 1 0 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | cell_fall | 49 | 10.00 | +9.57 | -474.10 | 6 1 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | cell_rise | 49 | 17.87 | +17.87 | +20.39 | 0 6 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | fall_transition | 49 | 7.34 | +7.34 | +15.48 | 1 5 |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | combinational | rise_transition | 49 | 20.00 | +20.00 | +25.62 | 3 0 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | cell_fall | 49 | 2.81 | -1.64 | +70.64 | 6 0 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | cell_rise | 49 | 1.73 | -1.43 | -7.31 | 0 0 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | fall_transition | 49 | 1.88 | +1.88 | +11.47 | 3 0 |
| sky130_fd_sc_hd__clkinv_8 | A-Y | combinational | rise_transition | 49 | 1.35 | +0.82 | +4.12 | 2 1 |

### Per cell

| Cell | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | ---: | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | 980 | 15.68 | +15.64 | -474.10 | C1-Y cell_fall 6 1 |
| sky130_fd_sc_hd__clkinv_8 | 196 | 1.83 | -0.23 | +70.64 | A-Y cell_fall 6 0 |

### Per arc class

| Arc class | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |
| --- | ---: | ---: | ---: | ---: | --- |
| combinational delay | 588 | 13.37 | +13.34 | -474.10 | sky130_fd_sc_hd__a221oi_2 C1-Y cell_fall 6 1 |
| transition | 588 | 15.64 | +15.64 | +60.52 | sky130_fd_sc_hd__a221oi_2 A2-Y fall_transition 1 0 |

## Against ngspice

The sign-off simulated 72 points of our tables in its own ngspice runs (check `arcs` of report.json). It chose the points itself: 24 grid points (items without a suffix), 24 points between grid points (`between`) and 24 bend points (`bend1`, `bend2` and so on). Where an item lists more than one ngspice value (one for each side state its arc allows), a delay is compared with the slowest, because the table must hold the slowest side state, and a slew with the nearest, because the table holds the slew of the state whose delay is the slowest. The median error magnitude over all points is 0.152 %.

| Cell | Arc | Quantity | Edge | Points | Median magnitude (%) | Worst (%) | Worst at |
| --- | --- | --- | --- | ---: | ---: | ---: | --- |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | delay | fall | 5 | 0.039 | -3.066 | between |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | delay | rise | 2 | 0.106 | +0.211 | between |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | slew | fall | 5 | 1.442 | +8.344 | bend2 |
| sky130_fd_sc_hd__a221oi_2 | A1-Y | slew | rise | 2 | 0.022 | -0.038 | between |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | delay | fall | 5 | 0.032 | -3.748 | between |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | delay | rise | 2 | 0.470 | -0.912 | between |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | slew | fall | 5 | 1.303 | +9.590 | bend2 |
| sky130_fd_sc_hd__a221oi_2 | A2-Y | slew | rise | 2 | 0.691 | +1.321 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | delay | fall | 2 | 0.010 | -0.017 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | delay | rise | 2 | 0.007 | +0.008 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | slew | fall | 2 | 0.336 | +0.514 | between |
| sky130_fd_sc_hd__a221oi_2 | B1-Y | slew | rise | 2 | 0.026 | -0.043 | grid |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | delay | fall | 2 | 2.113 | -4.213 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | delay | rise | 2 | 0.261 | +0.508 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | slew | fall | 2 | 0.921 | -1.731 | between |
| sky130_fd_sc_hd__a221oi_2 | B2-Y | slew | rise | 2 | 0.111 | -0.148 | between |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | delay | fall | 2 | 0.027 | -0.044 | grid |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | delay | rise | 2 | 0.381 | -0.747 | between |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | slew | fall | 2 | 0.809 | +1.409 | between |
| sky130_fd_sc_hd__a221oi_2 | C1-Y | slew | rise | 2 | 1.802 | -1.883 | grid |
| sky130_fd_sc_hd__clkinv_8 | A-Y | delay | fall | 5 | 0.057 | -0.297 | between |
| sky130_fd_sc_hd__clkinv_8 | A-Y | delay | rise | 5 | 0.156 | -2.255 | between |
| sky130_fd_sc_hd__clkinv_8 | A-Y | slew | fall | 5 | 0.422 | -0.548 | between |
| sky130_fd_sc_hd__clkinv_8 | A-Y | slew | rise | 5 | 0.471 | -3.032 | between |

## Pin capacitance

The sign-off compares pin capacitance with ngspice only roughly, so we compare ours with the kit's Liberty here.

| Cell | Pin | Attribute | Ours (fF) | Kit (fF) | Error (%) |
| --- | --- | --- | ---: | ---: | ---: |
| sky130_fd_sc_hd__clkinv_8 | A | capacitance | 22.150 | 20.211 | +9.59 |
| sky130_fd_sc_hd__clkinv_8 | A | rise_capacitance | 22.164 | 21.581 | +2.70 |
| sky130_fd_sc_hd__clkinv_8 | A | fall_capacitance | 22.136 | 18.840 | +17.49 |
| sky130_fd_sc_hd__a221oi_2 | A1 | capacitance | 4.616 | 4.306 | +7.21 |
| sky130_fd_sc_hd__a221oi_2 | A1 | rise_capacitance | 4.604 | 4.479 | +2.78 |
| sky130_fd_sc_hd__a221oi_2 | A1 | fall_capacitance | 4.629 | 4.132 | +12.04 |
| sky130_fd_sc_hd__a221oi_2 | A2 | capacitance | 4.935 | 4.766 | +3.55 |
| sky130_fd_sc_hd__a221oi_2 | A2 | rise_capacitance | 4.935 | 5.000 | -1.30 |
| sky130_fd_sc_hd__a221oi_2 | A2 | fall_capacitance | 4.935 | 4.532 | +8.89 |
| sky130_fd_sc_hd__a221oi_2 | B1 | capacitance | 4.641 | 4.276 | +8.54 |
| sky130_fd_sc_hd__a221oi_2 | B1 | rise_capacitance | 4.628 | 4.527 | +2.23 |
| sky130_fd_sc_hd__a221oi_2 | B1 | fall_capacitance | 4.654 | 4.025 | +15.64 |
| sky130_fd_sc_hd__a221oi_2 | B2 | capacitance | 4.998 | 4.758 | +5.05 |
| sky130_fd_sc_hd__a221oi_2 | B2 | rise_capacitance | 5.000 | 5.071 | -1.39 |
| sky130_fd_sc_hd__a221oi_2 | B2 | fall_capacitance | 4.996 | 4.445 | +12.39 |
| sky130_fd_sc_hd__a221oi_2 | C1 | capacitance | 4.768 | 4.293 | +11.07 |
| sky130_fd_sc_hd__a221oi_2 | C1 | rise_capacitance | 4.766 | 4.647 | +2.57 |
| sky130_fd_sc_hd__a221oi_2 | C1 | fall_capacitance | 4.770 | 3.938 | +21.14 |

## Error histograms

These are the errors against the kit. The bins are 2.5 % wide from -30 % to +30 %, a value on an edge is counted in the bin above it, and the two outer bins hold everything beyond. No bar is longer than 50 characters, and the count follows each bar. No picture was made.

```
Error of combinational delay, 588 values
     below -30.0 # 2
  [-30.0, -27.5)  0
  [-27.5, -25.0)  0
  [-25.0, -22.5)  0
  [-22.5, -20.0)  0
  [-20.0, -17.5)  0
  [-17.5, -15.0)  0
  [-15.0, -12.5)  0
  [-12.5, -10.0) # 1
   [-10.0, -7.5) # 2
    [-7.5, -5.0) #### 8
    [-5.0, -2.5) ########## 20
    [-2.5, +0.0) ##################### 46
    [+0.0, +2.5) #### 7
    [+2.5, +5.0) ######### 18
    [+5.0, +7.5) ######## 17
   [+7.5, +10.0) ################################ 70
  [+10.0, +12.5) ################################ 70
  [+12.5, +15.0) ############################################## 101
  [+15.0, +17.5) ################################################## 111
  [+17.5, +20.0) ############################## 65
  [+20.0, +22.5) ########### 23
  [+22.5, +25.0) ### 5
  [+25.0, +27.5) ## 3
  [+27.5, +30.0) ## 3
 +30.0 and above ######## 16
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
  [-15.0, -12.5)  0
  [-12.5, -10.0)  0
   [-10.0, -7.5)  0
    [-7.5, -5.0)  0
    [-5.0, -2.5)  0
    [-2.5, +0.0) #################### 29
    [+0.0, +2.5) ######################### 37
    [+2.5, +5.0) ################ 24
    [+5.0, +7.5) ############################### 47
   [+7.5, +10.0) ################################# 50
  [+10.0, +12.5) ############################ 42
  [+12.5, +15.0) ################################ 48
  [+15.0, +17.5) ############################### 47
  [+17.5, +20.0) ################################################## 76
  [+20.0, +22.5) ########################################## 63
  [+22.5, +25.0) ###################################### 57
  [+25.0, +27.5) ######################################### 61
  [+27.5, +30.0) # 1
 +30.0 and above #### 6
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
  [+15.0, +17.5) ## 2
  [+17.5, +20.0)  0
  [+20.0, +22.5) # 1
  [+22.5, +25.0)  0
  [+25.0, +27.5)  0
  [+27.5, +30.0)  0
 +30.0 and above  0
```
