# Contour agreement, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check agreement at ba38953 with local changes, ngspice 45, 8 cores, 2026-12-24 00:25 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1), from the committed sky130_fd_sc_hd__dfxtp_1.contour.csv.

Each committed ray crossing is swept again by ngspice from decks/pulse_check.sp, every 2 ps over ±12 ps of radius around it, and bisected to 0.25 ps between the last failing and the first passing sample. The bound is 3 ps along the ray. Radii are in ps.

| pin | data edge | state | slews (ns) | ray (°) | committed radius | dense radius | error | verdict |
|---|---|---|---|---|---|---|---|---|
| D | rise | alone | 0.01/0.01 | 6.43 | 76.750 | 76.500 | 0.250 | pass |
| D | rise | alone | 0.01/0.01 | 19.29 | 52.250 | 52.250 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 32.14 | 43.750 | 43.750 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 45.00 | 40.250 | 40.125 | 0.125 | pass |
| D | rise | alone | 0.01/0.01 | 57.86 | 39.500 | 39.375 | 0.125 | pass |
| D | rise | alone | 0.01/0.01 | 70.71 | 41.000 | 40.875 | 0.125 | pass |
| D | rise | alone | 0.01/0.01 | 83.57 | 45.000 | 44.875 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 6.43 | 83.500 | 83.500 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 19.29 | 47.000 | 47.000 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 32.14 | 36.750 | 36.625 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 45.00 | 32.750 | 32.750 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 57.86 | 33.000 | 32.875 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 70.71 | 38.750 | 38.750 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 83.57 | 47.750 | 47.625 | 0.125 | pass |

14 of 14 crossings agree; the worst is 0.250 ps (D rise alone 0.01/0.01 ray 6.43). 236 transients in 2 sessions, 41 s.
