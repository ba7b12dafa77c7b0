# POCV

Written by `sard pocv clkinv_8` at commit 60b8b93, at tt_025C_1v80. Sigma is the root sum of squares over the devices of the delay change over plus and minus one standard deviation of `vth0` and of `toxe`, halved. The Monte Carlo draws 200 samples in blocks of 25 per ngspice process, sample k with `setseed` 4001 + k and `mc_source` (the kit's threshold draw of section tt_mm) and an oxide drawn for each device from the same seed. The paired sigma is the sensitivity model evaluated on each sample's own draws, so the ratio of the Monte Carlo sigma to it carries almost no sampling noise. The sensitivity sigma, read through its table, must be within 10 % or 0.5 ps of the Monte Carlo sigma at each compared point.

## sky130_fd_sc_hd__clkinv_8 A to Y (negative_unate)

20 devices, 89 runs a sensitivity point. Sigma index: slews 0.01000, 0.05313, 0.28231, 0.49262, 0.59308, 0.71402, 0.85961, 1.50000 ns, loads 0.00050, 0.00702, 0.09845, 0.23747, 0.31847, 0.42710, 0.57278, 1.38154 pF.

Sigma points were added around the point between the grid values, because the 4 by 4 table missed there in cell_rise, cell_fall, rise_transition, fall_transition.

Sigma points were added around the point between the grid values, because the 6 by 6 table missed there in cell_fall, fall_transition.

| point | slew (ns) | load (pF) | table | sensitivity (ps) | Monte Carlo (ps) | error | paired (ps) | Monte Carlo over paired | verdict |
|---|---|---|---|---|---|---|---|---|---|
| smallest (0, 0) | 0.01000 | 0.000500 | cell_rise | 0.090 | 0.085 | +6.1 % | 0.085 | 0.999 | within |
| smallest (0, 0) | 0.01000 | 0.000500 | cell_fall | 0.437 | 0.404 | +8.2 % | 0.405 | 0.996 | within |
| smallest (0, 0) | 0.01000 | 0.000500 | rise_transition | 0.054 | 0.051 | +6.7 % | 0.052 | 0.981 | within |
| smallest (0, 0) | 0.01000 | 0.000500 | fall_transition | 0.227 | 0.213 | +6.8 % | 0.211 | 1.008 | within |
| middle (2, 2) | 0.28231 | 0.098454 | cell_rise | 1.116 | 1.051 | +6.1 % | 1.059 | 0.993 | within |
| middle (2, 2) | 0.28231 | 0.098454 | cell_fall | 5.975 | 5.520 | +8.2 % | 5.542 | 0.996 | within |
| middle (2, 2) | 0.28231 | 0.098454 | rise_transition | 0.172 | 0.197 | -12.7 % | 0.164 | 1.197 | within |
| middle (2, 2) | 0.28231 | 0.098454 | fall_transition | 0.489 | 0.604 | -19.2 % | 0.463 | 1.307 | within |
| largest (7, 7) | 1.50000 | 1.381540 | cell_rise | 8.525 | 8.102 | +5.2 % | 8.114 | 0.998 | within |
| largest (7, 7) | 1.50000 | 1.381540 | cell_fall | 39.951 | 36.806 | +8.5 % | 37.087 | 0.992 | within |
| largest (7, 7) | 1.50000 | 1.381540 | rise_transition | 7.346 | 6.997 | +5.0 % | 7.031 | 0.995 | within |
| largest (7, 7) | 1.50000 | 1.381540 | fall_transition | 26.052 | 24.049 | +8.3 % | 24.247 | 0.992 | within |
| between | 0.65074 | 0.368806 | cell_rise | 2.774 | 2.541 | +9.2 % | 2.547 | 0.997 | within |
| between | 0.65074 | 0.368806 | cell_fall | 14.278 | 13.042 | +9.5 % | 13.172 | 0.990 | within |
| between | 0.65074 | 0.368806 | rise_transition | 1.492 | 1.452 | +2.8 % | 1.482 | 0.980 | within |
| between | 0.65074 | 0.368806 | fall_transition | 4.577 | 4.262 | +7.4 % | 4.081 | 1.044 | within |

Common shift: at each of the 64 sigma points, the per-device swings of each delay, over the device type that drives its edge, add up to the swing of every device of that type moved together within 5 % in 256 of 256 cases. The largest difference is toxe of the NMOS devices of cell_fall at point (7, 0): 13.6859 ps summed against 13.3660 ps together (+2.39 %).

Sensitivity sigma of cell_fall (ps), slew down, load across:

| slew (ns) | 0.00050 | 0.00702 | 0.09845 | 0.23747 | 0.31847 | 0.42710 | 0.57278 | 1.38154 |
|---|---|---|---|---|---|---|---|---|
| 0.01000 | 0.437 | 0.588 | 2.358 | 4.969 | 6.510 | 8.533 | 11.304 | 26.531 |
| 0.05313 | 1.107 | 1.156 | 2.726 | 5.369 | 6.897 | 8.942 | 11.680 | 26.896 |
| 0.28231 | 5.045 | 5.233 | 5.975 | 7.388 | 8.917 | 10.986 | 13.744 | 29.000 |
| 0.49262 | 8.167 | 8.561 | 9.986 | 10.635 | 10.843 | 12.857 | 15.623 | 30.955 |
| 0.59308 | 9.501 | 10.058 | 11.952 | 12.566 | 12.859 | 13.747 | 16.507 | 31.875 |
| 0.71402 | 11.173 | 11.866 | 14.099 | 14.941 | 15.250 | 15.540 | 17.570 | 32.898 |
| 0.85961 | 12.995 | 13.832 | 16.763 | 17.844 | 18.178 | 18.486 | 18.929 | 34.276 |
| 1.50000 | 20.966 | 22.269 | 27.867 | 29.672 | 30.470 | 30.859 | 31.715 | 39.951 |

Sensitivity sigma of cell_rise (ps), slew down, load across:

| slew (ns) | 0.00050 | 0.00702 | 0.09845 | 0.23747 | 0.31847 | 0.42710 | 0.57278 | 1.38154 |
|---|---|---|---|---|---|---|---|---|
| 0.01000 | 0.090 | 0.123 | 0.541 | 1.181 | 1.544 | 2.057 | 2.706 | 6.436 |
| 0.05313 | 0.213 | 0.223 | 0.600 | 1.238 | 1.615 | 2.106 | 2.766 | 6.492 |
| 0.28231 | 1.076 | 1.025 | 1.116 | 1.565 | 1.932 | 2.413 | 3.101 | 6.814 |
| 0.49262 | 2.256 | 1.987 | 1.856 | 1.972 | 2.201 | 2.734 | 3.369 | 7.074 |
| 0.59308 | 3.000 | 2.501 | 2.202 | 2.328 | 2.413 | 2.875 | 3.540 | 7.224 |
| 0.71402 | 3.879 | 3.307 | 2.584 | 2.759 | 2.851 | 3.033 | 3.688 | 7.408 |
| 0.85961 | 4.958 | 4.192 | 3.123 | 3.273 | 3.323 | 3.473 | 3.866 | 7.648 |
| 1.50000 | 10.051 | 8.968 | 5.531 | 5.426 | 5.639 | 5.686 | 5.812 | 8.525 |

Sensitivity sigma of fall_transition (ps), slew down, load across:

| slew (ns) | 0.00050 | 0.00702 | 0.09845 | 0.23747 | 0.31847 | 0.42710 | 0.57278 | 1.38154 |
|---|---|---|---|---|---|---|---|---|
| 0.01000 | 0.227 | 0.388 | 2.609 | 5.988 | 7.948 | 10.582 | 14.112 | 33.731 |
| 0.05313 | 0.048 | 0.018 | 2.614 | 5.981 | 7.938 | 10.586 | 14.118 | 33.712 |
| 0.28231 | 0.360 | 0.300 | 0.489 | 4.491 | 6.857 | 10.177 | 14.122 | 33.759 |
| 0.49262 | 0.698 | 0.861 | 0.933 | 2.296 | 4.632 | 7.889 | 12.407 | 33.705 |
| 0.59308 | 0.903 | 0.985 | 1.180 | 1.808 | 3.643 | 6.848 | 11.196 | 33.665 |
| 0.71402 | 0.911 | 1.226 | 1.300 | 1.466 | 2.485 | 5.697 | 10.077 | 33.822 |
| 0.85961 | 0.968 | 1.244 | 1.462 | 1.899 | 1.391 | 4.059 | 8.464 | 32.563 |
| 1.50000 | 1.066 | 2.092 | 2.899 | 2.060 | 2.152 | 2.510 | 2.940 | 26.052 |

Sensitivity sigma of rise_transition (ps), slew down, load across:

| slew (ns) | 0.00050 | 0.00702 | 0.09845 | 0.23747 | 0.31847 | 0.42710 | 0.57278 | 1.38154 |
|---|---|---|---|---|---|---|---|---|
| 0.01000 | 0.054 | 0.092 | 0.658 | 1.510 | 2.017 | 2.639 | 3.535 | 8.582 |
| 0.05313 | 0.046 | 0.046 | 0.663 | 1.511 | 1.987 | 2.688 | 3.570 | 8.461 |
| 0.28231 | 0.390 | 0.309 | 0.172 | 1.247 | 1.859 | 2.678 | 3.511 | 8.393 |
| 0.49262 | 0.975 | 0.847 | 0.225 | 0.814 | 1.426 | 2.130 | 3.280 | 8.335 |
| 0.59308 | 1.040 | 1.066 | 0.383 | 0.606 | 1.223 | 2.068 | 3.116 | 8.378 |
| 0.71402 | 1.359 | 1.488 | 0.540 | 0.485 | 0.963 | 1.815 | 2.806 | 8.465 |
| 0.85961 | 1.390 | 1.868 | 0.776 | 0.562 | 0.828 | 1.504 | 2.625 | 8.534 |
| 1.50000 | 2.159 | 2.568 | 2.318 | 1.176 | 0.902 | 0.708 | 1.387 | 7.346 |

Cost: the sensitivity runs at the four compared points took 157 ngspice seconds and the Monte Carlo at the same points 518 seconds, a ratio of 0.30. The whole sensitivity table took 2551 seconds. Seconds are each job's own ngspice time, taken when it ran, so a job from the cache keeps the time of the run that made it.

OpenSTA read the POCV Liberty with no warning, and with `sta::set_pocv_mode normal` two sky130_fd_sc_hd__clkinv_8 in a row from a 0.1 ns input slew into 0.01 pF have a path sigma of 2.212 ps from a rising and 1.131 ps from a falling input. Each stage's sigma is our table read at OpenSTA's slew and load within 1 %, and the path sigma the root sum of squares of the stages.
