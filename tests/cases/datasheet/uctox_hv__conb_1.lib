/* test input for tests/test_datasheet.py: a uctox_hv__conb_1 with 2 by 2 tables around the middle point */
library ("uctox_hv__conb_1_tt_025C_3v30") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    leakage_power_unit : "1nW";
    nom_voltage : 3.3;
    default_operating_conditions : "tt_025C_3v30";
    cell ("uctox_hv__conb_1") {
        area : 1.0;
        cell_leakage_power : 0.00456;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
}
