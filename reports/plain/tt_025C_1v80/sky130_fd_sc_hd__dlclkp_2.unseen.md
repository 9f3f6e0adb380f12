# Unseen-point playback, sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at c3d56e5 with local changes, ngspice 45, 8 cores, 2026-12-23 08:12 UTC, from sky130_fd_sc_hd__dlclkp_2.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| GATE rise | 0.07071 | 0.02659 | 130.61 | -48.77 | 1.50 | pass |
| GATE rise | 0.07071 | 0.1153 | 171.06 | -61.34 | 2.00 | pass |
| GATE rise | 0.07071 | 0.2402 | 219.07 | -78.60 | 1.12 | pass |
| GATE rise | 0.07071 | 0.3918 | 260.67 | -100.26 | 1.00 | pass |
| GATE rise | 0.07071 | 0.658 | 311.47 | -136.25 | 1.25 | pass |
| GATE rise | 0.07071 | 1.14 | 369.92 | -196.36 | 1.38 | pass |
| GATE rise | 0.866 | 0.02659 | 131.84 | -12.73 | 0.12 | pass |
| GATE rise | 0.866 | 0.1153 | 163.97 | -32.69 | -0.88 | pass |
| GATE rise | 0.866 | 0.2402 | 205.35 | -54.41 | 0.62 | pass |
| GATE rise | 0.866 | 0.3918 | 244.86 | -77.43 | 1.12 | pass |
| GATE rise | 0.866 | 0.658 | 294.33 | -114.98 | 1.38 | pass |
| GATE rise | 0.866 | 1.14 | 351.83 | -177.63 | 1.50 | pass |
| GATE fall | 0.07071 | 0.02659 | 151.26 | 0.77 | 2.00 | pass |
| GATE fall | 0.07071 | 0.1153 | 202.28 | -1.44 | 1.62 | pass |
| GATE fall | 0.07071 | 0.2402 | 270.47 | 1.97 | 1.50 | pass |
| GATE fall | 0.07071 | 0.3918 | 339.09 | 7.36 | 1.62 | pass |
| GATE fall | 0.07071 | 0.658 | 437.27 | 18.44 | 2.12 | pass |
| GATE fall | 0.07071 | 1.14 | 580.32 | 42.06 | 2.38 | pass |
| GATE fall | 0.866 | 0.02659 | 126.63 | 21.23 | 1.00 | pass |
| GATE fall | 0.866 | 0.1153 | 177.18 | 21.73 | 1.12 | pass |
| GATE fall | 0.866 | 0.2402 | 242.32 | 27.38 | 1.12 | pass |
| GATE fall | 0.866 | 0.3918 | 308.07 | 34.51 | 1.25 | pass |
| GATE fall | 0.866 | 0.658 | 403.35 | 47.38 | 1.75 | pass |
| GATE fall | 0.866 | 1.14 | 544.10 | 72.49 | 2.00 | pass |

24 of 24 unseen pairs pass. 696 transients in 24 sessions, 1 s.
