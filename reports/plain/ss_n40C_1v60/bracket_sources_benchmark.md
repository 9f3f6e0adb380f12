# Bracket sources at ss_n40C_1v60, sky130_fd_sc_hd__dfxtp_1, plain netlist

Made by onsetcontour benchmark sources at ae633f2, ngspice 45, 2 cores, 2026-12-25 02:41 UTC, on 2 workers, each mode from an empty cache.

Each mode searches s∞, h∞ and the seven rays of both data edges without the windows. The solver's brackets are held to ngspice alone on the fixed subset (clock and data slew 0.01/0.01 ns), and the brackets from the neighbouring slew of each session to ngspice alone on the kit's nine pairs. ngspice CPU seconds are those of its processes and of the workers that judge them, model loads included, and the solver's those of the processes that forecast.

The solver's reach comes from results/plain/ss_n40C_1v60/sky130_fd_sc_hd__dfxtp_1.solver.csv (crossing error 2.00 ps, a first reach of 9 grid steps).

| mode | bisections | ngspice transients | a bisection | ngspice CPU (s) | solver CPU (s) | CPU s a bisection | bracket misses | fell back | same points as ngspice alone |
|---|---|---|---|---|---|---|---|---|---|
| ngspice alone, fixed subset | 18 | 244 | 13.44 | 72.2 | 0.0 | 4.01 | n/a | n/a | reference |
| solver brackets, fixed subset | 18 | 110 | 6.00 | 39.8 | 47.9 | 4.87 | 1 of 18 | 0 | yes |
| ngspice alone, nine kit pairs | 162 | 2657 | 16.29 | 1321.7 | 0.0 | 8.16 | n/a | n/a | reference |
| neighbouring slews, nine kit pairs | 162 | 3305 | 20.29 | 1529.2 | 0.0 | 9.44 | 108 of 108 | 108 | yes |

The solver's own search ran 25.2 solver transients, 3521 steps and 2.66 CPU s a crossing it predicted (18 crossings in 2 tasks).

With solver brackets ngspice ran 6.00 transients a bisection against the goal of at most 3, and a bisection cost 1.21 times the CPU of one by ngspice alone against the goal of at most 0.5. With neighbouring-slew brackets a bisection cost 1.16 times the CPU of one by ngspice alone.
The cheaper source here is the neighbouring slew, and both cost more than ngspice alone.
