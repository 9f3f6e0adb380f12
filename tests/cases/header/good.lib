library ("casework_tt") {
    define(driver_model,library,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "ff");
    default_operating_conditions : "casework_tt";
    operating_conditions ("casework_tt") {
        voltage : 1.7;
        process : 1.0;
        temperature : 30.0;
    }
    lu_table_template ("setup_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("20.0, 400.0");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 20.0, 40.0", \
            "0.0, 400.0, 800.0");
    }
    driver_model : "ramp";
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    nom_process : 1.0;
    nom_temperature : 30.0;
    nom_voltage : 1.7;
    output_threshold_pct_fall : 48.0;
    output_threshold_pct_rise : 52.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 25.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 75.0;
    slew_upper_threshold_pct_rise : 90.0;

    cell ("casework_latch") {
        area : 3.0;
        pin ("G") {
            direction : "input";
            capacitance : 1.5;
        }
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 12.5;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 1.9;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 1.6;
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("setup_2x2") {
                    index_1("30.0, 700.0");
                    index_2("25.0, 650.0");
                    values("111.0, 122.0", \
                        "133.0, 144.0");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 12.5;
            }
            timing () {
                fall_constraint ("setup_2x2") {
                    index_1("30.0, 700.0");
                    index_2("25.0, 650.0");
                    values("-15.0, -26.0", \
                        "-37.0, -48.0");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 12.5;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_rise ("delay_2x3") {
                    index_1("35.0, 720.0");
                    index_2("0.4, 9.0, 140.0");
                    values("210.0, 232.0, 254.0", \
                        "276.0, 298.0, 310.0");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
