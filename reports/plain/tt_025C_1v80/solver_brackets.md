# Solver brackets, sky130_fd_sc_hd__dfxtp_1, plain netlist, tt_025C_1v80

Made by onsetcontour check brackets at d6c9fb5, ngspice 45, 2 cores, 2026-12-25 01:28 UTC.

The fixed subset (clock and data slew 0.01/0.01 ns, both data edges, s∞, h∞ and the seven rays) searched by ngspice from brackets around the solver's crossings. The solver's crossing error in results/plain/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.solver.csv is 0.50 ps, so each bracket first reaches 3 grid steps of 0.25 ps below the solver's crossing and 2 above it. ngspice simulates both ends, doubles a wrong bracket at most four times and then searches the wide bracket, and bisects on the same grid as the search without brackets. Each point is held within 0.25 ps of the committed one, which that search found.

| task | search | solver (ps) | ngspice (ps) | committed (ps) | difference (ps) | bracket | transients | verdict |
|---|---|---|---|---|---|---|---|---|
| D rise | s_inf | 35.50 | 36.00 | 36.00 | 0.00 | held | 5 | pass |
| D rise | h_inf | -37.50 | -38.00 | -38.00 | 0.00 | held | 4 | pass |
| D rise | ray 6.42857 | 76.25 | 76.75 | 76.75 | 0.00 | held | 5 | pass |
| D rise | ray 19.2857 | 52.00 | 52.25 | 52.25 | 0.00 | held | 5 | pass |
| D rise | ray 32.1429 | 43.50 | 43.75 | 43.75 | 0.00 | held | 5 | pass |
| D rise | ray 45 | 40.00 | 40.25 | 40.25 | 0.00 | held | 5 | pass |
| D rise | ray 57.8571 | 39.25 | 39.50 | 39.50 | 0.00 | held | 5 | pass |
| D rise | ray 70.7143 | 40.75 | 41.00 | 41.00 | 0.00 | held | 5 | pass |
| D rise | ray 83.5714 | 44.75 | 45.00 | 45.00 | 0.00 | held | 5 | pass |
| D fall | s_inf | 84.00 | 83.50 | 83.50 | 0.00 | held | 4 | pass |
| D fall | h_inf | -20.50 | -20.50 | -20.50 | 0.00 | held | 4 | pass |
| D fall | ray 6.42857 | 82.50 | 83.50 | 83.50 | 0.00 | missed, 1 doubling | 5 | pass |
| D fall | ray 19.2857 | 46.50 | 47.00 | 47.00 | 0.00 | held | 5 | pass |
| D fall | ray 32.1429 | 36.50 | 36.75 | 36.75 | 0.00 | held | 5 | pass |
| D fall | ray 45 | 32.75 | 32.75 | 32.75 | 0.00 | held | 4 | pass |
| D fall | ray 57.8571 | 32.75 | 33.00 | 33.00 | 0.00 | held | 5 | pass |
| D fall | ray 70.7143 | 38.50 | 38.75 | 38.75 | 0.00 | held | 5 | pass |
| D fall | ray 83.5714 | 47.50 | 47.75 | 47.75 | 0.00 | held | 5 | pass |

- **ngspice transients:** 4.78 a bisection (limits and rays), 4.93 a ray crossing, 88 in all with the settled points.
- **Bracket misses:** 1 of 18 predicted brackets.
- **Solver:** 435 solver transients in 18 batches, 36 CPU s.

This check runs the subset with brackets alone. The run with and without brackets side by side is `python3 -m onsetcontour.benchmark --brackets`, which writes solver_brackets_benchmark.md.
