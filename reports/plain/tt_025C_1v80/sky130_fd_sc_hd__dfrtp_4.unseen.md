# Unseen-point playback, sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at 81038db with local changes, ngspice 45, 8 cores, 2026-12-24 00:50 UTC, from sky130_fd_sc_hd__dfrtp_4.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.02659 | 72.01 | -6.98 | 0.38 | pass |
| D rise | 0.07071 | 0.1153 | 119.68 | -23.86 | 1.38 | pass |
| D rise | 0.07071 | 0.2402 | 173.56 | -48.15 | 0.25 | pass |
| D rise | 0.07071 | 0.3918 | 217.60 | -75.38 | 0.38 | pass |
| D rise | 0.07071 | 0.658 | 269.34 | -117.99 | 0.88 | pass |
| D rise | 0.07071 | 0.9936 | 315.17 | -167.34 | -0.25 | pass |
| D rise | 0.07071 | 1.308 | 341.58 | -209.60 | -0.38 | pass |
| D rise | 0.866 | 0.02659 | 45.55 | 39.25 | 0.50 | pass |
| D rise | 0.866 | 0.1153 | 84.59 | 16.91 | 0.38 | pass |
| D rise | 0.866 | 0.2402 | 130.93 | -9.07 | 0.88 | pass |
| D rise | 0.866 | 0.3918 | 170.98 | -36.34 | 0.88 | pass |
| D rise | 0.866 | 0.658 | 218.99 | -80.43 | 1.00 | pass |
| D rise | 0.866 | 0.9936 | 262.44 | -133.07 | 0.12 | pass |
| D rise | 0.866 | 1.308 | 288.28 | -179.37 | 0.00 | pass |
| D fall | 0.07071 | 0.02659 | 113.70 | 7.10 | -0.12 | pass |
| D fall | 0.07071 | 0.1153 | 176.98 | 7.15 | 0.62 | pass |
| D fall | 0.07071 | 0.2402 | 262.17 | 15.25 | -0.50 | pass |
| D fall | 0.07071 | 0.3918 | 343.62 | 22.46 | -0.25 | pass |
| D fall | 0.07071 | 0.658 | 457.68 | 36.35 | 1.12 | pass |
| D fall | 0.07071 | 0.9936 | 579.76 | 56.25 | 1.00 | pass |
| D fall | 0.07071 | 1.308 | 675.84 | 77.97 | 1.62 | pass |
| D fall | 0.866 | 0.02659 | 85.37 | 41.35 | -0.50 | pass |
| D fall | 0.866 | 0.1153 | 146.09 | 41.33 | 0.62 | pass |
| D fall | 0.866 | 0.2402 | 228.93 | 51.13 | 0.88 | pass |
| D fall | 0.866 | 0.3918 | 309.13 | 61.08 | 1.25 | pass |
| D fall | 0.866 | 0.658 | 422.11 | 76.78 | 2.50 | pass |
| D fall | 0.866 | 0.9936 | 543.14 | 96.30 | 1.50 | pass |
| D fall | 0.866 | 1.308 | 638.70 | 115.85 | 1.50 | pass |

28 of 28 unseen pairs pass. 812 transients in 4 sessions, 1350 s.
