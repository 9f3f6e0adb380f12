# Contour of sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:08 UTC, on netlist sky130_fd_sc_hd__dlxtp_1.sp (sha256 0bdd7fa12e2f34f3).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| D | alone | fall | 0.01 | 0.01 | 36.22 | -136.02 | 126.26 | -45.98 | 90.04 | 7 of 7 |
| D | alone | fall | 0.01 | 0.5 | 183.70 | -182.65 | 331.32 | -35.03 | 147.62 | 7 of 7 |
| D | alone | fall | 0.01 | 1.5 | 352.15 | -167.89 | 549.43 | 29.39 | 197.28 | 7 of 7 |
| D | alone | fall | 0.5 | 0.01 | -120.30 | -44.71 | 2.19 | 77.79 | 122.50 | 7 of 7 |
| D | alone | fall | 0.5 | 0.5 | 24.19 | -90.41 | 205.61 | 91.01 | 181.42 | 7 of 7 |
| D | alone | fall | 0.5 | 1.5 | 188.58 | -73.57 | 420.59 | 158.44 | 232.01 | 7 of 7 |
| D | alone | fall | 1.5 | 0.01 | -288.22 | 47.42 | -128.27 | 207.36 | 159.94 | 7 of 7 |
| D | alone | fall | 1.5 | 0.5 | -146.62 | 2.12 | 73.69 | 222.42 | 220.31 | 7 of 7 |
| D | alone | fall | 1.5 | 1.5 | 14.16 | 20.94 | 286.02 | 292.79 | 271.86 | 7 of 7 |
| D | alone | rise | 0.01 | 0.01 | 142.31 | -28.30 | 162.21 | -8.40 | 19.90 | 7 of 7 |
| D | alone | rise | 0.01 | 0.5 | 188.38 | -177.78 | 236.10 | -130.06 | 47.72 | 7 of 7 |
| D | alone | rise | 0.01 | 1.5 | 174.16 | -346.25 | 288.70 | -231.70 | 114.55 | 7 of 7 |
| D | alone | rise | 0.5 | 0.01 | 69.18 | 126.64 | 75.01 | 132.47 | 5.84 | 7 of 7 |
| D | alone | rise | 0.5 | 0.5 | 110.64 | -19.25 | 128.30 | -1.59 | 17.66 | 7 of 7 |
| D | alone | rise | 0.5 | 1.5 | 95.41 | -183.76 | 169.18 | -109.99 | 73.76 | 7 of 7 |
| D | alone | rise | 1.5 | 0.01 | 33.50 | 294.56 | 33.50 | 294.56 | 0.00 | 7 of 7 |
| D | alone | rise | 1.5 | 0.5 | 66.55 | 150.88 | 66.55 | 150.88 | 0.00 | 7 of 7 |
| D | alone | rise | 1.5 | 1.5 | 47.12 | -10.04 | 73.22 | 16.06 | 26.10 | 7 of 7 |

1743 of the transients ran on 126 rays (13.8 a ray).

2359 transients in 18 ngspice sessions.
