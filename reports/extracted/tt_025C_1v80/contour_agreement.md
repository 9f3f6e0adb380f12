# Contour agreement, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by onsetcontour check agreement at ba38953 with local changes, ngspice 45, 8 cores, 2026-12-24 00:27 UTC, on netlist sky130_fd_sc_hd__dfxtp_1.sp (sha256 c9984d4d188e1f16), from the committed sky130_fd_sc_hd__dfxtp_1.contour.csv.

Each committed ray crossing is swept again by ngspice from decks/pulse_check.sp, every 2 ps over ±12 ps of radius around it, and bisected to 0.25 ps between the last failing and the first passing sample. The bound is 3 ps along the ray. Radii are in ps.

| pin | data edge | state | slews (ns) | ray (°) | committed radius | dense radius | error | verdict |
|---|---|---|---|---|---|---|---|---|
| D | rise | alone | 0.01/0.01 | 6.43 | 93.750 | 93.625 | 0.125 | pass |
| D | rise | alone | 0.01/0.01 | 19.29 | 61.750 | 61.750 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 32.14 | 50.500 | 50.375 | 0.125 | pass |
| D | rise | alone | 0.01/0.01 | 45.00 | 45.250 | 45.250 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 57.86 | 43.500 | 43.500 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 70.71 | 44.750 | 44.750 | 0.000 | pass |
| D | rise | alone | 0.01/0.01 | 83.57 | 50.250 | 50.250 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 6.43 | 149.500 | 149.500 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 19.29 | 88.750 | 88.750 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 32.14 | 73.500 | 73.500 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 45.00 | 71.250 | 71.125 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 57.86 | 77.000 | 77.000 | 0.000 | pass |
| D | fall | alone | 0.01/0.01 | 70.71 | 87.250 | 87.125 | 0.125 | pass |
| D | fall | alone | 0.01/0.01 | 83.57 | 106.500 | 106.500 | 0.000 | pass |

14 of 14 crossings agree; the worst is 0.125 ps (D fall alone 0.01/0.01 ray 45.00). 239 transients in 2 sessions, 47 s.
