# onsetcontour

onsetcontour measures how the setup and hold of a sky130_fd_sc_hd sequential cell depend on each other, and writes the result as Liberty that OpenSTA and Yosys read. Every number comes from the project's own ngspice runs on the kit's transistor models (libs.tech/combined). No table is copied from the kit's shipped Liberty; the shipped files give only the header (units, thresholds, slew derate, driver waveform, index grids and the delay degrade percentage).

This release characterises six sequential cells at tt_025C_1v80 from the kit's SPICE netlist (plain), and sky130_fd_sc_hd__dfxtp_1 also from its layout extracted by Magic with capacitance and no resistance (extracted).

## Prerequisites

| tool | version that CI ran | how onsetcontour finds it |
|---|---|---|
| Python | 3.11.7 | the `python3` that runs pip; the package needs 3.11 or later |
| ngspice | ngspice-45, built with KLU | `ngspice` on PATH; its version is part of every cache key |
| Yosys | 0.69+post (git sha1 v0.69) | `yosys` on PATH, for the mapping check |
| OpenSTA | 3.1.0 | `sta` on PATH, for the tests that read the written Liberty |
| Magic | 8.3.629 | `magic` on PATH, for `onsetcontour extract`, with the kit's sky130A.magicrc |
| signoff | 1.6c | `signoff` on PATH, the project's sign-off (below) |
| sky130A | the kit under /opt/pdk on the CI machine | `$PDK_ROOT/sky130A`: the combined models (libs.tech/combined/sky130.lib.spice), the cells' SPICE netlists and layouts, and the shipped Liberty headers |

`.ci/run` prints these versions in its step "tool versions", and the figures above are those that its clean-clone runs at ea6cb87 and bdbedc2 printed. pip installs numpy, scipy, pandas, matplotlib, liberty-parser and pytest from pyproject.toml. git and patch come from Debian, and `.ci/run` installs them where they are missing.

## Install and quick start

From a clone, with `PDK_ROOT` set (for example `export PDK_ROOT=/opt/pdk`):

    pip install -e . && onsetcontour characterise --contour-only

This characterises one cell at one corner: the plain sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, its s∞ and h∞ and all seven contour rays at the kit's nine slew pairs, the 45° crossing at the added slews of its constraint index, its delay, transition and capacitance tables, and its Liberty. It writes liberty/, results/ and reports/ under build/characterised/, never over the committed files. Before it starts it prints how many ngspice sessions it will run and how many the cache already holds, and each session that ends prints "k of N". On a clean clone at 94721de with an empty HOME, pinned to two cores of an idle 8-core machine with `taskset -c 6,7`, it printed "20 ngspice sessions, 0 of them already in the cache" and took 629 s, and its Liberty equals the committed one except for the library name, which that commit changed. A second run reads all 20 sessions from the cache.

To run the tests:

    pip install -e . && python3 -m pytest -v

| options of `onsetcontour characterise` | what they do |
|---|---|
| (none) | dfxtp_1 at tt_025C_1v80 from the plain netlist, with windows and every ray: 1200 s on 2 cores with an empty cache (`onsetcontour characterise --cell sky130_fd_sc_hd__dfxtp_1` at dd0967c, pinned to two cores of an idle 8-core machine with taskset) |
| `--contour-only` | s∞, h∞ and the seven rays without the windows; the limits must equal the windows results already written under the output folder or, where it holds none, the committed ones, or the run stops |
| `--limits-only` | s∞, h∞ and the 45° crossing only, which is what the Liberty needs; the limits at the kit's pairs are checked as with `--contour-only` |
| `--cell NAME`, `--corner NAME`, `--netlist plain\|extracted` | other jobs; a cell is named in full or by its short name (dfxtp_1), and a cell that the project does not characterise is refused with the list of the six |
| `--sample` | the fixed sample that the committed files hold: the five written plain cells and the extracted dfxtp_1 at tt_025C_1v80, several hours on 2 cores |
| `--out DIR` | writes liberty/, results/ and reports/ under DIR (default build/characterised/) |
| `--in-place` | writes over the project's committed liberty/, results/ and reports/; without it, an `--out` that names the project's root is refused |
| `--build DIR` | netlists, run folders and the ngspice cache (default build/) |

Every command finds the project from its installed package, so it reads and writes the clone's own folders from any working folder. Installed outside a clone, a command that needs the committed files refuses with a message. Results are cached under build/cache by the rendered deck, the ngspice version and the contents of every file the deck includes, so a second run simulates only what changed. Bad input ends in one line that names the file and what was expected, with exit 1.

| command | what it does |
|---|---|
| `onsetcontour extract [--cell NAME]` | extracts cells from the kit's layouts with Magic (default dfxtp_1 and dlclkp_2) and compares each with the kit's netlist |
| `onsetcontour headers --netlist plain\|extracted` | writes a header-only library for every corner that has no cell yet |
| `onsetcontour check windows` | plays the committed windows back against fresh ngspice runs (window playback) |
| `onsetcontour check agreement` | sweeps every committed contour crossing of dfxtp_1 at the 0.01/0.01 ns pair densely with a deck of its own (contour agreement) |
| `onsetcontour check playback` | runs the pulse at each written setup and hold, and 2 ps inward, for every written constraint table (constraint playback) |
| `onsetcontour check unseen [--cell NAME] [--corner NAME]` | plays every written constraint table at one slew pair inside each interval of its index (unseen-point playback) |
| `onsetcontour check mapping` | maps a small design of each cell kind with each written Liberty in Yosys (mapping check) |
| `onsetcontour devices [--cell NAME] [--corner NAME] [--netlist plain\|extracted]` | writes the device tables of every distinct device of a cell's netlist under build/devices/CORNER/ (default dfxtp_1 at tt_025C_1v80), sweeping only the devices whose decks changed |
| `onsetcontour check tables [--cell NAME] [--corner NAME] [--netlist plain\|extracted]` | reads every device table of a cell through the product's reader against fresh ngspice operating points (table playback) |
| `onsetcontour liberty [--cell NAME]` | writes the Liberty again from the committed results alone, without ngspice |
| `onsetcontour least-setup --cell NAME --pin PIN --edge rise\|fall --hold PS` | bisects the least setup that passes at each given hold, in every side state of the pin |
| `python3 -m onsetcontour.benchmark` | runs the contour of dfxtp_1 at the 0.01/0.01 ns pair with an empty cache and reports transients and CPU seconds per crossing |
| `onsetcontour pending [FILE]` | prints signoff/pending and fails on a garbled row or on a row that holds an accuracy check |

`onsetcontour findings`, the timed path check and the transient solver are not built yet, and signoff/pending lists them. The solver's device tables and their table playback are built.

Each `onsetcontour check` writes its report under the project's reports/, or under `--out DIR`. A report is written only when its findings changed: a run whose report differs from the one already there only in the line that names the run and in its elapsed seconds leaves the file as it was and says so. A check whose input cannot be read (a missing, binary or garbled results file or Liberty) stops with one line naming the file, runs no ngspice session and writes no report. `onsetcontour liberty` writes into the project's liberty/ unless `--out` names another folder.

An extraction runs Magic on a copy of the kit's .mag in build/magic/CELL/, because Magic writes its .ext beside the layout it loads. The netlist goes to build/netlists/extracted/CELL.sp, and it is used only when its ports and its devices (model, W and L, with their counts) equal the kit's netlist. The device diffusion areas and perimeters and every capacitor are kept. dfxtp_1 extracts to 24 devices and 11.54 fF in 90 capacitors, and dlclkp_2 to 22 devices and 9.89 fF in 88 capacitors.

| path | contents |
|---|---|
| liberty/NETLIST/CORNER/CELL.lib | the written Liberty, NETLIST being plain or extracted |
| results/NETLIST/CORNER/CELL.csv | d∞, s∞, h∞, windows and last capture of every task, behind the Liberty |
| reports/NETLIST/CORNER/CELL.md | the windows table and the run that made it |
| results/NETLIST/CORNER/CELL.contour.csv | every ray of every task: origin, status, lower end, failing and passing radius, and the point (S, H) |
| results/NETLIST/CORNER/CELL.tables.csv, CELL.capacitance.csv | the delay, transition and capacitance values behind the Liberty |
| reports/NETLIST/CORNER/CELL.contour.md | s∞, h∞, the equal-slack point and its offset for every task |
| reports/NETLIST/tt_025C_1v80/window_playback.md | the last window playback |
| reports/NETLIST/tt_025C_1v80/contour_agreement.md, constraint_playback.md | the last contour agreement and constraint playback |
| reports/plain/tt_025C_1v80/contour_benchmark.md | the last benchmark of the contour search |
| reports/NETLIST/CORNER/CELL.table_playback.md | the last table playback of the cell's devices |
| build/devices/CORNER/MODEL__wW_lL[__adA_pdP_asA_psP].npz | the device tables, not committed |
| decks/ | ngspice deck templates |
| signoff/ | signoff configurations, the locked limits and the pending list |

### Columns and the method's symbols

| file | column | symbol |
|---|---|---|
| CELL.csv | d_inf_ps | d∞ |
| CELL.csv | s_inf_ps, h_inf_ps | s∞, h∞ |
| CELL.csv | setup_window_ps | δ1 on a rising data row, δ3 on a falling one |
| CELL.csv | hold_window_ps | δ2 on a rising data row, δ4 on a falling one |
| CELL.csv | setup_dmin_ps, setup_dmax_ps, hold_dmin_ps, hold_dmax_ps | [dmin, dmax] of each side |
| CELL.csv | setup_last_capture_ps, hold_last_capture_ps and their _delay_ps | the last capture and its delay |
| CELL.csv | excursion_inf_mv, setup_excursion_max_mv, hold_excursion_max_mv | where the output stands: the excursion that stands in for d∞ and dmax |
| CELL.contour.csv | origin_setup_ps, origin_hold_ps | the ray's origin (s∞, h∞), or the common origin over a pin's side states |
| CELL.contour.csv | angle_deg | θ, from the setup axis |
| CELL.contour.csv | r0_ps, fail_radius_ps, radius_ps | r0, the last failing radius, and r of the crossing |
| CELL.contour.csv | setup_ps, hold_ps | the point (S, H); on the 45° ray, (S_eq, H_eq) |
| CELL.contour.csv | fixed_hold_ps | the hold H of a least-setup ray, blank on a contour ray |
| CELL.tables.csv | table, value_ps | cell_rise, cell_fall, rise_transition and fall_transition at one slew and load |
| CELL.capacitance.csv | rise_ff, fall_ff | the input's rise_capacitance and fall_capacitance |

The rendered deck of every session stays in build/runs/SESSION/ beside its log, and you can run it again with `ngspice -b` from that folder.

## What is characterised

| cell | class | related pin | constrained pins (side states) | output |
|---|---|---|---|---|
| dfxtp_1 | flip-flop | CLK rising | D | Q |
| dfrtp_4 | flip-flop with reset | CLK rising | D (RESET_B high) | Q |
| sdfxtp_1 | scan flip-flop | CLK rising | D (SCE low, SCD low or high), SCD (SCE high, D low or high), SCE (D and SCD differ, either way) | Q |
| edfxtp_1 | enable flip-flop | CLK rising | D (DE high), DE (D and the stored Q differ, either way) | Q |
| dlxtp_1 | latch | GATE falling | D | Q |
| dlclkp_2 | clock gate | CLK rising | GATE | GCLK |

Every constrained pin is searched for both data edges at each pair of clock and data slews of the corner's constraint index, and in every side state that its neighbours allow. For each search it finds:

| figure | meaning |
|---|---|
| d∞ | delay with the data edge one full ramp plus 2 ns before the active edge (clock to output, or D to Q for the latch) |
| s∞ | setup skew at which the delay has pushed out by the degrade percentage (10%) |
| h∞ | hold skew at the same limit, with the capture edge far before the active edge |
| δ1 to δ4 | setup and hold skews beyond which every sample lies within 1% of d∞ (or 1 ps) |
| [dmin, dmax] | extreme sampled delays between the 10% limit and the window edge |
| last capture | the smallest skew at which the cell still captures, and its delay |
| contour | seven points where pass turns to fail, along rays from (s∞, h∞) at 6.43°, 19.29°, 32.14°, 45°, 57.86°, 70.71° and 83.57° from the setup axis |
| (S_eq, H_eq) | the equal-slack point, where the 45° ray crosses the contour: setup and hold have each given up the same time against s∞ and h∞ |

Skews are measured between 50% crossings. The setup skew is positive when data arrives before the active edge, and the hold skew is positive when data leaves after it. Every constraint run uses the smallest load of the cell's delay table (0.5 fF at tt_025C_1v80), where the 10% limit is tightest. The window definitions follow Section 2 of "Efficient Timing Analysis for CMOS Circuits Considering Data Dependent Delays".

Each task knows from the cell's next-state function whether the captured value switches the output or leaves it standing. A falling GATE leaves GCLK low, and a falling DE leaves Q holding when D and Q differ. Where the output stands, a point passes while the output stays within 10% of the supply of its rail from the start of the active clock ramp to the end of the run, and the windows are measured on that excursion instead of a delay (within 1% of the supply of its settled value). The latch is transparent while GATE is high, so its delay runs from the data edge (D to Q), and on its hold side Q must stand at the captured value after GATE falls.

The Liberty of each cell holds its delay and transition tables on the corner's 7 × 7 index, the input capacitance of every input (charge over swing), and setup and hold tables of every constrained pin. The constraint tables keep the kit's three clock slews and add data slews to the kit's three, on a template of the project's own (see Constraint index below). The state group is ff (with clear "!RESET_B" for dfrtp_4, and the scan and enable next_state functions), latch (enable GATE, data_in D) or clock_gating_integrated_cell "latch_posedge". The D and SCD constraints of sdfxtp_1 carry `when` "!SCE" and "SCE", and the D constraints of edfxtp_1 carry `when` "DE". Each setup and hold entry is the equal-slack point (S_eq, H_eq) of its pulse, so a data pulse that meets both the written setup and the written hold passes, which a pair of independent limits does not promise. Where a pin has several side states, every state's rays leave one common origin, the larger s∞ and the larger h∞ over the states, and the entry is the outermost 45° crossing among them, which passes in every state. A rising data pulse gives the setup rise_constraint and the hold fall_constraint, and a falling pulse the setup fall_constraint and the hold rise_constraint.

| arc | timing_type | side states tried (the slowest is written) |
|---|---|---|
| CLK to Q of the four flip-flops | rising_edge | RESET_B high, DE high, SCE low with SCD low or high, SCE high with D low or high |
| RESET_B to Q of dfrtp_4 | clear | CLK low or high, each with D high or low |
| D to Q of dlxtp_1 | combinational | GATE high |
| GATE to Q of dlxtp_1 | rising_edge | D set while GATE is low |
| CLK to GCLK of dlclkp_2 | combinational | GATE high |

Against the kit's delay and transition tables at tt_025C_1v80, signoff measured the medians below. The plain cells were written by `onsetcontour characterise` on 2026-12-22 at 21:25 UTC on the tree committed as d6d4916, and the extracted dfxtp_1 on the same tree. The plain figures are the per-cell medians of the delay and transition rows of models/reference.tt_025C_1v80.csv, which `signoff run signoff/plain.toml --only liberty,logic,arcs,reference` wrote with all six plain cells in the library, and the extracted one from the clean-clone run of .ci/run at d6d4916. The bound is 25% for plain models and 10% for extracted ones.

| cell | netlist | entries | median error |
|---|---|---|---|
| dfxtp_1 | plain | 196 | 24.6% |
| dfrtp_4 | plain | 294 | 20.1% |
| sdfxtp_1 | plain | 196 | 25.3% (left out) |
| edfxtp_1 | plain | 196 | 23.1% |
| dlxtp_1 | plain | 392 | 19.3% |
| dlclkp_2 | plain | 196 | 12.9% |
| dfxtp_1 | extracted | 196 | 5.25% |

The plain sdfxtp_1 misses its bound, so the tt library leaves it out and signoff/pending gives its figure. Its results and report are still committed. The five plain cells that are written give a corner median of 19.45% over 1274 entries, by signoff in a clean-clone run of .ci/run at d6d4916. The plain models are fast because the kit's tables come from extracted layouts, so every cell is to be characterised from its extraction too. The plain dfxtp_1 also misses at ss_n40C_1v60 (32.7%) and ff_n40C_1v95 (25.4%), so those libraries leave it out.

The contour of every constrained pin, data edge, side state and slew pair of the kit's index of the six cells at tt_025C_1v80 was searched by `onsetcontour characterise --contour-only` (plain and extracted) between 00:18 and 01:08 UTC on 2026-12-23, with the decks and code committed as 721ad72 (the files name that tree as 682e2bf with local changes). That run wrote the contour files, contour reports and Liberty of that release. The committed ones were written again with the added slews of the constraint index (below) by `onsetcontour characterise --contour-only --origins results` at 0fa5094 (07:40 UTC, every written job) and at c3d56e5 (07:57 UTC, edfxtp_1 with its added clock slew) on 2026-12-23, for the five plain cells that are written and the extracted dfxtp_1. Every ray at the kit's pairs came out exactly as in the 721ad72 run, and the delay tables equal the earlier ones except dfrtp_4's clear arc, which now tries D low too. At the added slew pairs only the 45° ray is searched: 324 plain and 36 extracted rays, of which 320 and 36 crossed and 4 of dlxtp_1 ended at the origin. Every one of the 1638 plain rays and 126 extracted rays crossed, none was left without a crossing, and 14 rays of dlxtp_1 (rising data at the 1.5/0.01 and 1.5/0.5 ns pairs) ended at the origin. The limits of that run equal the committed windows results, which the run checks. For the plain dfxtp_1 at the 0.01/0.01 ns pair the points are, in ps:

| ray | rising data (S, H) | falling data (S, H) |
|---|---|---|
| origin (s∞, h∞) | (35.85, −37.98) | (83.44, −20.35) |
| 6.43° | (111.97, −29.40) | (165.86, −11.07) |
| 19.29° | (85.18, −20.72) | (127.37, −4.98) |
| 32.14° | (72.94, −14.67) | (114.43, −0.88) |
| 45° (equal slack) | (64.28, −9.55) | (106.63, 2.84) |
| 57.86° | (56.91, −4.47) | (101.00, 7.60) |
| 70.71° | (49.41, 0.77) | (96.22, 16.20) |
| 83.57° | (40.90, 6.81) | (88.77, 26.96) |

The equal-slack offset there is 28.43 ps for rising data and 23.19 ps for falling data, on both axes. With slow data it grows to 100 to 230 ps, because the two ramps of a pulse overlap: at the 1.5/1.5 ns pair the offset is 187.73 ps (rising) and 230.26 ps (falling). Each crossing took 13 transients at the 0.01 ns data slew and up to 17 at the slower ones, where the upper end lies farther out. No upper end needed doubling. reports/plain/tt_025C_1v80/contour_benchmark.md gives the baseline that the solver is to improve on: 13.0 ngspice transients and 4.36 CPU seconds per confirmed crossing for the two dfxtp_1 sessions at the 0.01/0.01 ns pair, the model load and the limit searches included (`python3 -m onsetcontour.benchmark` at 964ca84, pinned to one core of an otherwise idle machine). The same benchmark gave 5.79 s with all eight cores busy, so CPU seconds depend on the load of the machine and transients do not.

## How a search runs

A task is one data edge of one constrained pin, side state, clock slew and data slew. One ngspice session runs every data slew of a pin, data edge, side state and clock slew that shares its windows, rays and kind of origin, so the models load once for up to eleven tasks. An outer control loop sets each task's edge times, end time and clock source from vectors, prints `@task K`, runs the task's search loop, and prints `@done K`, and Python splits the session's lines into one block per task and judges each block alone. A task prints the same lines in a session of several as in a session of its own. Before every transient the loop sets each measured value to a sentinel (−999), and after it prints one `@pt` line with the skew, the delay, the settle time, the output's extreme and its own verdicts. Python judges every line again. A sentinel or a missing line is a fail, ngspice's exit code is never taken as a result, and any disagreement between the loop's verdict and Python's is an error. A session whose log shows a transient stopped early (time step too small) is an error too, because the measures of an aborted run read a partial waveform, and so is one whose log warns of a PWL source whose corner times do not rise, because ngspice then runs a stimulus other than the one the point names. With slow data the lower end of the hold bracket would start the return ramp exactly where the capture ramp ends, so at that one point the return starts one 10 fs grid step later. A point passes when the output reaches its new value within (1 + degrade) × d∞ and, once past 95% of the swing, stays within 10% of that rail to the end of the run.

Side inputs are held at the task's side state. Where the state needs another level when the earlier clock edge stores the starting value (DE high to load Q in edfxtp_1, with D at the opposite value), the side inputs move to their search levels 0.25 ns after that clock ramp ends. Limits are found by bisection to 0.25 ps, after both ends of the bracket have been simulated. Windows are sampled every 10 ps outward from the limit until 100 ps of settled samples follow the last unsettled one, then every 2 ps inside, and the edge is bisected to 0.5 ps. Every loop is bounded by a count of runs.

The contour rays run in the same session, after both limits. A ray at angle θ from the setup axis holds the points (s∞ + r cos θ, h∞ + r sin θ). It starts at r0 = max(0, −(s∞ + h∞ + one full data ramp) / (cos θ + sin θ)), where the pulse has vanished, and that lower end must fail. A lower end at the vanished pulse that passes is an error. Where r0 is 0 and the origin itself passes, the origin is the ray's point, recorded as "origin": behind it the setup or the hold alone is short of its own limit, which signoff checks on its own. The plain dlxtp_1 shows this with rising data at the 1.5/0.5 ns pair, where the pulse at (s∞, h∞) gives a D-to-Q delay of 283.41 ps against a limit of 283.76 ps, less than the 283.71 ps of the setup search without a return edge. The upper end lies at r0 + 400 ps + two full data ramps and doubles its distance from r0, at most four times, while it fails. The crossing is then bisected to 0.25 ps, and the passing end is the reported point. A ray whose upper end still fails after four doublings is written to the results as "none", is never reported as a point, and must stand on signoff/pending under `onsetcontour:contour:` with its cell, pin, edge, slews and angle, which `onsetcontour pending` checks. Where the two ramps of a pulse overlap, the pulse is the lower of them (a rising pulse) or the higher (a falling pulse), so its peak falls short of the rail. A ray point whose setup reaches past the task's fixed clock edge moves the active clock edge out, so that every data edge stays clear of the earlier clock edge that stores the starting value.

A pin with several side states runs its rays in a second session per state and clock slew, from the common origin (the larger s∞ and the larger h∞ over the states). The outermost crossing of each ray among the states passes in all of them. A state whose lower end already passes there lies inside the others and is recorded as "below".

`onsetcontour least-setup` bisects the setup at fixed holds with the same deck and pass rule: each hold is a ray along the setup axis from (s∞, H). Over several side states it takes the largest of the states' least setups. At the equal-slack hold of dfxtp_1 (rising data, 0.01/0.01 ns, H = −9.55 ps) it gave 64.21 ps against S_eq = 64.28 ps, within the 0.25 ps resolution of both searches.

## Sign-off

The machine's `signoff` command is the project's sign-off, and the project needs it. `signoff run signoff/plain.toml` and `signoff run signoff/extracted.toml` judge the written Liberty against fresh ngspice runs, OpenSTA and Yosys, and the kit's tables. The extracted configuration simulates the project's own extraction (build/netlists/extracted/CELL.sp). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the list of every cell, corner, arc, fault and part that is not built yet.

The locked specification names a Liberty glob for every corner. A corner whose cells are not characterised yet gets a library file with the corner's header and no cell, so that signoff can judge the corners that have cells, and each missing cell stands on signoff/pending by name. A cell whose model misses the kit median (25% plain, 10% extracted) is left out of its corner's library, and its pending row gives the measured median and the run that made it.

The project's own accuracy checks never stand on the pending list: constraint playback, unseen-point playback, contour agreement, solver agreement, window playback, table playback and the timed path. A part that is not built yet is listed under its own key (for example `onsetcontour:solver`), and its check comes with it. `onsetcontour pending` fails CI on a row whose key names or covers one of these checks, on a row with no reason or a reason under three words, on a missing list, on a committed ray with no crossing that stands on no row, and on a contour row that names a ray that crosses.

Both configurations set `[models] differs` for setup and hold, because the written constraints are the equal-slack point and not the independent limits that signoff would otherwise compare against. signoff then checks that each written setup and hold is long enough for the cell to work, and constraint playback checks that it is tight.

plain.toml holds five [[fault]] entries, each a patch in tests/faults/ whose first lines say that it is a deliberate test bug:

| fault | what the patch breaks | caught by |
|---|---|---|
| contour_edge_swap | dfrtp_4's rising-data contour point is written into the falling pulse's tables | `onsetcontour check playback` on dfrtp_4 at 0.01/0.01 ns, after `onsetcontour liberty` writes the library again from the committed results |
| latch_setup_rising | dlxtp_1's setup is written as setup_rising | the same for dlxtp_1 |
| kit_index_only | dfxtp_1's constraint tables are written on the kit's 3 × 3 index alone, from the committed results | `onsetcontour check unseen` on dfxtp_1, after `onsetcontour liberty` writes the library again |
| master_length | X7, the n-channel transistor of dfxtp_1's master-latch inverter, gets twice its length in the plain netlist | `onsetcontour check agreement` against the committed contour |
| solver_cap_pf | the device table reader takes the capacitances, written in fF, as pF | `onsetcontour check tables` on dfxtp_1 at tt_025C_1v80, on a value (every capacitance reads 1000 times too large) |

The fault commands run `python3 -m onsetcontour` so that signoff's patched copy runs its own package, not the installed one.

## Window playback

Window playback runs the settling windows of the committed results again at skews that the sweep never used, and it fails when a window misses. For each side one ngspice session samples the limit plus 0.625 ps plus every 2 ps out to 30 ps past the window edge δ, and every 0.25 ps within 4 ps of δ. Because the sweep samples the limit plus multiples of 0.5 ps, every playback skew lies at least 0.125 ps from a skew that the sweep simulated. The playback edge and the extreme delays between the limit and that edge must agree with δ, dmin and dmax within 5% or 2 ps, whichever is larger. CI plays back the four windows of dfxtp_1 at tt_025C_1v80 at the 0.01/0.01 ns pair, for the plain and the extracted netlist (`onsetcontour check windows --netlist extracted`).

## Contour agreement

Contour agreement sweeps every committed contour crossing of dfxtp_1 at the 0.01/0.01 ns pair again, both data edges and all seven rays, with decks/pulse_check.sp, a deck of its own that builds the pulse and judges each point without the search deck's code. It runs the job's own netlist, named in the report by its sha256. Along each ray it samples every 2 ps over ±12 ps of radius around the committed crossing, then bisects to 0.25 ps between the last failing sample and the first passing sample after it. The crossing found must lie within 3 ps of the committed one along the ray, and a sweep with no fail-then-pass bracket fails. CI runs it for the plain and the extracted netlist (`onsetcontour check agreement --netlist extracted`).

## Constraint playback

Constraint playback reads each setup and hold group back from the written Liberty with liberty-parser. The clock edge comes from timing_type, and the data pulse from the table's name: a rising pulse is the setup rise_constraint and the hold fall_constraint. At one point of each table, the middle point of its index (0.5/0.307 ns on the plain index of seven data slews, 0.5/0.5 ns on the extracted one of eight), and for dfxtp_1 also at the 0.01/0.01 ns pair, it runs with decks/pulse_check.sp the pulse at the written (S, H) and the pulse 2 ps inward along 45°. The written pulse must pass in every side state of the pin, and the inward pulse must fail in at least one. A setup group with no hold group on the same clock edge is played with no return edge, and a hold group with no setup group with the capture edge far before the clock. CI runs it on every written library of the plain and the extracted netlist.

## Constraint index

The kit's constraint tables at tt_025C_1v80 hold three clock slews and three data slews (0.01, 0.5 and 1.5 ns). Read between those points by bilinear interpolation, as OpenSTA reads them, they fall short of the contour, because the equal-slack offset bends with data slew. It grows from 28 ps at 0.01 ns to 100 to 230 ps once the two ramps of the pulse overlap. Every written constraint table therefore keeps the kit's nine points and adds slews between them, on a template of the project's own (onsetcontour_constraint_3x8, for example). Each table carries its own index_1 and index_2, and the added slews are listed per job in onsetcontour/slews.py.

| job | index_1, clock (ns) | index_2, data (ns) |
|---|---|---|
| dfxtp_1, dfrtp_4 (plain) | 0.01, 0.5, 1.5 | 0.01, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.14, 1.5 |
| dlxtp_1 (plain) | 0.01, 0.5, 1.5 | 0.01, 0.0266, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.5 |
| dlclkp_2 (plain) | 0.01, 0.5, 1.5 | 0.01, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.5 |
| edfxtp_1 (plain) | 0.01, 0.0707, 0.5, 1.5 | 0.01, 0.0266, 0.0707, 0.115, 0.188, 0.307, 0.5, 0.658, 0.866, 1.14, 1.5 |
| dfxtp_1 (extracted) | 0.01, 0.5, 1.5 | 0.01, 0.0707, 0.115, 0.188, 0.307, 0.5, 0.866, 1.14, 1.5 |

A point is added where unseen-point playback (below) misses at a pair: the interval that holds the pair is split at the geometric mean of its ends, to three significant digits (`slews.split`, and `slews.next_points` for a round of data splits). At most eight slews are added to an axis. The data axis is split first, because the bend follows the data slew. The index was grown in four rounds:

| round | index it started from | what it found | slews added |
|---|---|---|---|
| 1 | the kit's 3 × 3 (libraries landed at 4445aa5) | t* up to 10.00 ps on the plain dfxtp_1 and beyond 12 ps on the extracted one, in both data intervals | 0.0707 and 0.866, the means of the kit's two data intervals |
| 2 | round 1's index, not played back | a limits-only run of dfxtp_1 (plain and extracted) and dlxtp_1 at nine data slews (0.01 to 1.5 ns, under build/, not committed) put the next misses at 0.188 ns and, for the extracted cell, at 1.14 ns | 0.188, then 0.307, the means of [0.0707, 0.5] and [0.188, 0.5], and 1.14 for the extracted dfxtp_1 |
| 3 | round 2's index (onsetcontour characterise at 17e3f4a) | one miss each on dfxtp_1 (3.25 ps), dfrtp_4 (3.50 ps), dlxtp_1 (3.38 ps) and the extracted dfxtp_1 (−3.25 ps), six on edfxtp_1 | the mean of each data interval that held a miss: 1.14, 0.0266, 0.115 and 0.658 |
| 4 | round 3's index (at 0fa5094) | two misses on edfxtp_1's DE pin at 0.0707 ns clock and the lowest data slews (3.00 and 3.13 ps), where splitting the data interval had moved t* by 0.25 ps only and the same data slews at 0.866 ns clock read 1.00 and 1.12 ps | the clock slew 0.0707 for edfxtp_1 |

Round 2 was placed from that dense run and not from a playback of round 1's index, to save a characterisation round. The rounds are counts of points, never times. After round 3 two dlxtp_1 pairs read exactly 3.00 ps, which the bound allows. The check first failed them on the last bit of the square root of two in t = r / √2, so t* is now rounded to the femtosecond, far below its 0.125 ps step. After round 4 every unseen pair of every written table passes (`onsetcontour check unseen` at c3d56e5 with the edfxtp_1 results of that run not yet committed, which 51cedf1 then committed; plain and extracted, 260 pairs): t* lies between −2.88 and 3.00 ps, and for the plain dfxtp_1 between −0.50 and 2.12 ps over 28 pairs.

## Unseen-point playback

Unseen-point playback (`onsetcontour check unseen`) reads every setup and hold group of a written library back with liberty-parser, and takes one slew pair inside every interval of the table's index in both axes, the last intervals included: the geometric mean of the interval's ends on each axis. It reads the setup and hold there by bilinear interpolation (onsetcontour/interpolate.py, index_1 related_pin_transition and index_2 constrained_pin_transition) and runs the data pulse along the 45° line (S + t, H + t) with decks/pulse_check.sp, every 1 ps of t over ±12 ps, then bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states, and the bound is |t*| ≤ 3 ps. A t* outside the sweep, a table that cannot be read or a library with no constraint group fails the check. Each cell gets reports/NETLIST/CORNER/CELL.unseen.md.

CI runs it on dfxtp_1 (plain and extracted) and dlxtp_1 (plain). The other written cells were played back by the same command with every round above. Two second opinions stand beside it. tests/test_sta_interpolation.py has OpenSTA report the setup and hold of the written dfxtp_1 at 0.2/0.9 ns on a one-flop design (tcl/constraint_lookup.tcl), and they equal the project's interpolation within 0.001 ps, while the table read with its axes swapped misses by 16 to 329 ps. tests/test_second_opinion_unseen.py reads one pair of the committed report with its own lookup and its own deck, and checks that the pulse at t* passes and 0.5 ps inward fails.

For the plain dfxtp_1 the kit's index gave these t* (ps), from `onsetcontour check unseen` on the libraries landed at 4445aa5:

| clock/data (ns) | rising data | falling data |
|---|---|---|
| 0.0707/0.0707 | 6.37 | −1.50 |
| 0.0707/0.866 | 5.37 | 7.00 |
| 0.866/0.0707 | 2.00 | −1.75 |
| 0.866/0.866 | 4.75 | 10.00 |

## Device tables

The transient solver, which is not built yet, is to know the devices only through tables. `onsetcontour devices` takes every distinct device of the job's netlist, by model, W and L and, where the netlist gives them, its drain and source areas and perimeters, so that an extraction or a changed length gets tables of its own with no list of names. Each device is swept at the corner's process, temperature and supply in two ngspice sessions, one for the current and one for the capacitances, and its tables are written to one numpy archive under build/devices/CORNER/. The archive holds the units (uA and fF), the axes, the corner, the model, W, L, the diffusion and the hash of each deck, so a later run sweeps only a device whose deck changed. The source is grounded, and a p-channel device takes the Vbs axis mirrored (−0.3 V to supply + 0.1 V), so that its source can sit a full supply below its n-well.

| table | axes | step | how ngspice gives it |
|---|---|---|---|
| drain current | Vgs and Vds from −(supply + 0.1 V) to supply + 0.1 V, Vbs from −(supply + 0.1 V) to +0.3 V | 50 mV, Vbs 0.1 V | a DC sweep of Vgs and Vds at each Vbs (decks/device_current.sp) |
| gate, drain, source and bulk capacitance, less the junctions | the same | 0.1 V | an AC solve at 100 MHz at every point, with four copies of the device at each gate voltage, each with one terminal driven by a 0 V source at 90°, so that the real part of its current is ωC (decks/device_capacitance.sp) |
| junction voltages | the same | 0.1 V | the model's own Vbs and Vds behind the series resistances at every point |
| drain and source junction capacitance | the junction voltage | 20 mV, from 0.1 mV either side of zero | the operating point with drain and source grounded and the bulk stepped |

The reader (`DeviceTable`) converts the units once, interpolates multilinearly inside the grid, and refuses a point outside it with an error that names the device, the terminal voltages and the axis. It adds the junctions back at the junction voltage that its own table gives, reading each side of zero from its own points. The model's junction capacitance jumps as its voltage crosses zero (the drain of pfet_01v8_hvt w=1 l=0.15 from 0.155 to 0.248 fF), and in a conducting device that point lies up to 74 mV from the terminal voltages, so a plain 0.1 V grid read one cell 30% off (doc/design_review.rst, case 12). A file whose unit is missing, unknown or garbled is refused, and so is one whose table disagrees with its axes or holds a value that is not finite.

The six plain cells at one corner hold ten distinct devices, so ten table files. dfxtp_1 holds eight, and its extraction 24, one for each transistor, because every one has its own diffusion. A device takes 57 s on one core, 8 s for the current and 48 s for the capacitances, most of which goes to reading each gate voltage's junction values in the control loop. The eight plain dfxtp_1 devices took 73 s on 8 cores (`onsetcontour check tables` on the sweep code that 6f84205 committed), and the 24 extracted ones 225 s on 6 workers with two other sessions running (`onsetcontour check tables --netlist extracted --workers 6` at 6f84205).

## Table playback

Table playback (`onsetcontour check tables`) reads each device's tables through the product's reader and compares them with ngspice operating points that no table used, all of them in one ngspice session (decks/device_playback.sp). Every point lies off every grid line of both tables, and a p-channel device takes the voltages mirrored:

| point | Vgs (V) | Vds (V) | Vbs (V) |
|---|---|---|---|
| saturation | 1.23 | 1.47 | −0.27 |
| linear | 1.57 | 0.13 | −0.43 |
| cut-off | 0.12 | 1.33 | −0.64 |
| reverse, drain below source | 0.93 | −0.77 | −0.36 |
| held off, gate a supply low | −1.57 | 0.86 | −1.43 |
| first interval of every axis | first + 0.03 | first + 0.04 | first + 0.03 |
| last interval of every axis | last − 0.03 | last − 0.02 | last − 0.04 |
| full drive, on the grid | supply | supply | 0 |

Full drive sets the floors. A current passes within 5% of ngspice's or 1% of the device's on-current, whichever is larger, and a capacitance within 5% or 1% of the gate capacitance at full drive. CI runs it on the eight devices of the plain dfxtp_1 at tt_025C_1v80, and all pass. The worst of each quantity over those devices, by its error against its bound, is given below.

| quantity | device | point | ngspice | table | error | bound |
|---|---|---|---|---|---|---|
| current | special_nfet_01v8 w=0.36 | linear | 45.14 uA | 44.90 uA | 0.235 uA | 2.257 uA |
| gate capacitance | pfet_01v8_hvt w=1 | linear | 1.317 fF | 1.314 fF | 0.0032 fF | 0.066 fF |
| drain capacitance | pfet_01v8_hvt w=1 | linear | 0.8649 fF | 0.8568 fF | 0.0081 fF | 0.043 fF |
| source capacitance | pfet_01v8_hvt w=0.42 | reverse | 0.1271 fF | 0.1274 fF | 0.00024 fF | 0.0064 fF |
| bulk capacitance | pfet_01v8_hvt w=1 | held off | 0.7739 fF | 0.7752 fF | 0.0013 fF | 0.039 fF |

The extracted dfxtp_1's 24 devices were played back by command and all pass (reports/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.table_playback.md). tests/test_device_second_opinion.py checks one current and one gate capacitance by hand: the nfet w=0.42 with its gate at 1.5 V and its drain fed through 2 kΩ from 1.8 V draws (1.8 V − Vd)/R = 122.875 uA against 122.875 uA from the table, and a 50 mV gate step at 0.925 V moves 26.32 aC, 0.5263 fF against 0.5257 fF from the table.

## Mapping check

The mapping check gives Yosys a small design of the project's own for each cell kind (tests/cases/mapping/) with each written Liberty, and maps its storage element with `dfflibmap -liberty`, or `clockgate -liberty` for the clock gate. A library passes when Yosys exits 0 with no error line and the mapped design holds the library cell and nothing else. The designs hold no logic, so an inverter that dfflibmap adds for a wrong clock, clear or enable polarity fails the check. Before a kind is judged, the same design is mapped with a probe library that holds only the kind's function. This Yosys (0.69) finds no internal cell for the scan flip-flop's next_state "(D&!SCE) | (SCD&SCE)", so sdfxtp_1 is listed as not mappable on signoff/pending and is never counted as a pass. The clock gate's gated register stays a `$_DFF_P_`, because a clock-gate library holds no flip-flop, and it is not judged. reports/mapping.md holds the last run.

## Tests

`python3 -m pytest -v` runs the unit tests and a few short ngspice sessions. `.ci/run` installs everything, runs the tests, extracts dfxtp_1 and dlclkp_2, rebuilds the sample's Liberty into build/rebuilt/ with s∞, h∞ and the 45° ray (which signoff compares with the committed one), plays the windows back, runs contour agreement and constraint playback, runs unseen-point playback on dfxtp_1 (plain and extracted) and dlxtp_1, writes the device tables of the plain dfxtp_1 and plays them back, runs the mapping check and both signoff configurations with their faults, and guards the pending list. doc/ci_budget.rst gives the measured time of each step. The run takes 2019 s on 8 cores (clean clone at bdbedc2), in which the rebuild's limits at the kit's pairs equal the committed windows results of every job, and misses its bound of 60 minutes on 2 cores, by an estimate of 85 to 100 minutes, which stands on signoff/pending.
