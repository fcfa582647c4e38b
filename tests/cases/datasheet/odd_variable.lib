library ("odd_variable") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.1, 0.2");
        index_2 ("0.1, 0.2");
    }
    cell ("ONE") {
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
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.1, 0.2");
                    values ("0.30, 0.40", "0.50, 0.60");
                }
            }
        }
    }
}
