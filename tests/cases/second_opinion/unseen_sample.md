# Unseen-point playback, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, plain netlist

Made by onsetcontour check unseen at 4445aa5 with local changes, ngspice 45, 8 cores, 2026-12-23 05:38 UTC, from sky130_fd_sc_hd__dfxtp_1.lib.

Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the pulse along the 45° line (S + t, H + t), every 1 ps of t over ±12 ps, and bisects to 0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the largest over the pin's side states. The bound is |t*| ≤ 3 ps. Slews are in ns, times in ps.

| pulse | clock slew | data slew | S read | H read | t* | verdict |
|---|---|---|---|---|---|---|
| D rise | 0.07071 | 0.07071 | 81.90 | -14.37 | 6.37 | FAIL |
| D rise | 0.07071 | 0.866 | 279.94 | -145.75 | 5.37 | FAIL |
| D rise | 0.866 | 0.07071 | 55.73 | 30.99 | 2.00 | pass |
| D rise | 0.866 | 0.866 | 231.28 | -113.25 | 4.75 | FAIL |
| D fall | 0.07071 | 0.07071 | 137.72 | 10.98 | -1.50 | pass |
| D fall | 0.07071 | 0.866 | 514.07 | 54.51 | 7.00 | FAIL |
| D fall | 0.866 | 0.07071 | 107.90 | 46.10 | -1.75 | pass |
| D fall | 0.866 | 0.866 | 477.73 | 90.34 | 10.00 | FAIL |

3 of 8 unseen pairs pass. 232 transients in 8 sessions, 126 s.
