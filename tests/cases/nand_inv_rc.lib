library ("kurowire_rc__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    lu_table_template ("kurowire_table") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.05, 0.9", "0.3, 1.2");
                }
                rise_transition ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.04, 1.6", "0.9, 2.1");
                }
                cell_fall ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.04, 0.7", "0.2, 1.0");
                }
                fall_transition ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.03, 1.1", "0.7, 1.6");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.05, 0.9", "0.3, 1.2");
                }
                rise_transition ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.04, 1.6", "0.9, 2.1");
                }
                cell_fall ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.04, 0.7", "0.2, 1.0");
                }
                fall_transition ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.03, 1.1", "0.7, 1.6");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        pin ("A") {
            direction : input;
            capacitance : 0.0090;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.03, 0.3", "0.2, 0.5");
                }
                rise_transition ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.03, 0.5", "0.6, 0.9");
                }
                cell_fall ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.02, 0.2", "0.15, 0.4");
                }
                fall_transition ("kurowire_table") {
                    index_1 ("0.02, 5");
                    index_2 ("0.001, 0.5");
                    values ("0.02, 0.4", "0.5, 0.8");
                }
            }
        }
    }
}
