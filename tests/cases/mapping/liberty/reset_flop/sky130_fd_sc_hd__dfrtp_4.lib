/* Test case for onsetcontour check mapping: a flip-flop with active-low asynchronous clear, as dfrtp_4. Function and pins only, no timing and no measured value. */
library ("mapping_case_reset_flop") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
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
        pin ("RESET_B") {
            direction : "input";
        }
    }
}
