# Search deck benchmark, dfxtp_1 (plain), dfrtp_4 (plain), edfxtp_1 (plain), dlxtp_1 (plain), dlclkp_2 (plain) at tt_025C_1v80

Made by onsetcontour benchmark decks at 41b0111 with local changes, ngspice 45, 4 cores, 2026-12-24 20:42 UTC, each run from an empty cache.

Both runs search the tasks that the CI rebuild searches (s∞, h∞ and the 45° ray at every slew pair of the constraint index), by ngspice alone, each bisection from a bracket of the committed crossing. Pins with several side states are left out, because their rays leave the committed common origin, which a limit moved by one grid step can place inside a state's own limits. The first run renders decks/flop_search.sp as it stood at d4a31c2 and steps at most 5 ps; the second renders today's deck, whose runs end 1.5 ns after the last edge of their own stimulus, and steps at most 10 ps. CPU seconds are those of the ngspice processes. A session that loads the models and the netlist and runs nothing took 4.35 CPU s (the median of three), and the last column leaves that load out of every session.

| run | sessions | tasks | transients | a task | CPU (s) | wall (s) | CPU s a transient | CPU s a transient without the load |
|---|---|---|---|---|---|---|---|---|
| deck of d4a31c2, 5 ps step | 32 | 274 | 1912 | 7.0 | 821 | 213 | 0.429 | 0.356 |
| this deck, 10 ps step | 32 | 274 | 1989 | 7.3 | 652 | 171 | 0.328 | 0.258 |

A transient of today's deck took 0.72 times the CPU of the earlier one, the model load left out. 77 of 822 s∞, h∞ and 45° points moved between the runs, by at most 0.25 ps. The transients a task count the settled point and the brackets that a moved point missed.
