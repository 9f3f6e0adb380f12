# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at 1d9933e, ngspice 45, 8 cores, 2026-12-22 17:01 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1).

Windows are settling skews in ps: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side. δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table.

| pin | clock slew (ns) | data slew (ns) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| D | 0.01 | 0.01 | 75.35 | -3.48 | 101.25 | -15.85 | 101.25 | 35.85 | -37.98 | 83.25 | -20.35 |
| D | 0.01 | 0.5 | 160.65 | -125.83 | 303.01 | -74.37 | 303.01 | 120.15 | -226.83 | 287.01 | -88.37 |
| D | 0.01 | 1.5 | 196.81 | -262.76 | 565.67 | -59.68 | 565.67 | 146.31 | -449.76 | 547.67 | -89.18 |
| D | 0.5 | 0.01 | 165.31 | 82.24 | 183.61 | 82.37 | 183.61 | 9.31 | 25.74 | 15.61 | -3.13 |
| D | 0.5 | 0.5 | 235.31 | -57.50 | 351.45 | 82.94 | 351.45 | 76.31 | -166.50 | 216.45 | -63.56 |
| D | 0.5 | 1.5 | 268.07 | -225.10 | 511.40 | 167.42 | 511.40 | 89.07 | -412.60 | 481.65 | -66.08 |
| D | 1.5 | 0.01 | 345.66 | 136.55 | 368.58 | 121.77 | 368.58 | 43.16 | 34.05 | 5.58 | -42.73 |
| D | 1.5 | 0.5 | 413.99 | 22.75 | 567.93 | 122.76 | 567.93 | 105.49 | -156.25 | 204.18 | -101.24 |
| D | 1.5 | 1.5 | 441.00 | -135.60 | 844.23 | 231.97 | 844.23 | 114.50 | -406.10 | 469.73 | -104.03 |

4604 transients in 18 ngspice sessions.
