/* Test case for onsetcontour check mapping: a scan flip-flop, as sdfxtp_1. Function and pins only, no timing and no measured value. */
library ("mapping_case_scan_flop") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
        pin ("SCD") {
            direction : "input";
        }
        pin ("SCE") {
            direction : "input";
        }
    }
}
