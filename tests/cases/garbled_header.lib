/* A kit-style Liberty header with one broken line: capacitive_load_unit lacks its closing parenthesis. */
library ("garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf";
    input_threshold_pct_rise : 50.0;
}
