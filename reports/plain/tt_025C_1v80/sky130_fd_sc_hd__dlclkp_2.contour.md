# Contour of sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at 0fa5094, ngspice 45, 8 cores, 2026-12-23 07:40 UTC, on netlist sky130_fd_sc_hd__dlclkp_2.sp (sha256 545b5d11a4da692d).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| GATE | alone | fall | 0.01 | 0.01 | 111.58 | -37.23 | 146.59 | -2.22 | 35.01 | 7 of 7 |
| GATE | alone | fall | 0.01 | 0.0707 | 133.96 | -54.20 | 181.15 | -7.01 | 47.19 | 1 of 1 |
| GATE | alone | fall | 0.01 | 0.188 | 173.13 | -81.06 | 249.61 | -4.58 | 76.48 | 1 of 1 |
| GATE | alone | fall | 0.01 | 0.307 | 211.00 | -99.23 | 309.28 | -0.94 | 98.29 | 1 of 1 |
| GATE | alone | fall | 0.01 | 0.5 | 264.92 | -118.98 | 390.06 | 6.16 | 125.14 | 7 of 7 |
| GATE | alone | fall | 0.01 | 0.866 | 351.93 | -139.17 | 513.21 | 22.11 | 161.28 | 1 of 1 |
| GATE | alone | fall | 0.01 | 1.5 | 477.75 | -149.69 | 682.84 | 55.40 | 205.09 | 7 of 7 |
| GATE | alone | fall | 0.5 | 0.01 | 39.56 | -36.53 | 107.93 | 31.84 | 68.37 | 7 of 7 |
| GATE | alone | fall | 0.5 | 0.0707 | 62.32 | -51.34 | 143.09 | 29.43 | 80.77 | 1 of 1 |
| GATE | alone | fall | 0.5 | 0.188 | 102.41 | -70.87 | 207.87 | 34.59 | 105.46 | 1 of 1 |
| GATE | alone | fall | 0.5 | 0.307 | 140.96 | -83.50 | 264.56 | 40.09 | 123.59 | 1 of 1 |
| GATE | alone | fall | 0.5 | 0.5 | 195.94 | -97.80 | 342.76 | 49.01 | 146.81 | 7 of 7 |
| GATE | alone | fall | 0.5 | 0.866 | 284.74 | -112.76 | 464.03 | 66.53 | 179.29 | 1 of 1 |
| GATE | alone | fall | 0.5 | 1.5 | 412.76 | -118.98 | 632.88 | 101.14 | 220.12 | 7 of 7 |
| GATE | alone | fall | 1.5 | 0.01 | 32.07 | -96.07 | 132.49 | 4.35 | 100.42 | 7 of 7 |
| GATE | alone | fall | 1.5 | 0.0707 | 56.30 | -109.36 | 168.67 | 3.01 | 112.37 | 1 of 1 |
| GATE | alone | fall | 1.5 | 0.188 | 97.95 | -127.94 | 234.16 | 8.26 | 136.21 | 1 of 1 |
| GATE | alone | fall | 1.5 | 0.307 | 137.05 | -139.64 | 290.50 | 13.81 | 153.45 | 1 of 1 |
| GATE | alone | fall | 1.5 | 0.5 | 191.59 | -151.53 | 366.59 | 23.47 | 175.00 | 7 of 7 |
| GATE | alone | fall | 1.5 | 0.866 | 279.88 | -162.88 | 484.71 | 41.95 | 204.83 | 1 of 1 |
| GATE | alone | fall | 1.5 | 1.5 | 407.96 | -166.41 | 651.04 | 76.66 | 243.08 | 7 of 7 |
| GATE | alone | rise | 0.01 | 0.01 | 89.73 | -89.36 | 126.54 | -52.55 | 36.81 | 7 of 7 |
| GATE | alone | rise | 0.01 | 0.0707 | 106.36 | -111.26 | 156.51 | -61.11 | 50.15 | 1 of 1 |
| GATE | alone | rise | 0.01 | 0.188 | 133.86 | -150.03 | 207.41 | -76.48 | 73.55 | 1 of 1 |
| GATE | alone | rise | 0.01 | 0.307 | 153.61 | -186.11 | 246.00 | -93.72 | 92.39 | 1 of 1 |
| GATE | alone | rise | 0.01 | 0.5 | 175.64 | -236.92 | 291.86 | -120.70 | 116.22 | 7 of 7 |
| GATE | alone | rise | 0.01 | 0.866 | 200.37 | -318.46 | 350.30 | -168.53 | 149.93 | 1 of 1 |
| GATE | alone | rise | 0.01 | 1.5 | 217.67 | -435.29 | 409.01 | -243.95 | 191.34 | 7 of 7 |
| GATE | alone | rise | 0.5 | 0.01 | 70.23 | -26.27 | 94.61 | -1.88 | 24.39 | 7 of 7 |
| GATE | alone | rise | 0.5 | 0.0707 | 85.79 | -49.17 | 119.81 | -15.16 | 34.02 | 1 of 1 |
| GATE | alone | rise | 0.5 | 0.188 | 108.82 | -88.92 | 165.53 | -32.21 | 56.72 | 1 of 1 |
| GATE | alone | rise | 0.5 | 0.307 | 125.64 | -126.99 | 202.43 | -50.20 | 76.79 | 1 of 1 |
| GATE | alone | rise | 0.5 | 0.5 | 144.82 | -180.60 | 246.85 | -78.57 | 102.04 | 7 of 7 |
| GATE | alone | rise | 0.5 | 0.866 | 165.67 | -267.42 | 304.40 | -128.70 | 138.73 | 1 of 1 |
| GATE | alone | rise | 0.5 | 1.5 | 177.43 | -392.74 | 362.36 | -207.81 | 184.93 | 7 of 7 |
| GATE | alone | rise | 1.5 | 0.01 | 176.62 | -22.33 | 179.46 | -19.49 | 2.84 | 7 of 7 |
| GATE | alone | rise | 1.5 | 0.0707 | 191.67 | -46.36 | 197.48 | -40.55 | 5.82 | 1 of 1 |
| GATE | alone | rise | 1.5 | 0.188 | 213.62 | -87.99 | 231.34 | -70.26 | 17.72 | 1 of 1 |
| GATE | alone | rise | 1.5 | 0.307 | 229.69 | -126.18 | 265.32 | -90.55 | 35.63 | 1 of 1 |
| GATE | alone | rise | 1.5 | 0.5 | 248.16 | -179.85 | 309.08 | -118.93 | 60.92 | 7 of 7 |
| GATE | alone | rise | 1.5 | 0.866 | 268.14 | -266.62 | 365.73 | -169.03 | 97.59 | 1 of 1 |
| GATE | alone | rise | 1.5 | 1.5 | 278.56 | -393.07 | 423.41 | -248.22 | 144.84 | 7 of 7 |

2292 of the transients ran on 150 rays (15.3 a ray).

3724 transients in 42 ngspice sessions.
