/* Gaps: no imdel_lvt__inv_1, no kit inv_8, no arc from B in imdel_lvt__nand2_1, no cell_fall from A in the kit nor2_1 */
library ("flavours_missing") {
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
                    values ("0.017000, 0.042000, 0.260000",
                            "0.035000, 0.061000, 0.290000");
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
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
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
            timing () {
                related_pin : "B";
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
    cell ("imdel_lvt__nand2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.017000, 0.042000, 0.260000",
                            "0.035000, 0.061000, 0.290000");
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
    cell ("sky130_fd_sc_hd__nor2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.020000, 0.050000, 0.300000",
                            "0.040000, 0.070000, 0.330000");
                }
            }
            timing () {
                related_pin : "B";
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
    cell ("imdel_lvt__nor2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.017000, 0.042000, 0.260000",
                            "0.035000, 0.061000, 0.290000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.015000, 0.039000, 0.245000",
                            "0.031000, 0.052000, 0.275000");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.017000, 0.042000, 0.260000",
                            "0.035000, 0.061000, 0.290000");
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
}
