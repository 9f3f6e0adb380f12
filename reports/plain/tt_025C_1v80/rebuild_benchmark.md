# Rebuild benchmark, dfxtp_1 (plain) at tt_025C_1v80

Made by onsetcontour benchmark rebuild at 81038db with local changes, ngspice 45, 8 cores, 2026-12-24 00:34 UTC, each run from an empty cache.

Both runs search the tasks that the CI rebuild searches (s∞, h∞ and the 45° ray at every slew pair of the constraint index, each pin with several side states from its committed common origin), by ngspice alone. The wide run bisects every crossing from the wide bracket; the predicted run starts from a bracket one 0.25 ps grid step either side of the committed crossing. CPU seconds are those of the ngspice processes, model loads included.

| run | sessions | tasks | transients | a task | bisections | transients a bisection | predicted | missed | fell back | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| wide | 6 | 48 | 2312 | 48.2 | 144 | 15.72 | 0 | 0 | 0 | 1569 | 956 |
| predicted | 6 | 48 | 480 | 10.0 | 144 | 3.00 | 144 | 0 | 0 | 273 | 137 |

The transients a task count the settled point too. 48 of 48 tasks found the same s∞, h∞ and 45° point in both runs.
