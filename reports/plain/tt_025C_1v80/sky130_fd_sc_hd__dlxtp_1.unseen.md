# Unseen-point playback, sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at ebc0112 with local changes, ngspice 45, 2 cores, 2026-12-24 23:10 UTC, from sky130_fd_sc_hd__dlxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.01631 | 153.55 | 6.52 | 3.00 | pass |
| D rise | 0.07071 | 0.04337 | 161.38 | -4.90 | 3.00 | pass |
| D rise | 0.07071 | 0.1153 | 176.32 | -31.87 | 1.25 | pass |
| D rise | 0.07071 | 0.2402 | 194.63 | -68.62 | 1.00 | pass |
| D rise | 0.07071 | 0.3918 | 211.28 | -97.41 | -0.62 | pass |
| D rise | 0.07071 | 0.658 | 235.01 | -131.73 | -0.50 | pass |
| D rise | 0.07071 | 1.14 | 260.92 | -181.56 | 0.62 | pass |
| D rise | 0.866 | 0.01631 | 61.81 | 189.34 | -0.12 | pass |
| D rise | 0.866 | 0.04337 | 68.53 | 177.69 | 0.00 | pass |
| D rise | 0.866 | 0.1153 | 80.45 | 149.86 | -1.38 | pass |
| D rise | 0.866 | 0.2402 | 93.19 | 110.87 | 0.00 | pass |
| D rise | 0.866 | 0.3918 | 101.31 | 76.36 | 0.00 | pass |
| D rise | 0.866 | 0.658 | 111.23 | 31.47 | -2.62 | pass |
| D rise | 0.866 | 1.14 | 125.19 | -26.69 | -2.50 | pass |
| D fall | 0.07071 | 0.01631 | 113.62 | -32.57 | -0.12 | pass |
| D fall | 0.07071 | 0.04337 | 128.18 | -37.40 | -1.50 | pass |
| D fall | 0.07071 | 0.1153 | 168.55 | -38.75 | 1.25 | pass |
| D fall | 0.07071 | 0.2402 | 228.25 | -33.63 | 0.62 | pass |
| D fall | 0.07071 | 0.3918 | 281.48 | -25.42 | 0.75 | pass |
| D fall | 0.07071 | 0.658 | 355.26 | -9.57 | 1.12 | pass |
| D fall | 0.07071 | 1.14 | 461.68 | 21.51 | 1.38 | pass |
| D fall | 0.866 | 0.01631 | -42.82 | 123.29 | -0.12 | pass |
| D fall | 0.866 | 0.04337 | -28.21 | 118.55 | -1.50 | pass |
| D fall | 0.866 | 0.1153 | 12.20 | 117.64 | 1.25 | pass |
| D fall | 0.866 | 0.2402 | 71.19 | 123.47 | 0.62 | pass |
| D fall | 0.866 | 0.3918 | 123.63 | 132.40 | 0.75 | pass |
| D fall | 0.866 | 0.658 | 196.11 | 149.51 | 1.25 | pass |
| D fall | 0.866 | 1.14 | 300.72 | 182.48 | 1.50 | pass |

28 of 28 unseen pairs pass. 812 transients in 4 sessions, 144 s.
