# Unseen-point playback, sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at c3d56e5 with local changes, ngspice 45, 8 cores, 2026-12-23 08:12 UTC, from sky130_fd_sc_hd__dlxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.01631 | 153.50 | 6.54 | 3.00 | pass |
| D rise | 0.07071 | 0.04337 | 161.47 | -4.93 | 3.00 | pass |
| D rise | 0.07071 | 0.1153 | 176.44 | -31.93 | 1.25 | pass |
| D rise | 0.07071 | 0.2402 | 194.64 | -68.63 | 1.00 | pass |
| D rise | 0.07071 | 0.3918 | 211.20 | -97.41 | -0.62 | pass |
| D rise | 0.07071 | 0.658 | 234.92 | -131.79 | -0.38 | pass |
| D rise | 0.07071 | 1.14 | 260.86 | -181.62 | 0.62 | pass |
| D rise | 0.866 | 0.01631 | 61.62 | 189.26 | 0.00 | pass |
| D rise | 0.866 | 0.04337 | 68.41 | 177.64 | 0.00 | pass |
| D rise | 0.866 | 0.1153 | 80.27 | 149.83 | -1.38 | pass |
| D rise | 0.866 | 0.2402 | 93.02 | 110.87 | 0.00 | pass |
| D rise | 0.866 | 0.3918 | 101.18 | 76.32 | 0.12 | pass |
| D rise | 0.866 | 0.658 | 111.17 | 31.39 | -2.50 | pass |
| D rise | 0.866 | 1.14 | 125.15 | -26.81 | -2.50 | pass |
| D fall | 0.07071 | 0.01631 | 113.62 | -32.51 | -0.12 | pass |
| D fall | 0.07071 | 0.04337 | 128.13 | -37.35 | -1.50 | pass |
| D fall | 0.07071 | 0.1153 | 168.44 | -38.76 | 1.25 | pass |
| D fall | 0.07071 | 0.2402 | 228.18 | -33.67 | 0.62 | pass |
| D fall | 0.07071 | 0.3918 | 281.52 | -25.55 | 0.88 | pass |
| D fall | 0.07071 | 0.658 | 355.20 | -9.66 | 1.25 | pass |
| D fall | 0.07071 | 1.14 | 461.68 | 21.40 | 1.50 | pass |
| D fall | 0.866 | 0.01631 | -42.84 | 123.33 | -0.12 | pass |
| D fall | 0.866 | 0.04337 | -28.20 | 118.59 | -1.50 | pass |
| D fall | 0.866 | 0.1153 | 12.11 | 117.64 | 1.25 | pass |
| D fall | 0.866 | 0.2402 | 71.15 | 123.41 | 0.62 | pass |
| D fall | 0.866 | 0.3918 | 123.67 | 132.39 | 0.75 | pass |
| D fall | 0.866 | 0.658 | 196.14 | 149.56 | 1.25 | pass |
| D fall | 0.866 | 1.14 | 300.80 | 182.45 | 1.50 | pass |

28 of 28 unseen pairs pass. 812 transients in 28 sessions, 1 s.
