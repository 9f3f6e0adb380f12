/* Test case for onsetcontour check mapping: a wrong function, a latch transparent while GATE is low, which the latch design cannot take without an inverter. Function and pins only, no timing and no measured value. */
library ("mapping_case_inverted_gate") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        latch ("IQ", "IQ_N") {
            enable : "!GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
