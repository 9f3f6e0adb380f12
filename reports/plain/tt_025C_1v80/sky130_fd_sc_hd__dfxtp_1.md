# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at acb09d4, ngspice 45, 8 cores, 2026-12-24 21:49 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | alone | 0.01 | 0.01 | rise, fall | 75.50 | -3.50 | 101.25 | -15.75 | 101.25 | 36.00 | -38.00 | 83.50 | -20.50 |
| D | alone | 0.01 | 0.5 | rise, fall | 160.75 | -125.75 | 303.00 | -74.50 | 303.00 | 120.25 | -226.75 | 287.00 | -88.25 |
| D | alone | 0.01 | 1.5 | rise, fall | 196.75 | -262.75 | 565.75 | -59.75 | 565.75 | 146.25 | -449.75 | 547.50 | -89.25 |
| D | alone | 0.5 | 0.01 | rise, fall | 164.75 | 82.25 | 184.75 | 82.50 | 184.75 | 9.25 | 25.75 | 15.75 | -3.00 |
| D | alone | 0.5 | 0.5 | rise, fall | 234.75 | -57.50 | 353.50 | 83.00 | 353.50 | 76.25 | -166.50 | 216.50 | -63.50 |
| D | alone | 0.5 | 1.5 | rise, fall | 267.50 | -225.00 | 511.75 | 167.50 | 511.75 | 89.00 | -412.50 | 481.75 | -66.00 |
| D | alone | 1.5 | 0.01 | rise, fall | 346.25 | 137.50 | 368.25 | 121.25 | 368.25 | 43.25 | 34.00 | 5.75 | -42.75 |
| D | alone | 1.5 | 0.5 | rise, fall | 414.00 | 23.25 | 568.25 | 122.75 | 568.25 | 105.50 | -156.25 | 204.25 | -101.25 |
| D | alone | 1.5 | 1.5 | rise, fall | 440.75 | -135.50 | 844.75 | 231.75 | 844.75 | 114.75 | -406.00 | 469.75 | -104.25 |

6441 transients in 6 ngspice sessions.
