/* test input for tests/test_datasheet.py: a uctox_hv__a21oi_1 with 2 by 2 tables around the middle point */
library ("uctox_hv__a21oi_1_tt_025C_3v30") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    leakage_power_unit : "1nW";
    nom_voltage : 3.3;
    default_operating_conditions : "tt_025C_3v30";
    cell ("uctox_hv__a21oi_1") {
        area : 1.0;
        cell_leakage_power : 0.0123;
        pin ("A1") {
            direction : "input";
            capacitance : 0.004100;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.004200;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.005300;
        }
        pin ("Y") {
            direction : "output";
            function : "(!((A1&A2)|B1))";
            internal_power () {
                related_pin : "A1";
                rise_power ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.0300, 0.0312");
                }
                fall_power ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.0200, -0.0021");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.0300, 0.0312");
                }
                fall_power ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.0200, -0.0021");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.0300, 0.0312");
                }
                fall_power ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.0200, -0.0021");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                cell_rise ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.09000, 0.41000");
                }
                rise_transition ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.08000, 0.25000");
                }
                cell_fall ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.07000, 0.40000");
                }
                fall_transition ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.06000, 0.24000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                cell_rise ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.09000, 0.30000");
                }
                rise_transition ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.08000, 0.25000");
                }
                cell_fall ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.07000, 0.31000");
                }
                fall_transition ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.06000, 0.24000");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                cell_rise ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.09000, 0.22000");
                }
                rise_transition ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.08000, 0.25000");
                }
                cell_fall ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.07000, 0.30000");
                }
                fall_transition ("t2x2") {
                    index_1 ("0.10000, 0.40000");
                    index_2 ("0.005000, 0.016000");
                    values ("0.1, 0.2", "0.06000, 0.24000");
                }
            }
        }
    }
}
