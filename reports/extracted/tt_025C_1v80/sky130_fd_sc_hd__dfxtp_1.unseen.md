# Unseen-point playback, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour check unseen at c3d56e5 with local changes, ngspice 45, 8 cores, 2026-12-23 08:12 UTC, from sky130_fd_sc_hd__dfxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.02659 | 104.35 | 6.33 | 0.00 | pass |
| D rise | 0.07071 | 0.09017 | 140.24 | -7.38 | 0.38 | pass |
| D rise | 0.07071 | 0.147 | 172.23 | -17.85 | 0.50 | pass |
| D rise | 0.07071 | 0.2402 | 218.28 | -35.14 | 0.75 | pass |
| D rise | 0.07071 | 0.3918 | 278.20 | -62.57 | 1.00 | pass |
| D rise | 0.07071 | 0.658 | 354.22 | -107.00 | 1.75 | pass |
| D rise | 0.07071 | 0.9936 | 427.00 | -158.94 | 0.50 | pass |
| D rise | 0.07071 | 1.308 | 474.85 | -203.23 | 0.50 | pass |
| D rise | 0.866 | 0.02659 | 28.56 | 107.38 | 0.25 | pass |
| D rise | 0.866 | 0.09017 | 59.67 | 88.84 | 0.25 | pass |
| D rise | 0.866 | 0.147 | 86.83 | 75.13 | 0.00 | pass |
| D rise | 0.866 | 0.2402 | 127.07 | 55.04 | 0.25 | pass |
| D rise | 0.866 | 0.3918 | 181.61 | 25.65 | 0.75 | pass |
| D rise | 0.866 | 0.658 | 253.09 | -21.13 | 0.88 | pass |
| D rise | 0.866 | 0.9936 | 322.70 | -76.54 | -0.50 | pass |
| D rise | 0.866 | 1.308 | 369.58 | -125.13 | -0.62 | pass |
| D fall | 0.07071 | 0.02659 | 165.36 | 27.06 | -2.88 | pass |
| D fall | 0.07071 | 0.09017 | 207.80 | 20.35 | -2.25 | pass |
| D fall | 0.07071 | 0.147 | 251.55 | 22.67 | -1.88 | pass |
| D fall | 0.07071 | 0.2402 | 321.24 | 30.17 | 0.00 | pass |
| D fall | 0.07071 | 0.3918 | 420.70 | 40.12 | 0.50 | pass |
| D fall | 0.07071 | 0.658 | 563.53 | 53.13 | 1.38 | pass |
| D fall | 0.07071 | 0.9936 | 717.61 | 69.57 | -0.75 | pass |
| D fall | 0.07071 | 1.308 | 838.66 | 87.39 | -0.25 | pass |
| D fall | 0.866 | 0.02659 | 84.91 | 114.66 | -0.25 | pass |
| D fall | 0.866 | 0.09017 | 125.86 | 107.45 | 0.25 | pass |
| D fall | 0.866 | 0.147 | 168.16 | 109.38 | -0.62 | pass |
| D fall | 0.866 | 0.2402 | 236.47 | 117.34 | 0.75 | pass |
| D fall | 0.866 | 0.3918 | 334.62 | 129.76 | 1.25 | pass |
| D fall | 0.866 | 0.658 | 476.21 | 146.62 | 2.50 | pass |
| D fall | 0.866 | 0.9936 | 629.68 | 166.13 | 0.75 | pass |
| D fall | 0.866 | 1.308 | 750.58 | 184.37 | 1.25 | pass |

32 of 32 unseen pairs pass. 928 transients in 32 sessions, 1 s.
