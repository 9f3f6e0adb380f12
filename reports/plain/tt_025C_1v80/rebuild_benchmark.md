# Rebuild benchmark, dfxtp_1 (plain) at tt_025C_1v80

Made by onsetcontour benchmark rebuild at bc3f335, ngspice 45, 8 cores, 2026-12-24 02:53 UTC, each run from an empty cache.

Both runs search the tasks that the CI rebuild searches (s∞, h∞ and the 45° ray at every slew pair of the constraint index, each pin with several side states from its committed common origin), by ngspice alone. The wide run bisects every crossing from the wide bracket; the predicted run starts from a bracket of the committed crossing and the 0.25 ps grid step below it. CPU seconds are those of the ngspice processes, model loads included.

| run | sessions | tasks | transients | a task | bisections | transients a bisection | predicted | missed | fell back | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| wide | 6 | 48 | 2312 | 48.2 | 144 | 15.72 | 0 | 0 | 0 | 1647 | 332 |
| predicted | 6 | 48 | 336 | 7.0 | 144 | 2.00 | 144 | 0 | 0 | 291 | 56 |

The transients a task count the settled point too. 48 of 48 tasks found the same s∞, h∞ and 45° point in both runs.
