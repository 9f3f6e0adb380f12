# Window playback of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour check windows at 7167011 with local changes, ngspice 45, 2 cores, 2026-12-25 13:31 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 c9984d4d188e1f16), against the windows in results/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.csv, with 0 of the 4 windows read from the ngspice cache, which is keyed by the rendered deck, the ngspice version and every included file.

Each window is simulated again with ngspice at skews the sweep did not use. The playback samples the limit (s∞ or h∞) plus 0.625 ps plus multiples of 2 ps, out to 30 ps past the committed edge δ, and every 0.25 ps within 4 ps of δ. [dmin', dmax'] are the extreme playback delays from the limit to δ'. A window passes when δ', dmin' and dmax' each lie within 5% of the committed value or 2 ps, whichever is larger, and every line was read. Times are in ps, and the error is the worst of the three against its bound.

| window | pin | clock slew (ns) | data slew (ns) | d∞ | d∞' | δ | δ' | dmin | dmin' | dmax | dmax' | worst | error | bound | result | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| δ1 | D | 0.01 | 0.01 | 271.87 | 271.87 | 135.75 | 135.87 | 274.57 | 274.56 | 299.01 | 298.41 | dmax | 0.60 | 14.95 | pass | 75 |
| δ2 | D | 0.01 | 0.01 | 271.87 | 271.87 | 6.75 | 6.37 | 274.45 | 274.56 | 298.81 | 298.16 | δ | 0.38 | 2.00 | pass | 64 |
| δ3 | D | 0.01 | 0.01 | 287.03 | 287.03 | 149.25 | 149.12 | 289.87 | 289.90 | 315.17 | 313.79 | dmax | 1.38 | 15.76 | pass | 62 |
| δ4 | D | 0.01 | 0.01 | 287.03 | 287.03 | -26.00 | -25.88 | 289.85 | 289.68 | 312.81 | 306.47 | dmax | 6.34 | 15.64 | pass | 47 |

4 windows of the slew pairs 0.01/0.01 ns were played back in 248 transients, and 4 lie within the bounds. The other 80 of the 81 slew pairs of the constraint grid were not played back.
