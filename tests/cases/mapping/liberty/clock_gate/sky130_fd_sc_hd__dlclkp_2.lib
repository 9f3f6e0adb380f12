/* Test case for onsetcontour check mapping: an integrated clock gate latched on the rising clock, as dlclkp_2. Function and pins only, no timing and no measured value. */
library ("mapping_case_clock_gate") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dlclkp_2") {
        clock_gating_integrated_cell : "latch_posedge";
        pin ("CLK") {
            direction : "input";
            clock : true;
            clock_gate_clock_pin : true;
        }
        pin ("GATE") {
            direction : "input";
            clock_gate_enable_pin : true;
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : true;
        }
    }
}
