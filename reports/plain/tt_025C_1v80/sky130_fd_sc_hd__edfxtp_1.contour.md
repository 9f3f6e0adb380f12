# Contour of sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:08 UTC, on netlist sky130_fd_sc_hd__edfxtp_1.sp (sha256 b423c736b79a3d32).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| D | DE high | fall | 0.01 | 0.01 | 169.90 | -54.61 | 204.31 | -20.19 | 34.41 | 7 of 7 |
| D | DE high | fall | 0.01 | 0.5 | 359.92 | -155.16 | 495.85 | -19.23 | 135.93 | 7 of 7 |
| D | DE high | fall | 0.01 | 1.5 | 620.27 | -199.31 | 841.32 | 21.74 | 221.05 | 7 of 7 |
| D | DE high | fall | 0.5 | 0.01 | 99.21 | -37.23 | 155.62 | 19.18 | 56.41 | 7 of 7 |
| D | DE high | fall | 0.5 | 0.5 | 289.79 | -131.37 | 447.22 | 26.06 | 157.43 | 7 of 7 |
| D | DE high | fall | 0.5 | 1.5 | 553.83 | -178.87 | 792.13 | 59.43 | 238.30 | 7 of 7 |
| D | DE high | fall | 1.5 | 0.01 | 98.60 | -75.81 | 178.35 | 3.93 | 79.75 | 7 of 7 |
| D | DE high | fall | 1.5 | 0.5 | 287.10 | -168.29 | 468.70 | 13.30 | 181.60 | 7 of 7 |
| D | DE high | fall | 1.5 | 1.5 | 549.07 | -216.83 | 816.39 | 50.49 | 267.31 | 7 of 7 |
| D | DE high | rise | 0.01 | 0.01 | 72.33 | -106.73 | 134.01 | -45.05 | 61.68 | 7 of 7 |
| D | DE high | rise | 0.01 | 0.5 | 185.00 | -289.45 | 352.24 | -122.21 | 167.24 | 7 of 7 |
| D | DE high | rise | 0.01 | 1.5 | 251.09 | -520.20 | 514.20 | -257.08 | 263.12 | 7 of 7 |
| D | DE high | rise | 0.5 | 0.01 | 51.74 | -55.32 | 97.97 | -9.08 | 46.23 | 7 of 7 |
| D | DE high | rise | 0.5 | 0.5 | 152.08 | -242.82 | 308.08 | -86.82 | 156.00 | 7 of 7 |
| D | DE high | rise | 0.5 | 1.5 | 207.83 | -493.65 | 472.46 | -229.02 | 264.63 | 7 of 7 |
| D | DE high | rise | 1.5 | 0.01 | 93.13 | -50.17 | 127.24 | -16.06 | 34.11 | 7 of 7 |
| D | DE high | rise | 1.5 | 0.5 | 189.92 | -237.79 | 325.49 | -102.22 | 135.57 | 7 of 7 |
| D | DE high | rise | 1.5 | 1.5 | 240.97 | -494.96 | 486.84 | -249.09 | 245.87 | 7 of 7 |
| DE | D high, Q low | fall | 0.01 | 0.01 | 138.61 | -67.02 | 187.98 | -17.64 | 49.37 | 7 of 7 |
| DE | D high, Q low | fall | 0.01 | 0.5 | 310.67 | -164.38 | 453.64 | -21.40 | 142.98 | 7 of 7 |
| DE | D high, Q low | fall | 0.01 | 1.5 | 550.97 | -196.01 | 772.72 | 25.75 | 221.75 | 7 of 7 |
| DE | D high, Q low | fall | 0.5 | 0.01 | 81.78 | -51.14 | 152.25 | 19.33 | 70.47 | 7 of 7 |
| DE | D high, Q low | fall | 0.5 | 0.5 | 250.63 | -143.23 | 414.21 | 20.35 | 163.58 | 7 of 7 |
| DE | D high, Q low | fall | 0.5 | 1.5 | 496.31 | -132.65 | 712.23 | 83.28 | 215.93 | 7 of 7 |
| DE | D high, Q low | fall | 1.5 | 0.01 | 118.17 | -86.15 | 194.48 | -9.84 | 76.30 | 7 of 7 |
| DE | D high, Q low | fall | 1.5 | 0.5 | 266.62 | -135.90 | 423.87 | 21.34 | 157.25 | 7 of 7 |
| DE | D high, Q low | fall | 1.5 | 1.5 | 489.75 | -124.11 | 719.19 | 105.33 | 229.44 | 7 of 7 |
| DE | D high, Q low | rise | 0.01 | 0.01 | 193.04 | -98.79 | 197.98 | -93.85 | 4.94 | 7 of 7 |
| DE | D high, Q low | rise | 0.01 | 0.5 | 242.57 | -247.36 | 348.80 | -141.13 | 106.23 | 7 of 7 |
| DE | D high, Q low | rise | 0.01 | 1.5 | 240.36 | -415.58 | 443.58 | -212.36 | 203.22 | 7 of 7 |
| DE | D high, Q low | rise | 0.5 | 0.01 | 122.53 | -69.75 | 149.31 | -42.97 | 26.78 | 7 of 7 |
| DE | D high, Q low | rise | 0.5 | 0.5 | 172.02 | -227.38 | 300.37 | -99.03 | 128.35 | 7 of 7 |
| DE | D high, Q low | rise | 0.5 | 1.5 | 204.77 | -395.35 | 409.62 | -190.49 | 204.86 | 7 of 7 |
| DE | D high, Q low | rise | 1.5 | 0.01 | 122.35 | -62.03 | 147.93 | -36.44 | 25.58 | 7 of 7 |
| DE | D high, Q low | rise | 1.5 | 0.5 | 186.39 | -236.00 | 313.76 | -108.63 | 127.37 | 7 of 7 |
| DE | D high, Q low | rise | 1.5 | 1.5 | 242.68 | -432.37 | 446.60 | -228.45 | 203.92 | 7 of 7 |
| DE | D low, Q high | fall | 0.01 | 0.01 | 138.61 | -67.02 | 151.77 | -53.85 | 13.17 | 7 of 7 |
| DE | D low, Q high | fall | 0.01 | 0.5 | 310.67 | -164.38 | 384.52 | -90.53 | 73.85 | 7 of 7 |
| DE | D low, Q high | fall | 0.01 | 1.5 | 550.97 | -196.01 | 660.97 | -86.00 | 110.00 | 7 of 7 |
| DE | D low, Q high | fall | 0.5 | 0.01 | 81.78 | -51.14 | 117.39 | -15.53 | 35.61 | 7 of 7 |
| DE | D low, Q high | fall | 0.5 | 0.5 | 250.63 | -143.23 | 344.55 | -49.31 | 93.92 | 7 of 7 |
| DE | D low, Q high | fall | 0.5 | 1.5 | 496.31 | -132.65 | 601.88 | -27.08 | 105.57 | 7 of 7 |
| DE | D low, Q high | fall | 1.5 | 0.01 | 118.17 | -86.15 | 165.30 | -39.02 | 47.13 | 7 of 7 |
| DE | D low, Q high | fall | 1.5 | 0.5 | 266.62 | -135.90 | 350.46 | -52.06 | 83.84 | 7 of 7 |
| DE | D low, Q high | fall | 1.5 | 1.5 | 489.75 | -124.11 | 593.92 | -19.94 | 104.18 | 7 of 7 |
| DE | D low, Q high | rise | 0.01 | 0.01 | 193.04 | -98.79 | 232.24 | -59.59 | 39.20 | 7 of 7 |
| DE | D low, Q high | rise | 0.01 | 0.5 | 242.57 | -247.36 | 302.60 | -187.33 | 60.03 | 7 of 7 |
| DE | D low, Q high | rise | 0.01 | 1.5 | 240.36 | -415.58 | 349.31 | -306.63 | 108.95 | 7 of 7 |
| DE | D low, Q high | rise | 0.5 | 0.01 | 122.53 | -69.75 | 177.89 | -14.40 | 55.36 | 7 of 7 |
| DE | D low, Q high | rise | 0.5 | 0.5 | 172.02 | -227.38 | 256.22 | -143.18 | 84.20 | 7 of 7 |
| DE | D low, Q high | rise | 0.5 | 1.5 | 204.77 | -395.35 | 321.41 | -278.70 | 116.64 | 7 of 7 |
| DE | D low, Q high | rise | 1.5 | 0.01 | 122.35 | -62.03 | 174.71 | -9.66 | 52.37 | 7 of 7 |
| DE | D low, Q high | rise | 1.5 | 0.5 | 186.39 | -236.00 | 268.81 | -153.59 | 82.42 | 7 of 7 |
| DE | D low, Q high | rise | 1.5 | 1.5 | 242.68 | -432.37 | 361.42 | -313.63 | 118.74 | 7 of 7 |

5796 of the transients ran on 378 rays (15.3 a ray).

8876 transients in 90 ngspice sessions.
