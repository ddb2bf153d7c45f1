/* Unequal first slews: the low inv_1 starts later (0.02 against 0.01 ns), the kit inv_8 starts later (0.03 against 0.01 ns) */
library ("flavours_slews") {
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
                    index_1 ("0.0100, 0.1000, 0.2000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.020000, 0.050000, 0.300000",
                            "0.065000, 0.095000, 0.345000",
                            "0.110000, 0.140000, 0.390000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000, 0.2000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.018000, 0.045000, 0.280000",
                            "0.054000, 0.081000, 0.316000",
                            "0.090000, 0.117000, 0.352000");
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
                    index_1 ("0.0200, 0.2000");
                    index_2 ("0.0010, 0.0040, 0.0200, 0.1000");
                    values ("0.015000, 0.030000, 0.070000, 0.270000",
                            "0.060000, 0.075000, 0.115000, 0.315000");
                }
                cell_fall ("del") {
                    index_1 ("0.0200, 0.2000");
                    index_2 ("0.0010, 0.0040, 0.0200, 0.1000");
                    values ("0.014000, 0.028000, 0.065000, 0.250000",
                            "0.050000, 0.064000, 0.101000, 0.286000");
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
                    index_1 ("0.0300, 0.3000");
                    index_2 ("0.0020, 0.0200, 0.2000");
                    values ("0.012000, 0.025000, 0.120000",
                            "0.048000, 0.061000, 0.156000");
                }
                cell_fall ("del") {
                    index_1 ("0.0300, 0.3000");
                    index_2 ("0.0020, 0.0200, 0.2000");
                    values ("0.010000, 0.022000, 0.100000",
                            "0.040000, 0.052000, 0.130000");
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
                    index_1 ("0.0100, 0.1000, 0.3000");
                    index_2 ("0.0020, 0.0100, 0.0500, 0.2000");
                    values ("0.008000, 0.013000, 0.020000, 0.090000",
                            "0.026000, 0.031000, 0.038000, 0.108000",
                            "0.066000, 0.071000, 0.078000, 0.148000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000, 0.3000");
                    index_2 ("0.0020, 0.0100, 0.0500, 0.2000");
                    values ("0.007000, 0.011000, 0.017000, 0.075000",
                            "0.022000, 0.026000, 0.032000, 0.090000",
                            "0.055000, 0.059000, 0.065000, 0.123000");
                }
            }
        }
    }
}
