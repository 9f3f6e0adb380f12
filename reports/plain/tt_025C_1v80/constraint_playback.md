# Constraint playback, plain netlist at tt_025C_1v80

Made by onsetcontour check playback at 682e2bf with local changes, ngspice 45, 8 cores, 2026-12-23 01:14 UTC, from sky130_fd_sc_hd__dfrtp_4.lib, sky130_fd_sc_hd__dfxtp_1.lib, sky130_fd_sc_hd__dlclkp_2.lib, sky130_fd_sc_hd__dlxtp_1.lib, sky130_fd_sc_hd__edfxtp_1.lib.

Each setup and hold group is read back from the Liberty: the clock edge from timing_type, and the data pulse from the table's name (a rising pulse is the setup rise_constraint and the hold fall_constraint). The pulse at the written (S, H) must pass in every side state, and the pulse 2 ps inward along 45° must fail in at least one, both run by ngspice from decks/pulse_check.sp. Times are in ps.

| pulse | S | H | written | inward | verdict |
|---|---|---|---|---|---|
| dfrtp_4 D rise pulse, setup_rising and hold_rising, 0.5/0.5 | 191.869 | -53.004 | passes | fails | pass |
| dfrtp_4 D fall pulse, setup_rising and hold_rising, 0.5/0.5 | 356.091 | 71.200 | passes | fails | pass |
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.5/0.5 | 188.609 | -54.209 | passes | fails | pass |
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.01/0.01 | 64.281 | -9.549 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.5/0.5 | 351.669 | 71.660 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.01/0.01 | 106.625 | 2.837 | passes | fails | pass |
| dlclkp_2 GATE rise pulse, setup_rising and hold_rising, 0.5/0.5 | 246.854 | -78.565 | passes | fails | pass |
| dlclkp_2 GATE fall pulse, setup_rising and hold_rising, 0.5/0.5 | 342.756 | 49.015 | passes | fails | pass |
| dlxtp_1 D rise pulse, setup_falling and hold_falling, 0.5/0.5 | 128.297 | -1.586 | passes | fails | pass |
| dlxtp_1 D fall pulse, setup_falling and hold_falling, 0.5/0.5 | 205.611 | 91.007 | passes | fails | pass |
| edfxtp_1 D rise pulse, setup_rising and hold_rising, when DE, 0.5/0.5 | 308.080 | -86.818 | passes | fails | pass |
| edfxtp_1 D fall pulse, setup_rising and hold_rising, when DE, 0.5/0.5 | 447.222 | 26.059 | passes | fails | pass |
| edfxtp_1 DE rise pulse, setup_rising and hold_rising, 0.5/0.5 | 300.368 | -99.026 | passes | fails | pass |
| edfxtp_1 DE fall pulse, setup_rising and hold_rising, 0.5/0.5 | 414.212 | 20.353 | passes | fails | pass |

14 of 14 pulses pass. 48 transients in 16 sessions, 1 s.
