# Contour search benchmark, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour benchmark contour at 721ad72, ngspice 45, 1 cores, 2026-12-23 01:17 UTC, with an empty cache, one ngspice session at a time.

Each session finds d∞, s∞ and h∞ and then the seven rays at the 0.01/0.01 ns pair, by ngspice alone. CPU seconds are those of the ngspice processes, model load included.

| data edge | crossings | ray transients | all transients | CPU (s) | wall (s) |
|---|---|---|---|---|---|
| rise | 7 | 91 | 123 | 42.5 | 42.7 |
| fall | 7 | 91 | 123 | 38.5 | 38.6 |

Per confirmed crossing: 13.00 ngspice transients on the rays, and 5.79 CPU seconds for the whole session (4.28 s for the ray transients alone, in proportion to their count).
