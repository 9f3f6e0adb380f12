# Unseen-point playback, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at c3d56e5 with local changes, ngspice 45, 8 cores, 2026-12-23 08:12 UTC, from sky130_fd_sc_hd__dfxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.02659 | 69.23 | -6.16 | 0.50 | pass |
| D rise | 0.07071 | 0.1153 | 116.89 | -23.02 | 1.50 | pass |
| D rise | 0.07071 | 0.2402 | 170.37 | -47.52 | 0.25 | pass |
| D rise | 0.07071 | 0.3918 | 214.01 | -74.97 | 0.25 | pass |
| D rise | 0.07071 | 0.658 | 264.90 | -117.91 | 0.75 | pass |
| D rise | 0.07071 | 0.9936 | 309.85 | -167.67 | -0.38 | pass |
| D rise | 0.07071 | 1.308 | 335.60 | -210.42 | -0.50 | pass |
| D rise | 0.866 | 0.02659 | 44.06 | 38.69 | 0.50 | pass |
| D rise | 0.866 | 0.1153 | 83.00 | 16.26 | 0.50 | pass |
| D rise | 0.866 | 0.2402 | 129.06 | -9.92 | 0.88 | pass |
| D rise | 0.866 | 0.3918 | 168.75 | -37.65 | 0.88 | pass |
| D rise | 0.866 | 0.658 | 216.29 | -82.56 | 1.00 | pass |
| D rise | 0.866 | 0.9936 | 259.30 | -136.06 | 0.00 | pass |
| D rise | 0.866 | 1.308 | 284.70 | -182.99 | -0.12 | pass |
| D fall | 0.07071 | 0.02659 | 112.91 | 7.03 | 0.38 | pass |
| D fall | 0.07071 | 0.1153 | 175.61 | 7.00 | 0.88 | pass |
| D fall | 0.07071 | 0.2402 | 260.03 | 15.58 | -0.25 | pass |
| D fall | 0.07071 | 0.3918 | 340.65 | 23.63 | 0.00 | pass |
| D fall | 0.07071 | 0.658 | 453.54 | 39.00 | 1.00 | pass |
| D fall | 0.07071 | 0.9936 | 574.22 | 60.51 | 0.50 | pass |
| D fall | 0.07071 | 1.308 | 669.00 | 83.41 | 1.25 | pass |
| D fall | 0.866 | 0.02659 | 83.45 | 41.66 | -0.25 | pass |
| D fall | 0.866 | 0.1153 | 143.78 | 41.57 | 0.75 | pass |
| D fall | 0.866 | 0.2402 | 225.89 | 51.18 | 0.88 | pass |
| D fall | 0.866 | 0.3918 | 305.25 | 61.05 | 1.12 | pass |
| D fall | 0.866 | 0.658 | 417.24 | 77.00 | 2.12 | pass |
| D fall | 0.866 | 0.9936 | 537.30 | 97.04 | 1.12 | pass |
| D fall | 0.866 | 1.308 | 631.94 | 116.97 | 1.50 | pass |

28 of 28 unseen pairs pass. 812 transients in 28 sessions, 1 s.
