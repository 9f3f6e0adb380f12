# Unseen-point playback, sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at ccc804c with local changes, ngspice 45, 8 cores, 2026-12-25 09:57 UTC, from sky130_fd_sc_hd__dlclkp_2.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point.

At the same pair the search deck finds s∞, h∞ and the 45° crossing from them, as it does at an index point, and the outermost crossing over the side states is the equal-slack point (S_eq, H_eq). The read setup and the read hold must each lie within 5% or 2 ps, whichever is larger, of S_eq and H_eq. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | S_eq | H_eq | S read − S_eq | H read − H_eq | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| GATE rise | 0.07071 | 0.02659 | 130.65 | -48.71 | 1.50 | 116.22 | -37.53 | 14.43 | -11.17 | FAIL: setup +14.43 ps from the equal-slack point, bound 5.81 ps; hold -11.17 ps from the equal-slack point, bound 2.00 ps |
| GATE rise | 0.07071 | 0.1153 | 171.13 | -61.29 | 2.00 | 159.24 | -48.51 | 11.90 | -12.78 | FAIL: setup +11.90 ps from the equal-slack point, bound 7.96 ps; hold -12.78 ps from the equal-slack point, bound 2.43 ps |
| GATE rise | 0.07071 | 0.2402 | 219.01 | -78.63 | 1.25 | 207.37 | -66.63 | 11.64 | -12.00 | FAIL: setup +11.64 ps from the equal-slack point, bound 10.37 ps; hold -12.00 ps from the equal-slack point, bound 3.33 ps |
| GATE rise | 0.07071 | 0.3918 | 260.74 | -100.29 | 1.00 | 249.83 | -88.92 | 10.91 | -11.37 | FAIL: hold -11.37 ps from the equal-slack point, bound 4.45 ps |
| GATE rise | 0.07071 | 0.658 | 311.62 | -136.26 | 1.12 | 302.22 | -125.78 | 9.40 | -10.48 | FAIL: hold -10.48 ps from the equal-slack point, bound 6.29 ps |
| GATE rise | 0.07071 | 1.14 | 369.98 | -196.40 | 1.25 | 362.15 | -187.35 | 7.83 | -9.05 | pass |
| GATE rise | 0.866 | 0.02659 | 131.92 | -12.74 | 0.12 | 125.06 | -8.69 | 6.86 | -4.05 | FAIL: setup +6.86 ps from the equal-slack point, bound 6.25 ps; hold -4.05 ps from the equal-slack point, bound 2.00 ps |
| GATE rise | 0.866 | 0.1153 | 164.07 | -32.70 | -0.88 | 156.55 | -29.45 | 7.52 | -3.25 | FAIL: hold -3.25 ps from the equal-slack point, bound 2.00 ps |
| GATE rise | 0.866 | 0.2402 | 205.48 | -54.45 | 0.62 | 199.75 | -49.50 | 5.73 | -4.95 | FAIL: hold -4.95 ps from the equal-slack point, bound 2.48 ps |
| GATE rise | 0.866 | 0.3918 | 244.94 | -77.44 | 1.12 | 240.30 | -72.20 | 4.64 | -5.24 | FAIL: hold -5.24 ps from the equal-slack point, bound 3.61 ps |
| GATE rise | 0.866 | 0.658 | 294.38 | -114.97 | 1.38 | 290.81 | -110.19 | 3.57 | -4.78 | pass |
| GATE rise | 0.866 | 1.14 | 351.86 | -177.65 | 1.50 | 349.53 | -173.47 | 2.33 | -4.18 | pass |
| GATE fall | 0.07071 | 0.02659 | 151.38 | 0.75 | 2.00 | 139.50 | 9.25 | 11.88 | -8.50 | FAIL: setup +11.88 ps from the equal-slack point, bound 6.97 ps; hold -8.50 ps from the equal-slack point, bound 2.00 ps |
| GATE fall | 0.07071 | 0.1153 | 202.29 | -1.42 | 1.62 | 191.71 | 8.46 | 10.57 | -9.88 | FAIL: setup +10.57 ps from the equal-slack point, bound 9.59 ps; hold -9.88 ps from the equal-slack point, bound 2.00 ps |
| GATE fall | 0.07071 | 0.2402 | 270.53 | 2.04 | 1.50 | 259.48 | 13.23 | 11.05 | -11.19 | FAIL: hold -11.19 ps from the equal-slack point, bound 2.00 ps |
| GATE fall | 0.07071 | 0.3918 | 339.25 | 7.35 | 1.50 | 328.81 | 18.81 | 10.44 | -11.47 | FAIL: hold -11.47 ps from the equal-slack point, bound 2.00 ps |
| GATE fall | 0.07071 | 0.658 | 437.32 | 18.48 | 2.12 | 428.40 | 30.15 | 8.92 | -11.67 | FAIL: hold -11.67 ps from the equal-slack point, bound 2.00 ps |
| GATE fall | 0.07071 | 1.14 | 580.30 | 42.17 | 2.38 | 572.46 | 53.46 | 7.84 | -11.30 | FAIL: hold -11.30 ps from the equal-slack point, bound 2.67 ps |
| GATE fall | 0.866 | 0.02659 | 126.61 | 21.26 | 1.00 | 121.24 | 25.99 | 5.38 | -4.72 | FAIL: hold -4.72 ps from the equal-slack point, bound 2.00 ps |
| GATE fall | 0.866 | 0.1153 | 177.20 | 21.76 | 1.12 | 172.83 | 26.83 | 4.37 | -5.07 | FAIL: hold -5.07 ps from the equal-slack point, bound 2.00 ps |
| GATE fall | 0.866 | 0.2402 | 242.34 | 27.46 | 1.12 | 237.85 | 32.85 | 4.49 | -5.40 | FAIL: hold -5.40 ps from the equal-slack point, bound 2.00 ps |
| GATE fall | 0.866 | 0.3918 | 308.08 | 34.51 | 1.25 | 303.90 | 40.15 | 4.17 | -5.64 | FAIL: hold -5.64 ps from the equal-slack point, bound 2.01 ps |
| GATE fall | 0.866 | 0.658 | 403.30 | 47.39 | 1.75 | 400.42 | 52.92 | 2.88 | -5.52 | FAIL: hold -5.52 ps from the equal-slack point, bound 2.65 ps |
| GATE fall | 0.866 | 1.14 | 544.07 | 72.49 | 2.00 | 542.35 | 77.60 | 1.72 | -5.11 | FAIL: hold -5.11 ps from the equal-slack point, bound 3.88 ps |

3 of 24 unseen pairs pass. 1294 transients in 8 sessions, 1283 s.
