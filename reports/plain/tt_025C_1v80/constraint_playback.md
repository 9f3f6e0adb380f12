# Constraint playback, plain netlist at tt_025C_1v80

Made by onsetcontour check playback at ebc0112 with local changes, ngspice 45, 2 cores, 2026-12-24 23:07 UTC, from sky130_fd_sc_hd__dfrtp_4.lib, sky130_fd_sc_hd__dfxtp_1.lib, sky130_fd_sc_hd__dlclkp_2.lib, sky130_fd_sc_hd__dlxtp_1.lib, sky130_fd_sc_hd__edfxtp_1.lib.

Each setup and hold group is read back from the Liberty: the clock edge from timing_type, and the data pulse from the table's name (a rising pulse is the setup rise_constraint and the hold fall_constraint). The pulse at the written (S, H) must pass in every side state, and the pulse 2 ps inward along 45° must fail in at least one, both run by ngspice from decks/pulse_check.sp. Times are in ps.

| pulse | S | H | written | inward | verdict |
|---|---|---|---|---|---|
| dfrtp_4 D rise pulse, setup_rising and hold_rising, 0.5/0.5 | 191.887 | -53.113 | passes | fails | pass |
| dfrtp_4 D fall pulse, setup_rising and hold_rising, 0.5/0.5 | 356.020 | 71.270 | passes | fails | pass |
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.5/0.5 | 188.503 | -54.247 | passes | fails | pass |
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.01/0.01 | 64.461 | -9.539 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.5/0.5 | 351.734 | 71.734 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.01/0.01 | 106.658 | 2.658 | passes | fails | pass |
| dlclkp_2 GATE rise pulse, setup_rising and hold_rising, 0.5/0.307 | 202.471 | -50.279 | passes | fails | pass |
| dlclkp_2 GATE fall pulse, setup_rising and hold_rising, 0.5/0.307 | 264.567 | 40.067 | passes | fails | pass |
| dlxtp_1 D rise pulse, setup_falling and hold_falling, 0.5/0.307 | 117.771 | 36.021 | passes | fails | pass |
| dlxtp_1 D fall pulse, setup_falling and hold_falling, 0.5/0.307 | 145.226 | 79.226 | passes | fails | pass |
| edfxtp_1 D rise pulse, setup_rising and hold_rising, when DE, 0.5/0.307 | 247.135 | -53.865 | passes | fails | pass |
| edfxtp_1 D fall pulse, setup_rising and hold_rising, when DE, 0.5/0.307 | 347.754 | 21.754 | passes | fails | pass |
| edfxtp_1 DE rise pulse, setup_rising and hold_rising, 0.5/0.307 | 262.727 | -82.773 | passes | fails | pass |
| edfxtp_1 DE fall pulse, setup_rising and hold_rising, 0.5/0.307 | 322.484 | 16.984 | passes | fails | pass |

14 of 14 pulses pass. 48 transients in 16 sessions, 43 s.
