    lu_table_template ("width_8") {
        variable_1 : related_pin_transition;
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
    }
