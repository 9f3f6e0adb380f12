# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour characterise at acb09d4, ngspice 45, 8 cores, 2026-12-24 21:49 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 c9984d4d188e1f16).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | alone | 0.01 | 0.01 | rise, fall | 135.75 | 6.75 | 149.25 | -26.00 | 149.25 | 73.25 | -33.25 | 114.25 | -31.25 |
| D | alone | 0.01 | 0.5 | rise, fall | 247.50 | -122.50 | 367.75 | -115.50 | 367.75 | 183.50 | -236.50 | 335.75 | -126.00 |
| D | alone | 0.01 | 1.5 | rise, fall | 319.25 | -271.25 | 689.25 | -141.50 | 689.25 | 254.75 | -496.75 | 667.25 | -164.50 |
| D | alone | 0.5 | 0.01 | rise, fall | 174.00 | 127.75 | 144.00 | 84.25 | 174.00 | 0.50 | 67.25 | 8.00 | 24.50 |
| D | alone | 0.5 | 0.5 | rise, fall | 244.50 | -35.75 | 309.00 | 69.75 | 309.00 | 98.50 | -140.25 | 225.00 | -64.25 |
| D | alone | 0.5 | 1.5 | rise, fall | 195.25 | -204.25 | 591.75 | 74.25 | 591.75 | 154.25 | -423.75 | 552.25 | -102.00 |
| D | alone | 1.5 | 0.01 | rise, fall | 353.00 | 207.75 | 437.25 | 226.25 | 437.25 | -6.00 | 129.25 | -62.25 | 25.25 |
| D | alone | 1.5 | 0.5 | rise, fall | 426.25 | 60.00 | 639.50 | 189.75 | 639.50 | 86.25 | -76.50 | 153.25 | -61.25 |
| D | alone | 1.5 | 1.5 | rise, fall | 454.75 | -99.50 | 942.25 | 232.00 | 942.25 | 135.75 | -363.25 | 475.75 | -99.00 |

6665 transients in 6 ngspice sessions.
