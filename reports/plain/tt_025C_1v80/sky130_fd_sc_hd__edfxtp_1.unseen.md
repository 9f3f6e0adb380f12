# Unseen-point playback, sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at 0fa5094 with local changes, ngspice 45, 8 cores, 2026-12-23 07:54 UTC, from sky130_fd_sc_hd__edfxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise, when DE | 0.07071 | 0.01631 | 132.83 | -41.32 | 1.12 | pass |
| D rise, when DE | 0.07071 | 0.04337 | 148.18 | -44.22 | 0.62 | pass |
| D rise, when DE | 0.07071 | 0.09017 | 176.55 | -49.12 | 0.87 | pass |
| D rise, when DE | 0.07071 | 0.147 | 209.35 | -56.95 | 0.87 | pass |
| D rise, when DE | 0.07071 | 0.2402 | 254.51 | -72.93 | 0.87 | pass |
| D rise, when DE | 0.07071 | 0.3918 | 311.50 | -99.43 | 1.00 | pass |
| D rise, when DE | 0.07071 | 0.5736 | 364.94 | -129.17 | 0.37 | pass |
| D rise, when DE | 0.07071 | 0.7549 | 404.88 | -156.09 | 0.50 | pass |
| D rise, when DE | 0.07071 | 0.9936 | 446.15 | -189.08 | 0.62 | pass |
| D rise, when DE | 0.07071 | 1.308 | 487.32 | -229.57 | 0.75 | pass |
| D rise, when DE | 0.866 | 0.01631 | 111.73 | -12.58 | 0.50 | pass |
| D rise, when DE | 0.866 | 0.04337 | 126.02 | -16.55 | -0.13 | pass |
| D rise, when DE | 0.866 | 0.09017 | 152.68 | -23.15 | 0.12 | pass |
| D rise, when DE | 0.866 | 0.147 | 183.77 | -31.80 | 0.62 | pass |
| D rise, when DE | 0.866 | 0.2402 | 226.51 | -47.81 | 0.62 | pass |
| D rise, when DE | 0.866 | 0.3918 | 280.68 | -74.04 | 0.62 | pass |
| D rise, when DE | 0.866 | 0.5736 | 332.23 | -104.21 | -0.13 | pass |
| D rise, when DE | 0.866 | 0.7549 | 371.64 | -132.32 | -0.13 | pass |
| D rise, when DE | 0.866 | 0.9936 | 413.14 | -167.29 | -0.13 | pass |
| D rise, when DE | 0.866 | 1.308 | 455.27 | -210.62 | 0.00 | pass |
| D fall, when DE | 0.07071 | 0.01631 | 200.65 | -16.93 | 2.63 | pass |
| D fall, when DE | 0.07071 | 0.04337 | 213.83 | -21.81 | 1.50 | pass |
| D fall, when DE | 0.07071 | 0.09017 | 242.61 | -25.73 | 0.87 | pass |
| D fall, when DE | 0.07071 | 0.147 | 283.21 | -24.29 | 0.00 | pass |
| D fall, when DE | 0.07071 | 0.2402 | 346.51 | -20.25 | 0.37 | pass |
| D fall, when DE | 0.07071 | 0.3918 | 433.54 | -16.03 | 0.75 | pass |
| D fall, when DE | 0.07071 | 0.5736 | 521.77 | -11.62 | 0.37 | pass |
| D fall, when DE | 0.07071 | 0.7549 | 595.19 | -6.08 | 0.87 | pass |
| D fall, when DE | 0.07071 | 0.9936 | 680.04 | 2.80 | 1.25 | pass |
| D fall, when DE | 0.07071 | 1.308 | 778.47 | 16.95 | 1.62 | pass |
| D fall, when DE | 0.866 | 0.01631 | 166.48 | 12.18 | 1.62 | pass |
| D fall, when DE | 0.866 | 0.04337 | 180.10 | 7.87 | 0.75 | pass |
| D fall, when DE | 0.866 | 0.09017 | 209.04 | 4.56 | 0.37 | pass |
| D fall, when DE | 0.866 | 0.147 | 249.53 | 6.75 | 0.12 | pass |
| D fall, when DE | 0.866 | 0.2402 | 312.65 | 12.28 | 1.12 | pass |
| D fall, when DE | 0.866 | 0.3918 | 399.14 | 18.19 | 1.87 | pass |
| D fall, when DE | 0.866 | 0.5736 | 486.70 | 23.38 | 1.37 | pass |
| D fall, when DE | 0.866 | 0.7549 | 559.68 | 28.47 | 1.50 | pass |
| D fall, when DE | 0.866 | 0.9936 | 644.69 | 36.18 | -0.13 | pass |
| D fall, when DE | 0.866 | 1.308 | 743.79 | 48.24 | -2.25 | pass |
| DE rise | 0.07071 | 0.01631 | 227.87 | -56.56 | 3.00 | FAIL |
| DE rise | 0.07071 | 0.04337 | 236.51 | -68.01 | 3.13 | FAIL |
| DE rise | 0.07071 | 0.09017 | 248.33 | -87.25 | 2.63 | pass |
| DE rise | 0.07071 | 0.147 | 261.15 | -103.93 | -0.25 | pass |
| DE rise | 0.07071 | 0.2402 | 285.77 | -117.43 | 1.50 | pass |
| DE rise | 0.07071 | 0.3918 | 321.40 | -128.57 | 1.00 | pass |
| DE rise | 0.07071 | 0.5736 | 353.49 | -140.65 | 0.37 | pass |
| DE rise | 0.07071 | 0.7549 | 376.72 | -152.51 | 0.37 | pass |
| DE rise | 0.07071 | 0.9936 | 400.46 | -168.93 | 0.25 | pass |
| DE rise | 0.07071 | 1.308 | 425.43 | -193.44 | 0.25 | pass |
| DE rise | 0.866 | 0.01631 | 179.10 | -15.24 | 1.00 | pass |
| DE rise | 0.866 | 0.04337 | 187.27 | -26.24 | 1.12 | pass |
| DE rise | 0.866 | 0.09017 | 197.94 | -44.35 | 0.75 | pass |
| DE rise | 0.866 | 0.147 | 212.07 | -59.52 | -2.25 | pass |
| DE rise | 0.866 | 0.2402 | 240.60 | -73.59 | 1.00 | pass |
| DE rise | 0.866 | 0.3918 | 280.81 | -90.70 | 0.87 | pass |
| DE rise | 0.866 | 0.5736 | 317.89 | -110.03 | 0.12 | pass |
| DE rise | 0.866 | 0.7549 | 345.95 | -128.40 | -0.13 | pass |
| DE rise | 0.866 | 0.9936 | 376.04 | -152.81 | -0.25 | pass |
| DE rise | 0.866 | 1.308 | 406.87 | -184.92 | -0.38 | pass |
| DE fall | 0.07071 | 0.01631 | 186.89 | -14.32 | 1.87 | pass |
| DE fall | 0.07071 | 0.04337 | 201.63 | -18.37 | 1.37 | pass |
| DE fall | 0.07071 | 0.09017 | 228.68 | -22.32 | 1.00 | pass |
| DE fall | 0.07071 | 0.147 | 263.75 | -22.65 | 0.25 | pass |
| DE fall | 0.07071 | 0.2402 | 318.55 | -20.84 | -0.13 | pass |
| DE fall | 0.07071 | 0.3918 | 396.80 | -18.03 | 0.25 | pass |
| DE fall | 0.07071 | 0.5736 | 478.83 | -14.29 | 0.12 | pass |
| DE fall | 0.07071 | 0.7549 | 548.49 | -9.09 | 0.50 | pass |
| DE fall | 0.07071 | 0.9936 | 627.88 | 0.73 | 0.75 | pass |
| DE fall | 0.07071 | 1.308 | 715.79 | 19.63 | 1.00 | pass |
| DE fall | 0.866 | 0.01631 | 171.06 | 7.33 | 1.25 | pass |
| DE fall | 0.866 | 0.04337 | 186.29 | 2.69 | 0.87 | pass |
| DE fall | 0.866 | 0.09017 | 214.00 | -2.30 | 0.62 | pass |
| DE fall | 0.866 | 0.147 | 247.65 | -2.04 | 0.50 | pass |
| DE fall | 0.866 | 0.2402 | 297.97 | 4.06 | 0.75 | pass |
| DE fall | 0.866 | 0.3918 | 369.60 | 14.43 | 1.62 | pass |
| DE fall | 0.866 | 0.5736 | 444.03 | 26.80 | 1.62 | pass |
| DE fall | 0.866 | 0.7549 | 505.26 | 40.90 | 2.25 | pass |
| DE fall | 0.866 | 0.9936 | 578.08 | 57.39 | 2.75 | pass |
| DE fall | 0.866 | 1.308 | 664.53 | 78.31 | 2.25 | pass |

78 of 80 unseen pairs pass. 3369 transients in 120 sessions, 264 s.
