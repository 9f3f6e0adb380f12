# Contour of sky130_fd_sc_hd__sdfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:08 UTC, on netlist sky130_fd_sc_hd__sdfxtp_1.sp (sha256 4bf47f90e6abf46d).

The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.

| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |
|---|---|---|---|---|---|---|---|---|---|---|
| D | SCE low, SCD high | fall | 0.01 | 0.01 | 132.50 | -43.19 | 164.81 | -10.87 | 32.32 | 7 of 7 |
| D | SCE low, SCD high | fall | 0.01 | 0.5 | 317.42 | -132.38 | 444.97 | -4.83 | 127.55 | 7 of 7 |
| D | SCE low, SCD high | fall | 0.01 | 1.5 | 561.28 | -159.48 | 766.72 | 45.96 | 205.44 | 7 of 7 |
| D | SCE low, SCD high | fall | 0.5 | 0.01 | 65.60 | -29.75 | 123.51 | 28.16 | 57.90 | 7 of 7 |
| D | SCE low, SCD high | fall | 0.5 | 0.5 | 250.63 | -112.12 | 400.39 | 37.64 | 149.76 | 7 of 7 |
| D | SCE low, SCD high | fall | 0.5 | 1.5 | 500.24 | -144.37 | 719.90 | 75.29 | 219.65 | 7 of 7 |
| D | SCE low, SCD high | fall | 1.5 | 0.01 | 56.47 | -72.36 | 143.24 | 14.41 | 86.78 | 7 of 7 |
| D | SCE low, SCD high | fall | 1.5 | 0.5 | 240.27 | -152.51 | 418.39 | 25.61 | 178.12 | 7 of 7 |
| D | SCE low, SCD high | fall | 1.5 | 1.5 | 490.48 | -183.72 | 742.41 | 68.22 | 251.93 | 7 of 7 |
| D | SCE low, SCD high | rise | 0.01 | 0.01 | 66.59 | -74.46 | 112.07 | -28.98 | 45.48 | 7 of 7 |
| D | SCE low, SCD high | rise | 0.01 | 0.5 | 169.67 | -247.01 | 313.45 | -103.23 | 143.78 | 7 of 7 |
| D | SCE low, SCD high | rise | 0.01 | 1.5 | 224.89 | -450.45 | 450.61 | -224.74 | 225.71 | 7 of 7 |
| D | SCE low, SCD high | rise | 0.5 | 0.01 | 37.67 | -18.61 | 70.43 | 14.15 | 32.77 | 7 of 7 |
| D | SCE low, SCD high | rise | 0.5 | 0.5 | 125.59 | -197.16 | 257.86 | -64.89 | 132.27 | 7 of 7 |
| D | SCE low, SCD high | rise | 0.5 | 1.5 | 167.59 | -430.83 | 396.68 | -201.73 | 229.09 | 7 of 7 |
| D | SCE low, SCD high | rise | 1.5 | 0.01 | 73.82 | -10.61 | 97.31 | 12.88 | 23.49 | 7 of 7 |
| D | SCE low, SCD high | rise | 1.5 | 0.5 | 157.19 | -190.27 | 271.44 | -76.01 | 114.26 | 7 of 7 |
| D | SCE low, SCD high | rise | 1.5 | 1.5 | 194.34 | -428.31 | 404.67 | -217.98 | 210.33 | 7 of 7 |
| D | SCE low, SCD low | fall | 0.01 | 0.01 | 132.50 | -43.19 | 164.81 | -10.87 | 32.32 | 7 of 7 |
| D | SCE low, SCD low | fall | 0.01 | 0.5 | 317.42 | -132.38 | 444.97 | -4.83 | 127.55 | 7 of 7 |
| D | SCE low, SCD low | fall | 0.01 | 1.5 | 561.28 | -159.48 | 766.72 | 45.96 | 205.44 | 7 of 7 |
| D | SCE low, SCD low | fall | 0.5 | 0.01 | 65.60 | -29.75 | 123.51 | 28.16 | 57.90 | 7 of 7 |
| D | SCE low, SCD low | fall | 0.5 | 0.5 | 250.63 | -112.12 | 400.39 | 37.64 | 149.76 | 7 of 7 |
| D | SCE low, SCD low | fall | 0.5 | 1.5 | 500.24 | -144.37 | 719.90 | 75.29 | 219.65 | 7 of 7 |
| D | SCE low, SCD low | fall | 1.5 | 0.01 | 56.47 | -72.36 | 143.24 | 14.41 | 86.78 | 7 of 7 |
| D | SCE low, SCD low | fall | 1.5 | 0.5 | 240.27 | -152.51 | 418.39 | 25.61 | 178.12 | 7 of 7 |
| D | SCE low, SCD low | fall | 1.5 | 1.5 | 490.48 | -183.72 | 742.41 | 68.22 | 251.93 | 7 of 7 |
| D | SCE low, SCD low | rise | 0.01 | 0.01 | 66.59 | -74.46 | 112.07 | -28.98 | 45.48 | 7 of 7 |
| D | SCE low, SCD low | rise | 0.01 | 0.5 | 169.67 | -247.01 | 313.36 | -103.32 | 143.69 | 7 of 7 |
| D | SCE low, SCD low | rise | 0.01 | 1.5 | 224.89 | -450.45 | 450.61 | -224.74 | 225.71 | 7 of 7 |
| D | SCE low, SCD low | rise | 0.5 | 0.01 | 37.67 | -18.61 | 70.43 | 14.15 | 32.77 | 7 of 7 |
| D | SCE low, SCD low | rise | 0.5 | 0.5 | 125.59 | -197.16 | 257.86 | -64.89 | 132.27 | 7 of 7 |
| D | SCE low, SCD low | rise | 0.5 | 1.5 | 167.59 | -430.83 | 396.56 | -201.85 | 228.98 | 7 of 7 |
| D | SCE low, SCD low | rise | 1.5 | 0.01 | 73.82 | -10.61 | 97.16 | 12.73 | 23.34 | 7 of 7 |
| D | SCE low, SCD low | rise | 1.5 | 0.5 | 157.19 | -190.27 | 271.44 | -76.01 | 114.26 | 7 of 7 |
| D | SCE low, SCD low | rise | 1.5 | 1.5 | 194.34 | -428.31 | 404.55 | -218.10 | 210.22 | 7 of 7 |
| SCD | SCE high, D high | fall | 0.01 | 0.01 | 183.78 | -58.83 | 222.38 | -20.22 | 38.60 | 7 of 7 |
| SCD | SCE high, D high | fall | 0.01 | 0.5 | 360.83 | -152.38 | 495.15 | -18.05 | 134.33 | 7 of 7 |
| SCD | SCE high, D high | fall | 0.01 | 1.5 | 618.21 | -203.72 | 848.00 | 26.07 | 229.79 | 7 of 7 |
| SCD | SCE high, D high | fall | 0.5 | 0.01 | 117.91 | -48.36 | 180.45 | 14.18 | 62.54 | 7 of 7 |
| SCD | SCE high, D high | fall | 0.5 | 0.5 | 296.20 | -143.45 | 457.64 | 17.99 | 161.44 | 7 of 7 |
| SCD | SCE high, D high | fall | 0.5 | 1.5 | 557.76 | -205.40 | 812.03 | 48.86 | 254.26 | 7 of 7 |
| SCD | SCE high, D high | fall | 1.5 | 0.01 | 111.00 | -91.94 | 202.11 | -0.82 | 91.12 | 7 of 7 |
| SCD | SCE high, D high | fall | 1.5 | 0.5 | 288.78 | -187.34 | 479.12 | 3.00 | 190.34 | 7 of 7 |
| SCD | SCE high, D high | fall | 1.5 | 1.5 | 551.51 | -250.79 | 839.34 | 37.03 | 287.82 | 7 of 7 |
| SCD | SCE high, D high | rise | 0.01 | 0.01 | 88.06 | -103.50 | 142.97 | -48.59 | 54.91 | 7 of 7 |
| SCD | SCE high, D high | rise | 0.01 | 0.5 | 195.40 | -268.41 | 345.51 | -118.29 | 150.11 | 7 of 7 |
| SCD | SCE high, D high | rise | 0.01 | 1.5 | 279.34 | -481.47 | 515.66 | -245.15 | 236.32 | 7 of 7 |
| SCD | SCE high, D high | rise | 0.5 | 0.01 | 58.88 | -61.58 | 106.76 | -13.70 | 47.88 | 7 of 7 |
| SCD | SCE high, D high | rise | 0.5 | 0.5 | 160.48 | -234.99 | 304.53 | -90.94 | 144.05 | 7 of 7 |
| SCD | SCE high, D high | rise | 0.5 | 1.5 | 233.64 | -476.73 | 478.93 | -231.43 | 245.29 | 7 of 7 |
| SCD | SCE high, D high | rise | 1.5 | 0.01 | 95.08 | -61.48 | 133.53 | -23.02 | 38.45 | 7 of 7 |
| SCD | SCE high, D high | rise | 1.5 | 0.5 | 195.79 | -236.65 | 324.41 | -108.04 | 128.62 | 7 of 7 |
| SCD | SCE high, D high | rise | 1.5 | 1.5 | 266.11 | -485.99 | 496.14 | -255.97 | 230.03 | 7 of 7 |
| SCD | SCE high, D low | fall | 0.01 | 0.01 | 183.78 | -58.83 | 221.04 | -21.57 | 37.25 | 7 of 7 |
| SCD | SCE high, D low | fall | 0.01 | 0.5 | 360.83 | -152.38 | 485.61 | -27.60 | 124.78 | 7 of 7 |
| SCD | SCE high, D low | fall | 0.01 | 1.5 | 618.21 | -203.72 | 833.90 | 11.97 | 215.69 | 7 of 7 |
| SCD | SCE high, D low | fall | 0.5 | 0.01 | 117.91 | -48.36 | 179.85 | 13.58 | 61.94 | 7 of 7 |
| SCD | SCE high, D low | fall | 0.5 | 0.5 | 296.20 | -143.45 | 443.64 | 3.98 | 147.44 | 7 of 7 |
| SCD | SCE high, D low | fall | 0.5 | 1.5 | 557.76 | -205.40 | 791.17 | 28.00 | 233.40 | 7 of 7 |
| SCD | SCE high, D low | fall | 1.5 | 0.01 | 111.00 | -91.94 | 202.11 | -0.82 | 91.12 | 7 of 7 |
| SCD | SCE high, D low | fall | 1.5 | 0.5 | 288.78 | -187.34 | 469.48 | -6.63 | 180.71 | 7 of 7 |
| SCD | SCE high, D low | fall | 1.5 | 1.5 | 551.51 | -250.79 | 812.77 | 10.46 | 261.25 | 7 of 7 |
| SCD | SCE high, D low | rise | 0.01 | 0.01 | 88.06 | -103.50 | 146.11 | -45.45 | 58.05 | 7 of 7 |
| SCD | SCE high, D low | rise | 0.01 | 0.5 | 195.40 | -268.41 | 353.09 | -110.71 | 157.69 | 7 of 7 |
| SCD | SCE high, D low | rise | 0.01 | 1.5 | 279.34 | -481.47 | 530.23 | -230.58 | 250.88 | 7 of 7 |
| SCD | SCE high, D low | rise | 0.5 | 0.01 | 58.88 | -61.58 | 108.70 | -11.76 | 49.82 | 7 of 7 |
| SCD | SCE high, D low | rise | 0.5 | 0.5 | 160.48 | -234.99 | 312.56 | -82.91 | 152.08 | 7 of 7 |
| SCD | SCE high, D low | rise | 0.5 | 1.5 | 233.64 | -476.73 | 494.66 | -215.70 | 261.02 | 7 of 7 |
| SCD | SCE high, D low | rise | 1.5 | 0.01 | 95.08 | -61.48 | 135.03 | -21.53 | 39.95 | 7 of 7 |
| SCD | SCE high, D low | rise | 1.5 | 0.5 | 195.79 | -236.65 | 331.72 | -100.72 | 135.93 | 7 of 7 |
| SCD | SCE high, D low | rise | 1.5 | 1.5 | 266.11 | -485.99 | 511.87 | -240.24 | 245.76 | 7 of 7 |
| SCE | D high, SCD low | fall | 0.01 | 0.01 | 141.75 | -50.14 | 150.13 | -41.76 | 8.38 | 7 of 7 |
| SCE | D high, SCD low | fall | 0.01 | 0.5 | 308.85 | -148.21 | 377.26 | -79.79 | 68.41 | 7 of 7 |
| SCE | D high, SCD low | fall | 0.01 | 1.5 | 534.47 | -143.63 | 627.34 | -50.75 | 92.87 | 7 of 7 |
| SCE | D high, SCD low | fall | 0.5 | 0.01 | 76.11 | -37.05 | 108.72 | -4.44 | 32.62 | 7 of 7 |
| SCE | D high, SCD low | fall | 0.5 | 0.5 | 243.37 | -103.39 | 320.79 | -25.97 | 77.42 | 7 of 7 |
| SCE | D high, SCD low | fall | 0.5 | 1.5 | 474.66 | -91.15 | 569.63 | 3.82 | 94.97 | 7 of 7 |
| SCE | D high, SCD low | fall | 1.5 | 0.01 | 112.04 | -48.93 | 144.96 | -16.02 | 32.92 | 7 of 7 |
| SCE | D high, SCD low | fall | 1.5 | 0.5 | 261.59 | -98.14 | 329.11 | -30.62 | 67.52 | 7 of 7 |
| SCE | D high, SCD low | fall | 1.5 | 1.5 | 467.29 | -86.30 | 562.95 | 9.37 | 95.67 | 7 of 7 |
| SCE | D high, SCD low | rise | 0.01 | 0.01 | 173.60 | -80.92 | 211.60 | -42.91 | 38.00 | 7 of 7 |
| SCE | D high, SCD low | rise | 0.01 | 0.5 | 218.14 | -230.14 | 284.05 | -164.22 | 65.91 | 7 of 7 |
| SCE | D high, SCD low | rise | 0.01 | 1.5 | 263.05 | -397.94 | 357.78 | -303.20 | 94.74 | 7 of 7 |
| SCE | D high, SCD low | rise | 0.5 | 0.01 | 107.83 | -26.61 | 149.42 | 14.98 | 41.59 | 7 of 7 |
| SCE | D high, SCD low | rise | 0.5 | 0.5 | 151.94 | -189.78 | 230.61 | -111.11 | 78.67 | 7 of 7 |
| SCE | D high, SCD low | rise | 0.5 | 1.5 | 207.83 | -384.44 | 321.79 | -270.48 | 113.96 | 7 of 7 |
| SCE | D high, SCD low | rise | 1.5 | 0.01 | 99.52 | -19.44 | 145.75 | 26.80 | 46.23 | 7 of 7 |
| SCE | D high, SCD low | rise | 1.5 | 0.5 | 180.68 | -185.06 | 243.66 | -122.09 | 62.97 | 7 of 7 |
| SCE | D high, SCD low | rise | 1.5 | 1.5 | 234.86 | -409.09 | 348.94 | -295.01 | 114.08 | 7 of 7 |
| SCE | D low, SCD high | fall | 0.01 | 0.01 | 141.75 | -50.14 | 176.91 | -14.98 | 35.16 | 7 of 7 |
| SCE | D low, SCD high | fall | 0.01 | 0.5 | 308.85 | -148.21 | 435.23 | -21.82 | 126.39 | 7 of 7 |
| SCE | D low, SCD high | fall | 0.01 | 1.5 | 534.47 | -143.63 | 719.05 | 40.95 | 184.58 | 7 of 7 |
| SCE | D low, SCD high | fall | 0.5 | 0.01 | 76.11 | -37.05 | 135.95 | 22.79 | 59.85 | 7 of 7 |
| SCE | D low, SCD high | fall | 0.5 | 0.5 | 243.37 | -103.39 | 379.12 | 32.36 | 135.75 | 7 of 7 |
| SCE | D low, SCD high | fall | 0.5 | 1.5 | 474.66 | -91.15 | 658.19 | 92.39 | 183.53 | 7 of 7 |
| SCE | D low, SCD high | fall | 1.5 | 0.01 | 112.04 | -48.93 | 164.26 | 3.28 | 52.22 | 7 of 7 |
| SCE | D low, SCD high | fall | 1.5 | 0.5 | 261.59 | -98.14 | 389.40 | 29.67 | 127.81 | 7 of 7 |
| SCE | D low, SCD high | fall | 1.5 | 1.5 | 467.29 | -86.30 | 664.22 | 110.63 | 196.93 | 7 of 7 |
| SCE | D low, SCD high | rise | 0.01 | 0.01 | 173.60 | -80.92 | 190.21 | -64.31 | 16.61 | 7 of 7 |
| SCE | D low, SCD high | rise | 0.01 | 0.5 | 218.14 | -230.14 | 343.72 | -104.55 | 125.59 | 7 of 7 |
| SCE | D low, SCD high | rise | 0.01 | 1.5 | 263.05 | -397.94 | 468.37 | -192.62 | 205.32 | 7 of 7 |
| SCE | D low, SCD high | rise | 0.5 | 0.01 | 107.83 | -26.61 | 123.24 | -11.20 | 15.41 | 7 of 7 |
| SCE | D low, SCD high | rise | 0.5 | 0.5 | 151.94 | -189.78 | 282.25 | -59.47 | 130.31 | 7 of 7 |
| SCE | D low, SCD high | rise | 0.5 | 1.5 | 207.83 | -384.44 | 420.61 | -171.66 | 212.78 | 7 of 7 |
| SCE | D low, SCD high | rise | 1.5 | 0.01 | 99.52 | -19.44 | 118.97 | 0.01 | 19.45 | 7 of 7 |
| SCE | D low, SCD high | rise | 1.5 | 0.5 | 180.68 | -185.06 | 295.66 | -70.09 | 114.97 | 7 of 7 |
| SCE | D low, SCD high | rise | 1.5 | 1.5 | 234.86 | -409.09 | 443.33 | -200.62 | 208.47 | 7 of 7 |

11592 of the transients ran on 756 rays (15.3 a ray).

18984 transients in 216 ngspice sessions.
