# Method

onsetcontour searches each constrained pin of the cells below for the setup and hold skews at which a data pulse stops passing, and writes the equal-slack point of that contour to Liberty. The [usage](usage.md) page gives the commands that run it.

## What is characterised

| cell | class | related pin | constrained pins (side states) | output |
|---|---|---|---|---|
| dfxtp_1 | flip-flop | CLK rising | D | Q |
| dfrtp_4 | flip-flop with reset | CLK rising | D (RESET_B high) | Q |
| sdfxtp_1 | scan flip-flop | CLK rising | D (SCE low, SCD low or high), SCD (SCE high, D low or high), SCE (D and SCD differ, either way) | Q |
| edfxtp_1 | enable flip-flop | CLK rising | D (DE high), DE (D and the stored Q differ, either way) | Q |
| dlxtp_1 | latch | GATE falling | D | Q |
| dlclkp_2 | clock gate | CLK rising | GATE | GCLK |

Every constrained pin is searched for both data edges at each pair of clock and data slews of the corner's constraint index, and in every side state that its neighbours allow. For each search it finds the figures below.

| figure | meaning |
|---|---|
| d∞ | delay with the data edge one full ramp plus 2 ns before the active edge (clock to output, or D to Q for the latch) |
| s∞ | setup skew at which the delay has pushed out by the degrade percentage (10%) |
| h∞ | hold skew at the same limit, with the capture edge far before the active edge |
| δ1 to δ4 | setup and hold skews beyond which every sample lies within 1% of d∞ (or 1 ps) |
| [dmin, dmax] | extreme sampled delays between the 10% limit and the window edge |
| last capture | the smallest skew at which the cell still captures, and its delay |
| contour | seven points where pass turns to fail, along rays from (s∞, h∞) at 6.43°, 19.29°, 32.14°, 45°, 57.86°, 70.71° and 83.57° from the setup axis |
| (S_eq, H_eq) | the equal-slack point, where the 45° ray crosses the contour and setup and hold have each given up the same time against s∞ and h∞ |

Skews are measured between 50% crossings. The setup skew is positive when data arrives before the active edge, and the hold skew is positive when data leaves after it. Every constraint run uses the smallest load of the cell's delay table (0.5 fF at tt_025C_1v80), where the 10% limit is tightest. The window definitions follow Section 2 of "Efficient Timing Analysis for CMOS Circuits Considering Data Dependent Delays".

Each task knows from the cell's next-state function whether the captured value switches the output or leaves it standing. A falling GATE leaves GCLK low, and a falling DE leaves Q holding when D and Q differ. Where the output stands, a point passes while the output stays within 10% of the supply of its rail from the start of the active clock ramp to the end of the run, and the windows are measured on that excursion instead of a delay (within 1% of the supply of its settled value). The latch is transparent while GATE is high, so its delay runs from the data edge (D to Q), and on its hold side Q must stand at the captured value after GATE falls.

The Liberty of each cell holds its delay and transition tables on the corner's 7 × 7 index, the input capacitance of every input (charge over swing), and setup and hold tables of every constrained pin. The constraint tables keep the kit's nine points and add clock and data slews between them, on a template of the project's own (see [Constraint index](#constraint-index)). The state group is ff (with clear "!RESET_B" for dfrtp_4, and the scan and enable next_state functions), latch (enable GATE, data_in D) or clock_gating_integrated_cell "latch_posedge". The D and SCD constraints of sdfxtp_1 carry `when` "!SCE" and "SCE", and the D constraints of edfxtp_1 carry `when` "DE". Each setup and hold entry is the equal-slack point of its pulse. Where a pin has several side states, every state's rays leave one common origin, the larger s∞ and the larger h∞ over the states, and the entry is the outermost 45° crossing among them, which passes in every state. A rising data pulse gives the setup rise_constraint and the hold fall_constraint, and a falling pulse the setup fall_constraint and the hold rise_constraint.

| arc | timing_type | side states tried (the slowest is written) |
|---|---|---|
| CLK to Q of the four flip-flops | rising_edge | RESET_B high, DE high, SCE low with SCD low or high, SCE high with D low or high |
| RESET_B to Q of dfrtp_4 | clear | CLK low or high, each with D high or low |
| D to Q of dlxtp_1 | combinational | GATE high |
| GATE to Q of dlxtp_1 | rising_edge | D set while GATE is low |
| CLK to GCLK of dlclkp_2 | combinational | GATE high |

signoff's medians of the delay and transition tables against the kit's are given under [Kit medians](checks.md#kit-medians).

## Contour figures

The contour of every constrained pin, data edge, side state and slew pair of the kit's index of the six cells at tt_025C_1v80 was searched by `onsetcontour characterise --contour-only` (plain and extracted) between 00:18 and 01:08 UTC on 2026-12-23, with the decks and code committed as 721ad72 (the files name that tree as 682e2bf with local changes). That run wrote the contour files, contour reports and Liberty of that release. The committed ones were written again with the added slews of the [constraint index](#constraint-index) by `onsetcontour characterise --contour-only --origins results` at 0fa5094 (07:40 UTC, every written job) and at c3d56e5 (07:57 UTC, edfxtp_1 with its added clock slew) on 2026-12-23, for the five plain cells then written and the extracted dfxtp_1. Every ray at the kit's pairs came out exactly as in the 721ad72 run, and the delay tables equal the earlier ones except dfrtp_4's clear arc, which now tries D low too. At the added slew pairs only the 45° ray is searched: 324 plain and 36 extracted rays, of which 320 and 36 crossed and 4 of dlxtp_1 ended at the origin. Every one of the 1638 plain rays and 126 extracted rays crossed, none was left without a crossing, and 14 rays of dlxtp_1 (rising data at the 1.5/0.01 and 1.5/0.5 ns pairs) ended at the origin. The limits of that run equal the committed windows results, which the run checks.

Those files came from a bisection that halved its bracket down to 0.25 ps, and the [grid bisection](#grid-bisection-and-predicted-brackets) moves a point by up to one grid step. The committed results, reports and Liberty of the fixed sample were therefore written again by `onsetcontour characterise --sample --in-place` at 3ce025a, with the wide bracket, windows and every ray, between 22:22 and 00:21 UTC on 2026-12-23 (185 + 28 sessions in 7116 s on 6 workers of this 8-core machine). Every one of the 1206 plain rays of the five written cells and the 162 extracted rays crossed, except the same 18 rays of dlxtp_1 that end at the origin. A written setup or hold moved by 0.277 ps at most (plain dfxtp_1, setup rise_constraint at 0.01/0.866 ns), and by 0.06 to 0.07 ps at the median of each library. The delay, transition and capacitance values did not change.

The committed results, reports and Liberty of the fixed sample were written again by `onsetcontour characterise --sample --in-place --predict results` at 877314f (2026-12-24, 21:31 UTC, 119 + 28 sessions on 8 workers), when the search deck came to end each run at its own last edge and to step at 10 ps. They were then written once more with the wide bracket (`onsetcontour characterise --sample --in-place` at acb09d4, 21:49 UTC, 2697 s on 8 workers), so that each ray's count of transients is that of the wide search, and every s∞, h∞, ray point, window, table and capacitance came out equal to the predicted run's. The comparison below is against the files of d4a31c2. Every s∞ and h∞ moved by at most one 0.25 ps grid step (73 of 1008 moved). Of the 1196 rays whose origin stayed where it was, 129 moved by one step and one by two (plain dlxtp_1, rising D at 1.5/1.5 ns, 83.57°, from 72.75 to 73.25 ps). A ray whose origin moved by a step crosses the contour elsewhere, and along the shallowest rays (6.43° and 83.57°) its radius moved by up to 0.75 ps. A written setup or hold moved by 0.43 ps at most (plain dfxtp_1, setup rise_constraint), a delay or transition by 0.32 ps at most (0.3%, the dlxtp_1 GATE to Q rise_transition), and an input capacitance by less than 0.001 fF.

The committed results, reports and Liberty of the plain and the extracted dfxtp_1 were written again with the clock slews of the [constraint index](#constraint-index) by `onsetcontour characterise --cell dfxtp_1 --contour-only --origins results --in-place` (and with `--netlist extracted`) at 9d03d7a, read back from the ngspice cache of the wide-bracket searches that the same command had run while the index grew. Every s∞, h∞, ray point, delay, transition and capacitance at the earlier slew pairs came out as before, and at the added pairs only the 45° ray is searched. The other cells' results are those of acb09d4.

For the plain dfxtp_1 at the 0.01/0.01 ns pair the points of that run are, in ps:

| ray | rising data (S, H) | falling data (S, H) |
|---|---|---|
| origin (s∞, h∞) | (36.00, −38.00) | (83.50, −20.50) |
| 6.43° | (112.27, −29.41) | (166.47, −11.15) |
| 19.29° | (85.32, −20.74) | (127.86, −4.98) |
| 32.14° | (73.04, −14.72) | (114.62, −0.95) |
| 45° (equal slack) | (64.46, −9.54) | (106.66, 2.66) |
| 57.86° | (57.01, −4.55) | (101.06, 7.44) |
| 70.71° | (49.54, 0.70) | (96.30, 16.07) |
| 83.57° | (41.04, 6.72) | (88.85, 26.95) |

The equal-slack offset there is 28.46 ps for rising data and 23.16 ps for falling data, on both axes. With slow data it grows to 100 to 230 ps, because the two ramps of a pulse overlap. At the 1.5/1.5 ns pair the offset is 187.74 ps (rising) and 230.34 ps (falling). From the wide bracket each crossing took 13 transients at the 0.01 ns data slew and 12 to 17 over the whole index, where the upper end lies farther out. No upper end needed doubling.

reports/plain/tt_025C_1v80/contour_benchmark.md gave the first baseline, before the grid search: 13.0 ngspice transients and 4.36 CPU seconds per confirmed crossing for the two dfxtp_1 sessions at the 0.01/0.01 ns pair, the model load and the limit searches included (`python3 -m onsetcontour.benchmark` at 964ca84, pinned to one core of an otherwise idle machine). The same benchmark gave 5.79 s with all eight cores busy, so CPU seconds depend on the load of the machine and transients do not.

reports/plain/tt_025C_1v80/rebuild_benchmark.md is the baseline that the solver's brackets are measured against. It runs the 48 search tasks of the CI rebuild of the plain dfxtp_1 (s∞, h∞ and the 45° ray at every slew pair of its index) twice from empty caches, side by side in one run (`python3 -m onsetcontour.benchmark --rebuild --workers 6` at bc3f335, on this otherwise idle 8-core machine):

| run | transients a task | transients a bisection | predicted brackets missed | CPU (s) |
|---|---|---|---|---|
| wide bracket | 48.2 | 15.72 | | 1647 |
| predicted from the committed result | 7.0 | 2.00 | 0 of 144 | 291 |

Both runs found the same s∞, h∞ and 45° point in all 48 tasks. The transients a task count the settled point too.

## How a search runs

A task is one data edge of one constrained pin, side state, clock slew and data slew. One ngspice session runs every data slew of a pin, data edge, side state and clock slew that shares its windows, rays and kind of origin, so the models load once for up to eleven tasks. An outer control loop sets each task's edge times, end time and clock source from vectors, prints `@task K`, runs the task's search loop, and prints `@done K`, and Python splits the session's lines into one block per task and judges each block alone. A task prints the same lines in a session of several as in a session of its own. Before every transient the loop sets each measured value to a sentinel (−999), and after it prints one `@pt` line with the skew, the delay, the settle time, the output's extreme and its own verdicts. Python judges every line again. A sentinel or a missing line is a fail, ngspice's exit code is never taken as a result, and any disagreement between the loop's verdict and Python's is an error. A session whose log shows a transient stopped early (time step too small) is an error too, because the measures of an aborted run read a partial waveform, and so is one whose log warns of a PWL source whose corner times do not rise, because ngspice then runs a stimulus other than the one the point names. With slow data the lower end of the hold bracket would start the return ramp exactly where the capture ramp ends, so at that one point the return starts one 10 fs grid step later. A point passes when the output reaches its new value within (1 + degrade) × d∞ and, once past 95% of the swing, stays within 10% of that rail to the end of the run.

Each run ends 1.5 ns after the last edge of its own stimulus: the active clock ramp, the capture ramp, or the return ramp where the point has one. Before, every run went on to the task's far hold end, about 1 ns past the clock edge plus a full data ramp, whatever its own return edge was. ngspice steps at most 10 ps (the tran's maximum step), and its truncation-error control (reltol 1e-4, trtol 1, gear) takes far shorter steps around every edge and every output transition. The 5 ps maximum step of earlier releases spent about half of every run's time points on spans where nothing moves. At 20 ps a transient took 0.58 times the CPU, but one s∞ and six 45° crossings of the rebuild's plain tasks moved by two 0.25 ps grid steps, so the step is 10 ps, at which none moved by more than one. The delay and transition tables and the playback of written values (constraint playback and unseen-point playback) run at the same 10 ps. The dense sweeps of contour agreement, window playback and the ngspice side of solver agreement keep the 5 ps step, so they judge the coarser step from outside. The figures are in [the CI budget](ci_budget.rst) under "CPU a transient".

Before each run the deck checks where ngspice's own steps will fall. After every corner of a source ngspice steps a tenth of the shorter of its last cut step and the gap to the next corner, doubles that up to 10 ps and then takes 10 ps steps where the cell is settled. Because every corner lies on the 10 fs grid, these steps can land exactly on a later corner, and rounding then leaves the time short of it by up to half an ulp a step. ngspice forgives a shortfall of 100 ulps or of its least breakpoint gap (10⁻²¹ s at a 10 ps step). Beyond both, it keeps the corner and stops with "Timestep too small" on the step that is left. This stopped the plain dfxtp_1 session at ss_n40C_1v60 for falling D at 5 ns clock and data slews, where the first doubling of the 57.86° ray put the return ramp 566 steps after the end of the active clock ramp. The deck therefore walks these steps from corner to corner of the clock and data sources, and where 150 or more 10 ps steps would land on a corner it gives the supply a corner at the same level half a step earlier, so that ngspice reaches the corner with a cut step. It takes 200 steps to drift 100 ulps. The stimulus does not change, and a run without such a landing steps exactly as before. `windows.step_marks` places the same supply corners in Python, and `tests/test_step_marks.py` runs the point that failed with and without its mark.

Side inputs are held at the task's side state. Where the state needs another level when the earlier clock edge stores the starting value (DE high to load Q in edfxtp_1, with D at the opposite value), the side inputs move to their search levels 0.25 ns after that clock ramp ends. Limits are found by bisection on the 0.25 ps grid (below), after both ends of the bracket have been simulated. Windows are sampled every 10 ps outward from the limit until 100 ps of settled samples follow the last unsettled one, then every 2 ps inside, and the edge is bisected to 0.5 ps. Every loop is bounded by a count of runs.

The contour rays run in the same session, after both limits. A ray at angle θ from the setup axis holds the points (s∞ + r cos θ, h∞ + r sin θ). It starts at r0 = max(0, −(s∞ + h∞ + one full data ramp) / (cos θ + sin θ)), where the pulse has vanished, and that lower end must fail. A lower end at the vanished pulse that passes is an error. Where r0 is 0 and the origin itself passes, the origin is the ray's point, recorded as "origin". Behind it the setup or the hold alone is short of its own limit, which signoff checks on its own. The plain dlxtp_1 shows this with rising data at the 1.5/0.5 ns pair, where the pulse at (s∞, h∞) gives a D-to-Q delay of 283.41 ps against a limit of 283.76 ps, less than the 283.71 ps of the setup search without a return edge. The upper end lies at r0 + 400 ps + two full data ramps and doubles its distance from r0, at most four times, while it fails. The crossing is then bisected on the 0.25 ps grid, and the passing end is the reported point. A ray whose upper end still fails after four doublings is written to the results as "none", is never reported as a point, and must stand on signoff/pending under `onsetcontour:contour:` with its cell, pin, edge, slews and angle, which `onsetcontour pending` checks. Where the two ramps of a pulse overlap, the pulse is the lower of them (a rising pulse) or the higher (a falling pulse), so its peak falls short of the rail. A ray point whose setup reaches past the task's fixed clock edge moves the active clock edge out, so that every data edge stays clear of the earlier clock edge that stores the starting value.

### Grid bisection and predicted brackets

Limits and ray crossings are bisected on a fixed grid of 0.25 ps. s∞ and h∞ are whole multiples of 0.25 ps of skew, and a ray's crossing is a whole multiple of 0.25 ps of radius. Each step runs the grid point at or just below the middle of the bracket, and the search ends when its failing and passing ends lie one step apart. The passing end is then the least grid point that passes, from whatever bracket the search started, as long as the bracket holds the crossing. The ends of the wide bracket are moved out to the grid (the lower limit end down, the upper ends up), except a ray's lower end r0, which stays where the pulse vanishes.

With `--predict FOLDER`, each ray and each limit search of a task without windows starts from a narrow bracket at the crossing committed under FOLDER (s∞ and h∞ from CELL.limits.csv, the rays from CELL.contour.csv): the committed passing grid point and the grid point one step below it, which lie on either side of the crossing where it has not moved. Both ends are simulated, so a crossing that has not moved costs two transients and its bisection is then closed. Where both ends fail, the upper end moves out to 1, 3, 7 and then 15 steps above the prediction, and where both pass, the lower end moves down to 2, 4, 8 and then 16 steps below it (on a ray, never below r0). Each wrong bracket is counted as a miss, and a passing predicted lower end is a miss, never an error. A bracket that still misses after four doublings falls back to the wide bracket, whose search may end in "no crossing" as it would without a prediction. No value is taken from a prediction, so every written point is a simulated passing end whose failing neighbour lies one grid step below it. Python replays every predicted bracket from its points and holds the deck's closing `@bracket` line to the replay. A search with windows keeps the wide bracket for its limits, because its last-capture search needs the far points that the wide bracket simulates. The CI rebuild runs with `--predict results`.

With `--neighbour-brackets`, a search session predicts its brackets from the crossings it has already found. Its tasks run from the longest data slew down, and the first of them searches from the wide bracket. The second task's s∞, h∞ and ray radii are predicted at the grid steps that the first task found. Each later task extrapolates linearly in data slew from the two tasks before it. With p1 and p2 the steps found at data slews t1 and t2, the step predicted at the task's own slew t3 is p = p2 + (p2 − p1)(t3 − t2)/(t2 − t1), rounded to floor(p + 0.5). Slews are taken in whole femtoseconds, so that the deck and Python compute exactly the same value. A ray whose neighbour ended without a crossing is predicted from the other neighbour where that one crossed, and otherwise searched from the wide bracket. The first reach, the four doublings and the fall-back are those of every predicted bracket, and a search with windows keeps the wide bracket for its limits. The deck computes each prediction itself, and Python computes it again from the results it has already judged, so every `@bracket` line is held to the rule. The option cannot be combined with `--predict` or `--solver-brackets`.

A pin with several side states runs its rays in a second session per state and clock slew, from the common origin (the larger s∞ and the larger h∞ over the states). The outermost crossing of each ray among the states passes in all of them. A state whose lower end already passes there lies inside the others and is recorded as "below".

`onsetcontour least-setup` bisects the setup at fixed holds with the same deck and pass rule. Each hold is a ray along the setup axis from (s∞, H). Over several side states it takes the largest of the states' least setups. At the equal-slack hold of dfxtp_1 (rising data, 0.01/0.01 ns, H = −9.54 ps) it gave 64.25 ps against S_eq = 64.46 ps (tests/test_contour_figures.py at 81038db), within the 0.25 ps resolution of both searches, which lie on grids of their own (setup along the axis, radius along 45°).

## Constraint index

The kit's constraint tables at tt_025C_1v80 hold three clock slews and three data slews (0.01, 0.5 and 1.5 ns). Read between those points by bilinear interpolation, as OpenSTA reads them, they miss the equal-slack point of the pair where they are read in two ways. The equal-slack offset bends with data slew. It grows from 28 ps at 0.01 ns to 100 to 230 ps once the two ramps of the pulse overlap, so a read point falls off the contour along 45°. s∞ and h∞ bend with clock slew, so a read point slides along the contour, still on it, away from the pair's own equal-slack point with too much setup and too little hold. For the plain dfxtp_1 with rising D at 0.01 ns data, s∞ is 36.0, 9.25 and 43.25 ps and h∞ is −38.0, 25.75 and 34.0 ps at 0.01, 0.5 and 1.5 ns of clock slew. Every written constraint table therefore keeps the kit's nine points and adds slews between them, on a template of the project's own (onsetcontour_constraint_7x9, for example). Each table carries its own index_1 and index_2, and the added slews are listed per job in onsetcontour/slews.py.

| job | index_1, clock (ns) | index_2, data (ns) |
|---|---|---|
| dfxtp_1 (plain) | 0.01, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.5 | 0.01, 0.0266, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.14, 1.5 |
| dfxtp_1 (extracted) | 0.01, 0.0707, 0.188, 0.307, 0.5, 0.658, 0.866, 1.14, 1.5 | 0.01, 0.0707, 0.115, 0.188, 0.307, 0.5, 0.866, 1.14, 1.5 |
| dfrtp_4 (plain, left out) | 0.01, 0.5, 1.5 | 0.01, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.14, 1.5 |
| dlxtp_1 (plain, left out) | 0.01, 0.5, 1.5 | 0.01, 0.0266, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.5 |
| dlclkp_2 (plain, left out) | 0.01, 0.5, 1.5 | 0.01, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.5 |
| edfxtp_1 (plain, left out) | 0.01, 0.0707, 0.5, 1.5 | 0.01, 0.0266, 0.0707, 0.115, 0.188, 0.307, 0.5, 0.658, 0.866, 1.14, 1.5 |

A point is added where [unseen-point playback](checks.md#unseen-point-playback) misses at a pair. The interval that holds the pair is split at the geometric mean of its ends, to three significant digits (`slews.split` and `slews.next_points`). A miss of t* splits the data interval. A miss of the equal-slack point splits the axis that its error names (`slews.split_axis`). With ΔS and ΔH the read setup and hold less the equal-slack point, the part along 45°, (ΔS + ΔH) / 2, puts the read point off the contour, as the data slew's bend does, and the part across it, (ΔS − ΔH) / 2, slides it along the contour, as the clock slew's bend does. The larger part names the data or the clock axis. At most eight slews are added to an axis. The rounds are counts of points, never times.

| round | index it started from | what it found | slews added |
|---|---|---|---|
| 1 | the kit's 3 × 3 (libraries landed at 4445aa5) | t* up to 10.00 ps on the plain dfxtp_1 and beyond 12 ps on the extracted one, in both data intervals | data 0.0707 and 0.866, the means of the kit's two data intervals |
| 2 | round 1's index, not played back | a limits-only run of dfxtp_1 (plain and extracted) and dlxtp_1 at nine data slews (0.01 to 1.5 ns, under build/, not committed) put the next misses at 0.188 ns and, for the extracted cell, at 1.14 ns | data 0.188, then 0.307, the means of [0.0707, 0.5] and [0.188, 0.5], and 1.14 for the extracted dfxtp_1 |
| 3 | round 2's index (onsetcontour characterise at 17e3f4a) | one t* miss each on dfxtp_1 (3.25 ps), dfrtp_4 (3.50 ps), dlxtp_1 (3.38 ps) and the extracted dfxtp_1 (−3.25 ps), six on edfxtp_1 | the mean of each data interval that held a miss: 1.14, 0.0266, 0.115 and 0.658 |
| 4 | round 3's index (at 0fa5094) | two t* misses on edfxtp_1's DE pin at 0.0707 ns clock and the lowest data slews (3.00 and 3.13 ps), where splitting the data interval had moved t* by 0.25 ps only | clock 0.0707 for edfxtp_1 |
| 5 | round 4's index, the first playback against the equal-slack point (at ccc804c with the check's changes) | 25 of 28 plain and 31 of 32 extracted dfxtp_1 pairs missed, the worst by 10.43 and 10.55 ps of hold against 2 ps, each error sliding along the contour | clock 0.0707 and 0.866 for both dfxtp_1 jobs |
| 6 | round 5's index | misses in the clock interval [0.0707, 0.5] of both (up to 8.23 ps of setup and 12.77 ps), and for the extracted cell in [0.5, 0.866] and [0.866, 1.5] (2.35 and 4.04 ps of setup) | clock 0.188 for both, and 0.658 and 1.14 for the extracted dfxtp_1 |
| 7 | round 6's index | misses in [0.188, 0.5] only (up to 2.97 and 4.73 ps of setup) | clock 0.307 for both |
| 8 | round 7's index | every mean pair passed; at 90 further pairs of each netlist (clock 0.02 to 1.25 ns, data 0.04 to 1.3 ns, `check unseen --at`) the plain falling D at 0.2/0.04 ns read 2.04 ps of hold from its equal-slack point, an error along 45° | data 0.0266 for the plain dfxtp_1 |

Round 2 was placed from that dense run and not from a playback of round 1's index, to save a characterisation round. A t* exactly on the 3 ps bound passes, and t* is rounded to the femtosecond, far below its 0.125 ps step, so that the last bit of the square root of two in t = r / √2 cannot fail it.

After round 8, `onsetcontour check unseen` on the libraries of 7176c93 passes every unseen pair of both dfxtp_1 libraries (reports/NETLIST/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.unseen.md): 96 plain and 128 extracted pairs at the interval means, with t* between −0.88 and 2.38 ps (plain) and −2.12 and 2.88 ps (extracted), and the worst read value at 0.88 and 0.93 of its bound (hold, 1.76 and 1.86 ps from H_eq). The 90 further pairs of each netlist, played by `--at` with no report written, pass too, the worst at 0.995 of its bound (plain falling D at 0.05/0.13 ns, hold 1.99 ps from H_eq against 2 ps). The plain dfrtp_4, edfxtp_1, dlxtp_1 and dlclkp_2 keep the kit's clock slews (edfxtp_1 one more), and there their read setup and hold miss the equal-slack point at 52 to 89% of the unseen pairs, by up to 4.5 to 6.0 times the bound, while t* holds everywhere (reports/plain/tt_025C_1v80/CELL.unseen.md). They are left out of the tt library and stand on signoff/pending with those figures. Their results stay committed.

## Device tables

The transient solver knows the devices only through tables. `onsetcontour devices` takes every distinct device of the job's netlist, by model, W and L and, where the netlist gives them, its drain and source areas and perimeters, so that an extraction or a changed length gets tables of its own with no list of names. Each device is swept at the corner's process, temperature and supply in two ngspice sessions, one for the currents and one for the capacitances, and its tables are written to one numpy archive under build/devices/CORNER/. The archive holds the units (uA and fF), the axes, the corner, the model, W, L, the diffusion and the hash of each deck, so a later run sweeps only a device whose deck changed. The source sits on its own 0 V source, and a p-channel device takes the Vbs axis mirrored, so that its source can sit a full supply below its n-well.

The axes reach well past the rails, because the solver meets such nodes. In ngspice runs of the plain dfxtp_1 at tt_025C_1v80 with 10 ps edges, the node between X10 and X2 is bootstrapped to 2.28 V while both are off, the inverted clock overshoots to 1.98 V and a_1017_47# falls to −0.34 V, so a device sees Vds up to 2.28 V and Vgs up to 1.97 V. At setup skews from 105 to 200 ps, where the solver's contour search reaches, a p-channel source of the same cell rises to 2.31 V under its 1.8 V n-well, a forward Vbs of 0.51 V (ngspice runs of the D-rise setup side at 0.01/0.01 ns).

| table | axes | step | how ngspice gives it |
|---|---|---|---|
| drain and source current | Vgs and Vds from −(supply + 0.6 V) to supply + 0.6 V, Vbs from −(supply + 0.5 V) to +0.7 V | 50 mV, Vbs 0.1 V | a DC sweep of Vgs and Vds at each Vbs, reading the current of the drain's and of the source's 0 V source (decks/device_current.sp) |
| capacitance matrix, less the junctions | Vgs and Vds on a 0.1 V grid over ±(supply + 0.1 V) with points at 0.25, 0.4 and 0.6 V past the supply on either side, Vbs as above | 0.1 V | an AC solve at 100 MHz at every point, with three copies of the device at each gate voltage, one each for the gate, drain and source, each with that terminal driven by a 0 V source at 90° and the other two held through 0 V sources, so that the real part of each current is ω times one entry (decks/device_capacitance.sp). The bulk's row and column follow from charge conservation |
| junction voltages | the capacitance grid | | the model's own Vbs and Vds behind the series resistances at every point |
| drain and source junction capacitance | the junction voltage | 20 mV, from 0.1 mV either side of zero | the operating point with drain and source grounded and the bulk stepped |

The drain and source currents differ by the junctions' leakage to the bulk, a few pA for an off device. The solver needs both, because the floating node between two off p-channel devices is held by that leakage. With the drain current alone taken to leave through the source, the node between X10 and X2 settled at 0 V where ngspice puts it at 1.80 V, and a later clock edge pushed it past the tables.

The reader (`DeviceTable`) converts the units once, interpolates multilinearly inside the grid, and refuses a point outside it with an error that names the device, the terminal voltages and the axis. It adds the junctions back at the junction voltage that its own table gives, reading each side of zero from its own points. The model's junction capacitance jumps as its voltage crosses zero (the drain of pfet_01v8_hvt w=1 l=0.15 from 0.155 to 0.248 fF), and in a conducting device that point lies up to 74 mV from the terminal voltages, so a plain 0.1 V grid read one cell 30% off ([design review](design_review.rst), case 12). A file whose unit is missing, unknown or garbled is refused, and so is one whose table disagrees with its axes or holds a value that is not finite.

The six plain cells at one corner hold ten distinct devices, so ten table files. dfxtp_1 holds eight, and its extraction 24, one for each transistor, because every one has its own diffusion. On this 8-core machine the eight plain dfxtp_1 devices took 171 s (`onsetcontour devices` on the decks of this release): about 21 s a device for the currents and 100 s for the capacitances. The capacitance session saves only the source currents that it prints, which cut it from 180 s.

[Table playback](checks.md#table-playback) checks the tables against ngspice.

## Transient solver

The solver (onsetcontour/solver/) simulates a cell from its device tables alone, to bracket the contour search. It never reports a number of its own: ngspice confirms every point that the product writes.

The circuit comes from the job's netlist through the project's netlist reader. The supply and every input are fixed nodes, and the clock and data sources are the piecewise-linear ramps of the search decks, from the same geometry code (onsetcontour/windows.py). The output carries the constraint load. Every device adds its drain and source currents at its terminals and returns their sum through its bulk, and four terminal charges. The charges are integrated from the capacitance matrix along Vgs, then Vds, then Vbs when the tables are loaded, with the junction charges added between drain or source and bulk, so the solver steps on charges and conserves them on a floating node. A solver that stepped on C·dV instead drifted on the node between X10 and X2 within one clock cycle.

The solved node voltages satisfy the nodal equations (the supply and inputs, being ideal sources to ground, are known voltages, so their branch rows drop out). Each step is solved by Newton iteration with the voltage update damped to 0.3 V, converged when the update is under 1 µV and the residual under 1 pA. The trapezoidal rule integrates the charges, with a backward-Euler step after every breakpoint. Every corner of every input ramp is a breakpoint, and the step after it starts at 0.25 ps. The local truncation error is taken from the third divided difference of the last four points, held under 1 mV, and the step grows at most twofold and never past 50 ps. A step that does not converge, or whose iterate leaves the tables, is halved. After 12 halvings, or below 10⁻¹⁸ s, the run stops with an error that names the time and the node, or the device that left its tables with its terminal voltages. It never returns a delay. The operating point at time zero comes from pseudo-transient steps on 1 fF at every node, kept short for the first 2 ns so that a latch falls into a state rather than onto its balance point.

A batch runs many skews of one task in numpy, each member with its own time grid, steps and breakpoints. Only the members that are still iterating are evaluated, so a member's result does not depend on the others in its batch. A task keeps two shared runs: one with the data held at its old level, which the setup points, the ray points and the settled point follow up to their first data corner, and one with the data captured early, which the hold points follow up to their return. Each member starts from its shared run at that run's last point at most 10 ps before its own first corner, and the shared run is carried further when a later batch needs more of it. The operating point is settled once a task. Each member's output is measured as the window decks measure it, and judged by the plan's pass rule against the solver's own settled delay. A member ends as soon as its verdict can no longer change: when its output crosses the delay threshold later than the limit, when it has not crossed by 1.3 times the limit after the active clock edge, or 0.1 ns after both its settling and its last input corner.

### The solver's search

For each task the solver finds its own d∞ from the settled point, then s∞ and h∞, and then the seven rays from its own (s∞, h∞), on the same 0.25 ps grid and the same wide brackets as the deck, including the deck's doubling of a ray's upper end. Each search runs in rounds, and one round of every unfinished search of the task runs in one batch. The first round of a limit takes the grid skews 0, ±2, ±6, ±18 ps and so on by threes out to ±4374 ps that lie inside the bracket, and a ray's first round takes the same radii past r0. Each later round takes the grid step at which the push-out reaches the limit, with 1/(delay − d∞) taken as linear in skew between the greatest failing point that gave a delay and the least passing one (or the two least passing ones), that step ±1 and ±4 steps, and two points that split the bracket evenly. A round without such an estimate splits the bracket into eight. The search ends when its failing and passing ends lie one grid step apart, and after twelve rounds by count it predicts nothing. The predicted brackets are those of [the grid bisection](#grid-bisection-and-predicted-brackets), with a first reach one more than the largest crossing error of the corner's own agreement record in grid steps.

### Bracket sources at a corner without committed results

At a corner with no committed result, a bracket can come from the solver or from the neighbouring slew of the same session. `python3 -m onsetcontour.benchmark --sources` runs dfxtp_1 at ss_n40C_1v60 in four modes, each from an empty cache: ngspice alone and solver brackets on the fixed subset (0.01/0.01 ns, both data edges, s∞, h∞ and the seven rays), and ngspice alone and neighbouring-slew brackets on the kit's nine pairs. The run at ae633f2 on two pinned cores of this machine (2026-12-25, reports/NETLIST/ss_n40C_1v60/bracket_sources_benchmark.md) gave the figures below. Every mode found exactly the points of ngspice alone.

| netlist | mode | ngspice transients a bisection | CPU s a bisection | against ngspice alone |
|---|---|---|---|---|
| plain | ngspice alone, fixed subset | 13.44 | 4.01 | |
| plain | solver brackets, fixed subset | 6.00 | 4.87 (solver 47.9 of 87.7 CPU s) | 1.21 |
| plain | ngspice alone, nine pairs | 16.29 | 8.16 | |
| plain | neighbouring slews, nine pairs | 20.29 | 9.44 | 1.16 |
| extracted | ngspice alone, fixed subset | 13.28 | 4.81 | |
| extracted | solver brackets, fixed subset | 7.17 | 4.94 (solver 40.4 of 88.9 CPU s) | 1.03 |
| extracted | ngspice alone, nine pairs | 16.30 | 8.44 | |
| extracted | neighbouring slews, nine pairs | 20.30 | 9.98 | 1.18 |

The solver's brackets are wide at this corner because its crossing errors there are 2.00 ps (plain) and 4.50 ps (extracted), so its first reach is 9 and 19 grid steps, and its own search costs about as much as ngspice saves. The kit's slews at this corner (0.01, 2.5 and 5 ns) lie so far apart that every neighbouring-slew bracket missed by more than four doublings reach and fell back to the wide bracket. Both sources therefore cost more than ngspice alone, and a search that names no source (`--predict`, `--solver-brackets` or `--neighbour-brackets`) keeps the wide bracket. The goals of at most 3 transients and half the CPU of ngspice alone a bisection are not met and stand on signoff/pending.

[Solver agreement](checks.md#solver-agreement) holds the solver to ngspice. reports/plain/tt_025C_1v80/solver_benchmark.md gives its cost beside ngspice's (`python3 -m onsetcontour.benchmark --solver`).
