# sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour characterise at bc3f36b with local changes, ngspice 45, 8 cores, 2026-12-22 21:25 UTC, on netlist sky130_fd_sc_hd__dlxtp_1.sp (sha256 0bdd7fa12e2f34f3).

Skews are in ps against GATE falling. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | alone | 0.01 | 0.01 | rise, fall | 151.31 | -27.80 | 84.72 | -135.52 | 151.31 | 142.31 | -28.30 | 36.22 | -136.02 |
| D | alone | 0.01 | 0.5 | rise, fall | 197.38 | -177.28 | 195.70 | -182.15 | 197.38 | 188.38 | -177.78 | 183.70 | -182.65 |
| D | alone | 0.01 | 1.5 | rise, fall | 183.16 | -345.75 | 365.15 | -167.39 | 365.15 | 174.16 | -346.25 | 352.15 | -167.89 |
| D | alone | 0.5 | 0.01 | rise, fall | 131.18 | 127.14 | -113.80 | -44.21 | 131.18 | 69.18 | 126.64 | -120.30 | -44.71 |
| D | alone | 0.5 | 0.5 | rise, fall | 169.14 | -19.00 | 31.19 | -90.16 | 169.14 | 110.64 | -19.25 | 24.19 | -90.41 |
| D | alone | 0.5 | 1.5 | rise, fall | 152.41 | -183.26 | 196.08 | -73.07 | 196.08 | 95.41 | -183.76 | 188.58 | -73.57 |
| D | alone | 1.5 | 0.01 | rise, fall | 257.00 | 295.06 | -235.72 | 47.92 | 295.06 | 33.50 | 294.56 | -288.22 | 47.42 |
| D | alone | 1.5 | 0.5 | rise, fall | 259.05 | 151.38 | -139.12 | 2.62 | 259.05 | 66.55 | 150.88 | -146.62 | 2.12 |
| D | alone | 1.5 | 1.5 | rise, fall | 226.62 | -9.54 | 20.91 | 21.44 | 226.62 | 47.12 | -10.04 | 14.16 | 20.94 |

1801 transients in 18 ngspice sessions.
