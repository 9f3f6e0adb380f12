# Unseen-point playback, sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at c3d56e5 with local changes, ngspice 45, 8 cores, 2026-12-23 08:12 UTC, from sky130_fd_sc_hd__dfrtp_4.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.02659 | 71.94 | -6.99 | 0.38 | pass |
| D rise | 0.07071 | 0.1153 | 119.62 | -23.89 | 1.50 | pass |
| D rise | 0.07071 | 0.2402 | 173.58 | -48.19 | 0.25 | pass |
| D rise | 0.07071 | 0.3918 | 217.68 | -75.44 | 0.38 | pass |
| D rise | 0.07071 | 0.658 | 269.31 | -118.05 | 0.88 | pass |
| D rise | 0.07071 | 0.9936 | 315.13 | -167.34 | -0.25 | pass |
| D rise | 0.07071 | 1.308 | 341.56 | -209.59 | -0.38 | pass |
| D rise | 0.866 | 0.02659 | 45.58 | 39.31 | 0.50 | pass |
| D rise | 0.866 | 0.1153 | 84.58 | 16.79 | 0.50 | pass |
| D rise | 0.866 | 0.2402 | 130.87 | -9.12 | 1.00 | pass |
| D rise | 0.866 | 0.3918 | 170.88 | -36.37 | 0.88 | pass |
| D rise | 0.866 | 0.658 | 218.89 | -80.51 | 1.12 | pass |
| D rise | 0.866 | 0.9936 | 262.44 | -133.15 | 0.12 | pass |
| D rise | 0.866 | 1.308 | 288.30 | -179.40 | 0.00 | pass |
| D fall | 0.07071 | 0.02659 | 113.68 | 7.10 | -0.12 | pass |
| D fall | 0.07071 | 0.1153 | 176.94 | 7.16 | 0.62 | pass |
| D fall | 0.07071 | 0.2402 | 262.13 | 15.24 | -0.50 | pass |
| D fall | 0.07071 | 0.3918 | 343.59 | 22.44 | -0.12 | pass |
| D fall | 0.07071 | 0.658 | 457.59 | 36.40 | 1.12 | pass |
| D fall | 0.07071 | 0.9936 | 579.74 | 56.27 | 1.00 | pass |
| D fall | 0.07071 | 1.308 | 675.92 | 77.94 | 1.62 | pass |
| D fall | 0.866 | 0.02659 | 85.36 | 41.31 | -0.38 | pass |
| D fall | 0.866 | 0.1153 | 146.06 | 41.32 | 0.62 | pass |
| D fall | 0.866 | 0.2402 | 228.85 | 51.16 | 0.88 | pass |
| D fall | 0.866 | 0.3918 | 309.14 | 61.06 | 1.25 | pass |
| D fall | 0.866 | 0.658 | 422.12 | 76.74 | 2.50 | pass |
| D fall | 0.866 | 0.9936 | 543.06 | 96.23 | 1.62 | pass |
| D fall | 0.866 | 1.308 | 638.71 | 115.75 | 1.50 | pass |

28 of 28 unseen pairs pass. 812 transients in 28 sessions, 1 s.
