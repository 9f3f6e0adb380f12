# Constraint playback, plain netlist at tt_025C_1v80

Made by onsetcontour check playback at da7c404 with local changes, ngspice 45, 8 cores, 2026-12-23 13:15 UTC, from sky130_fd_sc_hd__dfrtp_4.lib, sky130_fd_sc_hd__dfxtp_1.lib, sky130_fd_sc_hd__dlclkp_2.lib, sky130_fd_sc_hd__dlxtp_1.lib, sky130_fd_sc_hd__edfxtp_1.lib.

Each setup and hold group is read back from the Liberty: the clock edge from timing_type, and the data pulse from the table's name (a rising pulse is the setup rise_constraint and the hold fall_constraint). The pulse at the written (S, H) must pass in every side state, and the pulse 2 ps inward along 45° must fail in at least one, both run by ngspice from decks/pulse_check.sp. Times are in ps.

| pulse | S | H | written | inward | verdict |
|---|---|---|---|---|---|
| dfrtp_4 D rise pulse, setup_rising and hold_rising, 0.5/0.5 | 191.869 | -53.004 | passes | fails | pass |
| dfrtp_4 D fall pulse, setup_rising and hold_rising, 0.5/0.5 | 356.091 | 71.200 | passes | fails | pass |
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.5/0.5 | 188.609 | -54.209 | passes | fails | pass |
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.01/0.01 | 64.281 | -9.549 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.5/0.5 | 351.669 | 71.660 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.01/0.01 | 106.625 | 2.837 | passes | fails | pass |
| dlclkp_2 GATE rise pulse, setup_rising and hold_rising, 0.5/0.307 | 202.425 | -50.203 | passes | fails | pass |
| dlclkp_2 GATE fall pulse, setup_rising and hold_rising, 0.5/0.307 | 264.557 | 40.092 | passes | fails | pass |
| dlxtp_1 D rise pulse, setup_falling and hold_falling, 0.5/0.307 | 117.509 | 36.008 | passes | fails | pass |
| dlxtp_1 D fall pulse, setup_falling and hold_falling, 0.5/0.307 | 145.349 | 79.248 | passes | fails | pass |
| edfxtp_1 D rise pulse, setup_rising and hold_rising, when DE, 0.5/0.307 | 247.066 | -54.077 | passes | fails | pass |
| edfxtp_1 D fall pulse, setup_rising and hold_rising, when DE, 0.5/0.307 | 347.820 | 21.654 | passes | fails | pass |
| edfxtp_1 DE rise pulse, setup_rising and hold_rising, 0.5/0.307 | 262.654 | -82.768 | passes | fails | pass |
| edfxtp_1 DE fall pulse, setup_rising and hold_rising, 0.5/0.307 | 322.330 | 16.933 | passes | fails | pass |

14 of 14 pulses pass. 48 transients in 16 sessions, 10 s.
