# Contour of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at acb09d4, ngspice 45, 8 cores, 2026-12-24 21:49 UTC, on netlist sky130_fd_sc_hd__dfrtp_4.sp (sha256 eb608b042ef14df8).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| D | RESET_B high | fall | 0.01 | 0.01 | 81.50 | -22.75 | 107.13 | 2.88 | 25.63 | 7 of 7 |
| D | RESET_B high | fall | 0.01 | 0.0707 | 108.25 | -42.50 | 149.09 | -1.66 | 40.84 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 0.188 | 163.00 | -66.00 | 236.19 | 7.19 | 73.19 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 0.307 | 215.00 | -80.25 | 307.81 | 12.56 | 92.81 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 0.5 | 286.50 | -94.25 | 402.11 | 21.36 | 115.61 | 7 of 7 |
| D | RESET_B high | fall | 0.01 | 0.866 | 397.25 | -105.00 | 544.15 | 41.90 | 146.90 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 1.14 | 467.75 | -105.75 | 633.57 | 60.07 | 165.82 | 1 of 1 |
| D | RESET_B high | fall | 0.01 | 1.5 | 550.50 | -100.75 | 737.88 | 86.63 | 187.38 | 7 of 7 |
| D | RESET_B high | fall | 0.5 | 0.01 | 15.75 | -5.50 | 68.43 | 47.18 | 52.68 | 7 of 7 |
| D | RESET_B high | fall | 0.5 | 0.0707 | 43.00 | -23.00 | 107.88 | 41.88 | 64.88 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 0.188 | 97.25 | -43.50 | 192.71 | 51.96 | 95.46 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 0.307 | 147.00 | -55.50 | 262.79 | 60.29 | 115.79 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 0.5 | 217.25 | -67.50 | 356.02 | 71.27 | 138.77 | 7 of 7 |
| D | RESET_B high | fall | 0.5 | 0.866 | 328.00 | -76.75 | 495.76 | 91.01 | 167.76 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 1.14 | 399.75 | -77.25 | 583.07 | 106.07 | 183.32 | 1 of 1 |
| D | RESET_B high | fall | 0.5 | 1.5 | 484.75 | -72.25 | 686.45 | 129.45 | 201.70 | 7 of 7 |
| D | RESET_B high | fall | 1.5 | 0.01 | 5.50 | -45.00 | 85.58 | 35.08 | 80.08 | 7 of 7 |
| D | RESET_B high | fall | 1.5 | 0.0707 | 33.25 | -61.50 | 125.00 | 30.25 | 91.75 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 0.188 | 86.75 | -81.50 | 207.67 | 39.42 | 120.92 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 0.307 | 135.75 | -93.00 | 277.17 | 48.42 | 141.42 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 0.5 | 204.75 | -104.50 | 370.57 | 61.32 | 165.82 | 7 of 7 |
| D | RESET_B high | fall | 1.5 | 0.866 | 314.75 | -113.25 | 512.74 | 84.74 | 197.99 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 1.14 | 386.75 | -113.50 | 602.59 | 102.34 | 215.84 | 1 of 1 |
| D | RESET_B high | fall | 1.5 | 1.5 | 472.25 | -109.00 | 707.89 | 126.64 | 235.64 | 7 of 7 |
| D | RESET_B high | rise | 0.01 | 0.01 | 37.75 | -40.00 | 67.27 | -10.48 | 29.52 | 7 of 7 |
| D | RESET_B high | rise | 0.01 | 0.0707 | 57.50 | -66.75 | 103.29 | -20.96 | 45.79 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 0.188 | 85.25 | -120.75 | 161.97 | -44.03 | 76.72 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 0.307 | 103.50 | -166.75 | 203.56 | -66.69 | 100.06 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 0.5 | 123.25 | -228.25 | 251.77 | -99.73 | 128.52 | 7 of 7 |
| D | RESET_B high | rise | 0.01 | 0.866 | 143.00 | -321.75 | 309.70 | -155.05 | 166.70 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 1.14 | 149.75 | -380.75 | 337.84 | -192.66 | 188.09 | 1 of 1 |
| D | RESET_B high | rise | 0.01 | 1.5 | 151.50 | -450.00 | 362.39 | -239.11 | 210.89 | 7 of 7 |
| D | RESET_B high | rise | 0.5 | 0.01 | 10.75 | 25.25 | 27.72 | 42.22 | 16.97 | 7 of 7 |
| D | RESET_B high | rise | 0.5 | 0.0707 | 28.75 | -2.75 | 58.27 | 26.77 | 29.52 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 0.188 | 50.75 | -56.25 | 109.79 | 2.79 | 59.04 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 0.307 | 64.25 | -102.50 | 147.34 | -19.41 | 83.09 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 0.5 | 78.75 | -166.25 | 191.89 | -53.11 | 113.14 | 7 of 7 |
| D | RESET_B high | rise | 0.5 | 0.866 | 92.00 | -266.75 | 247.39 | -111.36 | 155.39 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 1.14 | 95.00 | -332.25 | 274.96 | -152.29 | 179.96 | 1 of 1 |
| D | RESET_B high | rise | 0.5 | 1.5 | 93.25 | -410.25 | 299.90 | -203.60 | 206.65 | 7 of 7 |
| D | RESET_B high | rise | 1.5 | 0.01 | 44.00 | 35.25 | 55.84 | 47.09 | 11.84 | 7 of 7 |
| D | RESET_B high | rise | 1.5 | 0.0707 | 61.00 | 7.75 | 79.92 | 26.67 | 18.92 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 0.188 | 81.50 | -44.25 | 123.04 | -2.71 | 41.54 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 0.307 | 94.00 | -90.25 | 158.88 | -25.37 | 64.88 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 0.5 | 106.75 | -153.50 | 201.50 | -58.75 | 94.75 | 7 of 7 |
| D | RESET_B high | rise | 1.5 | 0.866 | 117.75 | -254.50 | 254.04 | -118.21 | 136.29 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 1.14 | 119.75 | -320.50 | 280.09 | -160.16 | 160.34 | 1 of 1 |
| D | RESET_B high | rise | 1.5 | 1.5 | 117.00 | -400.25 | 304.03 | -213.22 | 187.03 | 7 of 7 |

2307 of the transients ran on 156 rays (14.8 a ray).

7578 transients in 12 ngspice sessions.
