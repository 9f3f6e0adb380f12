# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at bc3f36b with local changes, ngspice 45, 8 cores, 2026-12-22 20:38 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | alone | 0.01 | 0.01 | rise, fall | 75.35 | -3.48 | 101.19 | -15.85 | 101.19 | 35.85 | -37.98 | 83.44 | -20.35 |
| D | alone | 0.01 | 0.5 | rise, fall | 160.65 | -125.83 | 303.01 | -74.37 | 303.01 | 120.15 | -226.83 | 287.01 | -88.37 |
| D | alone | 0.01 | 1.5 | rise, fall | 196.81 | -262.76 | 566.17 | -59.68 | 566.17 | 146.31 | -449.76 | 547.67 | -89.18 |
| D | alone | 0.5 | 0.01 | rise, fall | 165.31 | 82.24 | 183.61 | 82.37 | 183.61 | 9.31 | 25.74 | 15.61 | -3.13 |
| D | alone | 0.5 | 0.5 | rise, fall | 235.31 | -57.50 | 351.45 | 83.44 | 351.45 | 76.31 | -166.50 | 216.45 | -63.56 |
| D | alone | 0.5 | 1.5 | rise, fall | 268.07 | -225.10 | 511.40 | 167.42 | 511.40 | 89.07 | -412.60 | 481.65 | -66.08 |
| D | alone | 1.5 | 0.01 | rise, fall | 346.16 | 137.55 | 368.08 | 121.63 | 368.08 | 43.16 | 34.05 | 5.58 | -42.87 |
| D | alone | 1.5 | 0.5 | rise, fall | 414.49 | 23.09 | 567.93 | 122.76 | 567.93 | 105.49 | -156.41 | 204.18 | -101.24 |
| D | alone | 1.5 | 1.5 | rise, fall | 441.00 | -135.60 | 844.23 | 231.97 | 844.23 | 114.50 | -406.10 | 469.73 | -104.03 |

4604 transients in 18 ngspice sessions.
