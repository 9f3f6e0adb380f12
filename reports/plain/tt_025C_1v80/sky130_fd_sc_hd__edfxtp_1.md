# sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at acb09d4, ngspice 45, 8 cores, 2026-12-24 21:49 UTC, on netlist sky130_fd_sc_hd__edfxtp_1.sp (sha256 b423c736b79a3d32).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | DE high | 0.01 | 0.01 | rise, fall | 102.75 | -78.75 | 203.50 | -19.75 | 203.50 | 72.50 | -106.75 | 170.00 | -54.75 |
| D | DE high | 0.01 | 0.5 | rise, fall | 215.50 | -261.25 | 394.00 | -142.50 | 394.00 | 185.00 | -289.25 | 360.00 | -155.00 |
| D | DE high | 0.01 | 1.5 | rise, fall | 284.00 | -479.50 | 654.25 | -172.25 | 654.25 | 251.00 | -520.00 | 620.25 | -199.25 |
| D | DE high | 0.5 | 0.01 | rise, fall | 206.50 | 42.75 | 269.75 | 88.50 | 269.75 | 52.00 | -55.25 | 99.25 | -37.25 |
| D | DE high | 0.5 | 0.5 | rise, fall | 315.00 | -131.50 | 457.75 | 53.75 | 457.75 | 152.00 | -243.00 | 289.75 | -131.25 |
| D | DE high | 0.5 | 1.5 | rise, fall | 392.75 | -462.25 | 707.75 | 23.75 | 707.75 | 207.75 | -493.75 | 553.75 | -178.75 |
| D | DE high | 1.5 | 0.01 | rise, fall | 399.25 | 85.75 | 440.75 | 137.75 | 440.75 | 93.25 | -50.25 | 98.75 | -75.75 |
| D | DE high | 1.5 | 0.5 | rise, fall | 507.50 | -24.75 | 633.00 | 115.50 | 633.00 | 190.00 | -237.75 | 287.00 | -168.25 |
| D | DE high | 1.5 | 1.5 | rise, fall | 581.00 | -203.00 | 906.50 | 138.75 | 906.50 | 241.00 | -495.00 | 549.00 | -216.75 |
| DE | D high, Q low | 0.01 | 0.01 | rise, low | 104.75 | -107.75 | 139.25 | -66.50 | 139.25 | 74.25 | -129.25 | 138.75 | -67.00 |
| DE | D high, Q low | 0.01 | 0.5 | rise, low | 203.50 | -277.75 | 311.25 | -163.75 | 311.25 | 173.00 | -299.75 | 310.75 | -164.25 |
| DE | D high, Q low | 0.01 | 1.5 | rise, low | 272.25 | -503.75 | 551.25 | -227.25 | 551.25 | 240.25 | -534.75 | 551.00 | -227.75 |
| DE | D high, Q low | 0.5 | 0.01 | rise, low | 208.50 | 17.75 | 77.25 | -50.75 | 208.50 | 53.50 | -69.75 | 76.75 | -51.00 |
| DE | D high, Q low | 0.5 | 0.5 | rise, low | 304.50 | -149.50 | 251.25 | -142.50 | 304.50 | 146.00 | -243.00 | 250.75 | -143.00 |
| DE | D high, Q low | 0.5 | 1.5 | rise, low | 379.75 | -452.75 | 496.75 | -200.50 | 496.75 | 204.75 | -487.25 | 496.25 | -201.00 |
| DE | D high, Q low | 1.5 | 0.01 | rise, low | 401.00 | 63.50 | 69.75 | -93.00 | 401.00 | 95.00 | -62.00 | 69.25 | -93.25 |
| DE | D high, Q low | 1.5 | 0.5 | rise, low | 496.75 | -71.50 | 244.00 | -184.00 | 496.75 | 186.25 | -236.00 | 243.50 | -184.50 |
| DE | D high, Q low | 1.5 | 1.5 | rise, low | 569.00 | -261.75 | 490.00 | -240.00 | 569.00 | 242.75 | -481.25 | 489.75 | -240.50 |
| DE | D low, Q high | 0.01 | 0.01 | fall, high | 226.75 | -93.75 | 103.25 | -158.25 | 226.75 | 193.25 | -98.75 | 103.00 | -158.75 |
| DE | D low, Q high | 0.01 | 0.5 | fall, high | 276.50 | -241.75 | 252.25 | -207.50 | 276.50 | 242.50 | -247.25 | 251.75 | -208.00 |
| DE | D low, Q high | 0.01 | 1.5 | fall, high | 265.75 | -410.00 | 420.75 | -195.50 | 420.75 | 230.75 | -415.50 | 420.25 | -196.00 |
| DE | D low, Q high | 0.5 | 0.01 | fall, high | 292.50 | 49.50 | 82.50 | -95.00 | 292.50 | 122.50 | -79.00 | 82.00 | -95.25 |
| DE | D low, Q high | 0.5 | 0.5 | fall, high | 344.50 | -93.75 | 231.00 | -144.00 | 344.50 | 172.00 | -227.50 | 230.50 | -144.50 |
| DE | D low, Q high | 0.5 | 1.5 | fall, high | 338.25 | -252.25 | 399.00 | -132.00 | 399.00 | 160.25 | -395.25 | 398.50 | -132.50 |
| DE | D low, Q high | 1.5 | 0.01 | fall, high | 464.00 | 99.25 | 118.75 | -85.75 | 464.00 | 122.50 | -116.25 | 118.25 | -86.00 |
| DE | D low, Q high | 1.5 | 0.5 | fall, high | 516.25 | -46.00 | 267.25 | -135.50 | 516.25 | 172.25 | -264.50 | 266.75 | -136.00 |
| DE | D low, Q high | 1.5 | 1.5 | fall, high | 504.75 | -203.00 | 435.00 | -123.50 | 504.75 | 160.50 | -432.50 | 434.50 | -124.00 |

12046 transients in 18 ngspice sessions.
