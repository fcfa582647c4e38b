library ("cases") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    leakage_power_unit : "1nW";
    voltage_unit : "1V";
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0500, 0.2000");
        index_2 ("0.00100, 0.00500");
    }
    cell ("INCB_1") {
        area : 15.984;
        pin ("S") {
            direction : output;
            function : "A^CI";
            timing () {
                related_pin : "CI";
                timing_sense : non_unate;
                cell_rise ("delay_2x2") { values ("0.900, 0.900", "0.900, 0.900"); }
                cell_fall ("delay_2x2") { values ("0.900, 0.900", "0.900, 0.900"); }
                rise_transition ("delay_2x2") { values ("0.900, 0.900", "0.900, 0.900"); }
                fall_transition ("delay_2x2") { values ("0.900, 0.900", "0.900, 0.900"); }
            }
            timing () {
                related_pin : "CI";
                timing_sense : non_unate;
                when : "A";
                cell_rise ("delay_2x2") { values ("0.100, 0.200", "0.300, 0.400"); }
                cell_fall ("delay_2x2") { values ("0.010, 0.020", "0.030, 0.040"); }
                rise_transition ("delay_2x2") { values ("0.050, 0.060", "0.070, 0.080"); }
                fall_transition ("delay_2x2") { values ("0.005, 0.006", "0.007, 0.008"); }
            }
            timing () {
                related_pin : "CI";
                timing_sense : positive_unate;
                when : "!A";
                cell_rise ("delay_2x2") { values ("0.500, 0.500", "0.500, 0.500"); }
                cell_fall ("delay_2x2") { values ("0.500, 0.500", "0.500, 0.500"); }
                rise_transition ("delay_2x2") { values ("0.500, 0.500", "0.500, 0.500"); }
                fall_transition ("delay_2x2") { values ("0.500, 0.500", "0.500, 0.500"); }
            }
        }
    }
}
