/* a case for tests/test_char_views.py: INV_1 whose cell_rise rows lost the comma between them */
library ("ubchain__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("INV_1") {
        area : 4.7952;
        pin ("A") {
            direction : input;
            capacitance : 0.002651;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.0100, 0.0200");
                    index_2 ("0.00050, 0.00100");
                    values ("0.01713, 0.01988" \
                        "0.02068, 0.02334");
                }
            }
        }
    }
}
