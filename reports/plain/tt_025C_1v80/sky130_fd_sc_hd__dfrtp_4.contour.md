# Contour of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:08 UTC, on netlist sky130_fd_sc_hd__dfrtp_4.sp (sha256 eb608b042ef14df8).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| D | RESET_B high | fall | 0.01 | 0.01 | 81.40 | -22.84 | 107.13 | 2.90 | 25.73 | 7 of 7 |
| D | RESET_B high | fall | 0.01 | 0.5 | 286.36 | -94.28 | 402.05 | 21.40 | 115.68 | 7 of 7 |
| D | RESET_B high | fall | 0.01 | 1.5 | 550.56 | -100.76 | 737.93 | 86.62 | 187.38 | 7 of 7 |
| D | RESET_B high | fall | 0.5 | 0.01 | 15.61 | -5.39 | 68.12 | 47.12 | 52.52 | 7 of 7 |
| D | RESET_B high | fall | 0.5 | 0.5 | 217.31 | -67.59 | 356.09 | 71.20 | 138.79 | 7 of 7 |
| D | RESET_B high | fall | 0.5 | 1.5 | 484.72 | -72.43 | 686.54 | 129.40 | 201.83 | 7 of 7 |
| D | RESET_B high | fall | 1.5 | 0.01 | 5.45 | -45.07 | 85.60 | 35.08 | 80.15 | 7 of 7 |
| D | RESET_B high | fall | 1.5 | 0.5 | 204.85 | -104.49 | 370.67 | 61.32 | 165.81 | 7 of 7 |
| D | RESET_B high | fall | 1.5 | 1.5 | 472.41 | -108.95 | 707.91 | 126.55 | 235.50 | 7 of 7 |
| D | RESET_B high | rise | 0.01 | 0.01 | 37.71 | -39.96 | 67.18 | -10.49 | 29.47 | 7 of 7 |
| D | RESET_B high | rise | 0.01 | 0.5 | 123.27 | -228.40 | 251.80 | -99.87 | 128.53 | 7 of 7 |
| D | RESET_B high | rise | 0.01 | 1.5 | 151.47 | -450.18 | 362.50 | -239.15 | 211.03 | 7 of 7 |
| D | RESET_B high | rise | 0.5 | 0.01 | 10.57 | 25.40 | 27.47 | 42.30 | 16.91 | 7 of 7 |
| D | RESET_B high | rise | 0.5 | 0.5 | 78.59 | -166.28 | 191.87 | -53.00 | 113.28 | 7 of 7 |
| D | RESET_B high | rise | 0.5 | 1.5 | 93.23 | -410.32 | 299.95 | -203.60 | 206.72 | 7 of 7 |
| D | RESET_B high | rise | 1.5 | 0.01 | 43.94 | 35.29 | 55.76 | 47.11 | 11.82 | 7 of 7 |
| D | RESET_B high | rise | 1.5 | 0.5 | 106.83 | -153.48 | 201.47 | -58.85 | 94.63 | 7 of 7 |
| D | RESET_B high | rise | 1.5 | 1.5 | 116.94 | -400.12 | 303.85 | -213.21 | 186.91 | 7 of 7 |

1932 of the transients ran on 126 rays (15.3 a ray).

2548 transients in 18 ngspice sessions.
