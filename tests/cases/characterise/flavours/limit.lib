/* Speed-up just past 5 %: inv_1 rise 4.99 % at 0.01 pF, inv_8 rise 5.01 % at 0.01 pF */
library ("flavours_limit") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.020000, 0.050000, 0.300000",
                            "0.040000, 0.070000, 0.330000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.018000, 0.045000, 0.280000",
                            "0.035000, 0.060000, 0.310000");
                }
            }
        }
    }
    cell ("imdel_lvt__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.021000, 0.047505, 0.270000",
                            "0.038000, 0.062000, 0.290000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.015000, 0.039000, 0.245000",
                            "0.031000, 0.052000, 0.275000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.012000, 0.020000, 0.090000",
                            "0.025000, 0.033000, 0.105000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.010000, 0.017000, 0.080000",
                            "0.021000, 0.029000, 0.093000");
                }
            }
        }
    }
    cell ("imdel_lvt__inv_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.011000, 0.018998, 0.080000",
                            "0.023000, 0.030000, 0.095000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.009000, 0.015000, 0.070000",
                            "0.019000, 0.026000, 0.084000");
                }
            }
        }
    }
}
