            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_8") {
                    index_1("0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 1, 1.5");
                    values("0.21, 0.22, 0.24, 0.3, 0.45, 0.6, 0.75, 1.05");
                }
                fall_constraint ("width_8") {
                    index_1("0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 1, 1.5");
                    values("0.25, 0.26, 0.28, 0.34, 0.49, 0.64, 0.79, 1.09");
                }
            }
