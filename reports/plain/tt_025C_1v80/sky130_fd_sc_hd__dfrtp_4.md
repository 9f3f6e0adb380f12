# sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at acb09d4, ngspice 45, 8 cores, 2026-12-24 21:49 UTC, on netlist sky130_fd_sc_hd__dfrtp_4.sp (sha256 eb608b042ef14df8).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | RESET_B high | 0.01 | 0.01 | rise, fall | 78.25 | -5.00 | 99.75 | -17.75 | 99.75 | 37.75 | -40.00 | 81.50 | -22.75 |
| D | RESET_B high | 0.01 | 0.5 | rise, fall | 164.75 | -124.75 | 303.00 | -80.75 | 303.00 | 123.25 | -228.25 | 286.50 | -94.25 |
| D | RESET_B high | 0.01 | 1.5 | rise, fall | 202.00 | -264.00 | 567.25 | -73.75 | 567.25 | 151.50 | -450.00 | 550.50 | -100.75 |
| D | RESET_B high | 0.5 | 0.01 | rise, fall | 154.25 | 77.75 | 138.25 | 67.00 | 154.25 | 10.75 | 25.25 | 15.75 | -5.50 |
| D | RESET_B high | 0.5 | 0.5 | rise, fall | 223.75 | -59.25 | 269.25 | 60.00 | 269.25 | 78.75 | -166.25 | 217.25 | -67.50 |
| D | RESET_B high | 0.5 | 1.5 | rise, fall | 253.75 | -226.75 | 507.75 | 111.75 | 507.75 | 93.25 | -410.25 | 484.75 | -72.25 |
| D | RESET_B high | 1.5 | 0.01 | rise, fall | 331.50 | 136.25 | 333.50 | 108.00 | 333.50 | 44.00 | 35.25 | 5.50 | -45.00 |
| D | RESET_B high | 1.5 | 0.5 | rise, fall | 399.75 | 17.00 | 529.25 | 104.50 | 529.25 | 106.75 | -153.50 | 204.75 | -104.50 |
| D | RESET_B high | 1.5 | 1.5 | rise, fall | 426.00 | -141.25 | 788.75 | 193.50 | 788.75 | 117.00 | -400.25 | 472.25 | -109.00 |

6144 transients in 6 ngspice sessions.
