# sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at bc3f36b with local changes, ngspice 45, 8 cores, 2026-12-22 21:25 UTC, on netlist sky130_fd_sc_hd__dfrtp_4.sp (sha256 eb608b042ef14df8).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | RESET_B high | 0.01 | 0.01 | rise, fall | 77.96 | -4.96 | 99.90 | -17.84 | 99.90 | 37.71 | -39.96 | 81.40 | -22.84 |
| D | RESET_B high | 0.01 | 0.5 | rise, fall | 164.77 | -124.90 | 303.36 | -80.78 | 303.36 | 123.27 | -228.40 | 286.36 | -94.28 |
| D | RESET_B high | 0.01 | 1.5 | rise, fall | 201.97 | -264.18 | 567.31 | -73.76 | 567.31 | 151.47 | -450.18 | 550.56 | -100.76 |
| D | RESET_B high | 0.5 | 0.01 | rise, fall | 155.07 | 77.90 | 137.11 | 66.61 | 155.07 | 10.57 | 25.40 | 15.61 | -5.39 |
| D | RESET_B high | 0.5 | 0.5 | rise, fall | 224.59 | -59.28 | 269.31 | 59.91 | 269.31 | 78.59 | -166.28 | 217.31 | -67.59 |
| D | RESET_B high | 0.5 | 1.5 | rise, fall | 254.73 | -227.32 | 507.47 | 111.57 | 507.47 | 93.23 | -410.32 | 484.72 | -72.43 |
| D | RESET_B high | 1.5 | 0.01 | rise, fall | 331.94 | 136.29 | 333.45 | 107.93 | 333.45 | 43.94 | 35.29 | 5.45 | -45.07 |
| D | RESET_B high | 1.5 | 0.5 | rise, fall | 399.83 | 17.02 | 528.60 | 104.01 | 528.60 | 106.83 | -153.48 | 204.85 | -104.49 |
| D | RESET_B high | 1.5 | 1.5 | rise, fall | 426.44 | -141.62 | 787.41 | 193.55 | 787.41 | 116.94 | -400.12 | 472.41 | -108.95 |

4298 transients in 18 ngspice sessions.
