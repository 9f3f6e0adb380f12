# Contour of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at 0fa5094, ngspice 45, 8 cores, 2026-12-23 07:40 UTC, on netlist sky130_fd_sc_hd__dfrtp_4.sp (sha256 eb608b042ef14df8).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| D | RESET_B high | fall | 0.01 | 0.01 | 81.40 | -22.84 | 107.13 | 2.90 | 25.73 | 7 of 7 |
| D | RESET_B high | fall | 0.01 | 0.0707 | 108.10 | -42.60 | 149.04 | -1.67 | 40.93 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 0.188 | 162.94 | -65.99 | 236.14 | 7.21 | 73.20 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 0.307 | 214.92 | -80.40 | 307.80 | 12.48 | 92.88 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 0.5 | 286.36 | -94.28 | 402.05 | 21.40 | 115.68 | 7 of 7 |
| D | RESET_B high | fall | 0.01 | 0.866 | 397.08 | -105.17 | 544.18 | 41.93 | 147.10 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 1.14 | 467.74 | -105.90 | 633.69 | 60.05 | 165.95 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 1.5 | 550.56 | -100.76 | 737.93 | 86.62 | 187.38 | 7 of 7 |
| D | RESET_B high | fall | 0.5 | 0.01 | 15.61 | -5.39 | 68.12 | 47.12 | 52.52 | 7 of 7 |
| D | RESET_B high | fall | 0.5 | 0.0707 | 43.02 | -23.06 | 107.88 | 41.80 | 64.85 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 0.188 | 97.19 | -43.40 | 192.64 | 52.04 | 95.44 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 0.307 | 147.09 | -55.53 | 262.95 | 60.32 | 115.85 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 0.5 | 217.31 | -67.59 | 356.09 | 71.20 | 138.79 | 7 of 7 |
| D | RESET_B high | fall | 0.5 | 0.866 | 327.83 | -76.87 | 495.78 | 91.07 | 167.95 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 1.14 | 399.67 | -77.28 | 583.02 | 106.07 | 183.35 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 1.5 | 484.72 | -72.43 | 686.54 | 129.40 | 201.83 | 7 of 7 |
| D | RESET_B high | fall | 1.5 | 0.01 | 5.45 | -45.07 | 85.60 | 35.08 | 80.15 | 7 of 7 |
| D | RESET_B high | fall | 1.5 | 0.0707 | 33.20 | -61.58 | 125.05 | 30.27 | 91.85 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 0.188 | 86.72 | -81.38 | 207.50 | 39.41 | 120.79 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 0.307 | 135.67 | -93.14 | 277.21 | 48.39 | 141.53 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 0.5 | 204.85 | -104.49 | 370.67 | 61.32 | 165.81 | 7 of 7 |
| D | RESET_B high | fall | 1.5 | 0.866 | 314.73 | -113.18 | 512.75 | 84.84 | 198.02 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 1.14 | 386.62 | -113.48 | 602.60 | 102.50 | 215.98 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 1.5 | 472.41 | -108.95 | 707.91 | 126.55 | 235.50 | 7 of 7 |
| D | RESET_B high | rise | 0.01 | 0.01 | 37.71 | -39.96 | 67.18 | -10.49 | 29.47 | 7 of 7 |
| D | RESET_B high | rise | 0.01 | 0.0707 | 57.37 | -66.83 | 103.24 | -20.96 | 45.87 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 0.188 | 85.24 | -120.74 | 161.89 | -44.08 | 76.66 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 0.307 | 103.60 | -166.82 | 203.73 | -66.69 | 100.13 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 0.5 | 123.27 | -228.40 | 251.80 | -99.87 | 128.53 | 7 of 7 |
| D | RESET_B high | rise | 0.01 | 0.866 | 143.06 | -321.84 | 309.87 | -155.03 | 166.81 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 1.14 | 149.69 | -380.81 | 337.84 | -192.66 | 188.15 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 1.5 | 151.47 | -450.18 | 362.50 | -239.15 | 211.03 | 7 of 7 |
| D | RESET_B high | rise | 0.5 | 0.01 | 10.57 | 25.40 | 27.47 | 42.30 | 16.91 | 7 of 7 |
| D | RESET_B high | rise | 0.5 | 0.0707 | 28.77 | -2.88 | 58.28 | 26.64 | 29.52 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 0.188 | 50.70 | -56.27 | 109.72 | 2.75 | 59.02 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 0.307 | 64.35 | -102.69 | 147.52 | -19.52 | 83.17 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 0.5 | 78.59 | -166.28 | 191.87 | -53.00 | 113.28 | 7 of 7 |
| D | RESET_B high | rise | 0.5 | 0.866 | 91.91 | -266.90 | 247.38 | -111.44 | 155.46 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 1.14 | 95.02 | -332.38 | 275.02 | -152.38 | 180.00 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 1.5 | 93.23 | -410.32 | 299.95 | -203.60 | 206.72 | 7 of 7 |
| D | RESET_B high | rise | 1.5 | 0.01 | 43.94 | 35.29 | 55.76 | 47.11 | 11.82 | 7 of 7 |
| D | RESET_B high | rise | 1.5 | 0.0707 | 60.76 | 7.61 | 79.86 | 26.70 | 19.09 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 0.188 | 81.53 | -44.36 | 123.01 | -2.89 | 41.47 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 0.307 | 94.02 | -90.24 | 158.89 | -25.37 | 64.87 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 0.5 | 106.83 | -153.48 | 201.47 | -58.85 | 94.63 | 7 of 7 |
| D | RESET_B high | rise | 1.5 | 0.866 | 117.78 | -254.47 | 254.10 | -118.16 | 136.32 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 1.14 | 119.67 | -320.70 | 280.18 | -160.19 | 160.51 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 1.5 | 116.94 | -400.12 | 303.85 | -213.21 | 186.91 | 7 of 7 |

2394 of the transients ran on 156 rays (15.3 a ray).

4034 transients in 48 ngspice sessions.
