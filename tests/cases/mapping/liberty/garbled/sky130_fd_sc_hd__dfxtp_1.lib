/* Test case for onsetcontour check mapping: a garbled library, cut off inside the cell with a stray token. No timing and no measured value. */
library ("mapping_case_garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
        } }} ;;
        pin ("D") {
            direction : "input
