/* The values of the kit inv_1's cell_rise lose their closing parenthesis */
library ("flavours_garbled") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1 ("0.0100, 0.1000");
                    index_2 ("0.0010, 0.0100, 0.1000");
                    values ("0.020000, 0.050000, 0.300000",
                            "0.040000, 0.070000, 0.330000";
                }
            }
        }
    }
}
