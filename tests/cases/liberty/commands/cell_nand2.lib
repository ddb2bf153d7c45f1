/* Made-up cell file for the imdel lib merge tests */
library ("small_nand2") {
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
                        "0.2520000000, 0.2820000000, 0.4620000000");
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
}
