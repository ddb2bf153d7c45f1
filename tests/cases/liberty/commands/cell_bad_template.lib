/* Made-up cell file whose table names a template the header lacks */
library ("small_inv_x") {
    cell ("small_inv_x") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_9_9") {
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
}
