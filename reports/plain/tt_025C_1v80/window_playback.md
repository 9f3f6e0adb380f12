# Window playback of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check windows at 7167011, ngspice 45, 2 cores, 2026-12-25 13:30 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1), against the windows in results/plain/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.csv, with 0 of the 4 windows read from the ngspice cache, which is keyed by the rendered deck, the ngspice version and every included file.

Each window is simulated again with ngspice at skews the sweep did not use. The playback samples the limit (s∞ or h∞) plus 0.625 ps plus multiples of 2 ps, out to 30 ps past the committed edge δ, and every 0.25 ps within 4 ps of δ. [dmin', dmax'] are the extreme playback delays from the limit to δ'. A window passes when δ', dmin' and dmax' each lie within 5% of the committed value or 2 ps, whichever is larger, and every line was read. Times are in ps, and the error is the worst of the three against its bound.

| window | pin | clock slew (ns) | data slew (ns) | d∞ | d∞' | δ | δ' | dmin | dmin' | dmax | dmax' | worst | error | bound | result | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| δ1 | D | 0.01 | 0.01 | 168.02 | 168.02 | 75.50 | 75.38 | 169.67 | 169.69 | 184.44 | 183.47 | dmax | 0.97 | 9.22 | pass | 64 |
| δ2 | D | 0.01 | 0.01 | 168.02 | 168.02 | -3.50 | -3.38 | 169.68 | 169.64 | 184.73 | 184.18 | δ | 0.12 | 2.00 | pass | 61 |
| δ3 | D | 0.01 | 0.01 | 150.13 | 150.13 | 101.25 | 101.38 | 151.61 | 151.59 | 164.63 | 163.41 | dmax | 1.22 | 8.23 | pass | 53 |
| δ4 | D | 0.01 | 0.01 | 150.13 | 150.13 | -15.75 | -15.88 | 151.43 | 151.54 | 164.98 | 161.32 | dmax | 3.66 | 8.25 | pass | 47 |

4 windows of the slew pairs 0.01/0.01 ns were played back in 225 transients, and 4 lie within the bounds. The other 62 of the 63 slew pairs of the constraint grid were not played back.
