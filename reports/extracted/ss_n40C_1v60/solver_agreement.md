# Solver agreement, sky130_fd_sc_hd__dfxtp_1, extracted netlist, ss_n40C_1v60

Made by onsetcontour check solver at 90667fa with local changes, ngspice 45, 2 cores, 2026-12-25 01:22 UTC.

The solver's clock-to-Q at clock slew 0.01 ns and data slew 0.01 ns against ngspice's, at 6 setup and 6 hold skews between the 10% limit and the window's edge that an ngspice windows search of this run found from the wide bracket (no results are committed at ss_n40C_1v60, so results/extracted/ss_n40C_1v60/sky130_fd_sc_hd__dfxtp_1.csv does not exist), each an odd multiple of 0.125 ps from the limit, and at the settled point. The bound is 5% of ngspice's delay or 2 ps, whichever is larger. The netlist is sky130_fd_sc_hd__dfxtp_1.sp (sha256 c9984d4d188e).

| data edge | side | skew (ps) | ngspice (ps) | solver (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|
| rise | settled | 2016.667 | 492.42 | 500.07 | 7.65 | 24.62 | pass |
| rise | setup | 167.875 | 533.76 | 537.58 | 3.81 | 26.69 | pass |
| rise | setup | 185.625 | 521.51 | 525.09 | 3.59 | 26.08 | pass |
| rise | setup | 203.375 | 512.76 | 516.44 | 3.69 | 25.64 | pass |
| rise | setup | 221.125 | 506.44 | 510.55 | 4.11 | 25.32 | pass |
| rise | setup | 238.875 | 501.83 | 506.76 | 4.92 | 25.09 | pass |
| rise | setup | 256.625 | 498.56 | 504.24 | 5.69 | 24.93 | pass |
| rise | hold | -42.375 | 535.64 | 547.76 | 12.12 | 26.78 | pass |
| rise | hold | -34.625 | 525.74 | 537.75 | 12.01 | 26.29 | pass |
| rise | hold | -26.875 | 517.48 | 529.19 | 11.71 | 25.87 | pass |
| rise | hold | -19.125 | 510.51 | 521.85 | 11.34 | 25.53 | pass |
| rise | hold | -11.375 | 504.55 | 515.32 | 10.77 | 25.23 | pass |
| rise | hold | -3.625 | 499.55 | 509.77 | 10.22 | 24.98 | pass |
| fall | settled | 2016.667 | 554.22 | 554.55 | 0.34 | 27.71 | pass |
| fall | setup | 270.375 | 593.41 | 597.20 | 3.79 | 29.67 | pass |
| fall | setup | 281.875 | 577.53 | 579.65 | 2.12 | 28.88 | pass |
| fall | setup | 293.375 | 570.00 | 571.31 | 1.31 | 28.50 | pass |
| fall | setup | 305.125 | 565.62 | 566.54 | 0.92 | 28.28 | pass |
| fall | setup | 316.625 | 562.79 | 563.42 | 0.63 | 28.14 | pass |
| fall | setup | 328.125 | 560.65 | 561.11 | 0.46 | 28.03 | pass |
| fall | hold | -58.125 | 569.78 | 572.84 | 3.07 | 28.49 | pass |
| fall | hold | -52.625 | 554.95 | 555.90 | 0.95 | 27.75 | pass |
| fall | hold | -47.125 | 551.03 | 551.50 | 0.47 | 27.55 | pass |
| fall | hold | -41.875 | 549.34 | 549.72 | 0.38 | 27.47 | pass |
| fall | hold | -36.375 | 548.57 | 548.90 | 0.32 | 27.43 | pass |
| fall | hold | -30.875 | 548.51 | 548.83 | 0.31 | 27.43 | pass |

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
| rise | setup | 159.00 | 154.50 | -4.50 |
| rise | hold | -46.25 | -43.75 | 2.50 |
| fall | setup | 264.50 | 266.00 | 1.50 |
| fall | hold | -60.75 | -60.50 | 0.25 |

## Work

| data edge | solver transients | solver steps | solver time |
|---|---|---|---|
| rise | 76 | 9488 | 18 s |
| fall | 86 | 11227 | 19 s |
