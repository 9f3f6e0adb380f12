# Usage

Every command finds the project from its installed package, so it reads and writes the clone's own folders from any working folder. Installed outside a clone, a command that needs the committed files refuses with a message. A folder is taken as a clone when it holds decks/, signoff/ and a pyproject.toml whose project name is onsetcontour. If you run a command inside one clone while the installed package comes from another (a second clone installed with `pip install -e .` takes over the `onsetcontour` command), it refuses with one line that names both clones, because its files would otherwise be written into the other one. Run `pip install -e .` in the clone you work in, or run `python3 -m onsetcontour` from its root, which takes the package from the working folder. `python3 -m onsetcontour.benchmark` refuses in the same way. Results are cached under build/cache by the rendered deck, the ngspice version and the contents of every file the deck includes, so a second run simulates only what changed. Bad input ends in one line that names the file and what was expected, with exit 1.

## Characterise

`onsetcontour characterise` runs the searches of [the method](method.md) and writes the Liberty, results and reports. The quick start in the [README](../README.md#install-and-quick-start) runs it with `--contour-only`.

| options of `onsetcontour characterise` | what they do |
|---|---|
| (none) | dfxtp_1 at tt_025C_1v80 from the plain netlist, with windows and every ray: 1200 s on 2 cores with an empty cache (`onsetcontour characterise --cell sky130_fd_sc_hd__dfxtp_1` at dd0967c, pinned to two cores of an idle 8-core machine with taskset) |
| `--contour-only` | s∞, h∞ and the seven rays without the windows. The limits must equal the windows results already written under the output folder or, where it holds none, the committed ones, or the run stops |
| `--limits-only` | s∞, h∞ and the 45° crossing only, which is what the Liberty needs. The limits at the kit's pairs are checked as with `--contour-only` |
| `--cell NAME`, `--corner NAME`, `--netlist plain\|extracted` | other jobs. A cell is named in full or by its short name (dfxtp_1), and a cell that the project does not characterise is refused with the list of the six |
| `--sample` | the fixed sample that the committed files hold and CI rebuilds: the plain and the extracted dfxtp_1 at tt_025C_1v80, a named list that later cells and corners do not join. With windows and every ray, several hours on 2 cores |
| `--origins DIR` | takes the common origin of each pin with several side states from the contour files under DIR (results for the committed ones), so that its rays run in the first session. The origin is checked against the limits found |
| `--predict DIR` | starts each bisection from a narrow bracket around the crossing committed under DIR (results for the committed ones), as [the method](method.md#grid-bisection-and-predicted-brackets) describes. A missing or garbled limits or contour file stops the run and names the file |
| `--neighbour-brackets` | starts each bisection after the first task of a search session from a narrow bracket at the crossing predicted from the data slews searched before it, as [the method](method.md#grid-bisection-and-predicted-brackets) describes. It cannot be combined with `--predict` or `--solver-brackets` |
| `--workers N` | parallel ngspice sessions (default one per core) |
| `--out DIR` | writes liberty/, results/ and reports/ under DIR (default build/characterised/) |
| `--in-place` | writes over the project's committed liberty/, results/ and reports/. Without it, an `--out` that names the project's root is refused |
| `--build DIR` | netlists, run folders and the ngspice cache (default build/) |

## Other commands

| command | what it does |
|---|---|
| `onsetcontour extract [--cell NAME]` | extracts cells from the kit's layouts with Magic (default dfxtp_1 and dlclkp_2) and compares each with the kit's netlist |
| `onsetcontour headers --netlist plain\|extracted` | writes a header-only library for every corner that has no cell yet |
| `onsetcontour check windows` | plays the committed windows back against fresh ngspice runs ([window playback](checks.md#window-playback)) |
| `onsetcontour check agreement [--edge rise\|fall] [--ray ANGLE]` | sweeps every committed contour crossing of dfxtp_1 at the 0.01/0.01 ns pair densely with a deck of its own ([contour agreement](checks.md#contour-agreement)) |
| `onsetcontour check playback [--cell NAME] [--pair CLOCK DATA] [--edge rise\|fall]` | runs the pulse at each written setup and hold, and 2 ps inward, for every written constraint table ([constraint playback](checks.md#constraint-playback)) |
| `onsetcontour check unseen [--cell NAME] [--corner NAME] [--edge rise\|fall] [--pair CLOCK DATA \| --at CLOCK DATA]` | plays every written constraint table at one slew pair inside each interval of its index, against t* and against the pair's own equal-slack point ([unseen-point playback](checks.md#unseen-point-playback)) |
| `onsetcontour check mapping` | maps a small design of each cell kind with each written Liberty in Yosys ([mapping check](checks.md#mapping-check)) |
| `onsetcontour devices [--cell NAME] [--corner NAME] [--netlist plain\|extracted]` | writes the device tables of every distinct device of a cell's netlist under build/devices/CORNER/ (default dfxtp_1 at tt_025C_1v80), sweeping only the devices whose decks changed |
| `onsetcontour check tables [--cell NAME] [--corner NAME] [--netlist plain\|extracted]` | reads every device table of a cell through the product's reader against fresh ngspice operating points ([table playback](checks.md#table-playback)) |
| `onsetcontour check solver [--corner NAME] [--pair CLOCK DATA]` | runs the transient solver on dfxtp_1 at one corner (default tt_025C_1v80) against ngspice at skews that no bracket used ([solver agreement](checks.md#solver-agreement)); with `--pair` it writes no report |
| `onsetcontour liberty [--cell NAME]` | writes the Liberty again from the committed results alone, without ngspice |
| `onsetcontour least-setup --cell NAME --pin PIN --edge rise\|fall --hold PS` | bisects the least setup that passes at each given hold, in every side state of the pin |
| `python3 -m onsetcontour.benchmark` | runs the contour of dfxtp_1 at the 0.01/0.01 ns pair with an empty cache and reports transients and CPU seconds per crossing |
| `python3 -m onsetcontour.benchmark --rebuild [--cell NAME] [--netlist plain\|extracted]` | runs the CI rebuild's searches of a job (default the plain dfxtp_1) twice from empty caches, with the wide and with predicted brackets, and reports transients per bisection and per task, the missed brackets and CPU seconds, and whether both found the same points |
| `python3 -m onsetcontour.benchmark --decks [--cell NAME] [--netlist plain\|extracted]` | runs the CI rebuild's searches of the jobs (pins with one side state) twice from empty caches with predicted brackets, once with the search deck and 5 ps step of d4a31c2 and once with today's, and reports CPU seconds a transient, with and without the model load, and the points that moved; it exits 1 where a point moved by more than one 0.25 ps grid step |
| `python3 -m onsetcontour.benchmark --profile` | runs one rebuild search session of the plain dfxtp_1 with the deck of d4a31c2, with today's, and with today's at a 1 ps step, and reports ngspice's own account of the model load, the analyses, the Newton iterations, the accepted and rejected time points and the simulated span, and the points that moved against the 1 ps run |
| `onsetcontour pending [FILE]` | prints signoff/pending and fails on a garbled row or on a row that holds an accuracy check |

`onsetcontour findings` and the timed path check are not built yet, and signoff/pending lists them. The transient solver is built and held to ngspice, but the contour search does not use its brackets yet.

You can narrow contour agreement, constraint playback and unseen-point playback to a part of their work, for example to run again the row of a report that failed. The other checks refuse these options.

| option | checks | what it keeps |
|---|---|---|
| `--edge rise\|fall` | agreement, playback, unseen | the pulses of that data edge. A library that holds no pulse of that edge is refused |
| `--ray ANGLE` | agreement | the committed ray at that angle in degrees from the setup axis, matched to the two decimals that the report prints (6.43, 19.29, 32.14, 45, 57.86, 70.71, 83.57). Any other angle is refused |
| `--pair CLOCK DATA` | unseen | in each table, the interval of the index that holds the pair, played at that interval's own unseen pair. A pair from a row of the unseen report selects that row. A slew outside the index or on one of its grid lines is refused, because it names no single interval |
| `--at CLOCK DATA` | unseen | exactly that pair, read and searched there instead of at an interval's mean. A slew outside the index or on one of its grid lines is refused. It cannot be combined with `--pair` |

Every option can be given more than once, and the kept parts add up. A run narrowed by these options writes no report, so it never replaces the report of the whole check. Playback with `--cell` or `--pair` and solver agreement with `--pair` write none either.

Each `onsetcontour check` writes its report under the project's reports/, or under `--out DIR`. A report is written only when its findings changed. A run whose report differs from the one already there only in the line that names the run, a date, or a time in wall or CPU seconds leaves the file as it was and says so, so the kept file still names the run whose figures it holds. The solver agreement record (results/NETLIST/CORNER/CELL.solver.csv) is kept in the same way when only its generator line would change. Its second line names the cell, netlist and corner it was measured on (`# job CELL NETLIST CORNER`). `characterise --solver-brackets` refuses a record that names another job or none, so the bracket reach at a corner comes only from that corner's own record. A job without a passing record is searched by ngspice alone, and the closing summary of the run names it with the reason. A check whose input cannot be read (a missing, binary or garbled results file or Liberty) stops with one line naming the file, runs no ngspice session and writes no report. `onsetcontour liberty` writes into the project's liberty/ unless `--out` names another folder.

## Extraction

An extraction runs Magic on a copy of the kit's .mag in build/magic/CELL/, because Magic writes its .ext beside the layout it loads. The netlist goes to build/netlists/extracted/CELL.sp, and it is used only when its ports and its devices (model, W and L, with their counts) equal the kit's netlist. The device diffusion areas and perimeters and every capacitor are kept. dfxtp_1 extracts to 24 devices and 11.54 fF in 90 capacitors, and dlclkp_2 to 22 devices and 9.89 fF in 88 capacitors.

## Files

| path | contents |
|---|---|
| liberty/NETLIST/CORNER/CELL.lib | the written Liberty, NETLIST being plain or extracted |
| results/NETLIST/CORNER/CELL.csv | d∞, s∞, h∞, windows and last capture of every task, behind the Liberty |
| reports/NETLIST/CORNER/CELL.md | the windows table and the run that made it |
| results/NETLIST/CORNER/CELL.contour.csv | every ray of every task: origin, status, lower end, failing and passing radius, and the point (S, H) |
| results/NETLIST/CORNER/CELL.limits.csv | s∞ and h∞ of every search task, at every slew pair and side state, which `--predict` reads |
| results/NETLIST/CORNER/CELL.tables.csv, CELL.capacitance.csv | the delay, transition and capacitance values behind the Liberty |
| reports/NETLIST/CORNER/CELL.contour.md | s∞, h∞, the equal-slack point and its offset for every task |
| reports/NETLIST/tt_025C_1v80/window_playback.md | the last window playback |
| reports/NETLIST/tt_025C_1v80/contour_agreement.md, constraint_playback.md | the last contour agreement and constraint playback |
| reports/plain/tt_025C_1v80/contour_benchmark.md | the last benchmark of the contour search |
| reports/NETLIST/tt_025C_1v80/rebuild_benchmark.md | the last benchmark of the rebuild's searches, wide and predicted |
| reports/plain/tt_025C_1v80/deck_benchmark.md, search_profile.md | the last benchmark of the search deck against that of d4a31c2, and the last profile of a search session |
| reports/NETLIST/CORNER/CELL.table_playback.md | the last table playback of the cell's devices |
| build/devices/CORNER/MODEL__wW_lL[__adA_pdP_asA_psP].npz | the device tables, not committed |
| decks/ | ngspice deck templates |
| signoff/ | signoff configurations, the locked limits and the pending list |

The rendered deck of every session stays in build/runs/SESSION/ beside its log, and you can run it again with `ngspice -b` from that folder.

## Columns and the method's symbols

The symbols are those of [the method](method.md#what-is-characterised).

| file | column | symbol |
|---|---|---|
| CELL.csv | d_inf_ps | d∞ |
| CELL.csv | s_inf_ps, h_inf_ps | s∞, h∞ |
| CELL.csv | setup_window_ps | δ1 on a rising data row, δ3 on a falling one |
| CELL.csv | hold_window_ps | δ2 on a rising data row, δ4 on a falling one |
| CELL.csv | setup_dmin_ps, setup_dmax_ps, hold_dmin_ps, hold_dmax_ps | [dmin, dmax] of each side |
| CELL.csv | setup_last_capture_ps, hold_last_capture_ps and their _delay_ps | the last capture and its delay |
| CELL.csv | excursion_inf_mv, setup_excursion_max_mv, hold_excursion_max_mv | where the output stands, the excursion that stands in for d∞ and dmax |
| CELL.contour.csv | origin_setup_ps, origin_hold_ps | the ray's origin (s∞, h∞), or the common origin over a pin's side states |
| CELL.contour.csv | angle_deg | θ, from the setup axis |
| CELL.contour.csv | r0_ps, fail_radius_ps, radius_ps | r0, the last failing radius, and r of the crossing |
| CELL.contour.csv | setup_ps, hold_ps | the point (S, H), which on the 45° ray is (S_eq, H_eq) |
| CELL.contour.csv | fixed_hold_ps | the hold H of a least-setup ray, blank on a contour ray |
| CELL.limits.csv | s_inf_ps, h_inf_ps | s∞, h∞ of every task, the added slew pairs included |
| CELL.tables.csv | table, value_ps | cell_rise, cell_fall, rise_transition and fall_transition at one slew and load |
| CELL.capacitance.csv | rise_ff, fall_ff | the input's rise_capacitance and fall_capacitance |
