# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour characterise at acf0b13, ngspice 45, 8 cores, 2026-12-22 18:50 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 c9984d4d188e1f16).

Windows are settling skews in ps: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side. δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table.

| pin | clock slew (ns) | data slew (ns) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| D | 0.01 | 0.01 | 135.75 | 6.74 | 149.17 | -26.02 | 149.17 | 73.25 | -33.26 | 114.17 | -31.27 |
| D | 0.01 | 0.5 | 247.44 | -122.57 | 367.75 | -115.61 | 367.75 | 183.44 | -236.57 | 335.75 | -126.11 |
| D | 0.01 | 1.5 | 319.09 | -271.27 | 689.29 | -141.44 | 689.29 | 254.59 | -496.77 | 667.29 | -164.44 |
| D | 0.5 | 0.01 | 174.78 | 127.82 | 142.05 | 84.28 | 174.78 | 0.28 | 67.32 | 8.05 | 24.53 |
| D | 0.5 | 0.5 | 245.53 | -35.82 | 308.85 | 70.05 | 308.85 | 98.53 | -140.32 | 224.85 | -64.45 |
| D | 0.5 | 1.5 | 195.25 | -204.33 | 591.83 | 74.77 | 591.83 | 154.25 | -423.83 | 552.08 | -101.73 |
| D | 1.5 | 0.01 | 352.47 | 208.29 | 437.11 | 225.86 | 437.11 | -6.03 | 129.29 | -62.39 | 25.36 |
| D | 1.5 | 0.5 | 425.35 | 60.50 | 639.49 | 189.14 | 639.49 | 86.35 | -76.50 | 152.99 | -61.36 |
| D | 1.5 | 1.5 | 455.24 | -100.16 | 940.33 | 232.09 | 940.33 | 135.74 | -363.16 | 475.83 | -98.91 |

4822 transients in 18 ngspice sessions.
