library ("unequal_header") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.2500000000;
    input_threshold_pct_fall : 55.000000000;
    input_threshold_pct_rise : 45.000000000;
    output_threshold_pct_fall : 55.000000000;
    output_threshold_pct_rise : 45.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 75.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;
    cell ("unequal_header__buf_1") {
        area : 1.0;
    }
}
