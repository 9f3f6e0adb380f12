# Constraint playback, extracted netlist at tt_025C_1v80

Made by onsetcontour check playback at ba38953 with local changes, ngspice 45, 8 cores, 2026-12-24 00:28 UTC, from sky130_fd_sc_hd__dfxtp_1.lib.

Each setup and hold group is read back from the Liberty: the clock edge from timing_type, and the data pulse from the table's name (a rising pulse is the setup rise_constraint and the hold fall_constraint). The pulse at the written (S, H) must pass in every side state, and the pulse 2 ps inward along 45° must fail in at least one, both run by ngspice from decks/pulse_check.sp. Times are in ps.

| pulse | S | H | written | inward | verdict |
|---|---|---|---|---|---|
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.5/0.307 | 166.131 | 26.131 | passes | fails | pass |
| dfxtp_1 D rise pulse, setup_rising and hold_rising, 0.01/0.01 | 105.247 | -1.253 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.5/0.307 | 296.589 | 109.839 | passes | fails | pass |
| dfxtp_1 D fall pulse, setup_rising and hold_rising, 0.01/0.01 | 164.631 | 19.131 | passes | fails | pass |

4 of 4 pulses pass. 12 transients in 4 sessions, 12 s.
