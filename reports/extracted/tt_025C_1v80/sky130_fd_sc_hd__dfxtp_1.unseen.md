# Unseen-point playback, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour check unseen at ebc0112 with local changes, ngspice 45, 2 cores, 2026-12-24 23:12 UTC, from sky130_fd_sc_hd__dfxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.02659 | 104.33 | 6.33 | 0.00 | pass |
| D rise | 0.07071 | 0.09017 | 140.17 | -7.34 | 0.38 | pass |
| D rise | 0.07071 | 0.147 | 172.21 | -17.82 | 0.50 | pass |
| D rise | 0.07071 | 0.2402 | 218.28 | -35.09 | 0.62 | pass |
| D rise | 0.07071 | 0.3918 | 278.23 | -62.48 | 0.88 | pass |
| D rise | 0.07071 | 0.658 | 354.26 | -106.95 | 1.75 | pass |
| D rise | 0.07071 | 0.9936 | 427.04 | -158.98 | 0.50 | pass |
| D rise | 0.07071 | 1.308 | 474.95 | -203.27 | 0.50 | pass |
| D rise | 0.866 | 0.02659 | 28.67 | 107.37 | 0.25 | pass |
| D rise | 0.866 | 0.09017 | 59.77 | 88.87 | 0.25 | pass |
| D rise | 0.866 | 0.147 | 86.99 | 75.12 | -0.12 | pass |
| D rise | 0.866 | 0.2402 | 127.15 | 55.07 | 0.25 | pass |
| D rise | 0.866 | 0.3918 | 181.63 | 25.76 | 0.62 | pass |
| D rise | 0.866 | 0.658 | 253.14 | -21.06 | 0.75 | pass |
| D rise | 0.866 | 0.9936 | 322.80 | -76.51 | -0.50 | pass |
| D rise | 0.866 | 1.308 | 369.60 | -125.12 | -0.62 | pass |
| D fall | 0.07071 | 0.02659 | 165.42 | 27.04 | -2.88 | pass |
| D fall | 0.07071 | 0.09017 | 207.87 | 20.29 | -2.25 | pass |
| D fall | 0.07071 | 0.147 | 251.50 | 22.62 | -1.88 | pass |
| D fall | 0.07071 | 0.2402 | 321.16 | 30.25 | 0.00 | pass |
| D fall | 0.07071 | 0.3918 | 420.73 | 40.27 | 0.38 | pass |
| D fall | 0.07071 | 0.658 | 563.59 | 53.21 | 1.25 | pass |
| D fall | 0.07071 | 0.9936 | 717.65 | 69.56 | -0.75 | pass |
| D fall | 0.07071 | 1.308 | 838.70 | 87.38 | -0.25 | pass |
| D fall | 0.866 | 0.02659 | 84.93 | 114.71 | -0.25 | pass |
| D fall | 0.866 | 0.09017 | 125.86 | 107.53 | 0.25 | pass |
| D fall | 0.866 | 0.147 | 168.14 | 109.44 | -0.62 | pass |
| D fall | 0.866 | 0.2402 | 236.46 | 117.37 | 0.62 | pass |
| D fall | 0.866 | 0.3918 | 334.66 | 129.83 | 1.12 | pass |
| D fall | 0.866 | 0.658 | 476.26 | 146.69 | 2.50 | pass |
| D fall | 0.866 | 0.9936 | 629.76 | 166.12 | 0.62 | pass |
| D fall | 0.866 | 1.308 | 750.74 | 184.29 | 1.12 | pass |

32 of 32 unseen pairs pass. 928 transients in 4 sessions, 115 s.
