/* Made-up library that uses every construct the reader accepts */
library (demo) {
    define (drive_note, cell, string);
    technology ("cmos") ;
    delay_model : table_lookup;
    time_unit : "1ns"
    revision : 1.5000000000 ;
    capacitive_load_unit (1, pf);
    comment : "a \"quoted\" word";
    // a line comment
    nom_voltage : 1.8000000000 /* trailing comment */ ;
    long_note : "first part, \
second part";
    lu_table_template (del_2_3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("demo_inv")
    {
        area : 2.5
        pin (A) { direction : input; capacitance : 0.0020000000 }
        pin ("Y") {
            direction : output ;
            function : "(!A)";
            timing () {
                related_pin : \
                    "A";
                cell_rise ("del_2_3") {
                    index_1 ("0.0100000000, 0.5000000000");
                    index_2 ("0.0010000000, 0.0100000000, 0.1000000000");
                    values ("0.0200000000, 0.0400000000, 0.2100000000", \
                            "0.2500000000, 0.2800000000, 0.4600000000");
                }
            }
        }
    }
}
