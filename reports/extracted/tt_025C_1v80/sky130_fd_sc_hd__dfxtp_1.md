# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour characterise at bc3f36b with local changes, ngspice 45, 8 cores, 2026-12-22 20:54 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 c9984d4d188e1f16).

Skews are in ps against CLK rising. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.

| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | alone | 0.01 | 0.01 | rise, fall | 135.75 | 6.74 | 149.17 | -26.02 | 149.17 | 73.25 | -33.26 | 114.17 | -31.27 |
| D | alone | 0.01 | 0.5 | rise, fall | 247.44 | -122.57 | 367.75 | -115.61 | 367.75 | 183.44 | -236.57 | 335.75 | -126.11 |
| D | alone | 0.01 | 1.5 | rise, fall | 319.09 | -271.27 | 689.09 | -141.08 | 689.09 | 254.59 | -496.77 | 667.09 | -164.58 |
| D | alone | 0.5 | 0.01 | rise, fall | 174.78 | 127.82 | 142.05 | 84.28 | 174.78 | 0.28 | 67.32 | 8.05 | 24.53 |
| D | alone | 0.5 | 0.5 | rise, fall | 245.53 | -35.82 | 309.35 | 69.55 | 309.35 | 98.53 | -140.32 | 224.85 | -64.45 |
| D | alone | 0.5 | 1.5 | rise, fall | 195.25 | -204.33 | 591.83 | 74.77 | 591.83 | 154.25 | -423.83 | 552.08 | -101.73 |
| D | alone | 1.5 | 0.01 | rise, fall | 353.47 | 207.65 | 437.24 | 226.22 | 437.24 | -6.03 | 129.15 | -62.26 | 25.22 |
| D | alone | 1.5 | 0.5 | rise, fall | 426.35 | 59.50 | 639.16 | 189.64 | 639.16 | 86.35 | -76.50 | 153.16 | -61.36 |
| D | alone | 1.5 | 1.5 | rise, fall | 455.24 | -100.16 | 940.33 | 232.09 | 940.33 | 135.74 | -363.16 | 475.83 | -98.91 |

4822 transients in 18 ngspice sessions.
