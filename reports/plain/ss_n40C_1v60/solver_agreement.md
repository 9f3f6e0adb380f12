# Solver agreement, sky130_fd_sc_hd__dfxtp_1, plain netlist, ss_n40C_1v60

Made by onsetcontour check solver at 90667fa with local changes, ngspice 45, 2 cores, 2026-12-25 01:22 UTC.

The solver's clock-to-Q at clock slew 0.01 ns and data slew 0.01 ns against ngspice's, at 6 setup and 6 hold skews between the 10% limit and the window's edge that an ngspice windows search of this run found from the wide bracket (no results are committed at ss_n40C_1v60, so results/plain/ss_n40C_1v60/sky130_fd_sc_hd__dfxtp_1.csv does not exist), each an odd multiple of 0.125 ps from the limit, and at the settled point. The bound is 5% of ngspice's delay or 2 ps, whichever is larger. The netlist is sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f).

| data edge | side | skew (ps) | ngspice (ps) | solver (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|
| rise | settled | 2016.667 | 305.21 | 308.25 | 3.04 | 15.26 | pass |
| rise | setup | 88.625 | 331.69 | 334.71 | 3.01 | 16.58 | pass |
| rise | setup | 101.125 | 324.90 | 327.68 | 2.79 | 16.24 | pass |
| rise | setup | 113.625 | 319.20 | 321.78 | 2.58 | 15.96 | pass |
| rise | setup | 126.375 | 314.78 | 317.44 | 2.66 | 15.74 | pass |
| rise | setup | 138.875 | 311.55 | 314.10 | 2.55 | 15.58 | pass |
| rise | setup | 151.375 | 309.14 | 311.70 | 2.56 | 15.46 | pass |
| rise | hold | -45.125 | 329.59 | 334.93 | 5.34 | 16.48 | pass |
| rise | hold | -32.625 | 319.82 | 324.42 | 4.59 | 15.99 | pass |
| rise | hold | -20.125 | 312.53 | 316.58 | 4.05 | 15.63 | pass |
| rise | hold | -7.875 | 307.13 | 310.74 | 3.62 | 15.36 | pass |
| rise | hold | 4.625 | 302.87 | 306.27 | 3.41 | 15.14 | pass |
| rise | hold | 17.125 | 301.31 | 304.59 | 3.28 | 15.07 | pass |
| fall | settled | 2016.667 | 265.69 | 265.65 | 0.03 | 13.28 | pass |
| fall | setup | 186.625 | 285.92 | 288.19 | 2.26 | 14.30 | pass |
| fall | setup | 191.625 | 279.07 | 280.29 | 1.23 | 13.95 | pass |
| fall | setup | 196.625 | 275.05 | 275.83 | 0.78 | 13.75 | pass |
| fall | setup | 201.625 | 272.40 | 272.96 | 0.56 | 13.62 | pass |
| fall | setup | 206.625 | 270.48 | 270.94 | 0.45 | 13.52 | pass |
| fall | setup | 211.625 | 268.95 | 269.30 | 0.35 | 13.45 | pass |
| fall | hold | -33.375 | 277.82 | 275.07 | 2.75 | 13.89 | pass |
| fall | hold | -29.125 | 267.47 | 266.76 | 0.71 | 13.37 | pass |
| fall | hold | -24.875 | 263.65 | 263.38 | 0.27 | 13.18 | pass |
| fall | hold | -20.625 | 262.18 | 262.07 | 0.11 | 13.11 | pass |
| fall | hold | -16.375 | 262.10 | 262.05 | 0.05 | 13.10 | pass |
| fall | hold | -12.125 | 262.70 | 262.67 | 0.03 | 13.14 | pass |

## Inverter

The inverter of decks/solver_inverter.sp (the devices of dfxtp_1's output stage) with a 20 ps input ramp and 2 fF on its output, input 50% to output 50%, under the same bound.

| input | ngspice (ps) | solver (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|
| input rise | 19.95 | 19.97 | 0.02 | 2.00 | pass |
| input fall | 53.98 | 54.16 | 0.18 | 2.70 | pass |

## Crossing error

The solver's own 10% limit, found on the 0.25 ps grid over the wide bracket by the search that places the contour search's brackets, less ngspice's limit from the windows search. This figure is reported and not bounded.

| data edge | side | ngspice limit (ps) | solver limit (ps) | crossing error (ps) |
|---|---|---|---|---|
| rise | setup | 82.25 | 82.00 | -0.25 |
| rise | hold | -51.25 | -49.25 | 2.00 |
| fall | setup | 184.00 | 185.00 | 1.00 |
| fall | hold | -35.50 | -36.00 | -0.50 |

## Work

| data edge | solver transients | solver steps | solver time |
|---|---|---|---|
| rise | 79 | 11092 | 12 s |
| fall | 82 | 11558 | 14 s |
