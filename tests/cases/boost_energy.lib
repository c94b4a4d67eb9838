library ("kurowire_boost__tt_025C_0v40") {
    technology ("cmos");
    delay_model : "table_lookup";
    comment : "a made-up boost_drv for tests/test_energy.py: every table corner differs";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 0.4;
    operating_conditions ("tt_025C_0v40") {
        process : 1.0;
        temperature : 25;
        voltage : 0.4;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_0v40";
    voltage_map ("VPWR", 0.4);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 0.4);
    voltage_map ("VNB", 0.0);
    lu_table_template ("kurowire_table") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("kurowire_table") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("kurowire__boost_drv") {
        area : 60;
        leakage_power () {
            value : 5;
            when : "!A";
        }
        leakage_power () {
            value : 0.6;
            when : "A";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("kurowire_table") {
                    index_1 ("500, 2000, 8000");
                    index_2 ("0.0005, 0.004");
                    values ("2000, 2600", "2400, 3100", "3900, 4700");
                }
                rise_transition ("kurowire_table") {
                    index_1 ("500, 2000, 8000");
                    index_2 ("0.0005, 0.004");
                    values ("300, 900", "350, 980", "420, 1100");
                }
                cell_fall ("kurowire_table") {
                    index_1 ("500, 2000, 8000");
                    index_2 ("0.0005, 0.004");
                    values ("1500, 2100", "1800, 2500", "3000, 3600");
                }
                fall_transition ("kurowire_table") {
                    index_1 ("500, 2000, 8000");
                    index_2 ("0.0005, 0.004");
                    values ("200, 700", "260, 760", "330, 850");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kurowire_table") {
                    index_1 ("500, 2000, 8000");
                    index_2 ("0.0005, 0.004");
                    values ("0.017, 0.016", "0.0175, 0.0158", "0.019, 0.0149");
                }
                fall_power ("kurowire_table") {
                    index_1 ("500, 2000, 8000");
                    index_2 ("0.0005, 0.004");
                    values ("0.0012, 0.0002", "0.0015, -0.0003", "0.0021, -0.0011");
                }
            }
        }
    }
}
