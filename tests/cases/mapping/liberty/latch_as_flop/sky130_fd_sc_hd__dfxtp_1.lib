/* Test case for onsetcontour check mapping: a wrong function, a latch under the flip-flop's name, which no flip-flop design can map to. Function and pins only, no timing and no measured value. */
library ("mapping_case_latch_as_flop") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        latch ("IQ", "IQ_N") {
            enable : "CLK";
            data_in : "D";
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
    }
}
