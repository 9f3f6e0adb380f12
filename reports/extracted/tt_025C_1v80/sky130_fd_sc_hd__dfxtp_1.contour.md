# Contour of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour characterise at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:08 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 c9984d4d188e1f16).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| D | alone | fall | 0.01 | 0.01 | 114.17 | -31.27 | 164.59 | 19.15 | 50.42 | 7 of 7 |
| D | alone | fall | 0.01 | 0.5 | 335.75 | -126.11 | 496.74 | 34.88 | 161.00 | 7 of 7 |
| D | alone | fall | 0.01 | 1.5 | 667.09 | -164.58 | 919.25 | 87.59 | 252.17 | 7 of 7 |
| D | alone | fall | 0.5 | 0.01 | 8.05 | 24.53 | 86.45 | 102.93 | 78.40 | 7 of 7 |
| D | alone | fall | 0.5 | 0.5 | 224.85 | -64.45 | 412.16 | 122.85 | 187.31 | 7 of 7 |
| D | alone | fall | 0.5 | 1.5 | 552.08 | -101.73 | 832.91 | 179.11 | 280.83 | 7 of 7 |
| D | alone | fall | 1.5 | 0.01 | -62.26 | 25.22 | 54.60 | 142.08 | 116.86 | 7 of 7 |
| D | alone | fall | 1.5 | 0.5 | 153.16 | -61.36 | 377.12 | 162.61 | 223.97 | 7 of 7 |
| D | alone | fall | 1.5 | 1.5 | 475.83 | -98.91 | 798.84 | 224.11 | 323.01 | 7 of 7 |
| D | alone | rise | 0.01 | 0.01 | 73.25 | -33.26 | 105.27 | -1.24 | 32.02 | 7 of 7 |
| D | alone | rise | 0.01 | 0.5 | 183.44 | -236.57 | 328.02 | -91.99 | 144.58 | 7 of 7 |
| D | alone | rise | 0.01 | 1.5 | 254.59 | -496.77 | 513.05 | -238.31 | 258.46 | 7 of 7 |
| D | alone | rise | 0.5 | 0.01 | 0.28 | 67.32 | 23.62 | 90.66 | 23.34 | 7 of 7 |
| D | alone | rise | 0.5 | 0.5 | 98.53 | -140.32 | 229.65 | -9.20 | 131.12 | 7 of 7 |
| D | alone | rise | 0.5 | 1.5 | 154.25 | -423.83 | 411.19 | -166.88 | 256.94 | 7 of 7 |
| D | alone | rise | 1.5 | 0.01 | -6.03 | 129.15 | 15.07 | 150.25 | 21.10 | 7 of 7 |
| D | alone | rise | 1.5 | 0.5 | 86.35 | -76.50 | 194.10 | 31.25 | 107.75 | 7 of 7 |
| D | alone | rise | 1.5 | 1.5 | 135.74 | -363.16 | 366.58 | -132.32 | 230.84 | 7 of 7 |

1932 of the transients ran on 126 rays (15.3 a ray).

2548 transients in 18 ngspice sessions.
