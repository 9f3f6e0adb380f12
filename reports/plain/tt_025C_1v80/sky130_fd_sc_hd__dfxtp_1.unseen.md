# Unseen-point playback, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at ebc0112 with local changes, ngspice 45, 2 cores, 2026-12-24 23:10 UTC, from sky130_fd_sc_hd__dfxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.02659 | 69.35 | -6.08 | 0.38 | pass |
| D rise | 0.07071 | 0.1153 | 116.91 | -22.89 | 1.38 | pass |
| D rise | 0.07071 | 0.2402 | 170.40 | -47.45 | 0.12 | pass |
| D rise | 0.07071 | 0.3918 | 213.99 | -74.90 | 0.25 | pass |
| D rise | 0.07071 | 0.658 | 264.84 | -117.90 | 0.75 | pass |
| D rise | 0.07071 | 0.9936 | 309.77 | -167.57 | -0.38 | pass |
| D rise | 0.07071 | 1.308 | 335.60 | -210.30 | -0.62 | pass |
| D rise | 0.866 | 0.02659 | 44.15 | 38.76 | 0.38 | pass |
| D rise | 0.866 | 0.1153 | 83.05 | 16.32 | 0.38 | pass |
| D rise | 0.866 | 0.2402 | 129.06 | -9.86 | 0.88 | pass |
| D rise | 0.866 | 0.3918 | 168.73 | -37.64 | 0.88 | pass |
| D rise | 0.866 | 0.658 | 216.20 | -82.53 | 1.00 | pass |
| D rise | 0.866 | 0.9936 | 259.24 | -135.99 | -0.12 | pass |
| D rise | 0.866 | 1.308 | 284.63 | -182.98 | -0.12 | pass |
| D fall | 0.07071 | 0.02659 | 112.95 | 6.93 | 0.38 | pass |
| D fall | 0.07071 | 0.1153 | 175.65 | 7.09 | 0.88 | pass |
| D fall | 0.07071 | 0.2402 | 259.96 | 15.69 | -0.25 | pass |
| D fall | 0.07071 | 0.3918 | 340.62 | 23.69 | -0.12 | pass |
| D fall | 0.07071 | 0.658 | 453.53 | 39.03 | 1.00 | pass |
| D fall | 0.07071 | 0.9936 | 574.25 | 60.52 | 0.50 | pass |
| D fall | 0.07071 | 1.308 | 669.00 | 83.48 | 1.12 | pass |
| D fall | 0.866 | 0.02659 | 83.46 | 41.64 | -0.25 | pass |
| D fall | 0.866 | 0.1153 | 143.80 | 41.58 | 0.75 | pass |
| D fall | 0.866 | 0.2402 | 225.83 | 51.19 | 0.75 | pass |
| D fall | 0.866 | 0.3918 | 305.22 | 61.04 | 1.12 | pass |
| D fall | 0.866 | 0.658 | 417.28 | 77.05 | 2.12 | pass |
| D fall | 0.866 | 0.9936 | 537.34 | 97.09 | 1.12 | pass |
| D fall | 0.866 | 1.308 | 632.02 | 116.98 | 1.38 | pass |

28 of 28 unseen pairs pass. 812 transients in 4 sessions, 144 s.
