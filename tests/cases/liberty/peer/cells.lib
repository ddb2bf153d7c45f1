/* Peer check case: every number differs */
library ("peer_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0010000000, 0.0083333333, 0.0166666670", \
            "0.0020000000, 0.6250000000, 1.2500000000");
    }
    cell ("peer_inv") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023800000;
            direction : "input";
            internal_power () {
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.0200000000, 0.2000000000, 1.1000000000");
                    values("0.0031100000, 0.0032200000, 0.0033300000");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0210000000, 0.2100000000, 1.1100000000");
                    values("-0.0034400000, -0.0035500000, \
                        -0.0036600000");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                fall_power ("del_2_3") {
                    index_1("0.0300000000, 0.3000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.0101000000, 0.0102000000, 0.0103000000", \
                        "0.0104000000, 0.0105000000, 0.0106000000");
                }
                rise_power ("del_2_3") {
                    index_1("0.0310000000, 0.3100000000");
                    index_2("0.0005100000, 0.0051000000, 0.0510000000");
                    values("0.0111000000, 0.0112000000, 0.0113000000", \
                        "0.0114000000, 0.0115000000, 0.0116000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_2_3") {
                    index_1("0.0320000000, 0.3200000000");
                    index_2("0.0005200000, 0.0052000000, 0.0520000000");
                    values("0.0121000000, 0.0122000000, 0.0123000000", \
                        "0.0124000000, 0.0125000000, 0.0126000000");
                }
                cell_rise ("del_2_3") {
                    index_1("0.0330000000, 0.3300000000");
                    index_2("0.0005300000, 0.0053000000, 0.0530000000");
                    values("0.0131000000, 0.0132000000, 0.0133000000", \
                        "0.0134000000, 0.0135000000, 0.0136000000");
                }
            }
        }
    }
    cell ("peer_nand2") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023900000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            ccsn_first_stage () {
                is_needed : "true";
                dc_current ("ccsn_dc") {
                    index_1("-1.8000000000, 0.0000000000, 1.8000000000");
                    index_2("-1.8100000000, 1.8100000000");
                    values(" 9.448280000, 0.6141000000", \
                        " 0.0422949000, -0.0000000000", \
                        " -0.0883060000, -1.7884500000");
                }
                output_voltage_fall () {
                    vector ("ccsn_ovrf") {
                        index_1("0.0100000000");
                        index_2("0.0010000000");
                        index_3("0.0121722000, 0.0223074000, 0.0337416000");
                        values("1.7550000000, 1.3650000000, 0.9750000000");
                    }
                    vector ("ccsn_ovrf") {
                        index_1("0.1000000000");
                        index_2("0.0011000000");
                        index_3("0.0606422000, 0.0799009000, 0.0937791000");
                        values("1.7560000000, 1.3660000000, 0.9760000000");
                    }
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A&B";
                rise_power ("del_2_3") {
                    index_1("0.0340000000, 0.3400000000");
                    index_2("0.0005400000, 0.0054000000, 0.0540000000");
                    values("0.0141000000, 0.0142000000, 0.0143000000", \
                        "0.0144000000, 0.0145000000, 0.0146000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    index_1("0.0350000000, 0.3500000000");
                    index_2("0.0005500000, 0.0055000000, 0.0550000000");
                    values("0.0151000000, 0.0152000000, 0.0153000000", \
                        "0.0154000000, 0.0155000000, 0.0156000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    index_1("0.0360000000, 0.3600000000");
                    index_2("0.0005600000, 0.0056000000, 0.0560000000");
                    values("0.0161000000, 0.0162000000, 0.0163000000", \
                        "0.0164000000, 0.0165000000, 0.0166000000");
                }
            }
        }
    }
}
