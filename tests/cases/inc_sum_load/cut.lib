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
                timing_sense : negative_unate;
                when : "A";
