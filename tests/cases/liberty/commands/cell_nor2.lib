/* Made-up cell file for the imdel lib merge tests */
library ("small_nor2") {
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
