library ("two_states") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.2");
        index_2 ("0.001, 0.002");
    }
    cell ("FIRST_HIGHER") {
        area : 1.0;
        cell_leakage_power : 2.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.30, 0.40", "0.50, 0.60");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.10, 0.20", "0.30, 0.40");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.20, 0.30", "0.40, 0.50");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.15, 0.25", "0.35, 0.45");
                }
            }
        }
    }
    cell ("SECOND_HIGHER") {
        area : 1.0;
        cell_leakage_power : 2.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                when : "!B";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.20, 0.30", "0.40, 0.50");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.15, 0.25", "0.35, 0.45");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.30, 0.40", "0.50, 0.60");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.10, 0.20", "0.30, 0.40");
                }
            }
        }
    }
    cell ("PLAIN_ONE") {
        area : 1.0;
        cell_leakage_power : 2.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.90, 0.90", "0.90, 0.90");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.90, 0.90", "0.90, 0.90");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.20, 0.30", "0.40, 0.50");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("0.15, 0.25", "0.35, 0.45");
                }
            }
        }
    }
}
