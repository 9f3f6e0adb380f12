# Unseen-point playback, sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at ebc0112 with local changes, ngspice 45, 8 cores, 2026-12-24 23:23 UTC, from sky130_fd_sc_hd__edfxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise, when DE | 0.02659 | 0.01631 | 133.16 | -42.09 | 0.12 | pass |
| D rise, when DE | 0.02659 | 0.04337 | 148.56 | -44.87 | -0.12 | pass |
| D rise, when DE | 0.02659 | 0.09017 | 177.11 | -49.70 | 0.50 | pass |
| D rise, when DE | 0.02659 | 0.147 | 209.95 | -57.41 | 0.62 | pass |
| D rise, when DE | 0.02659 | 0.2402 | 255.19 | -73.39 | 0.88 | pass |
| D rise, when DE | 0.02659 | 0.3918 | 312.28 | -99.90 | 1.12 | pass |
| D rise, when DE | 0.02659 | 0.5736 | 365.86 | -129.56 | 0.50 | pass |
| D rise, when DE | 0.02659 | 0.7549 | 405.85 | -156.42 | 0.62 | pass |
| D rise, when DE | 0.02659 | 0.9936 | 447.07 | -189.17 | 0.62 | pass |
| D rise, when DE | 0.02659 | 1.308 | 488.06 | -229.32 | 0.75 | pass |
| D rise, when DE | 0.188 | 0.01631 | 116.54 | -25.92 | 0.12 | pass |
| D rise, when DE | 0.188 | 0.04337 | 131.96 | -28.76 | -0.12 | pass |
| D rise, when DE | 0.188 | 0.09017 | 160.36 | -33.72 | 0.50 | pass |
| D rise, when DE | 0.188 | 0.147 | 192.78 | -41.57 | 0.50 | pass |
| D rise, when DE | 0.188 | 0.2402 | 237.24 | -57.47 | 0.50 | pass |
| D rise, when DE | 0.188 | 0.3918 | 293.40 | -83.73 | 0.62 | pass |
| D rise, when DE | 0.188 | 0.5736 | 346.40 | -113.45 | 0.00 | pass |
| D rise, when DE | 0.188 | 0.7549 | 386.24 | -140.63 | 0.12 | pass |
| D rise, when DE | 0.188 | 0.9936 | 427.52 | -173.93 | 0.12 | pass |
| D rise, when DE | 0.188 | 1.308 | 468.98 | -214.90 | 0.25 | pass |
| D rise, when DE | 0.866 | 0.01631 | 111.86 | -12.59 | 0.50 | pass |
| D rise, when DE | 0.866 | 0.04337 | 126.09 | -16.55 | -0.12 | pass |
| D rise, when DE | 0.866 | 0.09017 | 152.73 | -23.15 | 0.12 | pass |
| D rise, when DE | 0.866 | 0.147 | 183.79 | -31.77 | 0.50 | pass |
| D rise, when DE | 0.866 | 0.2402 | 226.52 | -47.76 | 0.62 | pass |
| D rise, when DE | 0.866 | 0.3918 | 280.71 | -73.98 | 0.50 | pass |
| D rise, when DE | 0.866 | 0.5736 | 332.29 | -104.21 | -0.25 | pass |
| D rise, when DE | 0.866 | 0.7549 | 371.63 | -132.35 | -0.12 | pass |
| D rise, when DE | 0.866 | 0.9936 | 413.08 | -167.37 | -0.12 | pass |
| D rise, when DE | 0.866 | 1.308 | 455.34 | -210.62 | -0.12 | pass |
| D fall, when DE | 0.02659 | 0.01631 | 201.01 | -17.82 | 0.38 | pass |
| D fall, when DE | 0.02659 | 0.04337 | 214.23 | -22.57 | -0.50 | pass |
| D fall, when DE | 0.02659 | 0.09017 | 242.97 | -26.50 | 0.00 | pass |
| D fall, when DE | 0.02659 | 0.147 | 283.43 | -25.08 | 0.12 | pass |
| D fall, when DE | 0.02659 | 0.2402 | 346.65 | -20.97 | 1.12 | pass |
| D fall, when DE | 0.02659 | 0.3918 | 433.79 | -16.79 | 1.50 | pass |
| D fall, when DE | 0.02659 | 0.5736 | 522.28 | -12.33 | 0.75 | pass |
| D fall, when DE | 0.02659 | 0.7549 | 595.92 | -6.58 | 0.62 | pass |
| D fall, when DE | 0.02659 | 0.9936 | 680.99 | 2.58 | 0.62 | pass |
| D fall, when DE | 0.02659 | 1.308 | 779.38 | 17.04 | 0.62 | pass |
| D fall, when DE | 0.188 | 0.01631 | 178.11 | -0.36 | 0.75 | pass |
| D fall, when DE | 0.188 | 0.04337 | 191.77 | -4.67 | -0.25 | pass |
| D fall, when DE | 0.188 | 0.09017 | 220.97 | -7.89 | -0.38 | pass |
| D fall, when DE | 0.188 | 0.147 | 261.54 | -5.91 | -1.00 | pass |
| D fall, when DE | 0.188 | 0.2402 | 324.58 | -1.18 | -0.62 | pass |
| D fall, when DE | 0.188 | 0.3918 | 411.39 | 3.39 | -0.88 | pass |
| D fall, when DE | 0.188 | 0.5736 | 499.60 | 7.79 | -1.50 | pass |
| D fall, when DE | 0.188 | 0.7549 | 573.01 | 13.11 | -0.75 | pass |
| D fall, when DE | 0.188 | 0.9936 | 658.12 | 21.73 | 0.00 | pass |
| D fall, when DE | 0.188 | 1.308 | 756.88 | 35.66 | 0.62 | pass |
| D fall, when DE | 0.866 | 0.01631 | 166.55 | 12.18 | 1.62 | pass |
| D fall, when DE | 0.866 | 0.04337 | 180.17 | 7.92 | 0.62 | pass |
| D fall, when DE | 0.866 | 0.09017 | 209.10 | 4.64 | 0.38 | pass |
| D fall, when DE | 0.866 | 0.147 | 249.57 | 6.85 | 0.00 | pass |
| D fall, when DE | 0.866 | 0.2402 | 312.67 | 12.38 | 1.12 | pass |
| D fall, when DE | 0.866 | 0.3918 | 399.07 | 18.23 | 1.88 | pass |
| D fall, when DE | 0.866 | 0.5736 | 486.66 | 23.41 | 1.38 | pass |
| D fall, when DE | 0.866 | 0.7549 | 559.68 | 28.41 | 1.50 | pass |
| D fall, when DE | 0.866 | 0.9936 | 644.72 | 36.13 | -0.12 | pass |
| D fall, when DE | 0.866 | 1.308 | 743.78 | 48.29 | -2.25 | pass |
| DE rise | 0.02659 | 0.01631 | 228.95 | -57.99 | 0.62 | pass |
| DE rise | 0.02659 | 0.04337 | 237.59 | -69.46 | 0.75 | pass |
| DE rise | 0.02659 | 0.09017 | 249.68 | -88.71 | 0.25 | pass |
| DE rise | 0.02659 | 0.147 | 262.64 | -105.41 | -2.50 | pass |
| DE rise | 0.02659 | 0.2402 | 286.79 | -118.64 | 0.50 | pass |
| DE rise | 0.02659 | 0.3918 | 322.05 | -129.26 | 0.88 | pass |
| DE rise | 0.02659 | 0.5736 | 354.32 | -141.06 | 0.50 | pass |
| DE rise | 0.02659 | 0.7549 | 377.61 | -152.75 | 0.50 | pass |
| DE rise | 0.02659 | 0.9936 | 400.69 | -168.40 | 0.62 | pass |
| DE rise | 0.02659 | 1.308 | 425.04 | -192.22 | 0.62 | pass |
| DE rise | 0.188 | 0.01631 | 204.60 | -38.48 | 1.00 | pass |
| DE rise | 0.188 | 0.04337 | 213.05 | -49.84 | 1.25 | pass |
| DE rise | 0.188 | 0.09017 | 224.77 | -68.74 | 0.75 | pass |
| DE rise | 0.188 | 0.147 | 238.55 | -84.47 | -2.62 | pass |
| DE rise | 0.188 | 0.2402 | 264.48 | -97.34 | 1.25 | pass |
| DE rise | 0.188 | 0.3918 | 300.31 | -109.28 | 0.75 | pass |
| DE rise | 0.188 | 0.5736 | 332.30 | -121.81 | -0.12 | pass |
| DE rise | 0.188 | 0.7549 | 355.46 | -133.99 | -0.12 | pass |
| DE rise | 0.188 | 0.9936 | 379.80 | -151.33 | -0.12 | pass |
| DE rise | 0.188 | 1.308 | 406.78 | -178.07 | -0.12 | pass |
| DE rise | 0.866 | 0.01631 | 179.17 | -15.19 | 1.00 | pass |
| DE rise | 0.866 | 0.04337 | 187.29 | -26.29 | 1.25 | pass |
| DE rise | 0.866 | 0.09017 | 198.05 | -44.43 | 0.75 | pass |
| DE rise | 0.866 | 0.147 | 212.17 | -59.54 | -2.25 | pass |
| DE rise | 0.866 | 0.2402 | 240.66 | -73.61 | 1.00 | pass |
| DE rise | 0.866 | 0.3918 | 280.88 | -90.71 | 0.88 | pass |
| DE rise | 0.866 | 0.5736 | 317.92 | -109.96 | 0.00 | pass |
| DE rise | 0.866 | 0.7549 | 345.95 | -128.35 | -0.25 | pass |
| DE rise | 0.866 | 0.9936 | 376.01 | -152.77 | -0.38 | pass |
| DE rise | 0.866 | 1.308 | 406.86 | -184.86 | -0.38 | pass |
| DE fall | 0.02659 | 0.01631 | 186.83 | -15.42 | 0.38 | pass |
| DE fall | 0.02659 | 0.04337 | 201.42 | -19.34 | -0.12 | pass |
| DE fall | 0.02659 | 0.09017 | 228.40 | -23.14 | 0.00 | pass |
| DE fall | 0.02659 | 0.147 | 263.47 | -23.51 | 0.12 | pass |
| DE fall | 0.02659 | 0.2402 | 318.49 | -21.97 | 0.62 | pass |
| DE fall | 0.02659 | 0.3918 | 396.94 | -19.35 | 1.12 | pass |
| DE fall | 0.02659 | 0.5736 | 479.51 | -15.80 | 0.50 | pass |
| DE fall | 0.02659 | 0.7549 | 550.12 | -11.27 | 0.50 | pass |
| DE fall | 0.02659 | 0.9936 | 630.21 | -1.88 | 0.62 | pass |
| DE fall | 0.02659 | 1.308 | 718.39 | 17.11 | 0.50 | pass |
| DE fall | 0.188 | 0.01631 | 169.63 | 0.48 | 1.00 | pass |
| DE fall | 0.188 | 0.04337 | 184.44 | -3.56 | 0.62 | pass |
| DE fall | 0.188 | 0.09017 | 211.79 | -7.62 | 0.50 | pass |
| DE fall | 0.188 | 0.147 | 246.75 | -7.99 | 0.12 | pass |
| DE fall | 0.188 | 0.2402 | 300.98 | -5.51 | -0.62 | pass |
| DE fall | 0.188 | 0.3918 | 378.71 | -1.70 | -0.88 | pass |
| DE fall | 0.188 | 0.5736 | 460.24 | 2.98 | -1.38 | pass |
| DE fall | 0.188 | 0.7549 | 528.72 | 9.51 | -1.12 | pass |
| DE fall | 0.188 | 0.9936 | 606.46 | 20.84 | -0.75 | pass |
| DE fall | 0.188 | 1.308 | 693.50 | 40.57 | -0.25 | pass |
| DE fall | 0.866 | 0.01631 | 171.10 | 7.38 | 1.12 | pass |
| DE fall | 0.866 | 0.04337 | 186.30 | 2.73 | 0.88 | pass |
| DE fall | 0.866 | 0.09017 | 213.96 | -2.29 | 0.62 | pass |
| DE fall | 0.866 | 0.147 | 247.54 | -2.00 | 0.50 | pass |
| DE fall | 0.866 | 0.2402 | 297.93 | 4.14 | 0.75 | pass |
| DE fall | 0.866 | 0.3918 | 369.63 | 14.47 | 1.62 | pass |
| DE fall | 0.866 | 0.5736 | 444.03 | 26.82 | 1.62 | pass |
| DE fall | 0.866 | 0.7549 | 505.26 | 40.98 | 2.25 | pass |
| DE fall | 0.866 | 0.9936 | 578.10 | 57.49 | 2.62 | pass |
| DE fall | 0.866 | 1.308 | 664.52 | 78.41 | 2.12 | pass |

120 of 120 unseen pairs pass. 5055 transients in 18 sessions, 340 s.
