# Solver agreement, sky130_fd_sc_hd__dfxtp_1, plain netlist, tt_025C_1v80

Made by onsetcontour check solver at 90667fa with local changes, ngspice 45, 2 cores, 2026-12-25 01:22 UTC.

The solver's clock-to-Q at clock slew 0.01 ns and data slew 0.01 ns against ngspice's, at 6 setup and 6 hold skews between the committed 10% limit and the window's edge in results/plain/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.csv, each an odd multiple of 0.125 ps from the limit, and at the settled point. The bound is 5% of ngspice's delay or 2 ps, whichever is larger. The netlist is sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f).

| data edge | side | skew (ps) | ngspice (ps) | solver (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|
| rise | settled | 2016.667 | 168.02 | 169.86 | 1.84 | 8.40 | pass |
| rise | setup | 39.375 | 180.30 | 181.67 | 1.37 | 9.01 | pass |
| rise | setup | 45.875 | 176.24 | 177.74 | 1.49 | 8.81 | pass |
| rise | setup | 52.375 | 173.87 | 175.46 | 1.59 | 8.69 | pass |
| rise | setup | 59.125 | 172.08 | 173.71 | 1.63 | 8.60 | pass |
| rise | setup | 65.625 | 170.86 | 172.53 | 1.67 | 8.54 | pass |
| rise | setup | 72.125 | 170.01 | 171.75 | 1.73 | 8.50 | pass |
| rise | hold | -35.125 | 182.38 | 184.85 | 2.47 | 9.12 | pass |
| rise | hold | -29.375 | 178.76 | 181.13 | 2.36 | 8.94 | pass |
| rise | hold | -23.625 | 176.00 | 178.27 | 2.27 | 8.80 | pass |
| rise | hold | -17.875 | 173.77 | 176.03 | 2.25 | 8.69 | pass |
| rise | hold | -12.125 | 171.95 | 174.13 | 2.18 | 8.60 | pass |
| rise | hold | -6.375 | 170.38 | 172.52 | 2.14 | 8.52 | pass |
| fall | settled | 2016.667 | 150.13 | 150.37 | 0.23 | 7.51 | pass |
| fall | setup | 84.875 | 162.07 | 163.30 | 1.23 | 8.10 | pass |
| fall | setup | 87.875 | 158.09 | 159.02 | 0.93 | 7.90 | pass |
| fall | setup | 90.875 | 155.61 | 156.31 | 0.70 | 7.78 | pass |
| fall | setup | 93.875 | 153.95 | 154.49 | 0.55 | 7.70 | pass |
| fall | setup | 96.875 | 152.78 | 153.23 | 0.46 | 7.64 | pass |
| fall | setup | 99.875 | 151.92 | 152.32 | 0.39 | 7.60 | pass |
| fall | hold | -20.125 | 162.64 | 162.07 | 0.57 | 8.13 | pass |
| fall | hold | -19.375 | 159.02 | 158.70 | 0.32 | 7.95 | pass |
| fall | hold | -18.625 | 156.35 | 156.17 | 0.18 | 7.82 | pass |
| fall | hold | -17.625 | 153.91 | 153.90 | 0.02 | 7.70 | pass |
| fall | hold | -16.875 | 152.68 | 152.79 | 0.11 | 7.63 | pass |
| fall | hold | -16.125 | 151.79 | 151.91 | 0.13 | 7.59 | pass |

## Inverter

The inverter of decks/solver_inverter.sp (the devices of dfxtp_1's output stage) with a 20 ps input ramp and 2 fF on its output, input 50% to output 50%, under the same bound.

| input | ngspice (ps) | solver (ps) | error (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|
| input rise | 16.33 | 16.37 | 0.04 | 2.00 | pass |
| input fall | 30.37 | 30.45 | 0.08 | 2.00 | pass |

## Crossing error

The solver's own 10% limit, found on the 0.25 ps grid over the wide bracket by the search that places the contour search's brackets, less ngspice's committed limit. This figure is reported and not bounded.

| data edge | side | ngspice limit (ps) | solver limit (ps) | crossing error (ps) |
|---|---|---|---|---|
| rise | setup | 36.00 | 35.50 | -0.50 |
| rise | hold | -38.00 | -37.50 | 0.50 |
| fall | setup | 83.50 | 84.00 | 0.50 |
| fall | hold | -20.50 | -20.50 | 0.00 |

## Work

| data edge | solver transients | solver steps | solver time |
|---|---|---|---|
| rise | 75 | 10354 | 11 s |
| fall | 80 | 10521 | 12 s |
