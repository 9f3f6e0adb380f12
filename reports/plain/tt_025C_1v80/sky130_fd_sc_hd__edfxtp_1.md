# sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at bc3f36b with local changes, ngspice 45, 8 cores, 2026-12-22 21:25 UTC, on netlist sky130_fd_sc_hd__edfxtp_1.sp (sha256 b423c736b79a3d32).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | DE high | 0.01 | 0.01 | rise, fall | 102.83 | -79.23 | 203.40 | -20.11 | 203.40 | 72.33 | -106.73 | 169.90 | -54.61 |
| D | DE high | 0.01 | 0.5 | rise, fall | 215.50 | -261.45 | 393.92 | -142.66 | 393.92 | 185.00 | -289.45 | 359.92 | -155.16 |
| D | DE high | 0.01 | 1.5 | rise, fall | 283.59 | -479.70 | 654.27 | -172.31 | 654.27 | 251.09 | -520.20 | 620.27 | -199.31 |
| D | DE high | 0.5 | 0.01 | rise, fall | 207.24 | 42.68 | 268.71 | 88.27 | 268.71 | 51.74 | -55.32 | 99.21 | -37.23 |
| D | DE high | 0.5 | 0.5 | rise, fall | 315.58 | -131.32 | 456.79 | 53.13 | 456.79 | 152.08 | -242.82 | 289.79 | -131.37 |
| D | DE high | 0.5 | 1.5 | rise, fall | 393.83 | -462.15 | 706.33 | 23.63 | 706.33 | 207.83 | -493.65 | 553.83 | -178.87 |
| D | DE high | 1.5 | 0.01 | rise, fall | 399.63 | 85.83 | 441.10 | 137.19 | 441.10 | 93.13 | -50.17 | 98.60 | -75.81 |
| D | DE high | 1.5 | 0.5 | rise, fall | 507.92 | -24.79 | 632.60 | 115.71 | 632.60 | 189.92 | -237.79 | 287.10 | -168.29 |
| D | DE high | 1.5 | 1.5 | rise, fall | 581.47 | -203.46 | 906.07 | 138.67 | 906.07 | 240.97 | -494.96 | 549.07 | -216.83 |
| DE | D high, Q low | 0.01 | 0.01 | rise, low | 104.68 | -107.82 | 139.11 | -66.52 | 139.11 | 74.18 | -129.32 | 138.61 | -67.02 |
| DE | D high, Q low | 0.01 | 0.5 | rise, low | 203.41 | -277.72 | 311.17 | -163.88 | 311.17 | 172.91 | -299.72 | 310.67 | -164.38 |
| DE | D high, Q low | 0.01 | 1.5 | rise, low | 272.36 | -503.81 | 551.22 | -227.35 | 551.22 | 240.36 | -534.81 | 550.97 | -227.85 |
| DE | D high, Q low | 0.5 | 0.01 | rise, low | 208.92 | 17.75 | 77.24 | -50.64 | 208.92 | 53.42 | -69.75 | 76.74 | -51.14 |
| DE | D high, Q low | 0.5 | 0.5 | rise, low | 304.96 | -150.54 | 251.13 | -142.73 | 304.96 | 145.96 | -243.04 | 250.63 | -143.23 |
| DE | D high, Q low | 0.5 | 1.5 | rise, low | 380.77 | -453.30 | 496.56 | -200.67 | 496.56 | 204.77 | -487.30 | 496.31 | -201.17 |
| DE | D high, Q low | 1.5 | 0.01 | rise, low | 401.32 | 63.47 | 69.62 | -92.68 | 401.32 | 94.82 | -62.03 | 69.12 | -93.18 |
| DE | D high, Q low | 1.5 | 0.5 | rise, low | 497.39 | -71.50 | 243.96 | -183.91 | 497.39 | 186.39 | -236.00 | 243.46 | -184.41 |
| DE | D high, Q low | 1.5 | 1.5 | rise, low | 569.68 | -261.29 | 490.25 | -239.83 | 569.68 | 242.68 | -481.29 | 489.75 | -240.33 |
| DE | D low, Q high | 0.01 | 0.01 | fall, high | 226.54 | -65.79 | 103.56 | -158.35 | 226.54 | 193.04 | -98.79 | 103.06 | -158.85 |
| DE | D low, Q high | 0.01 | 0.5 | fall, high | 276.57 | -241.86 | 252.30 | -207.54 | 276.57 | 242.57 | -247.36 | 251.80 | -208.04 |
| DE | D low, Q high | 0.01 | 1.5 | fall, high | 265.67 | -410.08 | 420.71 | -195.51 | 420.71 | 230.67 | -415.58 | 420.21 | -196.01 |
| DE | D low, Q high | 0.5 | 0.01 | fall, high | 291.03 | 49.53 | 82.28 | -94.82 | 291.03 | 122.53 | -78.97 | 81.78 | -95.32 |
| DE | D low, Q high | 0.5 | 0.5 | fall, high | 344.02 | -93.63 | 230.91 | -144.07 | 344.02 | 172.02 | -227.38 | 230.41 | -144.57 |
| DE | D low, Q high | 0.5 | 1.5 | fall, high | 337.15 | -252.85 | 399.04 | -132.15 | 399.04 | 160.15 | -395.35 | 398.54 | -132.65 |
| DE | D low, Q high | 1.5 | 0.01 | fall, high | 464.35 | 99.16 | 118.67 | -85.65 | 464.35 | 122.35 | -116.34 | 118.17 | -86.15 |
| DE | D low, Q high | 1.5 | 0.5 | fall, high | 515.37 | -45.65 | 267.12 | -135.40 | 515.37 | 172.12 | -264.65 | 266.62 | -135.90 |
| DE | D low, Q high | 1.5 | 1.5 | fall, high | 505.15 | -203.37 | 435.07 | -123.61 | 505.15 | 160.40 | -432.37 | 434.57 | -124.11 |

10250 transients in 54 ngspice sessions.
