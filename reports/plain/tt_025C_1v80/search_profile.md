# Search session profile, dfxtp_1 (plain) at tt_025C_1v80

Made by onsetcontour benchmark profile at ba2b1ac, ngspice 45, 1 cores, 2026-12-24 22:36 UTC.

One session of the CI rebuild (D rise, clock slew 0.01 ns, every data slew of the constraint index, s∞, h∞ and the 45° ray from brackets of the committed crossings) is run with the search deck of d4a31c2, with today's, and with today's at a 1 ps maximum step. Each copy writes the time points that every run saves and prints ngspice's `rusage all` at its end. Times are ngspice's own account in seconds. The operating points are the iterations that are not the transients', and the control script (loop, alter, meas and echo) is the elapsed time less the load and the analyses.

| figure | deck of d4a31c2, 5 ps | this deck, 10 ps | this deck, 1 ps |
|---|---|---|---|
| transients | 61 | 56 | 63 |
| CPU s of the session | 22.26 | 16.61 | 57.33 |
| model and netlist load (s) | 4.62 | 4.40 | 4.50 |
| analyses (s) | 17.09 | 11.69 | 52.17 |
| of which device evaluation and matrix load (s) | 12.36 | 8.51 | 38.30 |
| of which matrix factor and solve (s) | 2.96 | 2.05 | 8.46 |
| control script and measures (s) | 0.54 | 0.53 | 0.67 |
| simulated ns a transient | 8.18 | 6.37 | 6.42 |
| accepted time points a transient | 2164 | 1250 | 6617 |
| rejected time points a transient | 231 | 237 | 109 |
| Newton iterations a transient | 6292 | 4376 | 15347 |
| operating point iterations a transient | 25 | 25 | 25 |
| analysis s a transient | 0.280 | 0.209 | 0.828 |

Against the run at the finest step, the s∞, h∞ and 45° points of the session moved as follows (each is a whole number of 0.25 ps grid steps).

| run | points | moved | largest move (ps) |
|---|---|---|---|
| deck of d4a31c2, 5 ps | 24 | 4 | 0.25 |
| this deck, 10 ps | 24 | 7 | 0.25 |

An analysis took 0.75 times as long with today's deck, and 0.70 times as many Newton iterations.
