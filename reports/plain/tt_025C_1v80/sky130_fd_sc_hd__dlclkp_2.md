# sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at bc3f36b with local changes, ngspice 45, 8 cores, 2026-12-22 21:25 UTC, on netlist sky130_fd_sc_hd__dlclkp_2.sp (sha256 545b5d11a4da692d).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| GATE | alone | 0.01 | 0.01 | rise, low | 113.73 | -37.86 | 111.83 | -36.73 | 113.73 | 89.73 | -89.36 | 111.58 | -37.23 |
| GATE | alone | 0.01 | 0.5 | rise, low | 200.14 | -218.92 | 265.42 | -118.48 | 265.42 | 175.64 | -236.92 | 264.92 | -118.98 |
| GATE | alone | 0.01 | 1.5 | rise, low | 244.17 | -386.79 | 478.25 | -149.19 | 478.25 | 217.67 | -435.29 | 477.75 | -149.69 |
| GATE | alone | 0.5 | 0.01 | rise, low | 172.73 | -15.27 | 39.81 | -36.03 | 172.73 | 70.23 | -26.27 | 39.56 | -36.53 |
| GATE | alone | 0.5 | 0.5 | rise, low | 251.32 | -167.10 | 196.44 | -97.55 | 251.32 | 144.82 | -180.60 | 195.94 | -97.80 |
| GATE | alone | 0.5 | 1.5 | rise, low | 282.93 | -369.74 | 413.26 | -118.48 | 413.26 | 177.43 | -392.74 | 412.76 | -118.98 |
| GATE | alone | 1.5 | 0.01 | rise, low | 346.62 | -8.83 | 32.32 | -95.57 | 346.62 | 176.62 | -22.33 | 32.07 | -96.07 |
| GATE | alone | 1.5 | 0.5 | rise, low | 423.16 | -162.35 | 192.09 | -151.03 | 423.16 | 248.16 | -179.85 | 191.59 | -151.53 |
| GATE | alone | 1.5 | 1.5 | rise, low | 452.56 | -364.07 | 408.46 | -165.91 | 452.56 | 278.56 | -393.07 | 407.96 | -166.41 |

1953 transients in 18 ngspice sessions.
