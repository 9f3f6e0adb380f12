# Solver bracket benchmark, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour benchmark brackets at ae7960f, ngspice 45, 1 cores, 2026-12-25 01:29 UTC, with empty caches, one ngspice session and one solver forecast at a time.

The fixed subset (clock and data slew 0.01/0.01 ns, both data edges, s∞, h∞ and the seven rays, without the windows) searched twice in this run: by ngspice alone from the wide brackets, and from brackets around the solver's crossings. ngspice CPU seconds are those of its processes, model load included; the solver's are this process's own while it predicts.

| run | bisections | ngspice transients | a bisection | a ray crossing | ngspice CPU (s) | solver CPU (s) | CPU s a bisection | bracket misses |
|---|---|---|---|---|---|---|---|---|
| ngspice alone | 18 | 246 | 13.56 | 13.00 | 59.2 | 0.0 | 3.29 | n/a |
| solver brackets | 18 | 88 | 4.78 | 4.93 | 31.3 | 43.8 | 4.17 | 1 of 18 |

With brackets ngspice ran 2.84 times fewer transients a bisection; the plan's goal is at most 3 against about 13, and this run gives 4.78 against 13.56. Counting the solver's CPU time, a bisection with brackets cost 1.27 times as much CPU as one by ngspice alone.
Both runs found the same points.
