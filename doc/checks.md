# Checks and sign-off

The written libraries are signed off by `signoff run signoff/plain.toml` and `signoff run signoff/extracted.toml`, whose verdict the [README](../README.md#sign-off) describes. The project's own checks play its results back against fresh ngspice runs, or map the libraries in Yosys, and each has the bound given in its section.

## Sign-off details

The locked specification names a Liberty glob for every corner. A corner whose cells are not characterised yet gets a library file with the corner's header and no cell, so that signoff can judge the corners that have cells, and each missing cell stands on signoff/pending by name. A cell whose model misses the kit median (25% plain, 10% extracted) is left out of its corner's library, and its pending row gives the measured median and the run that made it.

The project's own accuracy checks never stand on the pending list. They are constraint playback, unseen-point playback, contour agreement, solver agreement, window playback, table playback and the timed path. A part that is not built yet is listed under its own key (for example `onsetcontour:solver`), and its check comes with it. `onsetcontour pending` fails CI on a row whose key names or covers one of these checks, on a row with no reason or a reason under three words, on a missing list, on a committed ray with no crossing that stands on no row, and on a contour row that names a ray that crosses.

Both configurations set `[models] differs` for setup and hold, because the written constraints are the equal-slack point and not the independent limits that signoff would otherwise compare against. signoff then checks that each written setup and hold is long enough for the cell to work, and constraint playback checks that it is tight.

### Kit medians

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

The plain sdfxtp_1 misses its bound, so the tt library leaves it out and signoff/pending gives its figure. Its results and report are still committed. The plain dfrtp_4, edfxtp_1, dlxtp_1 and dlclkp_2 meet the median but are left out of the tt library for their constraint tables (see [Unseen-point playback](#unseen-point-playback)), so the plain tt library holds dfxtp_1 alone, and its median is that of dfxtp_1. The plain models are fast because the kit's tables come from extracted layouts, so every cell is to be characterised from its extraction too. The plain dfxtp_1 also misses at ss_n40C_1v60 (32.7%) and ff_n40C_1v95 (25.4%), so those libraries leave it out.

### Faults

plain.toml holds five [[fault]] entries and extracted.toml one, each a patch in tests/faults/ whose first lines say that it is a deliberate test bug. signoff runs each fault's command twice, in a clean copy of the project, where it must pass, and in a patched copy after the fault's build, where it must fail and print the fault's line. Each command therefore runs only the part of its check where the patch moves a value past its bound, with the options described in [usage](usage.md#other-commands).

| fault | what the patch breaks | caught by | clean copy | patched copy |
|---|---|---|---|---|
| contour_edge_swap | dfxtp_1's rising-data contour point is written into the falling pulse's tables | `onsetcontour check playback --cell sky130_fd_sc_hd__dfxtp_1 --pair 0.01 0.01 --edge fall`, after `onsetcontour liberty` writes the library again from the committed results | the falling pulse at 106.658/2.658 ps passes, and 2 ps inward fails | the falling pulse at the rising pulse's 64.461/−9.539 ps fails |
| kit_index_only | dfxtp_1's constraint tables are written on the kit's 3 × 3 index alone, from the committed results | `onsetcontour check unseen --cell sky130_fd_sc_hd__dfxtp_1 --edge fall --pair 0.7 1.0`, after `onsetcontour liberty` writes the library again | the interval that holds the pair is 0.5 to 0.866 ns of clock and 0.866 to 1.14 ns of data slew, played at 0.658/0.9936 ns, t* 0.88 ps | the interval is the kit's last on both axes, played at 0.866/0.866 ns, t* 9.88 ps |
| kit_clock_index | dfxtp_1's constraint tables keep every added data slew but only the kit's three clock slews | `onsetcontour check unseen --cell sky130_fd_sc_hd__dfxtp_1 --edge fall --at 0.2 0.13`, after `onsetcontour liberty` writes the library again | read (160.21, 33.35) ps against the equal-slack point (162.18, 33.93) ps, t* 1.25 ps | read (174.96, 20.04) ps, setup 12.79 ps from the equal-slack point against a bound of 8.11 ps and hold 13.88 ps against 2 ps, while t* reads 1.00 ps |
| kit_clock_index (extracted.toml) | the same for the extracted dfxtp_1 | `onsetcontour check unseen --netlist extracted --cell sky130_fd_sc_hd__dfxtp_1 --edge rise --at 0.2 0.25` | read (178.36, 2.03) ps against (179.44, 2.44) ps, t* 0.62 ps | read (198.41, −14.65) ps, setup 18.98 ps off against 8.97 ps and hold 17.09 ps against 2 ps, while t* reads 0.50 ps |
| master_length | X7, the n-channel transistor of dfxtp_1's master-latch inverter, gets twice its length in the plain netlist | `onsetcontour check agreement --edge fall --ray 6.43` against the committed contour | dense crossing 83.500 ps, as committed | dense crossing 94.250 ps, 10.750 ps from the committed one |
| solver_cap_pf | the device table reader takes the capacitances, written in fF, as pF | `onsetcontour check tables` on dfxtp_1 at tt_025C_1v80 | 8 of 8 devices pass | every capacitance reads 1000 times too large, and 0 of 8 devices pass |

The figures in the last two columns come from the logs of `signoff run signoff/plain.toml --only faults` (build/signoff/plain/faults/). The falling pulse was chosen for kit_index_only because its t* misses by the most, and the pair 0.7/1.0 ns because a slew on a grid line of either library would name no single interval. The kit_clock_index pairs are the pairs of each netlist that missed most against the written library on the kit's clock slews, and its patch leaves t* in bound, so only the equal-slack bound catches it. The latch_setup_rising fault, which writes dlxtp_1's setup as setup_rising, returns with dlxtp_1's library and stands on signoff/pending until then. For master_length, the ray at 6.43° lies nearest the setup axis, so its 10.75 ps shift is almost all setup. On the whole check, the six rising rays below 83.57° missed by 3.25 to 6.25 ps, the falling rays at 6.43, 19.29 and 32.14° by 9.875 to 11.75 ps, and the other five rays found no crossing within ±12 ps. Table playback runs every device of the cell in one ngspice session, whose time is mostly the loading of the kit's models (5.65 s for the eight devices of dfxtp_1 and 5.30 s for one, by `ngspice -b` on its deck), so solver_cap_pf runs the whole check.

The fault commands run `python3 -m onsetcontour` so that signoff's patched copy runs its own package, not the installed one.

The master_length patch was also run by command through the predicted rebuild, on a patched clone at ba38953 (`python3 -m onsetcontour characterise --cell dfxtp_1 --limits-only --origins results --predict results`). Its 48 tasks took 2,893 transients (60 a task, where the clean copy took 10 with the bracket of that commit, one step either side of the committed crossing), because the moved crossings lie beyond the predicted brackets and their four doublings, and the searches fell back to the wide bracket. The run then stopped on a value: s∞ of rising data at 1.5/1.5 ns came out at 150.000 ps against the committed 114.500 ps.

## Window playback

Window playback runs the settling windows of the committed results again at skews that the sweep never used, and it fails when a window misses. For each side one ngspice session samples the limit plus 0.625 ps plus every 2 ps out to 30 ps past the window edge δ, and every 0.25 ps within 4 ps of δ. Because the sweep samples the limit plus multiples of 0.5 ps, every playback skew lies at least 0.125 ps from a skew that the sweep simulated. The playback edge and the extreme delays between the limit and that edge must agree with δ, dmin and dmax within 5% or 2 ps, whichever is larger. Its transients step at most 5 ps, as contour agreement's do. CI plays back the four windows of dfxtp_1 at tt_025C_1v80 at the 0.01/0.01 ns pair, for the plain and the extracted netlist (`onsetcontour check windows --netlist extracted`).

## Contour agreement

Contour agreement sweeps every committed contour crossing of dfxtp_1 at the 0.01/0.01 ns pair again, both data edges and all seven rays, with decks/pulse_check.sp, a deck of its own that builds the pulse and judges each point without the search deck's code. It runs the job's own netlist, named in the report by its sha256. Along each ray it samples every 2 ps over ±12 ps of radius around the committed crossing, then bisects to 0.25 ps between the last failing sample and the first passing sample after it. The crossing found must lie within 3 ps of the committed one along the ray, and a sweep with no fail-then-pass bracket fails. Its transients step at most 5 ps, half the search's 10 ps, so the check also judges the coarser step of the search. CI runs it for the plain and the extracted netlist (`onsetcontour check agreement --netlist extracted`).

## Constraint playback

Constraint playback reads each setup and hold group back from the written Liberty with liberty-parser. The clock edge comes from timing_type, and the data pulse from the table's name, so a rising pulse is the setup rise_constraint and the hold fall_constraint. At one point of each table, the middle point of its index (0.307/0.307 ns on the plain dfxtp_1's 7 × 9 index, 0.5/0.307 ns on the extracted one's 9 × 9), and for dfxtp_1 also at the 0.01/0.01 ns pair, it runs with decks/pulse_check.sp the pulse at the written (S, H) and the pulse 2 ps inward along 45°. The written pulse must pass in every side state of the pin, and the inward pulse must fail in at least one. A setup group with no hold group on the same clock edge is played with no return edge, and a hold group with no setup group with the capture edge far before the clock. CI runs it on every written library of the plain and the extracted netlist.

## Unseen-point playback

Unseen-point playback (`onsetcontour check unseen`) reads every setup and hold group of a written library back with liberty-parser, and takes one slew pair inside every interval of the table's index in both axes, the last intervals included. The pair is the geometric mean of the interval's ends on each axis. It reads the setup and hold there by bilinear interpolation (onsetcontour/interpolate.py, index_1 related_pin_transition and index_2 constrained_pin_transition), and holds them to the contour in two ways.

| figure | how it is found | bound |
|---|---|---|
| t* | the data pulse runs along the 45° line (S + t, H + t) with decks/pulse_check.sp, every 1 ps of t over ±12 ps, then bisects to 0.25 ps along the line between the last failing and the first passing point; t* is where pass begins, the largest over the pin's side states | \|t*\| ≤ 3 ps |
| read setup less S_eq, read hold less H_eq | the search deck finds s∞, h∞ and the 45° crossing at the pair itself, as it does at an index point, and the outermost crossing over the side states is the pair's own equal-slack point (S_eq, H_eq) | each within 5% of S_eq or H_eq, or 2 ps, whichever is larger |

t* alone cannot see a read point that slides along the contour, because such a point stays on it. The second bound catches that, which is what a table written on too few clock slews does. The equal-slack searches start from brackets read off the committed s∞, h∞ and 45° radius at the four index points around the pair, eight grid steps either side, which double and fall back to the wide bracket as any predicted bracket does, so the point found is the one the wide bracket gives. These transients, like those of constraint playback, step at most 10 ps, as the search that wrote the values did. A t* outside the sweep, a pair with no equal-slack point, a table that cannot be read or a library with no constraint group fails the check. Each cell gets reports/NETLIST/CORNER/CELL.unseen.md. With `--at CLOCK DATA` the check plays exactly the given pairs instead of the interval means, and writes no report.

CI runs it on the plain and the extracted dfxtp_1, and tests/test_committed_unseen.py fails CI unless every written library has a committed report whose rows are exactly its unseen pairs, read from that library, and all pass. The plain dfrtp_4, edfxtp_1, dlxtp_1 and dlclkp_2 were played back by the same command, and their reports give the misses that keep them out of the tt library. Two second opinions stand beside it. tests/test_sta_interpolation.py has OpenSTA report the setup and hold of the written dfxtp_1 at 0.2/0.9 ns on a one-flop design (tcl/constraint_lookup.tcl), and they equal the project's interpolation within 0.001 ps, while the table read with its axes swapped misses by 16 to 329 ps. tests/test_second_opinion_unseen.py reads one pair of the committed report with its own lookup and its own deck, and checks that the pulse at t* passes and 0.5 ps inward fails, and that the pulse at the reported equal-slack point passes and 0.5 ps inward of it fails.

For the plain dfxtp_1 the kit's index gave these t* (ps), from `onsetcontour check unseen` on the libraries landed at 4445aa5:

| clock/data (ns) | rising data | falling data |
|---|---|---|
| 0.0707/0.0707 | 6.37 | −1.50 |
| 0.0707/0.866 | 5.37 | 7.00 |
| 0.866/0.0707 | 2.00 | −1.75 |
| 0.866/0.866 | 4.75 | 10.00 |

## Table playback

Table playback (`onsetcontour check tables`) reads each device's tables through the product's reader and compares them with ngspice operating points that no table used, all of them in one ngspice session (decks/device_playback.sp). The tables are described under [Device tables](method.md#device-tables). Every point lies off every grid line of both tables, and a p-channel device takes the voltages mirrored.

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
| gate capacitance | pfet_01v8_hvt w=0.42 | last interval | 0.2660 fF | 0.2676 fF | 0.0015 fF | 0.013 fF |
| drain capacitance | pfet_01v8_hvt w=1 | linear | 0.8649 fF | 0.8568 fF | 0.0081 fF | 0.043 fF |
| source capacitance | pfet_01v8_hvt w=0.42 | reverse | 0.1271 fF | 0.1274 fF | 0.00024 fF | 0.0064 fF |
| bulk capacitance | pfet_01v8_hvt w=1 | last interval | 0.7803 fF | 0.7827 fF | 0.0024 fF | 0.039 fF |

These figures come from `onsetcontour check tables` on the tables of this release (reports/plain/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.table_playback.md). The bulk capacitance that the reader gives is the one that charge conservation gives from the gate, drain and source couplings, and it is compared with ngspice's own bulk copy. The couplings between terminals and the source current are not played back point by point, and signoff/pending lists that. The solver agreement below holds them only through the cell's clock-to-Q.

The extracted dfxtp_1's 24 devices were played back by command and all pass (reports/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.table_playback.md). tests/test_device_second_opinion.py checks one current and one gate capacitance by hand. The nfet w=0.42 with its gate at 1.5 V and its drain fed through 2 kΩ from 1.8 V draws (1.8 V − Vd)/R = 122.875 uA against 122.875 uA from the table, and a 50 mV gate step at 0.925 V moves 26.32 aC, 0.5263 fF against 0.5257 fF from the table.

## Solver agreement

Solver agreement (`onsetcontour check solver`) runs the [transient solver](method.md#transient-solver) on the plain dfxtp_1 at tt_025C_1v80 at the 0.01/0.01 ns pair, for both data edges, and compares its clock-to-Q with ngspice's at skews that no bracket used. On each side it takes six skews from the committed 10% limit to the window's edge in the results file, each an odd multiple of 0.125 ps from the limit, so that none lies on the 0.25 ps grid of the limit search or the 0.5 ps grid of the window sweep, and the settled point. ngspice runs them with decks/window_playback.sp. The bound is 5% of ngspice's delay or 2 ps, whichever is larger, and a point where the solver's output does not capture, or where the solver stops with an error, fails. The check also reports the crossing error, the solver's own 10% limit (found over the wide bracket by [the search that places the brackets](method.md#the-solvers-search)) less ngspice's committed limit. That figure is not bounded. CI runs the check before the rebuild, and it writes reports/plain/tt_025C_1v80/solver_agreement.md and the agreement record beside the results.

With `--corner` the check runs at another corner and writes reports/NETLIST/CORNER/solver_agreement.md and results/NETLIST/CORNER/sky130_fd_sc_hd__dfxtp_1.solver.csv. Where no results file is committed at that corner, the check first runs the ngspice windows search of the pair's two tasks from the wide bracket (without the rays, through the same sessions and cache as a characterisation), and the limits and window edges that it finds take the place of the committed ones. The report then says that they came from a windows search of that run.

At ss_n40C_1v60 the check was run for the plain and the extracted dfxtp_1 at 30108d7's tree (2 cores each, 2026-12-25). Every clock-to-Q point is within its bound, 28 of 28 in each netlist, and the crossing errors are larger than at tt_025C_1v80.

| netlist | crossing error, rise setup / hold | crossing error, fall setup / hold | first reach |
|---|---|---|---|
| plain | −0.25 / +2.00 ps | +1.00 / −0.50 ps | 9 grid steps |
| extracted | −4.50 / +2.50 ps | +1.50 / +0.25 ps | 19 grid steps |

| data edge | worst point | ngspice | solver | error | bound | crossing error, setup / hold |
|---|---|---|---|---|---|---|
| rise | hold −35.125 ps | 182.38 ps | 184.84 ps | 2.46 ps | 9.12 ps | −0.50 / +0.50 ps |
| fall | setup 84.875 ps | 162.07 ps | 163.34 ps | 1.27 ps | 8.10 ps | +0.50 / 0.00 ps |

The settled delays differ by 1.84 ps (rise) and 0.23 ps (fall). The same check runs an inverter of the devices of dfxtp_1's output stage (decks/solver_inverter.sp) with a 20 ps input ramp and 2 fF of load in the solver and in ngspice (decks/inverter_check.sp), under the same bound: 16.37 ps against 16.33 ps for a rising input and 30.45 ps against 30.37 ps for a falling one. These figures come from `onsetcontour check solver` on the tree of this release, 28 of 28 points within bounds.

## Mapping check

The mapping check gives Yosys a small design of the project's own for each cell kind (tests/cases/mapping/) with each written Liberty, and maps its storage element with `dfflibmap -liberty`, or `clockgate -liberty` for the clock gate. A library passes when Yosys exits 0 with no error line and the mapped design holds the library cell and nothing else. The designs hold no logic, so an inverter that dfflibmap adds for a wrong clock, clear or enable polarity fails the check. Before a kind is judged, the same design is mapped with a probe library that holds only the kind's function. This Yosys (0.69) finds no internal cell for the scan flip-flop's next_state "(D&!SCE) | (SCD&SCE)", so sdfxtp_1 is listed as not mappable on signoff/pending and is never counted as a pass. The clock gate's gated register stays a `$_DFF_P_`, because a clock-gate library holds no flip-flop, and it is not judged. reports/mapping.md holds the last run.

## Tests and CI

`python3 -m pytest -v -n auto` runs the unit tests and a few short ngspice sessions on one pytest-xdist worker for each core of its CPU affinity. Every test writes into its own temporary folder, except the device second opinion, which builds or reuses its tables under build/devices/ under a lock, and the mapping test of the command line, which writes build/mapping/. `.ci/run` installs everything, runs the tests, extracts dfxtp_1 and dlclkp_2, writes the device tables of the plain dfxtp_1 and plays them back, runs solver agreement, rebuilds the fixed sample's Liberty into build/rebuilt/ with s∞, h∞ and the 45° ray from brackets predicted from the committed results (which signoff compares with the committed Liberty), plays the windows back, runs contour agreement and constraint playback, runs unseen-point playback on the plain and the extracted dfxtp_1, runs the mapping check and both signoff configurations with their faults, and guards the pending list. Each step prints its wall time and CPU seconds. [doc/ci_budget.rst](ci_budget.rst) gives them for a clean-clone run of 53e2ba9 on 2 cores, which was green in 3149 s, inside the bound of 60 minutes: the rebuild's limits at the kit's pairs equal the committed windows results of every job, and every predicted bracket held its crossing.
