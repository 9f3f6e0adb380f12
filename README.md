# onsetcontour

onsetcontour measures how the setup and hold of a sky130_fd_sc_hd sequential cell depend on each other, and writes the result as Liberty that OpenSTA and Yosys read. A data pulse is placed around the active clock edge with a setup skew S and a hold skew H, and the pairs (S, H) at which the cell turns from passing to failing (its delay pushed out past the kit's degrade percentage, or an output that should stand moved) form the cell's contour. Each setup and hold entry of the written Liberty is the equal-slack point (S_eq, H_eq) of its pulse, so a data pulse whose two edges have the same slew and that meets both the written setup and the written hold passes, which a pair of independent limits does not promise. A pulse whose arriving edge is faster than its leaving edge can fail at the written pair, because the hold table sees only the leaving edge's slew.

Every number comes from the project's own ngspice runs on the kit's transistor models (libs.tech/combined). No table is copied from the kit's shipped Liberty. The shipped files give only the header (units, thresholds, slew derate, driver waveform, index grids and the delay degrade percentage). This release characterises six sequential cells at tt_025C_1v80 from the kit's SPICE netlist (plain), and sky130_fd_sc_hd__dfxtp_1 also from its layout extracted by Magic with capacitance and no resistance (extracted). The written tt libraries hold sky130_fd_sc_hd__dfxtp_1 from both netlists. The other five plain cells are left out until they pass, and signoff/pending gives each one's measured error: sdfxtp_1 misses the kit median, and dfrtp_4, edfxtp_1, dlxtp_1 and dlclkp_2 read their setup and hold too far from the equal-slack point between the kit's clock slews.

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

`.ci/run` prints these versions in its step "tool versions", and the versions in the table are those that its clean-clone runs at ea6cb87, bdbedc2 and ebc0112 printed. pip installs numpy, scipy, pandas, matplotlib, liberty-parser, pytest and pytest-xdist from pyproject.toml. git and patch come from Debian, and `.ci/run` installs them where they are missing.

## Install and quick start

From a clone, with `PDK_ROOT` set (for example `export PDK_ROOT=/opt/pdk`), run:

    pip install -e . && onsetcontour characterise --contour-only

This characterises one cell at one corner: the plain sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, its s∞ and h∞ and all seven contour rays at the kit's nine slew pairs, the 45° crossing at the added slews of its [constraint index](doc/method.md#constraint-index), its delay, transition and capacitance tables, and its Liberty. It writes liberty/, results/ and reports/ under build/characterised/, never over the committed files. Before it starts it prints how many ngspice sessions it will run and how many the cache already holds, and each session that ends prints "k of N".

On a clean clone at 83dda83 with an empty HOME, `python3 -m onsetcontour characterise --contour-only` pinned to two cores of this 8-core machine with `taskset -c 6,7`, while a CI run held two other cores, printed "22 ngspice sessions, 0 of them already in the cache" and took 1740 s. Its Liberty equals the committed one except for the comment lines that name the run. A second run read all 22 sessions from the cache in 1 s.

## Tests

To run the tests:

    pip install -e . && python3 -m pytest -v -n auto

`-n auto` starts one pytest-xdist worker for each core that the process may run on, which is its CPU affinity, so the command under `taskset -c 0,1` runs two. Each worker's ngspice pools get an equal share of the pool width, at least one session, where the width is `ONSETCONTOUR_WORKERS` if it is set and the core count if it is not. Without `-n auto` the tests run one at a time.

[Tests and CI](doc/checks.md#tests-and-ci) describes what the tests and `.ci/run` cover.

## Sign-off

The machine's `signoff` command is the project's sign-off, and the project needs it. You sign off with both configurations:

    signoff run signoff/plain.toml
    signoff run signoff/extracted.toml

They judge the written Liberty against fresh ngspice runs, OpenSTA and Yosys, and the kit's tables. The extracted configuration simulates the project's own extraction (build/netlists/extracted/CELL.sp). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the list of every cell, corner, arc, fault and part that is not built yet. [Sign-off details](doc/checks.md#sign-off-details) covers the pending list, `[models] differs`, the kit medians and the faults.

## Commands

| command | what it does |
|---|---|
| `onsetcontour characterise` | characterises cells and writes their Liberty, results and reports |
| `onsetcontour extract` | extracts cells from the kit's layouts with Magic |
| `onsetcontour headers` | writes header-only libraries for corners that have no cell yet |
| `onsetcontour devices` | writes the device tables of a cell's netlist |
| `onsetcontour liberty` | writes the Liberty again from the committed results, without ngspice |
| `onsetcontour least-setup` | bisects the least setup that passes at given holds |
| `onsetcontour check windows` | window playback |
| `onsetcontour check agreement` | contour agreement |
| `onsetcontour check playback` | constraint playback |
| `onsetcontour check unseen` | unseen-point playback: each constraint table read between its index points, held to the contour along 45° (t*) and to the equal-slack point of the pair where it is read |
| `onsetcontour check tables` | table playback |
| `onsetcontour check solver` | solver agreement: the transient solver against ngspice on dfxtp_1 at `--corner` (tt_025C_1v80 by default; at a corner without committed results a windows search of the same run gives ngspice's limits); writes the agreement record results/NETLIST/CORNER/CELL.solver.csv whose crossing error sets the solver brackets |
| `onsetcontour check brackets` | solver brackets: the fixed subset (dfxtp_1, 0.01/0.01 ns, both data edges, s∞, h∞ and seven rays) searched by ngspice from brackets around the solver's crossings, each point held within 0.25 ps of the committed one (reports/plain/tt_025C_1v80/solver_brackets.md) |
| `onsetcontour check mapping` | mapping check |
| `onsetcontour pending` | prints and checks signoff/pending |
| `python3 -m onsetcontour.benchmark` | benchmarks the contour search, with `--rebuild` the CI rebuild's searches with wide and with predicted brackets, with `--solver` the transient solver against ngspice, with `--brackets` the fixed subset by ngspice alone and with solver brackets side by side, with `--sources` ngspice alone, solver brackets and neighbouring-slew brackets side by side at a corner without committed results (ss_n40C_1v60 by default), with `--decks` the rebuild's searches with the search deck of d4a31c2 and with today's, or with `--profile` where the CPU of one search session goes |

## Documentation

| page | contents |
|---|---|
| [doc/usage.md](doc/usage.md) | every command and option, the file layout and the CSV columns |
| [doc/method.md](doc/method.md) | what is characterised, the contour figures of this release, how a search runs, the constraint index, the device tables and the transient solver |
| [doc/checks.md](doc/checks.md) | sign-off details, the kit medians, the faults, each check with its bound, and the tests and CI |
| [doc/ci_budget.rst](doc/ci_budget.rst) | the measured time of each step of `.ci/run` |
| [doc/design_review.rst](doc/design_review.rst) | the findings of the design review and their fixes |
