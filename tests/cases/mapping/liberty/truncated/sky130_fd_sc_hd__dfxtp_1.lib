/* Test case for onsetcontour check mapping: a library cut off inside the D pin, as an interrupted write leaves it. No timing and no measured value. */
library ("mapping_case_truncated") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
        }
        pin ("D") {
            direc
