library ("every_cell") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    cell ("INV_1") {
        area : 1.0;
    }
    cell ("CARRYN_1") {
        area : 1.0;
    }
    cell ("INCB_1") {
        area : 1.0;
    }
    cell ("PRIOB_1") {
        area : 1.0;
    }
    cell ("GPC_1") {
        area : 1.0;
    }
    cell ("CARRYN_2") {
        area : 1.0;
    }
    cell ("INV_4") {
        area : 1.0;
    }
    cell ("TIEHL") {
        area : 1.0;
    }
    cell ("BUF_2") {
        area : 1.0;
    }
    cell ("TAP") {
        area : 1.0;
    }
    cell ("FILL_1") {
        area : 1.0;
    }
}
