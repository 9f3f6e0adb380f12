# Contour of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:08 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| D | alone | fall | 0.01 | 0.01 | 83.44 | -20.35 | 106.63 | 2.84 | 23.19 | 7 of 7 |
| D | alone | fall | 0.01 | 0.5 | 287.01 | -88.37 | 398.77 | 23.39 | 111.76 | 7 of 7 |
| D | alone | fall | 0.01 | 1.5 | 547.67 | -89.18 | 730.15 | 93.30 | 182.48 | 7 of 7 |
| D | alone | fall | 0.5 | 0.01 | 15.61 | -3.13 | 66.33 | 47.59 | 50.72 | 7 of 7 |
| D | alone | fall | 0.5 | 0.5 | 216.45 | -63.56 | 351.67 | 71.66 | 135.22 | 7 of 7 |
| D | alone | fall | 0.5 | 1.5 | 481.65 | -66.08 | 679.40 | 131.67 | 197.75 | 7 of 7 |
| D | alone | fall | 1.5 | 0.01 | 5.58 | -42.87 | 83.67 | 35.22 | 78.08 | 7 of 7 |
| D | alone | fall | 1.5 | 0.5 | 204.18 | -101.24 | 366.07 | 60.65 | 161.89 | 7 of 7 |
| D | alone | fall | 1.5 | 1.5 | 469.73 | -104.03 | 699.99 | 126.22 | 230.26 | 7 of 7 |
| D | alone | rise | 0.01 | 0.01 | 35.85 | -37.98 | 64.28 | -9.55 | 28.43 | 7 of 7 |
| D | alone | rise | 0.01 | 0.5 | 120.15 | -226.83 | 247.70 | -99.28 | 127.55 | 7 of 7 |
| D | alone | rise | 0.01 | 1.5 | 146.31 | -449.76 | 356.06 | -240.01 | 209.75 | 7 of 7 |
| D | alone | rise | 0.5 | 0.01 | 9.31 | 25.74 | 25.62 | 42.05 | 16.31 | 7 of 7 |
| D | alone | rise | 0.5 | 0.5 | 76.31 | -166.50 | 188.61 | -54.21 | 112.30 | 7 of 7 |
| D | alone | rise | 0.5 | 1.5 | 89.07 | -412.60 | 294.74 | -206.93 | 205.67 | 7 of 7 |
| D | alone | rise | 1.5 | 0.01 | 43.16 | 34.05 | 54.83 | 45.72 | 11.67 | 7 of 7 |
| D | alone | rise | 1.5 | 0.5 | 105.49 | -156.41 | 200.75 | -61.15 | 95.26 | 7 of 7 |
| D | alone | rise | 1.5 | 1.5 | 114.50 | -406.10 | 302.23 | -218.37 | 187.73 | 7 of 7 |

1932 of the transients ran on 126 rays (15.3 a ray).

2548 transients in 18 ngspice sessions.
