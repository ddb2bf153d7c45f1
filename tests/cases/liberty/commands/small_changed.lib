/* small.lib with one cell_fall value changed, for the imdel lib diff tests */
library ("small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("small_inv") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0210000000, 0.0410000000, 0.2110000000", \
                        "0.2510000000, 0.2810000000, 0.4610000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("small_nand2") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0025000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                cell_fall ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0220000000, 0.0420000000, 0.2120000000", \
                        "0.2520000000, 0.2820000000, 0.4621000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0230000000, 0.0430000000, 0.2130000000", \
                        "0.2530000000, 0.2830000000, 0.4630000000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("small_nor2") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0026000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0027000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A|B))";
        }
    }
}
