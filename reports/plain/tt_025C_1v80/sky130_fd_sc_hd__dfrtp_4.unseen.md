# Unseen-point playback, sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at ccc804c with local changes, ngspice 45, 8 cores, 2026-12-25 09:57 UTC, from sky130_fd_sc_hd__dfrtp_4.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point.

At the same pair the search deck finds s∞, h∞ and the 45° crossing from them, as it does at an index point, and the outermost crossing over the side states is the equal-slack point (S_eq, H_eq). The read setup and the read hold must each lie within 5% or 2 ps, whichever is larger, of S_eq and H_eq. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | S_eq | H_eq | S read − S_eq | H read − H_eq | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.02659 | 72.03 | -6.98 | 0.38 | 59.66 | 1.41 | 12.37 | -8.39 | FAIL: setup +12.37 ps from the equal-slack point, bound 2.98 ps; hold -8.39 ps from the equal-slack point, bound 2.00 ps |
| D rise | 0.07071 | 0.1153 | 119.68 | -23.86 | 1.38 | 110.64 | -13.36 | 9.04 | -10.50 | FAIL: setup +9.04 ps from the equal-slack point, bound 5.53 ps; hold -10.50 ps from the equal-slack point, bound 2.00 ps |
| D rise | 0.07071 | 0.2402 | 173.54 | -48.15 | 0.25 | 162.87 | -37.63 | 10.67 | -10.52 | FAIL: setup +10.67 ps from the equal-slack point, bound 8.14 ps; hold -10.52 ps from the equal-slack point, bound 2.00 ps |
| D rise | 0.07071 | 0.3918 | 217.57 | -75.39 | 0.38 | 207.49 | -65.01 | 10.08 | -10.38 | FAIL: hold -10.38 ps from the equal-slack point, bound 3.25 ps |
| D rise | 0.07071 | 0.658 | 269.23 | -118.00 | 0.88 | 260.96 | -108.79 | 8.27 | -9.21 | FAIL: hold -9.21 ps from the equal-slack point, bound 5.44 ps |
| D rise | 0.07071 | 0.9936 | 315.05 | -167.34 | -0.25 | 304.96 | -158.79 | 10.09 | -8.55 | FAIL: hold -8.55 ps from the equal-slack point, bound 7.94 ps |
| D rise | 0.07071 | 1.308 | 341.51 | -209.57 | -0.38 | 332.47 | -202.28 | 9.04 | -7.29 | pass |
| D rise | 0.866 | 0.02659 | 45.72 | 39.28 | 0.50 | 40.01 | 45.76 | 5.70 | -6.48 | FAIL: setup +5.70 ps from the equal-slack point, bound 2.00 ps; hold -6.48 ps from the equal-slack point, bound 2.29 ps |
| D rise | 0.866 | 0.1153 | 84.61 | 16.87 | 0.50 | 79.54 | 21.79 | 5.07 | -4.93 | FAIL: setup +5.07 ps from the equal-slack point, bound 3.98 ps; hold -4.93 ps from the equal-slack point, bound 2.00 ps |
| D rise | 0.866 | 0.2402 | 130.85 | -9.04 | 0.88 | 125.90 | -3.35 | 4.95 | -5.70 | FAIL: hold -5.70 ps from the equal-slack point, bound 2.00 ps |
| D rise | 0.866 | 0.3918 | 170.82 | -36.35 | 1.00 | 166.10 | -30.90 | 4.73 | -5.44 | FAIL: hold -5.44 ps from the equal-slack point, bound 2.00 ps |
| D rise | 0.866 | 0.658 | 218.90 | -80.52 | 1.12 | 215.13 | -75.62 | 3.77 | -4.89 | FAIL: hold -4.89 ps from the equal-slack point, bound 3.78 ps |
| D rise | 0.866 | 0.9936 | 262.40 | -133.10 | 0.12 | 256.00 | -128.00 | 6.41 | -5.10 | pass |
| D rise | 0.866 | 1.308 | 288.28 | -179.37 | 0.00 | 282.13 | -174.62 | 6.15 | -4.75 | pass |
| D fall | 0.07071 | 0.02659 | 113.72 | 7.10 | -0.12 | 100.67 | 13.92 | 13.05 | -6.82 | FAIL: setup +13.05 ps from the equal-slack point, bound 5.03 ps; hold -6.82 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.1153 | 176.98 | 7.15 | 0.62 | 167.84 | 17.09 | 9.15 | -9.93 | FAIL: setup +9.15 ps from the equal-slack point, bound 8.39 ps; hold -9.93 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.2402 | 262.16 | 15.25 | -0.50 | 252.28 | 25.28 | 9.88 | -10.03 | FAIL: hold -10.03 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.3918 | 343.60 | 22.46 | -0.25 | 333.36 | 32.11 | 10.24 | -9.65 | FAIL: hold -9.65 ps from the equal-slack point, bound 2.00 ps |
| D fall | 0.07071 | 0.658 | 457.61 | 36.37 | 1.12 | 448.63 | 46.13 | 8.98 | -9.75 | FAIL: hold -9.75 ps from the equal-slack point, bound 2.31 ps |
| D fall | 0.07071 | 0.9936 | 579.67 | 56.27 | 1.00 | 568.29 | 67.29 | 11.39 | -11.02 | FAIL: hold -11.02 ps from the equal-slack point, bound 3.36 ps |
| D fall | 0.07071 | 1.308 | 675.84 | 77.96 | 1.62 | 664.94 | 89.44 | 10.90 | -11.49 | FAIL: hold -11.49 ps from the equal-slack point, bound 4.47 ps |
| D fall | 0.866 | 0.02659 | 85.48 | 41.35 | -0.50 | 78.50 | 45.75 | 6.99 | -4.40 | FAIL: setup +6.99 ps from the equal-slack point, bound 3.92 ps; hold -4.40 ps from the equal-slack point, bound 2.29 ps |
| D fall | 0.866 | 0.1153 | 146.09 | 41.33 | 0.62 | 141.92 | 46.67 | 4.17 | -5.34 | FAIL: hold -5.34 ps from the equal-slack point, bound 2.33 ps |
| D fall | 0.866 | 0.2402 | 228.86 | 51.13 | 0.88 | 224.75 | 57.50 | 4.11 | -6.36 | FAIL: hold -6.36 ps from the equal-slack point, bound 2.87 ps |
| D fall | 0.866 | 0.3918 | 309.04 | 61.08 | 1.25 | 305.92 | 67.42 | 3.12 | -6.34 | FAIL: hold -6.34 ps from the equal-slack point, bound 3.37 ps |
| D fall | 0.866 | 0.658 | 422.06 | 76.73 | 2.50 | 420.89 | 83.64 | 1.17 | -6.91 | FAIL: hold -6.91 ps from the equal-slack point, bound 4.18 ps |
| D fall | 0.866 | 0.9936 | 543.07 | 96.16 | 1.62 | 539.96 | 103.71 | 3.11 | -7.55 | FAIL: hold -7.55 ps from the equal-slack point, bound 5.19 ps |
| D fall | 0.866 | 1.308 | 638.69 | 115.75 | 1.50 | 635.71 | 123.21 | 2.98 | -7.46 | FAIL: hold -7.46 ps from the equal-slack point, bound 6.16 ps |

3 of 28 unseen pairs pass. 1504 transients in 8 sessions, 1283 s.
