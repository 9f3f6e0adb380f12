/* Test case for onsetcontour check mapping: a wrong function, a flip-flop clocked on the falling edge of CLK, which the rising-edge design cannot take without an inverter. Function and pins only, no timing and no measured value. */
library ("mapping_case_falling_clock") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "!CLK";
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
    }
}
