# Solver benchmark, sky130_fd_sc_hd__dfxtp_1, plain netlist, tt_025C_1v80

Made by onsetcontour benchmark solver at c7fc435 with local changes, ngspice 45, 8 cores, 2026-12-24 08:03 UTC.

The D rising task at clock and data slew 0.01/0.01 ns: the settled point and 12 setup skews spread from s∞ to the window's edge, simulated once by ngspice (decks/window_playback.sp) and once by the solver, one after the other in this run. ngspice's cost a transient is the difference between its sessions of 13 and 2 transients over 11, so the model load is left out. The solver's is its CPU time over its transients, with the batch of 2 standing for one transient at a time.

| | CPU s a transient |
|---|---|
| ngspice, model load left out | 0.35 |
| ngspice session of 2, model load included | 2.82 |
| solver, batch of 2 | 2.09 |
| solver, batch of 13 | 0.37 |

The solver's batch of 13 ran 2.72 skews a CPU second, and one of its transients cost as much as 1.06 ngspice transients with the model load left out. Most of a batch's time is spent once a step for all its members, so a larger batch costs less a skew.
