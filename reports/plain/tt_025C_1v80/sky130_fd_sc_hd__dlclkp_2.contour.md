# Contour of sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:08 UTC, on netlist sky130_fd_sc_hd__dlclkp_2.sp (sha256 545b5d11a4da692d).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| GATE | alone | fall | 0.01 | 0.01 | 111.58 | -37.23 | 146.59 | -2.22 | 35.01 | 7 of 7 |
| GATE | alone | fall | 0.01 | 0.5 | 264.92 | -118.98 | 390.06 | 6.16 | 125.14 | 7 of 7 |
| GATE | alone | fall | 0.01 | 1.5 | 477.75 | -149.69 | 682.84 | 55.40 | 205.09 | 7 of 7 |
| GATE | alone | fall | 0.5 | 0.01 | 39.56 | -36.53 | 107.93 | 31.84 | 68.37 | 7 of 7 |
| GATE | alone | fall | 0.5 | 0.5 | 195.94 | -97.80 | 342.76 | 49.01 | 146.81 | 7 of 7 |
| GATE | alone | fall | 0.5 | 1.5 | 412.76 | -118.98 | 632.88 | 101.14 | 220.12 | 7 of 7 |
| GATE | alone | fall | 1.5 | 0.01 | 32.07 | -96.07 | 132.49 | 4.35 | 100.42 | 7 of 7 |
| GATE | alone | fall | 1.5 | 0.5 | 191.59 | -151.53 | 366.59 | 23.47 | 175.00 | 7 of 7 |
| GATE | alone | fall | 1.5 | 1.5 | 407.96 | -166.41 | 651.04 | 76.66 | 243.08 | 7 of 7 |
| GATE | alone | rise | 0.01 | 0.01 | 89.73 | -89.36 | 126.54 | -52.55 | 36.81 | 7 of 7 |
| GATE | alone | rise | 0.01 | 0.5 | 175.64 | -236.92 | 291.86 | -120.70 | 116.22 | 7 of 7 |
| GATE | alone | rise | 0.01 | 1.5 | 217.67 | -435.29 | 409.01 | -243.95 | 191.34 | 7 of 7 |
| GATE | alone | rise | 0.5 | 0.01 | 70.23 | -26.27 | 94.61 | -1.88 | 24.39 | 7 of 7 |
| GATE | alone | rise | 0.5 | 0.5 | 144.82 | -180.60 | 246.85 | -78.57 | 102.04 | 7 of 7 |
| GATE | alone | rise | 0.5 | 1.5 | 177.43 | -392.74 | 362.36 | -207.81 | 184.93 | 7 of 7 |
| GATE | alone | rise | 1.5 | 0.01 | 176.62 | -22.33 | 179.46 | -19.49 | 2.84 | 7 of 7 |
| GATE | alone | rise | 1.5 | 0.5 | 248.16 | -179.85 | 309.08 | -118.93 | 60.92 | 7 of 7 |
| GATE | alone | rise | 1.5 | 1.5 | 278.56 | -393.07 | 423.41 | -248.22 | 144.84 | 7 of 7 |

1932 of the transients ran on 126 rays (15.3 a ray).

2548 transients in 18 ngspice sessions.
