# Constraint playback, plain netlist at tt_025C_1v80

Made by onsetcontour check playback at e8a1dc0 with local changes, ngspice 45, 6 cores, 2026-12-25 11:27 UTC, from sky130_fd_sc_hd__dfxtp_1.lib.

Each setup and hold group is read back from the Liberty: the clock edge from timing_type, and the data pulse from the table's name (a rising pulse is the setup rise_constraint and the hold fall_constraint). The pulse at the written (S, H) must pass in every side state, and the pulse 2 ps inward along 45° must fail in at least one, both run by ngspice from decks/pulse_check.sp. Times are in ps.

| pulse | S | H | written | inward | verdict |
|---|---|---|---|---|---|
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.307/0.307 | 152.285 | -27.215 | passes | fails | pass |
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.01/0.01 | 64.461 | -9.539 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.307/0.307 | 265.402 | 53.152 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.01/0.01 | 106.658 | 2.658 | passes | fails | pass |

4 of 4 pulses pass. 12 transients in 4 sessions, 11 s.
