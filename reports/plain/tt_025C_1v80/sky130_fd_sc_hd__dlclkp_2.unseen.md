# Unseen-point playback, sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at ebc0112 with local changes, ngspice 45, 8 cores, 2026-12-24 23:23 UTC, from sky130_fd_sc_hd__dlclkp_2.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| GATE rise | 0.07071 | 0.02659 | 130.65 | -48.71 | 1.50 | pass |
| GATE rise | 0.07071 | 0.1153 | 171.13 | -61.29 | 2.00 | pass |
| GATE rise | 0.07071 | 0.2402 | 219.01 | -78.63 | 1.25 | pass |
| GATE rise | 0.07071 | 0.3918 | 260.74 | -100.29 | 1.00 | pass |
| GATE rise | 0.07071 | 0.658 | 311.62 | -136.26 | 1.12 | pass |
| GATE rise | 0.07071 | 1.14 | 369.98 | -196.40 | 1.25 | pass |
| GATE rise | 0.866 | 0.02659 | 131.92 | -12.74 | 0.12 | pass |
| GATE rise | 0.866 | 0.1153 | 164.07 | -32.70 | -0.88 | pass |
| GATE rise | 0.866 | 0.2402 | 205.48 | -54.45 | 0.62 | pass |
| GATE rise | 0.866 | 0.3918 | 244.94 | -77.44 | 1.12 | pass |
| GATE rise | 0.866 | 0.658 | 294.38 | -114.97 | 1.38 | pass |
| GATE rise | 0.866 | 1.14 | 351.86 | -177.65 | 1.50 | pass |
| GATE fall | 0.07071 | 0.02659 | 151.38 | 0.75 | 2.00 | pass |
| GATE fall | 0.07071 | 0.1153 | 202.29 | -1.42 | 1.62 | pass |
| GATE fall | 0.07071 | 0.2402 | 270.53 | 2.04 | 1.50 | pass |
| GATE fall | 0.07071 | 0.3918 | 339.25 | 7.35 | 1.50 | pass |
| GATE fall | 0.07071 | 0.658 | 437.32 | 18.48 | 2.12 | pass |
| GATE fall | 0.07071 | 1.14 | 580.30 | 42.17 | 2.38 | pass |
| GATE fall | 0.866 | 0.02659 | 126.61 | 21.26 | 1.00 | pass |
| GATE fall | 0.866 | 0.1153 | 177.20 | 21.76 | 1.12 | pass |
| GATE fall | 0.866 | 0.2402 | 242.34 | 27.46 | 1.12 | pass |
| GATE fall | 0.866 | 0.3918 | 308.08 | 34.51 | 1.25 | pass |
| GATE fall | 0.866 | 0.658 | 403.30 | 47.39 | 1.75 | pass |
| GATE fall | 0.866 | 1.14 | 544.07 | 72.49 | 2.00 | pass |

24 of 24 unseen pairs pass. 696 transients in 4 sessions, 340 s.
