# Contour agreement, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check agreement at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:09 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 de0eaeba492f1cb1), from the committed sky130_fd_sc_hd__dfxtp_1.contour.csv.

Each committed ray crossing is swept again by ngspice from decks/pulse_check.sp, every 2 ps over ±12 ps of radius around it, and bisected to 0.25 ps between the last failing and the first passing sample. The bound is 3 ps along the ray. Radii are in ps.

| pin | data edge | state | slews (ns) | ray (°) | committed radius | dense radius | error | verdict |
|---|---|---|---|---|---|---|---|---|
| D | rise | alone | 0.01/0.01 | 6.43 | 76.595 | 76.595 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 19.29 | 52.262 | 52.262 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 32.14 | 43.799 | 43.799 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 45.00 | 40.202 | 40.202 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 57.86 | 39.567 | 39.442 | 0.125 | pass |
| D | rise | alone | 0.01/0.01 | 70.71 | 41.048 | 41.048 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 83.57 | 45.068 | 45.068 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 6.43 | 82.943 | 82.818 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 19.29 | 46.549 | 46.549 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 32.14 | 36.605 | 36.480 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 45.00 | 32.796 | 32.796 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 57.86 | 33.008 | 33.008 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 70.71 | 38.721 | 38.721 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 83.57 | 47.607 | 47.607 | 0.000 | pass |

14 of 14 crossings agree; the worst is 0.125 ps (D rise alone 0.01/0.01 ray 57.86). 233 transients in 2 sessions, 37 s.
