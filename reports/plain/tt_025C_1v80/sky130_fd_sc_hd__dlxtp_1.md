# sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at acb09d4, ngspice 45, 8 cores, 2026-12-24 21:49 UTC, on netlist sky130_fd_sc_hd__dlxtp_1.sp (sha256 0bdd7fa12e2f34f3).

Skews are in ps against GATE falling. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | alone | 0.01 | 0.01 | rise, fall | 151.00 | -27.75 | 84.75 | -135.50 | 151.00 | 142.50 | -28.25 | 36.25 | -136.00 |
| D | alone | 0.01 | 0.5 | rise, fall | 197.50 | -177.25 | 195.25 | -182.00 | 197.50 | 188.50 | -177.75 | 183.75 | -182.50 |
| D | alone | 0.01 | 1.5 | rise, fall | 183.25 | -345.75 | 365.00 | -167.25 | 365.00 | 174.25 | -346.25 | 352.00 | -167.75 |
| D | alone | 0.5 | 0.01 | rise, fall | 131.25 | 127.00 | -113.75 | -44.25 | 131.25 | 69.25 | 126.50 | -120.25 | -44.75 |
| D | alone | 0.5 | 0.5 | rise, fall | 169.25 | -18.75 | 31.25 | -90.00 | 169.25 | 110.75 | -19.25 | 24.25 | -90.50 |
| D | alone | 0.5 | 1.5 | rise, fall | 152.75 | -183.25 | 196.00 | -73.00 | 196.00 | 95.25 | -183.75 | 188.50 | -73.50 |
| D | alone | 1.5 | 0.01 | rise, fall | 256.75 | 295.25 | -235.50 | 47.75 | 295.25 | 33.75 | 294.75 | -288.00 | 47.50 |
| D | alone | 1.5 | 0.5 | rise, fall | 259.50 | 151.50 | -139.00 | 2.50 | 259.50 | 66.50 | 151.00 | -146.50 | 2.25 |
| D | alone | 1.5 | 1.5 | rise, fall | 226.75 | -9.50 | 21.00 | 21.50 | 226.75 | 47.25 | -10.00 | 14.00 | 21.00 |

3463 transients in 6 ngspice sessions.
