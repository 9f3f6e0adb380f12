/* Pulse reader: one closing brace short */
library ("pulse_cases") {
    time_unit : "1ns";
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5");
        index_2 ("0.01, 0.5");
    }
    cell ("case_flop") {
        pin ("CLK") {
            direction : "input";
            clock : true;
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.101, 0.102", \
                        "0.103, 0.104");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.201, 0.202", \
                        "0.203, 0.204");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.301, -0.302", \
                        "-0.303, -0.304");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.401, -0.402", \
                        "-0.403, -0.404");
                }
        }
        pin ("E") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
                when : "!D";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.501, 0.502", \
                        "0.503, 0.504");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
