/* Worst speed-up in the first arc of nand2_1 (A cell_rise, 8 % at 0.01 pF) and in the second arc of nand2_8 (B cell_fall, 6 % at 0.1 pF) */
library ("flavours_worst") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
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
                    values ("0.021000, 0.052000, 0.310000",
                            "0.042000, 0.073000, 0.335000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.017000, 0.044000, 0.270000",
                            "0.033000, 0.061000, 0.295000");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.023000, 0.056000, 0.320000",
                            "0.045000, 0.078000, 0.340000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.019000, 0.047000, 0.285000",
                            "0.036000, 0.064000, 0.305000");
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
                    values ("0.018900, 0.047840, 0.266600",
                            "0.037800, 0.067160, 0.288100");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.015300, 0.037400, 0.237600",
                            "0.029700, 0.051850, 0.259600");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.020700, 0.050400, 0.268800",
                            "0.040500, 0.070200, 0.285600");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.017100, 0.039010, 0.253650",
                            "0.032400, 0.053120, 0.271450");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_8") {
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
                    values ("0.010500, 0.026000, 0.155000",
                            "0.021000, 0.036500, 0.167500");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.008500, 0.022000, 0.135000",
                            "0.016500, 0.030500, 0.147500");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.011500, 0.028000, 0.160000",
                            "0.022500, 0.039000, 0.170000");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.009500, 0.023500, 0.142500",
                            "0.018000, 0.032000, 0.152500");
                }
            }
        }
    }
    cell ("imdel_lvt__nand2_8") {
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
                    values ("0.009450, 0.022100, 0.141050",
                            "0.018900, 0.031025, 0.152425");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.007650, 0.019140, 0.110700",
                            "0.014850, 0.026535, 0.120950");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.010350, 0.024920, 0.137600",
                            "0.020250, 0.034710, 0.146200");
                }
                cell_fall ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.008550, 0.020680, 0.133950",
                            "0.016200, 0.028160, 0.143350");
                }
            }
        }
    }
}
