# Unseen-point playback, sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at ccc804c with local changes, ngspice 45, 8 cores, 2026-12-25 09:57 UTC, from sky130_fd_sc_hd__edfxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. The pairs of one pulse, side state and clock slew run in one ngspice session, each data slew with its own settled point.

At the same pair the search deck finds s∞, h∞ and the 45° crossing from them, as it does at an index point, and the outermost crossing over the side states is the equal-slack point (S_eq, H_eq). The read setup and the read hold must each lie within 5% or 2 ps, whichever is larger, of S_eq and H_eq. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | S_eq | H_eq | S read − S_eq | H read − H_eq | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| D rise, when DE | 0.02659 | 0.01631 | 133.16 | -42.09 | 0.12 | 131.18 | -40.32 | 1.97 | -1.77 | pass |
| D rise, when DE | 0.02659 | 0.04337 | 148.56 | -44.87 | -0.12 | 146.44 | -43.31 | 2.12 | -1.56 | pass |
| D rise, when DE | 0.02659 | 0.09017 | 177.11 | -49.70 | 0.50 | 175.63 | -47.62 | 1.48 | -2.08 | pass |
| D rise, when DE | 0.02659 | 0.147 | 209.95 | -57.41 | 0.62 | 209.18 | -55.57 | 0.76 | -1.84 | pass |
| D rise, when DE | 0.02659 | 0.2402 | 255.19 | -73.39 | 0.88 | 255.56 | -71.94 | -0.37 | -1.45 | pass |
| D rise, when DE | 0.02659 | 0.3918 | 312.28 | -99.90 | 1.12 | 313.76 | -98.99 | -1.48 | -0.91 | pass |
| D rise, when DE | 0.02659 | 0.5736 | 365.86 | -129.56 | 0.50 | 365.84 | -128.41 | 0.02 | -1.15 | pass |
| D rise, when DE | 0.02659 | 0.7549 | 405.85 | -156.42 | 0.62 | 405.76 | -155.24 | 0.09 | -1.17 | pass |
| D rise, when DE | 0.02659 | 0.9936 | 447.07 | -189.17 | 0.62 | 447.05 | -187.95 | 0.02 | -1.22 | pass |
| D rise, when DE | 0.02659 | 1.308 | 488.06 | -229.32 | 0.75 | 488.29 | -228.21 | -0.22 | -1.10 | pass |
| D rise, when DE | 0.188 | 0.01631 | 116.54 | -25.92 | 0.12 | 110.28 | -21.47 | 6.27 | -4.45 | FAIL: setup +6.27 ps from the equal-slack point, bound 5.51 ps; hold -4.45 ps from the equal-slack point, bound 2.00 ps |
| D rise, when DE | 0.188 | 0.04337 | 131.96 | -28.76 | -0.12 | 125.54 | -24.21 | 6.42 | -4.55 | FAIL: setup +6.42 ps from the equal-slack point, bound 6.28 ps; hold -4.55 ps from the equal-slack point, bound 2.00 ps |
| D rise, when DE | 0.188 | 0.09017 | 160.36 | -33.72 | 0.50 | 155.00 | -28.25 | 5.36 | -5.47 | FAIL: hold -5.47 ps from the equal-slack point, bound 2.00 ps |
| D rise, when DE | 0.188 | 0.147 | 192.78 | -41.57 | 0.50 | 187.73 | -36.27 | 5.04 | -5.30 | FAIL: hold -5.30 ps from the equal-slack point, bound 2.00 ps |
| D rise, when DE | 0.188 | 0.2402 | 237.24 | -57.47 | 0.50 | 232.32 | -52.18 | 4.92 | -5.29 | FAIL: hold -5.29 ps from the equal-slack point, bound 2.61 ps |
| D rise, when DE | 0.188 | 0.3918 | 293.40 | -83.73 | 0.62 | 289.46 | -78.79 | 3.94 | -4.94 | FAIL: hold -4.94 ps from the equal-slack point, bound 3.94 ps |
| D rise, when DE | 0.188 | 0.5736 | 346.40 | -113.45 | 0.00 | 340.81 | -108.19 | 5.59 | -5.26 | pass |
| D rise, when DE | 0.188 | 0.7549 | 386.24 | -140.63 | 0.12 | 380.92 | -135.58 | 5.32 | -5.05 | pass |
| D rise, when DE | 0.188 | 0.9936 | 427.52 | -173.93 | 0.12 | 422.48 | -169.27 | 5.03 | -4.66 | pass |
| D rise, when DE | 0.188 | 1.308 | 468.98 | -214.90 | 0.25 | 464.16 | -210.34 | 4.82 | -4.56 | pass |
| D rise, when DE | 0.866 | 0.01631 | 111.86 | -12.59 | 0.50 | 106.44 | -7.56 | 5.42 | -5.03 | FAIL: setup +5.42 ps from the equal-slack point, bound 5.32 ps; hold -5.03 ps from the equal-slack point, bound 2.00 ps |
| D rise, when DE | 0.866 | 0.04337 | 126.09 | -16.55 | -0.12 | 120.11 | -12.14 | 5.98 | -4.41 | FAIL: hold -4.41 ps from the equal-slack point, bound 2.00 ps |
| D rise, when DE | 0.866 | 0.09017 | 152.73 | -23.15 | 0.12 | 147.38 | -18.37 | 5.35 | -4.78 | FAIL: hold -4.78 ps from the equal-slack point, bound 2.00 ps |
| D rise, when DE | 0.866 | 0.147 | 183.79 | -31.77 | 0.50 | 179.01 | -26.49 | 4.78 | -5.28 | FAIL: hold -5.28 ps from the equal-slack point, bound 2.00 ps |
| D rise, when DE | 0.866 | 0.2402 | 226.52 | -47.76 | 0.62 | 222.24 | -42.76 | 4.28 | -5.00 | FAIL: hold -5.00 ps from the equal-slack point, bound 2.14 ps |
| D rise, when DE | 0.866 | 0.3918 | 280.71 | -73.98 | 0.50 | 276.99 | -69.51 | 3.73 | -4.47 | FAIL: hold -4.47 ps from the equal-slack point, bound 3.48 ps |
| D rise, when DE | 0.866 | 0.5736 | 332.29 | -104.21 | -0.25 | 326.79 | -99.71 | 5.51 | -4.50 | pass |
| D rise, when DE | 0.866 | 0.7549 | 371.63 | -132.35 | -0.12 | 366.39 | -127.86 | 5.24 | -4.49 | pass |
| D rise, when DE | 0.866 | 0.9936 | 413.08 | -167.37 | -0.12 | 408.22 | -163.28 | 4.87 | -4.09 | pass |
| D rise, when DE | 0.866 | 1.308 | 455.34 | -210.62 | -0.12 | 450.95 | -206.80 | 4.39 | -3.82 | pass |
| D fall, when DE | 0.02659 | 0.01631 | 201.01 | -17.82 | 0.38 | 199.43 | -16.57 | 1.58 | -1.25 | pass |
| D fall, when DE | 0.02659 | 0.04337 | 214.23 | -22.57 | -0.50 | 211.71 | -22.04 | 2.52 | -0.53 | pass |
| D fall, when DE | 0.02659 | 0.09017 | 242.97 | -26.50 | 0.00 | 241.48 | -25.52 | 1.49 | -0.98 | pass |
| D fall, when DE | 0.02659 | 0.147 | 283.43 | -25.08 | 0.12 | 282.52 | -23.98 | 0.91 | -1.10 | pass |
| D fall, when DE | 0.02659 | 0.2402 | 346.65 | -20.97 | 1.12 | 347.22 | -19.28 | -0.57 | -1.69 | pass |
| D fall, when DE | 0.02659 | 0.3918 | 433.79 | -16.79 | 1.50 | 435.87 | -15.63 | -2.09 | -1.16 | pass |
| D fall, when DE | 0.02659 | 0.5736 | 522.28 | -12.33 | 0.75 | 522.59 | -11.16 | -0.31 | -1.17 | pass |
| D fall, when DE | 0.02659 | 0.7549 | 595.92 | -6.58 | 0.62 | 596.43 | -5.57 | -0.51 | -1.01 | pass |
| D fall, when DE | 0.02659 | 0.9936 | 680.99 | 2.58 | 0.62 | 681.37 | 3.37 | -0.38 | -0.78 | pass |
| D fall, when DE | 0.02659 | 1.308 | 779.38 | 17.04 | 0.62 | 779.95 | 17.70 | -0.57 | -0.66 | pass |
| D fall, when DE | 0.188 | 0.01631 | 178.11 | -0.36 | 0.75 | 169.77 | 4.52 | 8.34 | -4.87 | FAIL: hold -4.87 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.188 | 0.04337 | 191.77 | -4.67 | -0.25 | 182.83 | -0.42 | 8.94 | -4.26 | FAIL: hold -4.26 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.188 | 0.09017 | 220.97 | -7.89 | -0.38 | 212.96 | -3.04 | 8.01 | -4.85 | FAIL: hold -4.85 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.188 | 0.147 | 261.54 | -5.91 | -1.00 | 253.81 | -0.94 | 7.72 | -4.98 | FAIL: hold -4.98 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.188 | 0.2402 | 324.58 | -1.18 | -0.62 | 317.99 | 4.74 | 6.60 | -5.92 | FAIL: hold -5.92 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.188 | 0.3918 | 411.39 | 3.39 | -0.88 | 405.12 | 7.87 | 6.27 | -4.48 | FAIL: hold -4.48 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.188 | 0.5736 | 499.60 | 7.79 | -1.50 | 491.56 | 12.31 | 8.04 | -4.51 | FAIL: hold -4.51 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.188 | 0.7549 | 573.01 | 13.11 | -0.75 | 565.65 | 18.15 | 7.36 | -5.04 | FAIL: hold -5.04 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.188 | 0.9936 | 658.12 | 21.73 | 0.00 | 651.54 | 27.29 | 6.58 | -5.56 | FAIL: hold -5.56 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.188 | 1.308 | 756.88 | 35.66 | 0.62 | 751.05 | 41.80 | 5.83 | -6.14 | FAIL: hold -6.14 ps from the equal-slack point, bound 2.09 ps |
| D fall, when DE | 0.866 | 0.01631 | 166.55 | 12.18 | 1.62 | 159.88 | 18.38 | 6.67 | -6.20 | FAIL: hold -6.20 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.866 | 0.04337 | 180.17 | 7.92 | 0.62 | 172.77 | 13.52 | 7.40 | -5.60 | FAIL: hold -5.60 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.866 | 0.09017 | 209.10 | 4.64 | 0.38 | 202.37 | 10.62 | 6.73 | -5.97 | FAIL: hold -5.97 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.866 | 0.147 | 249.57 | 6.85 | 0.00 | 243.29 | 13.04 | 6.28 | -6.19 | FAIL: hold -6.19 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.866 | 0.2402 | 312.67 | 12.38 | 1.12 | 308.10 | 19.85 | 4.56 | -7.47 | FAIL: hold -7.47 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.866 | 0.3918 | 399.07 | 18.23 | 1.88 | 396.18 | 25.68 | 2.89 | -7.45 | FAIL: hold -7.45 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.866 | 0.5736 | 486.66 | 23.41 | 1.38 | 482.65 | 31.40 | 4.01 | -7.99 | FAIL: hold -7.99 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.866 | 0.7549 | 559.68 | 28.41 | 1.50 | 556.06 | 36.81 | 3.62 | -8.41 | FAIL: hold -8.41 ps from the equal-slack point, bound 2.00 ps |
| D fall, when DE | 0.866 | 0.9936 | 644.72 | 36.13 | -0.12 | 640.05 | 42.55 | 4.67 | -6.42 | FAIL: hold -6.42 ps from the equal-slack point, bound 2.13 ps |
| D fall, when DE | 0.866 | 1.308 | 743.78 | 48.29 | -2.25 | 737.20 | 51.70 | 6.57 | -3.42 | FAIL: hold -3.42 ps from the equal-slack point, bound 2.59 ps |
| DE rise | 0.02659 | 0.01631 | 228.95 | -57.99 | 0.62 | 227.77 | -56.48 | 1.17 | -1.52 | pass |
| DE rise | 0.02659 | 0.04337 | 237.59 | -69.46 | 0.75 | 237.38 | -68.12 | 0.22 | -1.34 | pass |
| DE rise | 0.02659 | 0.09017 | 249.68 | -88.71 | 0.25 | 248.87 | -87.88 | 0.82 | -0.82 | pass |
| DE rise | 0.02659 | 0.147 | 262.64 | -105.41 | -2.50 | 259.24 | -107.51 | 3.40 | 2.10 | pass |
| DE rise | 0.02659 | 0.2402 | 286.79 | -118.64 | 0.50 | 286.90 | -117.60 | -0.11 | -1.05 | pass |
| DE rise | 0.02659 | 0.3918 | 322.05 | -129.26 | 0.88 | 322.58 | -128.17 | -0.53 | -1.10 | pass |
| DE rise | 0.02659 | 0.5736 | 354.32 | -141.06 | 0.50 | 353.98 | -139.77 | 0.34 | -1.29 | pass |
| DE rise | 0.02659 | 0.7549 | 377.61 | -152.75 | 0.50 | 377.36 | -151.39 | 0.25 | -1.36 | pass |
| DE rise | 0.02659 | 0.9936 | 400.69 | -168.40 | 0.62 | 400.39 | -166.86 | 0.30 | -1.54 | pass |
| DE rise | 0.02659 | 1.308 | 425.04 | -192.22 | 0.62 | 422.42 | -188.08 | 2.61 | -4.14 | pass |
| DE rise | 0.188 | 0.01631 | 204.60 | -38.48 | 1.00 | 198.36 | -33.89 | 6.24 | -4.60 | FAIL: hold -4.60 ps from the equal-slack point, bound 2.00 ps |
| DE rise | 0.188 | 0.04337 | 213.05 | -49.84 | 1.25 | 207.72 | -45.53 | 5.33 | -4.30 | FAIL: hold -4.30 ps from the equal-slack point, bound 2.28 ps |
| DE rise | 0.188 | 0.09017 | 224.77 | -68.74 | 0.75 | 219.63 | -65.12 | 5.14 | -3.62 | FAIL: hold -3.62 ps from the equal-slack point, bound 3.26 ps |
| DE rise | 0.188 | 0.147 | 238.55 | -84.47 | -2.62 | 230.81 | -83.69 | 7.74 | -0.78 | pass |
| DE rise | 0.188 | 0.2402 | 264.48 | -97.34 | 1.25 | 260.25 | -92.00 | 4.24 | -5.34 | FAIL: hold -5.34 ps from the equal-slack point, bound 4.60 ps |
| DE rise | 0.188 | 0.3918 | 300.31 | -109.28 | 0.75 | 295.04 | -103.46 | 5.27 | -5.82 | FAIL: hold -5.82 ps from the equal-slack point, bound 5.17 ps |
| DE rise | 0.188 | 0.5736 | 332.30 | -121.81 | -0.12 | 325.56 | -115.69 | 6.74 | -6.12 | FAIL: hold -6.12 ps from the equal-slack point, bound 5.78 ps |
| DE rise | 0.188 | 0.7549 | 355.46 | -133.99 | -0.12 | 348.58 | -127.67 | 6.88 | -6.33 | pass |
| DE rise | 0.188 | 0.9936 | 379.80 | -151.33 | -0.12 | 371.69 | -143.56 | 8.11 | -7.77 | FAIL: hold -7.77 ps from the equal-slack point, bound 7.18 ps |
| DE rise | 0.188 | 1.308 | 406.78 | -178.07 | -0.12 | 399.21 | -170.54 | 7.57 | -7.53 | pass |
| DE rise | 0.866 | 0.01631 | 179.17 | -15.19 | 1.00 | 170.98 | -7.52 | 8.19 | -7.67 | FAIL: hold -7.67 ps from the equal-slack point, bound 2.00 ps |
| DE rise | 0.866 | 0.04337 | 187.29 | -26.29 | 1.25 | 180.05 | -18.95 | 7.24 | -7.34 | FAIL: hold -7.34 ps from the equal-slack point, bound 2.00 ps |
| DE rise | 0.866 | 0.09017 | 198.05 | -44.43 | 0.75 | 189.95 | -36.80 | 8.10 | -7.62 | FAIL: hold -7.62 ps from the equal-slack point, bound 2.00 ps |
| DE rise | 0.866 | 0.147 | 212.17 | -59.54 | -2.25 | 200.67 | -55.58 | 11.49 | -3.96 | FAIL: setup +11.49 ps from the equal-slack point, bound 10.03 ps; hold -3.96 ps from the equal-slack point, bound 2.78 ps |
| DE rise | 0.866 | 0.2402 | 240.66 | -73.61 | 1.00 | 232.76 | -66.24 | 7.90 | -7.36 | FAIL: hold -7.36 ps from the equal-slack point, bound 3.31 ps |
| DE rise | 0.866 | 0.3918 | 280.88 | -90.71 | 0.88 | 274.80 | -84.45 | 6.08 | -6.27 | FAIL: hold -6.27 ps from the equal-slack point, bound 4.22 ps |
| DE rise | 0.866 | 0.5736 | 317.92 | -109.96 | 0.00 | 311.68 | -104.57 | 6.24 | -5.39 | FAIL: hold -5.39 ps from the equal-slack point, bound 5.23 ps |
| DE rise | 0.866 | 0.7549 | 345.95 | -128.35 | -0.25 | 341.25 | -124.50 | 4.70 | -3.85 | pass |
| DE rise | 0.866 | 0.9936 | 376.01 | -152.77 | -0.38 | 371.98 | -149.52 | 4.03 | -3.26 | pass |
| DE rise | 0.866 | 1.308 | 406.86 | -184.86 | -0.38 | 402.88 | -181.87 | 3.98 | -2.99 | pass |
| DE fall | 0.02659 | 0.01631 | 186.83 | -15.42 | 0.38 | 185.00 | -14.00 | 1.83 | -1.42 | pass |
| DE fall | 0.02659 | 0.04337 | 201.42 | -19.34 | -0.12 | 199.53 | -18.47 | 1.89 | -0.88 | pass |
| DE fall | 0.02659 | 0.09017 | 228.40 | -23.14 | 0.00 | 226.40 | -22.10 | 1.99 | -1.04 | pass |
| DE fall | 0.02659 | 0.147 | 263.47 | -23.51 | 0.12 | 262.07 | -22.18 | 1.39 | -1.33 | pass |
| DE fall | 0.02659 | 0.2402 | 318.49 | -21.97 | 0.62 | 317.99 | -20.26 | 0.49 | -1.71 | pass |
| DE fall | 0.02659 | 0.3918 | 396.94 | -19.35 | 1.12 | 397.82 | -17.93 | -0.88 | -1.43 | pass |
| DE fall | 0.02659 | 0.5736 | 479.51 | -15.80 | 0.50 | 479.24 | -14.51 | 0.27 | -1.28 | pass |
| DE fall | 0.02659 | 0.7549 | 550.12 | -11.27 | 0.50 | 549.88 | -10.12 | 0.24 | -1.15 | pass |
| DE fall | 0.02659 | 0.9936 | 630.21 | -1.88 | 0.62 | 632.92 | -2.83 | -2.71 | 0.95 | pass |
| DE fall | 0.02659 | 1.308 | 718.39 | 17.11 | 0.50 | 718.19 | 18.19 | 0.19 | -1.08 | pass |
| DE fall | 0.188 | 0.01631 | 169.63 | 0.48 | 1.00 | 162.38 | 6.13 | 7.25 | -5.65 | FAIL: hold -5.65 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.188 | 0.04337 | 184.44 | -3.56 | 0.62 | 176.84 | 2.09 | 7.60 | -5.65 | FAIL: hold -5.65 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.188 | 0.09017 | 211.79 | -7.62 | 0.50 | 203.71 | -1.54 | 8.08 | -6.08 | FAIL: hold -6.08 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.188 | 0.147 | 246.75 | -7.99 | 0.12 | 239.03 | -1.47 | 7.72 | -6.51 | FAIL: hold -6.51 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.188 | 0.2402 | 300.98 | -5.51 | -0.62 | 294.32 | 0.32 | 6.66 | -5.83 | FAIL: hold -5.83 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.188 | 0.3918 | 378.71 | -1.70 | -0.88 | 372.88 | 2.38 | 5.83 | -4.07 | FAIL: hold -4.07 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.188 | 0.5736 | 460.24 | 2.98 | -1.38 | 453.55 | 6.30 | 6.69 | -3.32 | FAIL: hold -3.32 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.188 | 0.7549 | 528.72 | 9.51 | -1.12 | 524.41 | 11.16 | 4.31 | -1.65 | pass |
| DE fall | 0.188 | 0.9936 | 606.46 | 20.84 | -0.75 | 600.70 | 24.70 | 5.75 | -3.87 | FAIL: hold -3.87 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.188 | 1.308 | 693.50 | 40.57 | -0.25 | 686.98 | 45.98 | 6.52 | -5.42 | FAIL: hold -5.42 ps from the equal-slack point, bound 2.30 ps |
| DE fall | 0.866 | 0.01631 | 171.10 | 7.38 | 1.12 | 168.98 | 10.73 | 2.11 | -3.36 | FAIL: hold -3.36 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.866 | 0.04337 | 186.30 | 2.73 | 0.88 | 183.81 | 5.81 | 2.49 | -3.08 | FAIL: hold -3.08 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.866 | 0.09017 | 213.96 | -2.29 | 0.62 | 212.06 | 0.31 | 1.90 | -2.60 | FAIL: hold -2.60 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.866 | 0.147 | 247.54 | -2.00 | 0.50 | 247.07 | -0.68 | 0.47 | -1.32 | pass |
| DE fall | 0.866 | 0.2402 | 297.93 | 4.14 | 0.75 | 299.76 | 3.76 | -1.82 | 0.38 | pass |
| DE fall | 0.866 | 0.3918 | 369.63 | 14.47 | 1.62 | 367.42 | 20.42 | 2.21 | -5.95 | FAIL: hold -5.95 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.866 | 0.5736 | 444.03 | 26.82 | 1.62 | 436.63 | 38.88 | 7.41 | -12.05 | FAIL: hold -12.05 ps from the equal-slack point, bound 2.00 ps |
| DE fall | 0.866 | 0.7549 | 505.26 | 40.98 | 2.25 | 500.56 | 51.56 | 4.70 | -10.58 | FAIL: hold -10.58 ps from the equal-slack point, bound 2.58 ps |
| DE fall | 0.866 | 0.9936 | 578.10 | 57.49 | 2.62 | 574.85 | 67.60 | 3.25 | -10.10 | FAIL: hold -10.10 ps from the equal-slack point, bound 3.38 ps |
| DE fall | 0.866 | 1.308 | 664.52 | 78.41 | 2.12 | 661.24 | 87.99 | 3.28 | -9.58 | FAIL: hold -9.58 ps from the equal-slack point, bound 4.40 ps |

57 of 120 unseen pairs pass. 10830 transients in 48 sessions, 1283 s.
