# Contour search benchmark, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour benchmark contour at 964ca84, ngspice 45, 1 cores, 2026-12-23 02:18 UTC, with an empty cache, one ngspice session at a time.

Each session finds d∞, s∞ and h∞ and then the seven rays at the 0.01/0.01 ns pair, by ngspice alone. CPU seconds are those of the ngspice processes, model load included.

| data edge | crossings | ray transients | all transients | CPU (s) | wall (s) |
|---|---|---|---|---|---|
| rise | 7 | 91 | 123 | 31.1 | 31.1 |
| fall | 7 | 91 | 123 | 29.9 | 30.0 |

Per confirmed crossing: 13.00 ngspice transients on the rays, and 4.36 CPU seconds for the whole session (3.22 s for the ray transients alone, in proportion to their count).
