/* Test case for onsetcontour check mapping: an enable flip-flop, as edfxtp_1. Function and pins only, no timing and no measured value. */
library ("mapping_case_enable_flop") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__edfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        pin ("DE") {
            direction : "input";
        }
    }
}
