# Unseen-point playback, sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at c3d56e5 with local changes, ngspice 45, 8 cores, 2026-12-23 08:12 UTC, from sky130_fd_sc_hd__edfxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise, when DE | 0.02659 | 0.01631 | 133.17 | -42.03 | 0.12 | pass |
| D rise, when DE | 0.02659 | 0.04337 | 148.59 | -44.85 | -0.25 | pass |
| D rise, when DE | 0.02659 | 0.09017 | 177.09 | -49.66 | 0.38 | pass |
| D rise, when DE | 0.02659 | 0.147 | 209.98 | -57.45 | 0.62 | pass |
| D rise, when DE | 0.02659 | 0.2402 | 255.30 | -73.45 | 0.88 | pass |
| D rise, when DE | 0.02659 | 0.3918 | 312.42 | -99.92 | 1.12 | pass |
| D rise, when DE | 0.02659 | 0.5736 | 365.93 | -129.57 | 0.50 | pass |
| D rise, when DE | 0.02659 | 0.7549 | 405.87 | -156.39 | 0.62 | pass |
| D rise, when DE | 0.02659 | 0.9936 | 447.04 | -189.18 | 0.62 | pass |
| D rise, when DE | 0.02659 | 1.308 | 488.07 | -229.41 | 0.75 | pass |
| D rise, when DE | 0.188 | 0.01631 | 116.41 | -26.00 | 0.25 | pass |
| D rise, when DE | 0.188 | 0.04337 | 131.82 | -28.83 | -0.12 | pass |
| D rise, when DE | 0.188 | 0.09017 | 160.29 | -33.69 | 0.50 | pass |
| D rise, when DE | 0.188 | 0.147 | 192.77 | -41.57 | 0.50 | pass |
| D rise, when DE | 0.188 | 0.2402 | 237.26 | -57.55 | 0.62 | pass |
| D rise, when DE | 0.188 | 0.3918 | 293.38 | -83.80 | 0.75 | pass |
| D rise, when DE | 0.188 | 0.5736 | 346.30 | -113.48 | 0.12 | pass |
| D rise, when DE | 0.188 | 0.7549 | 386.23 | -140.66 | 0.12 | pass |
| D rise, when DE | 0.188 | 0.9936 | 427.57 | -174.00 | 0.12 | pass |
| D rise, when DE | 0.188 | 1.308 | 468.93 | -215.02 | 0.25 | pass |
| D rise, when DE | 0.866 | 0.01631 | 111.73 | -12.58 | 0.50 | pass |
| D rise, when DE | 0.866 | 0.04337 | 126.02 | -16.55 | -0.12 | pass |
| D rise, when DE | 0.866 | 0.09017 | 152.68 | -23.15 | 0.12 | pass |
| D rise, when DE | 0.866 | 0.147 | 183.77 | -31.80 | 0.62 | pass |
| D rise, when DE | 0.866 | 0.2402 | 226.51 | -47.81 | 0.62 | pass |
| D rise, when DE | 0.866 | 0.3918 | 280.68 | -74.04 | 0.62 | pass |
| D rise, when DE | 0.866 | 0.5736 | 332.23 | -104.21 | -0.12 | pass |
| D rise, when DE | 0.866 | 0.7549 | 371.64 | -132.32 | -0.12 | pass |
| D rise, when DE | 0.866 | 0.9936 | 413.14 | -167.29 | -0.12 | pass |
| D rise, when DE | 0.866 | 1.308 | 455.27 | -210.62 | 0.00 | pass |
| D fall, when DE | 0.02659 | 0.01631 | 200.86 | -17.82 | 0.38 | pass |
| D fall, when DE | 0.02659 | 0.04337 | 214.09 | -22.64 | -0.50 | pass |
| D fall, when DE | 0.02659 | 0.09017 | 242.96 | -26.49 | 0.00 | pass |
| D fall, when DE | 0.02659 | 0.147 | 283.52 | -25.07 | 0.00 | pass |
| D fall, when DE | 0.02659 | 0.2402 | 346.75 | -21.09 | 1.25 | pass |
| D fall, when DE | 0.02659 | 0.3918 | 433.87 | -16.91 | 1.62 | pass |
| D fall, when DE | 0.02659 | 0.5736 | 522.36 | -12.37 | 0.75 | pass |
| D fall, when DE | 0.02659 | 0.7549 | 596.02 | -6.58 | 0.62 | pass |
| D fall, when DE | 0.02659 | 0.9936 | 681.00 | 2.58 | 0.62 | pass |
| D fall, when DE | 0.02659 | 1.308 | 779.37 | 16.99 | 0.62 | pass |
| D fall, when DE | 0.188 | 0.01631 | 177.96 | -0.37 | 0.88 | pass |
| D fall, when DE | 0.188 | 0.04337 | 191.58 | -4.74 | -0.12 | pass |
| D fall, when DE | 0.188 | 0.09017 | 220.90 | -7.94 | -0.25 | pass |
| D fall, when DE | 0.188 | 0.147 | 261.52 | -5.99 | -0.88 | pass |
| D fall, when DE | 0.188 | 0.2402 | 324.60 | -1.33 | -0.62 | pass |
| D fall, when DE | 0.188 | 0.3918 | 411.44 | 3.28 | -0.88 | pass |
| D fall, when DE | 0.188 | 0.5736 | 499.71 | 7.77 | -1.50 | pass |
| D fall, when DE | 0.188 | 0.7549 | 573.14 | 13.10 | -0.75 | pass |
| D fall, when DE | 0.188 | 0.9936 | 658.15 | 21.69 | 0.00 | pass |
| D fall, when DE | 0.188 | 1.308 | 756.87 | 35.63 | 0.62 | pass |
| D fall, when DE | 0.866 | 0.01631 | 166.48 | 12.18 | 1.62 | pass |
| D fall, when DE | 0.866 | 0.04337 | 180.10 | 7.87 | 0.75 | pass |
| D fall, when DE | 0.866 | 0.09017 | 209.04 | 4.56 | 0.38 | pass |
| D fall, when DE | 0.866 | 0.147 | 249.53 | 6.75 | 0.12 | pass |
| D fall, when DE | 0.866 | 0.2402 | 312.65 | 12.28 | 1.12 | pass |
| D fall, when DE | 0.866 | 0.3918 | 399.14 | 18.19 | 1.88 | pass |
| D fall, when DE | 0.866 | 0.5736 | 486.70 | 23.38 | 1.38 | pass |
| D fall, when DE | 0.866 | 0.7549 | 559.68 | 28.47 | 1.50 | pass |
| D fall, when DE | 0.866 | 0.9936 | 644.69 | 36.18 | -0.12 | pass |
| D fall, when DE | 0.866 | 1.308 | 743.79 | 48.24 | -2.25 | pass |
| DE rise | 0.02659 | 0.01631 | 228.91 | -57.94 | 0.62 | pass |
| DE rise | 0.02659 | 0.04337 | 237.65 | -69.41 | 0.75 | pass |
| DE rise | 0.02659 | 0.09017 | 249.68 | -88.78 | 0.38 | pass |
| DE rise | 0.02659 | 0.147 | 262.53 | -105.48 | -2.38 | pass |
| DE rise | 0.02659 | 0.2402 | 286.80 | -118.67 | 0.50 | pass |
| DE rise | 0.02659 | 0.3918 | 322.11 | -129.29 | 0.88 | pass |
| DE rise | 0.02659 | 0.5736 | 354.30 | -141.06 | 0.50 | pass |
| DE rise | 0.02659 | 0.7549 | 377.53 | -152.69 | 0.62 | pass |
| DE rise | 0.02659 | 0.9936 | 400.66 | -168.38 | 0.62 | pass |
| DE rise | 0.02659 | 1.308 | 425.07 | -192.24 | 0.75 | pass |
| DE rise | 0.188 | 0.01631 | 204.63 | -38.57 | 1.12 | pass |
| DE rise | 0.188 | 0.04337 | 213.20 | -49.80 | 1.12 | pass |
| DE rise | 0.188 | 0.09017 | 224.82 | -68.77 | 0.75 | pass |
| DE rise | 0.188 | 0.147 | 238.52 | -84.55 | -2.62 | pass |
| DE rise | 0.188 | 0.2402 | 264.45 | -97.42 | 1.25 | pass |
| DE rise | 0.188 | 0.3918 | 300.25 | -109.35 | 0.88 | pass |
| DE rise | 0.188 | 0.5736 | 332.23 | -121.83 | 0.00 | pass |
| DE rise | 0.188 | 0.7549 | 355.45 | -133.92 | -0.12 | pass |
| DE rise | 0.188 | 0.9936 | 379.83 | -151.26 | -0.12 | pass |
| DE rise | 0.188 | 1.308 | 406.81 | -178.06 | -0.12 | pass |
| DE rise | 0.866 | 0.01631 | 179.10 | -15.24 | 1.00 | pass |
| DE rise | 0.866 | 0.04337 | 187.27 | -26.24 | 1.12 | pass |
| DE rise | 0.866 | 0.09017 | 197.94 | -44.35 | 0.75 | pass |
| DE rise | 0.866 | 0.147 | 212.07 | -59.52 | -2.25 | pass |
| DE rise | 0.866 | 0.2402 | 240.60 | -73.59 | 1.00 | pass |
| DE rise | 0.866 | 0.3918 | 280.81 | -90.70 | 0.88 | pass |
| DE rise | 0.866 | 0.5736 | 317.89 | -110.03 | 0.12 | pass |
| DE rise | 0.866 | 0.7549 | 345.95 | -128.40 | -0.12 | pass |
| DE rise | 0.866 | 0.9936 | 376.04 | -152.81 | -0.25 | pass |
| DE rise | 0.866 | 1.308 | 406.87 | -184.92 | -0.38 | pass |
| DE fall | 0.02659 | 0.01631 | 186.83 | -15.41 | 0.38 | pass |
| DE fall | 0.02659 | 0.04337 | 201.53 | -19.37 | -0.12 | pass |
| DE fall | 0.02659 | 0.09017 | 228.41 | -23.18 | 0.00 | pass |
| DE fall | 0.02659 | 0.147 | 263.37 | -23.52 | 0.25 | pass |
| DE fall | 0.02659 | 0.2402 | 318.43 | -22.02 | 0.75 | pass |
| DE fall | 0.02659 | 0.3918 | 397.01 | -19.42 | 1.12 | pass |
| DE fall | 0.02659 | 0.5736 | 479.50 | -15.86 | 0.62 | pass |
| DE fall | 0.02659 | 0.7549 | 550.15 | -11.34 | 0.62 | pass |
| DE fall | 0.02659 | 0.9936 | 630.30 | -1.92 | 0.62 | pass |
| DE fall | 0.02659 | 1.308 | 718.36 | 17.05 | 0.62 | pass |
| DE fall | 0.188 | 0.01631 | 169.60 | 0.50 | 1.00 | pass |
| DE fall | 0.188 | 0.04337 | 184.49 | -3.54 | 0.62 | pass |
| DE fall | 0.188 | 0.09017 | 211.82 | -7.63 | 0.50 | pass |
| DE fall | 0.188 | 0.147 | 246.67 | -8.05 | 0.12 | pass |
| DE fall | 0.188 | 0.2402 | 300.93 | -5.61 | -0.50 | pass |
| DE fall | 0.188 | 0.3918 | 378.72 | -1.80 | -0.75 | pass |
| DE fall | 0.188 | 0.5736 | 460.21 | 2.87 | -1.38 | pass |
| DE fall | 0.188 | 0.7549 | 528.71 | 9.40 | -1.12 | pass |
| DE fall | 0.188 | 0.9936 | 606.48 | 20.82 | -0.75 | pass |
| DE fall | 0.188 | 1.308 | 693.47 | 40.63 | -0.25 | pass |
| DE fall | 0.866 | 0.01631 | 171.06 | 7.33 | 1.25 | pass |
| DE fall | 0.866 | 0.04337 | 186.29 | 2.69 | 0.88 | pass |
| DE fall | 0.866 | 0.09017 | 214.00 | -2.30 | 0.62 | pass |
| DE fall | 0.866 | 0.147 | 247.65 | -2.04 | 0.50 | pass |
| DE fall | 0.866 | 0.2402 | 297.97 | 4.06 | 0.75 | pass |
| DE fall | 0.866 | 0.3918 | 369.60 | 14.43 | 1.62 | pass |
| DE fall | 0.866 | 0.5736 | 444.03 | 26.80 | 1.62 | pass |
| DE fall | 0.866 | 0.7549 | 505.26 | 40.90 | 2.25 | pass |
| DE fall | 0.866 | 0.9936 | 578.08 | 57.39 | 2.75 | pass |
| DE fall | 0.866 | 1.308 | 664.53 | 78.31 | 2.25 | pass |

120 of 120 unseen pairs pass. 5055 transients in 180 sessions, 1 s.
