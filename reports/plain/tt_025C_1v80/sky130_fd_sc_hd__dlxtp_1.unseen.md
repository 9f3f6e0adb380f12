# Unseen-point playback, sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at ccc804c with local changes, ngspice 45, 8 cores, 2026-12-25 09:57 UTC, from sky130_fd_sc_hd__dlxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point.

At the same pair the search deck finds s∞, h∞ and the 45° crossing from them, as it does at an index point, and the outermost crossing over the side states is the equal-slack point (S_eq, H_eq). The read setup and the read hold must each lie within 5% or 2 ps, whichever is larger, of S_eq and H_eq. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | S_eq | H_eq | S read − S_eq | H read − H_eq | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.01631 | 153.55 | 6.52 | 3.00 | 141.12 | 14.62 | 12.43 | -8.11 | FAIL: setup +12.43 ps from the equal-slack point, bound 7.06 ps; hold -8.11 ps from the equal-slack point, bound 2.00 ps |
| D rise | 0.07071 | 0.04337 | 161.38 | -4.90 | 3.00 | 149.73 | 2.98 | 11.66 | -7.88 | FAIL: setup +11.66 ps from the equal-slack point, bound 7.49 ps; hold -7.88 ps from the equal-slack point, bound 2.00 ps |
| D rise | 0.07071 | 0.1153 | 176.32 | -31.87 | 1.25 | 165.24 | -26.26 | 11.08 | -5.61 | FAIL: setup +11.08 ps from the equal-slack point, bound 8.26 ps; hold -5.61 ps from the equal-slack point, bound 2.00 ps |
| D rise | 0.07071 | 0.2402 | 194.63 | -68.62 | 1.00 | 182.27 | -61.98 | 12.37 | -6.64 | FAIL: setup +12.37 ps from the equal-slack point, bound 9.11 ps; hold -6.64 ps from the equal-slack point, bound 3.10 ps |
| D rise | 0.07071 | 0.3918 | 211.28 | -97.41 | -0.62 | 199.59 | -90.41 | 11.69 | -7.01 | FAIL: setup +11.69 ps from the equal-slack point, bound 9.98 ps; hold -7.01 ps from the equal-slack point, bound 4.52 ps |
| D rise | 0.07071 | 0.658 | 235.01 | -131.73 | -0.50 | 225.62 | -123.63 | 9.40 | -8.10 | FAIL: hold -8.10 ps from the equal-slack point, bound 6.18 ps |
| D rise | 0.07071 | 1.14 | 260.92 | -181.56 | 0.62 | 253.35 | -172.65 | 7.56 | -8.91 | FAIL: hold -8.91 ps from the equal-slack point, bound 8.63 ps |
| D rise | 0.866 | 0.01631 | 61.81 | 189.34 | -0.12 | 55.50 | 194.00 | 6.31 | -4.66 | FAIL: setup +6.31 ps from the equal-slack point, bound 2.78 ps |
| D rise | 0.866 | 0.04337 | 68.53 | 177.69 | 0.00 | 63.00 | 182.25 | 5.53 | -4.56 | FAIL: setup +5.53 ps from the equal-slack point, bound 3.15 ps |
| D rise | 0.866 | 0.1153 | 80.45 | 149.86 | -1.38 | 74.50 | 151.50 | 5.95 | -1.64 | FAIL: setup +5.95 ps from the equal-slack point, bound 3.73 ps |
| D rise | 0.866 | 0.2402 | 93.19 | 110.87 | 0.00 | 85.46 | 112.71 | 7.73 | -1.83 | FAIL: setup +7.73 ps from the equal-slack point, bound 4.27 ps |
| D rise | 0.866 | 0.3918 | 101.31 | 76.36 | 0.00 | 94.04 | 78.29 | 7.27 | -1.93 | FAIL: setup +7.27 ps from the equal-slack point, bound 4.70 ps |
| D rise | 0.866 | 0.658 | 111.23 | 31.47 | -2.62 | 102.58 | 31.33 | 8.65 | 0.14 | FAIL: setup +8.65 ps from the equal-slack point, bound 5.13 ps |
| D rise | 0.866 | 1.14 | 125.19 | -26.69 | -2.50 | 119.12 | -24.13 | 6.07 | -2.55 | FAIL: setup +6.07 ps from the equal-slack point, bound 5.96 ps; hold -2.55 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.01631 | 113.62 | -32.57 | -0.12 | 104.64 | -23.61 | 8.98 | -8.97 | FAIL: setup +8.98 ps from the equal-slack point, bound 5.23 ps; hold -8.97 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.04337 | 128.18 | -37.40 | -1.50 | 118.09 | -30.16 | 10.09 | -7.24 | FAIL: setup +10.09 ps from the equal-slack point, bound 5.90 ps; hold -7.24 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.1153 | 168.55 | -38.75 | 1.25 | 162.30 | -29.95 | 6.25 | -8.80 | FAIL: hold -8.80 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.2402 | 228.25 | -33.63 | 0.62 | 220.41 | -24.59 | 7.84 | -9.03 | FAIL: hold -9.03 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.3918 | 281.48 | -25.42 | 0.75 | 274.04 | -16.46 | 7.44 | -8.96 | FAIL: hold -8.96 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.658 | 355.26 | -9.57 | 1.12 | 348.66 | -0.59 | 6.60 | -8.98 | FAIL: hold -8.98 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 1.14 | 461.68 | 21.51 | 1.38 | 455.59 | 30.34 | 6.09 | -8.83 | FAIL: hold -8.83 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.866 | 0.01631 | -42.82 | 123.29 | -0.12 | -47.99 | 128.01 | 5.17 | -4.72 | FAIL: setup +5.17 ps from the equal-slack point, bound 2.40 ps |
| D fall | 0.866 | 0.04337 | -28.21 | 118.55 | -1.50 | -34.12 | 121.63 | 5.91 | -3.08 | FAIL: setup +5.91 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.866 | 0.1153 | 12.20 | 117.64 | 1.25 | 10.27 | 122.02 | 1.93 | -4.38 | pass |
| D fall | 0.866 | 0.2402 | 71.19 | 123.47 | 0.62 | 67.48 | 128.23 | 3.71 | -4.76 | FAIL: setup +3.71 ps from the equal-slack point, bound 3.37 ps |
| D fall | 0.866 | 0.3918 | 123.63 | 132.40 | 0.75 | 120.39 | 137.39 | 3.24 | -4.99 | pass |
| D fall | 0.866 | 0.658 | 196.11 | 149.51 | 1.25 | 193.79 | 154.54 | 2.31 | -5.03 | pass |
| D fall | 0.866 | 1.14 | 300.72 | 182.48 | 1.50 | 298.57 | 187.82 | 2.15 | -5.34 | pass |

4 of 28 unseen pairs pass. 1495 transients in 8 sessions, 1283 s.
