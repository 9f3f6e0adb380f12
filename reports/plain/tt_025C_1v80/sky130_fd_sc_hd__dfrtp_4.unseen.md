# Unseen-point playback, sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at ebc0112 with local changes, ngspice 45, 8 cores, 2026-12-24 23:23 UTC, from sky130_fd_sc_hd__dfrtp_4.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.02659 | 72.03 | -6.98 | 0.38 | pass |
| D rise | 0.07071 | 0.1153 | 119.68 | -23.86 | 1.38 | pass |
| D rise | 0.07071 | 0.2402 | 173.54 | -48.15 | 0.25 | pass |
| D rise | 0.07071 | 0.3918 | 217.57 | -75.39 | 0.38 | pass |
| D rise | 0.07071 | 0.658 | 269.23 | -118.00 | 0.88 | pass |
| D rise | 0.07071 | 0.9936 | 315.05 | -167.34 | -0.25 | pass |
| D rise | 0.07071 | 1.308 | 341.51 | -209.57 | -0.38 | pass |
| D rise | 0.866 | 0.02659 | 45.72 | 39.28 | 0.50 | pass |
| D rise | 0.866 | 0.1153 | 84.61 | 16.87 | 0.50 | pass |
| D rise | 0.866 | 0.2402 | 130.85 | -9.04 | 0.88 | pass |
| D rise | 0.866 | 0.3918 | 170.82 | -36.35 | 1.00 | pass |
| D rise | 0.866 | 0.658 | 218.90 | -80.52 | 1.12 | pass |
| D rise | 0.866 | 0.9936 | 262.40 | -133.10 | 0.12 | pass |
| D rise | 0.866 | 1.308 | 288.28 | -179.37 | 0.00 | pass |
| D fall | 0.07071 | 0.02659 | 113.72 | 7.10 | -0.12 | pass |
| D fall | 0.07071 | 0.1153 | 176.98 | 7.15 | 0.62 | pass |
| D fall | 0.07071 | 0.2402 | 262.16 | 15.25 | -0.50 | pass |
| D fall | 0.07071 | 0.3918 | 343.60 | 22.46 | -0.25 | pass |
| D fall | 0.07071 | 0.658 | 457.61 | 36.37 | 1.12 | pass |
| D fall | 0.07071 | 0.9936 | 579.67 | 56.27 | 1.00 | pass |
| D fall | 0.07071 | 1.308 | 675.84 | 77.96 | 1.62 | pass |
| D fall | 0.866 | 0.02659 | 85.48 | 41.35 | -0.50 | pass |
| D fall | 0.866 | 0.1153 | 146.09 | 41.33 | 0.62 | pass |
| D fall | 0.866 | 0.2402 | 228.86 | 51.13 | 0.88 | pass |
| D fall | 0.866 | 0.3918 | 309.04 | 61.08 | 1.25 | pass |
| D fall | 0.866 | 0.658 | 422.06 | 76.73 | 2.50 | pass |
| D fall | 0.866 | 0.9936 | 543.07 | 96.16 | 1.62 | pass |
| D fall | 0.866 | 1.308 | 638.69 | 115.75 | 1.50 | pass |

28 of 28 unseen pairs pass. 812 transients in 4 sessions, 340 s.
