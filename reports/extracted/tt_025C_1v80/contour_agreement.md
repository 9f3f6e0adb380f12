# Contour agreement, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour check agreement at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:10 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 c9984d4d188e1f16), from the committed sky130_fd_sc_hd__dfxtp_1.contour.csv.

Each committed ray crossing is swept again by ngspice from decks/pulse_check.sp, every 2 ps over ±12 ps of radius around it, and bisected to 0.25 ps between the last failing and the first passing sample. The bound is 3 ps along the ray. Radii are in ps.

| pin | data edge | state | slews (ns) | ray (°) | committed radius | dense radius | error | verdict |
|---|---|---|---|---|---|---|---|---|
| D | rise | alone | 0.01/0.01 | 6.43 | 93.734 | 93.609 | 0.125 | pass |
| D | rise | alone | 0.01/0.01 | 19.29 | 61.784 | 61.784 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 32.14 | 50.358 | 50.358 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 45.00 | 45.280 | 45.280 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 57.86 | 43.587 | 43.587 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 70.71 | 44.857 | 44.732 | 0.125 | pass |
| D | rise | alone | 0.01/0.01 | 83.57 | 50.146 | 50.146 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 6.43 | 149.593 | 149.593 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 19.29 | 88.867 | 88.742 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 32.14 | 73.633 | 73.508 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 45.00 | 71.305 | 71.180 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 57.86 | 77.230 | 77.105 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 70.71 | 87.174 | 87.174 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 83.57 | 106.641 | 106.641 | 0.000 | pass |

14 of 14 crossings agree; the worst is 0.125 ps (D rise alone 0.01/0.01 ray 6.43). 236 transients in 2 sessions, 44 s.
