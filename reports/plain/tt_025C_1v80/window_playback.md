# Window playback of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check windows at da7c404, ngspice 45, 8 cores, 2026-12-23 13:14 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1), against the windows in results/plain/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.csv, with 0 of the 4 windows read from the ngspice cache, which is keyed by the rendered deck, the ngspice version and every included file.

Each window is simulated again with ngspice at skews the sweep did not use. The playback samples the limit (s∞ or h∞) plus 0.625 ps plus multiples of 2 ps, out to 30 ps past the committed edge δ, and every 0.25 ps within 4 ps of δ. [dmin', dmax'] are the extreme playback delays from the limit to δ'. A window passes when δ', dmin' and dmax' each lie within 5% of the committed value or 2 ps, whichever is larger, and every line was read. Times are in ps, and the error is the worst of the three against its bound.

| window | pin | clock slew (ns) | data slew (ns) | d∞ | d∞' | δ | δ' | dmin | dmin' | dmax | dmax' | worst | error | bound | result | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| δ1 | D | 0.01 | 0.01 | 168.02 | 168.02 | 75.35 | 75.47 | 169.69 | 169.68 | 184.70 | 183.70 | dmax | 1.00 | 9.24 | pass | 64 |
| δ2 | D | 0.01 | 0.01 | 168.02 | 168.02 | -3.48 | -3.35 | 169.67 | 169.64 | 184.70 | 184.16 | δ | 0.13 | 2.00 | pass | 61 |
| δ3 | D | 0.01 | 0.01 | 150.13 | 150.13 | 101.19 | 101.31 | 151.62 | 151.60 | 164.75 | 163.52 | dmax | 1.23 | 8.24 | pass | 53 |
| δ4 | D | 0.01 | 0.01 | 150.13 | 150.13 | -15.85 | -15.72 | 151.52 | 151.41 | 164.03 | 160.57 | dmax | 3.46 | 8.20 | pass | 46 |

4 windows of the slew pairs 0.01/0.01 ns were played back in 224 transients, and 4 lie within the bounds. The other 23 of the 24 slew pairs of the constraint grid were not played back.
