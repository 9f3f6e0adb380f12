# Contour of sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at acb09d4, ngspice 45, 8 cores, 2026-12-24 21:49 UTC, on netlist sky130_fd_sc_hd__dlclkp_2.sp (sha256 545b5d11a4da692d).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| GATE | alone | fall | 0.01 | 0.01 | 111.75 | -37.25 | 146.75 | -2.25 | 35.00 | 7 of 7 |
| GATE | alone | fall | 0.01 | 0.0707 | 134.00 | -54.25 | 181.20 | -7.05 | 47.20 | 1 of 1 |
| GATE | alone | fall | 0.01 | 0.188 | 173.00 | -81.00 | 249.54 | -4.46 | 76.54 | 1 of 1 |
| GATE | alone | fall | 0.01 | 0.307 | 211.25 | -99.25 | 309.54 | -0.96 | 98.29 | 1 of 1 |
| GATE | alone | fall | 0.01 | 0.5 | 265.00 | -119.00 | 390.16 | 6.16 | 125.16 | 7 of 7 |
| GATE | alone | fall | 0.01 | 0.866 | 352.00 | -139.00 | 513.22 | 22.22 | 161.22 | 1 of 1 |
| GATE | alone | fall | 0.01 | 1.5 | 477.75 | -149.50 | 682.81 | 55.56 | 205.06 | 7 of 7 |
| GATE | alone | fall | 0.5 | 0.01 | 39.50 | -36.50 | 107.91 | 31.91 | 68.41 | 7 of 7 |
| GATE | alone | fall | 0.5 | 0.0707 | 62.50 | -51.25 | 143.11 | 29.36 | 80.61 | 1 of 1 |
| GATE | alone | fall | 0.5 | 0.188 | 102.25 | -70.75 | 207.79 | 34.79 | 105.54 | 1 of 1 |
| GATE | alone | fall | 0.5 | 0.307 | 141.00 | -83.50 | 264.57 | 40.07 | 123.57 | 1 of 1 |
| GATE | alone | fall | 0.5 | 0.5 | 196.00 | -97.75 | 342.72 | 48.97 | 146.72 | 7 of 7 |
| GATE | alone | fall | 0.5 | 0.866 | 284.75 | -112.75 | 464.00 | 66.50 | 179.25 | 1 of 1 |
| GATE | alone | fall | 0.5 | 1.5 | 412.75 | -119.00 | 632.84 | 101.09 | 220.09 | 7 of 7 |
| GATE | alone | fall | 1.5 | 0.01 | 32.00 | -96.00 | 132.41 | 4.41 | 100.41 | 7 of 7 |
| GATE | alone | fall | 1.5 | 0.0707 | 56.50 | -109.25 | 168.75 | 3.00 | 112.25 | 1 of 1 |
| GATE | alone | fall | 1.5 | 0.188 | 98.00 | -128.00 | 234.29 | 8.29 | 136.29 | 1 of 1 |
| GATE | alone | fall | 1.5 | 0.307 | 137.00 | -139.75 | 290.62 | 13.87 | 153.62 | 1 of 1 |
| GATE | alone | fall | 1.5 | 0.5 | 191.50 | -151.50 | 366.51 | 23.51 | 175.01 | 7 of 7 |
| GATE | alone | fall | 1.5 | 0.866 | 279.75 | -162.75 | 484.63 | 42.13 | 204.88 | 1 of 1 |
| GATE | alone | fall | 1.5 | 1.5 | 408.00 | -166.50 | 651.07 | 76.57 | 243.07 | 7 of 7 |
| GATE | alone | rise | 0.01 | 0.01 | 89.75 | -89.25 | 126.52 | -52.48 | 36.77 | 7 of 7 |
| GATE | alone | rise | 0.01 | 0.0707 | 106.50 | -111.25 | 156.70 | -61.05 | 50.20 | 1 of 1 |
| GATE | alone | rise | 0.01 | 0.188 | 133.75 | -150.00 | 207.29 | -76.46 | 73.54 | 1 of 1 |
| GATE | alone | rise | 0.01 | 0.307 | 153.50 | -186.25 | 245.95 | -93.80 | 92.45 | 1 of 1 |
| GATE | alone | rise | 0.01 | 0.5 | 175.75 | -237.00 | 292.07 | -120.68 | 116.32 | 7 of 7 |
| GATE | alone | rise | 0.01 | 0.866 | 200.50 | -318.50 | 350.41 | -168.59 | 149.91 | 1 of 1 |
| GATE | alone | rise | 0.01 | 1.5 | 217.75 | -435.25 | 409.02 | -243.98 | 191.27 | 7 of 7 |
| GATE | alone | rise | 0.5 | 0.01 | 70.25 | -26.25 | 94.65 | -1.85 | 24.40 | 7 of 7 |
| GATE | alone | rise | 0.5 | 0.0707 | 85.75 | -49.00 | 119.69 | -15.06 | 33.94 | 1 of 1 |
| GATE | alone | rise | 0.5 | 0.188 | 109.00 | -89.00 | 165.75 | -32.25 | 56.75 | 1 of 1 |
| GATE | alone | rise | 0.5 | 0.307 | 125.75 | -127.00 | 202.47 | -50.28 | 76.72 | 1 of 1 |
| GATE | alone | rise | 0.5 | 0.5 | 145.00 | -180.50 | 247.00 | -78.50 | 102.00 | 7 of 7 |
| GATE | alone | rise | 0.5 | 0.866 | 165.75 | -267.25 | 304.34 | -128.66 | 138.59 | 1 of 1 |
| GATE | alone | rise | 0.5 | 1.5 | 177.50 | -392.75 | 362.41 | -207.84 | 184.91 | 7 of 7 |
| GATE | alone | rise | 1.5 | 0.01 | 177.00 | -22.25 | 179.65 | -19.60 | 2.65 | 7 of 7 |
| GATE | alone | rise | 1.5 | 0.0707 | 192.00 | -46.50 | 197.83 | -40.67 | 5.83 | 1 of 1 |
| GATE | alone | rise | 1.5 | 0.188 | 213.75 | -88.00 | 231.43 | -70.32 | 17.68 | 1 of 1 |
| GATE | alone | rise | 1.5 | 0.307 | 229.75 | -126.25 | 265.46 | -90.54 | 35.71 | 1 of 1 |
| GATE | alone | rise | 1.5 | 0.5 | 248.25 | -179.75 | 309.06 | -118.94 | 60.81 | 7 of 7 |
| GATE | alone | rise | 1.5 | 0.866 | 268.25 | -266.75 | 365.83 | -169.17 | 97.58 | 1 of 1 |
| GATE | alone | rise | 1.5 | 1.5 | 278.75 | -393.00 | 423.53 | -248.22 | 144.78 | 7 of 7 |

2210 of the transients ran on 150 rays (14.7 a ray).

4942 transients in 12 ngspice sessions.
