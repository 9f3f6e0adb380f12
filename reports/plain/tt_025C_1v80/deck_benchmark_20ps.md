# Search deck benchmark, dfxtp_1 (plain), dfrtp_4 (plain), edfxtp_1 (plain), dlxtp_1 (plain), dlclkp_2 (plain) at tt_025C_1v80

Made by onsetcontour benchmark decks at d4a31c2 with local changes, ngspice 45, 4 cores, 2026-12-24 20:33 UTC, each run from an empty cache.

Both runs search the tasks that the CI rebuild searches (s∞, h∞ and the 45° ray at every slew pair of the constraint index), by ngspice alone, each bisection from a bracket of the committed crossing. Pins with several side states are left out, because their rays leave the committed common origin, which a limit moved by one grid step can place inside a state's own limits. The first run renders decks/flop_search.sp as it stood at d4a31c2 and steps at most 5 ps; the second renders today's deck, whose runs end 1.5 ns after the last edge of their own stimulus, and steps at most 20 ps. CPU seconds are those of the ngspice processes. A session that loads the models and the netlist and runs nothing took 4.04 CPU s (the median of three), and the last column leaves that load out of every session.

| run | sessions | tasks | transients | a task | CPU (s) | wall (s) | CPU s a transient | CPU s a transient without the load |
|---|---|---|---|---|---|---|---|---|
| deck of d4a31c2, 5 ps step | 32 | 274 | 1912 | 7.0 | 760 | 197 | 0.398 | 0.330 |
| this deck, 20 ps step | 32 | 274 | 2118 | 7.7 | 532 | 138 | 0.251 | 0.190 |

A transient of today's deck took 0.58 times the CPU of the earlier one, the model load left out. 192 of 822 s∞, h∞ and 45° points moved between the runs, by at most 0.50 ps. The transients a task count the settled point and the brackets that a moved point missed.
