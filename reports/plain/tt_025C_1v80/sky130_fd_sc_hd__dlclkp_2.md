# sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at acb09d4, ngspice 45, 8 cores, 2026-12-24 21:49 UTC, on netlist sky130_fd_sc_hd__dlclkp_2.sp (sha256 545b5d11a4da692d).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| GATE | alone | 0.01 | 0.01 | rise, low | 113.50 | -38.25 | 112.25 | -36.75 | 113.50 | 89.75 | -89.25 | 111.75 | -37.25 |
| GATE | alone | 0.01 | 0.5 | rise, low | 199.75 | -219.00 | 265.50 | -118.50 | 265.50 | 175.75 | -237.00 | 265.00 | -119.00 |
| GATE | alone | 0.01 | 1.5 | rise, low | 243.75 | -386.75 | 478.00 | -149.00 | 478.00 | 217.75 | -435.25 | 477.75 | -149.50 |
| GATE | alone | 0.5 | 0.01 | rise, low | 172.75 | -15.25 | 39.75 | -36.25 | 172.75 | 70.25 | -26.25 | 39.50 | -36.50 |
| GATE | alone | 0.5 | 0.5 | rise, low | 251.50 | -167.00 | 196.50 | -97.25 | 251.50 | 145.00 | -180.50 | 196.00 | -97.75 |
| GATE | alone | 0.5 | 1.5 | rise, low | 283.00 | -369.75 | 413.25 | -118.50 | 413.25 | 177.50 | -392.75 | 412.75 | -119.00 |
| GATE | alone | 1.5 | 0.01 | rise, low | 346.50 | -8.75 | 32.25 | -95.50 | 346.50 | 177.00 | -22.25 | 32.00 | -96.00 |
| GATE | alone | 1.5 | 0.5 | rise, low | 423.25 | -162.25 | 192.00 | -151.00 | 423.25 | 248.25 | -179.75 | 191.50 | -151.50 |
| GATE | alone | 1.5 | 1.5 | rise, low | 452.75 | -364.00 | 408.50 | -166.00 | 452.75 | 278.75 | -393.00 | 408.00 | -166.50 |

3807 transients in 6 ngspice sessions.
