library ("kisetta_default_limit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    default_max_transition : 1.5;
    cell ("kisetta_limit_buf") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise (scalar) { values ("0.1"); }
                cell_fall (scalar) { values ("0.1"); }
                rise_transition (scalar) { values ("2.0"); }
                fall_transition (scalar) { values ("2.0"); }
            }
        }
    }
}
