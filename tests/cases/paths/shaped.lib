/* Test input: the header and inv_1 of an IMDEL library, with a made-up shaped driver waveform (imdel_rise, imdel_fall). */
library ("imdel_tt_025C_1v80") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    wire_load ("Small") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Medium") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Large") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Huge") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    default_wire_load : "Small";
    default_wire_load_mode : top;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("imdel_del_15_15") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0500000000, 0.1000000000, 0.2000000000");
        index_2("0.0000000000, 0.0500000000, 0.1000000000, 0.1500000000, 0.2000000000, 0.2500000000, 0.3000000000, 0.3500000000, 0.4000000000, 0.4500000000, 0.5000000000, 0.5500000000, 0.6000000000, 0.6500000000, 0.7000000000, 0.7500000000, 0.8000000000, 0.8500000000, 0.9000000000, 0.9500000000, 1.0000000000");
        driver_waveform_name : "imdel_rise";
        values("0.0000000000, 0.0025018750, 0.0050150000, 0.0075506250, 0.0101200000, 0.0127343750, 0.0154050000, 0.0181431250, 0.0209600000, 0.0238668750, 0.0268750000, 0.0299956250, 0.0332400000, 0.0366193750, 0.0401450000, 0.0438281250, 0.0476800000, 0.0517118750, 0.0559350000, 0.0603606250, 0.0650000000", \
            "0.0000000000, 0.0050003125, 0.0100050000, 0.0150253125, 0.0200800000, 0.0251953125, 0.0304050000, 0.0357503125, 0.0412800000, 0.0470503125, 0.0531250000, 0.0595753125, 0.0664800000, 0.0739253125, 0.0820050000, 0.0908203125, 0.1004800000, 0.1111003125, 0.1228050000, 0.1357253125, 0.1500000000", \
            "0.0000000000, 0.0100000500, 0.0200016000, 0.0300121500, 0.0400512000, 0.0501562500, 0.0603888000, 0.0708403500, 0.0816384000, 0.0929524500, 0.1050000000, 0.1180525500, 0.1324416000, 0.1485646500, 0.1668912000, 0.1879687500, 0.2124288000, 0.2409928500, 0.2744784000, 0.3138049500, 0.3600000000");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0500000000, 0.1000000000, 0.2000000000");
        index_2("0.0000000000, 0.0500000000, 0.1000000000, 0.1500000000, 0.2000000000, 0.2500000000, 0.3000000000, 0.3500000000, 0.4000000000, 0.4500000000, 0.5000000000, 0.5500000000, 0.6000000000, 0.6500000000, 0.7000000000, 0.7500000000, 0.8000000000, 0.8500000000, 0.9000000000, 0.9500000000, 1.0000000000");
        driver_waveform_name : "imdel_fall";
        values("0.0000000000, 0.0025018750, 0.0050150000, 0.0075506250, 0.0101200000, 0.0127343750, 0.0154050000, 0.0181431250, 0.0209600000, 0.0238668750, 0.0268750000, 0.0299956250, 0.0332400000, 0.0366193750, 0.0401450000, 0.0438281250, 0.0476800000, 0.0517118750, 0.0559350000, 0.0603606250, 0.0650000000", \
            "0.0000000000, 0.0050003125, 0.0100050000, 0.0150253125, 0.0200800000, 0.0251953125, 0.0304050000, 0.0357503125, 0.0412800000, 0.0470503125, 0.0531250000, 0.0595753125, 0.0664800000, 0.0739253125, 0.0820050000, 0.0908203125, 0.1004800000, 0.1111003125, 0.1228050000, 0.1357253125, 0.1500000000", \
            "0.0000000000, 0.0100000500, 0.0200016000, 0.0300121500, 0.0400512000, 0.0501562500, 0.0603888000, 0.0708403500, 0.0816384000, 0.0929524500, 0.1050000000, 0.1180525500, 0.1324416000, 0.1485646500, 0.1668912000, 0.1879687500, 0.2124288000, 0.2409928500, 0.2744784000, 0.3138049500, 0.3600000000");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__inv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020554139;
            direction : "input";
            driver_waveform_fall : "imdel_fall";
            driver_waveform_rise : "imdel_rise";
            fall_capacitance : 0.0020545278;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020563000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1812840000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("imdel_del_15_15") {
                    index_1("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2423517500, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572500, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009175850, 0.0013351700, 0.0018927100, 0.0024502500, 0.0035653300, 0.0050541525, 0.0065429750, 0.0095206200, 0.0174719100, 0.0254232000, 0.0466557500, 0.0678883000, 0.1245861500, 0.1812840000");
                    values("0.0102665000, 0.0118369000, 0.0133380000, 0.0152747000, 0.0171645000, 0.0208691000, 0.0257403000, 0.0305729000, 0.0401889000, 0.0657616000, 0.0912837000, 0.1593880000, 0.2275110000, 0.4096160000, 0.5916200000", \
                        "0.0138745000, 0.0160338000, 0.0178727000, 0.0199628000, 0.0218674000, 0.0256098000, 0.0305243000, 0.0353891000, 0.0450488000, 0.0706814000, 0.0962441000, 0.1643990000, 0.2324870000, 0.4140220000, 0.5963240000", \
                        "0.0163422000, 0.0191823000, 0.0216077000, 0.0244215000, 0.0268988000, 0.0311894000, 0.0361369000, 0.0410103000, 0.0506887000, 0.0763583000, 0.1019410000, 0.1701410000, 0.2382810000, 0.4200310000, 0.6014670000", \
                        "0.0180330000, 0.0214376000, 0.0243491000, 0.0277295000, 0.0307072000, 0.0358601000, 0.0416712000, 0.0467000000, 0.0563737000, 0.0820519000, 0.1076460000, 0.1758710000, 0.2440330000, 0.4259000000, 0.6076950000", \
                        "0.0203816000, 0.0248719000, 0.0287086000, 0.0331666000, 0.0370958000, 0.0438948000, 0.0515480000, 0.0581604000, 0.0694538000, 0.0952545000, 0.1208420000, 0.1890790000, 0.2572630000, 0.4392260000, 0.6210980000", \
                        "0.0214943000, 0.0269006000, 0.0315166000, 0.0368775000, 0.0416003000, 0.0497719000, 0.0589673000, 0.0669013000, 0.0804185000, 0.1085580000, 0.1341040000, 0.2023120000, 0.2704960000, 0.4524940000, 0.6344150000", \
                        "0.0216010000, 0.0287669000, 0.0348819000, 0.0419788000, 0.0482265000, 0.0590279000, 0.0711699000, 0.0816370000, 0.0994295000, 0.1360990000, 0.1648320000, 0.2329400000, 0.3010690000, 0.4830420000, 0.6650020000", \
                        "0.0208675000, 0.0287968000, 0.0355613000, 0.0434115000, 0.0503226000, 0.0622660000, 0.0756897000, 0.0872543000, 0.1069000000, 0.1473320000, 0.1789460000, 0.2483210000, 0.3163950000, 0.4983340000, 0.6802900000", \
                        "0.0197822000, 0.0284176000, 0.0357869000, 0.0443367000, 0.0518645000, 0.0648729000, 0.0794855000, 0.0920772000, 0.1134510000, 0.1573890000, 0.1916800000, 0.2637440000, 0.3317560000, 0.5136330000, 0.6955850000", \
                        "0.0163063000, 0.0264126000, 0.0350373000, 0.0450487000, 0.0538657000, 0.0691015000, 0.0862095000, 0.1009410000, 0.1259380000, 0.1772280000, 0.2171520000, 0.2991090000, 0.3672680000, 0.5489520000, 0.7308390000", \
                        "0.0118658000, 0.0232738000, 0.0330180000, 0.0443287000, 0.0542947000, 0.0715190000, 0.0908666000, 0.1075240000, 0.1357750000, 0.1936790000, 0.2386650000, 0.3307780000, 0.4029300000, 0.5843560000, 0.7661560000", \
                        "0.0011207600, 0.0147892000, 0.0264750000, 0.0400597000, 0.0520395000, 0.0727607000, 0.0960540000, 0.1161170000, 0.1501310000, 0.2197520000, 0.2737380000, 0.3838950000, 0.4695600000, 0.6554130000, 0.8369500000", \
                        "-0.0132289000, 0.0026513600, 0.0162519000, 0.0320827000, 0.0460568000, 0.0702616000, 0.0975015000, 0.1209760000, 0.1607920000, 0.2422650000, 0.3053550000, 0.4337690000, 0.5333380000, 0.7376920000, 0.9188090000", \
                        "-0.0289222000, -0.0111272000, 0.0041483600, 0.0219547000, 0.0376892000, 0.0649696000, 0.0957082000, 0.1222190000, 0.1672230000, 0.2593150000, 0.3305880000, 0.4754520000, 0.5875320000, 0.8166780000, 1.0009600000", \
                        "-0.0628602000, -0.0418255000, -0.0236921000, -0.0024934800, 0.0162764000, 0.0488916000, 0.0857244000, 0.1175480000, 0.1716320000, 0.2824760000, 0.3682450000, 0.5422990000, 0.6766180000, 0.9501910000, 1.1629100000");
                }
                cell_rise ("imdel_del_15_15") {
                    index_1("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2423517500, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572500, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009175850, 0.0013351700, 0.0018927100, 0.0024502500, 0.0035653300, 0.0050541525, 0.0065429750, 0.0095206200, 0.0174719100, 0.0254232000, 0.0466557500, 0.0678883000, 0.1245861500, 0.1812840000");
                    values("0.0172271000, 0.0208077000, 0.0242713000, 0.0287702000, 0.0331698000, 0.0417842000, 0.0530721000, 0.0642325000, 0.0863600000, 0.1449620000, 0.2035480000, 0.3599430000, 0.5162010000, 0.9330830000, 1.3503500000", \
                        "0.0229590000, 0.0263258000, 0.0296568000, 0.0340575000, 0.0384149000, 0.0470269000, 0.0583780000, 0.0696199000, 0.0919014000, 0.1508370000, 0.2094540000, 0.3656270000, 0.5221040000, 0.9394360000, 1.3566800000", \
                        "0.0296035000, 0.0332453000, 0.0364692000, 0.0407694000, 0.0450557000, 0.0535867000, 0.0648953000, 0.0761335000, 0.0984577000, 0.1575380000, 0.2162890000, 0.3725490000, 0.5287320000, 0.9457840000, 1.3630800000", \
                        "0.0349593000, 0.0394912000, 0.0433688000, 0.0477132000, 0.0519413000, 0.0603899000, 0.0716375000, 0.0828445000, 0.1051550000, 0.1642920000, 0.2231100000, 0.3795670000, 0.5356260000, 0.9532630000, 1.3706600000", \
                        "0.0453479000, 0.0513342000, 0.0564201000, 0.0623179000, 0.0675236000, 0.0764722000, 0.0875866000, 0.0987062000, 0.1209250000, 0.1800330000, 0.2389150000, 0.3955880000, 0.5518680000, 0.9689590000, 1.3861200000", \
                        "0.0541015000, 0.0613515000, 0.0674947000, 0.0745933000, 0.0808358000, 0.0916368000, 0.1038020000, 0.1148430000, 0.1369590000, 0.1959660000, 0.2548350000, 0.4115980000, 0.5680020000, 0.9849690000, 1.4020700000", \
                        "0.0709959000, 0.0806737000, 0.0888798000, 0.0983490000, 0.1066490000, 0.1209360000, 0.1369600000, 0.1507860000, 0.1743800000, 0.2330980000, 0.2918680000, 0.4486060000, 0.6051220000, 1.0224300000, 1.4392700000", \
                        "0.0784253000, 0.0891287000, 0.0982208000, 0.1087240000, 0.1179310000, 0.1337660000, 0.1514910000, 0.1667470000, 0.1927300000, 0.2518040000, 0.3104980000, 0.4671870000, 0.6236940000, 1.0410700000, 1.4580200000", \
                        "0.0854195000, 0.0970529000, 0.1069590000, 0.1184170000, 0.1284650000, 0.1457500000, 0.1650760000, 0.1816850000, 0.2098940000, 0.2705640000, 0.3291800000, 0.4858040000, 0.6423080000, 1.0597800000, 1.4767900000", \
                        "0.1004010000, 0.1138850000, 0.1254400000, 0.1388590000, 0.1506550000, 0.1709710000, 0.1936800000, 0.2131630000, 0.2461300000, 0.3139440000, 0.3724080000, 0.5288180000, 0.6852810000, 1.1028000000, 1.5199300000", \
                        "0.1143030000, 0.1293450000, 0.1423050000, 0.1574180000, 0.1707470000, 0.1937580000, 0.2195080000, 0.2415880000, 0.2789070000, 0.3552800000, 0.4157900000, 0.5719810000, 0.7283560000, 1.1458400000, 1.5630100000", \
                        "0.1401390000, 0.1577320000, 0.1730100000, 0.1909520000, 0.2068740000, 0.2345090000, 0.2655810000, 0.2922800000, 0.3373810000, 0.4292390000, 0.5004630000, 0.6585950000, 0.8147370000, 1.2320300000, 1.6492900000", \
                        "0.1679210000, 0.1878780000, 0.2053040000, 0.2258930000, 0.2442590000, 0.2763380000, 0.3126170000, 0.3439060000, 0.3968620000, 0.5046220000, 0.5877490000, 0.7587290000, 0.9145770000, 1.3315300000, 1.7486800000", \
                        "0.1943720000, 0.2163080000, 0.2355400000, 0.2583450000, 0.2787720000, 0.3146210000, 0.3553920000, 0.3906910000, 0.4506180000, 0.5727330000, 0.6667490000, 0.8578470000, 1.0146800000, 1.4312500000, 1.8482900000", \
                        "0.2448070000, 0.2699950000, 0.2921920000, 0.3186430000, 0.3424570000, 0.3845310000, 0.4327960000, 0.4748830000, 0.5468010000, 0.6941940000, 0.8077190000, 1.0371400000, 1.2145100000, 1.6310700000, 2.0476900000");
                }
                fall_transition ("imdel_del_15_15") {
                    index_1("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2423517500, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572500, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009175850, 0.0013351700, 0.0018927100, 0.0024502500, 0.0035653300, 0.0050541525, 0.0065429750, 0.0095206200, 0.0174719100, 0.0254232000, 0.0466557500, 0.0678883000, 0.1245861500, 0.1812840000");
                    values("0.0044868800, 0.0062311700, 0.0079950700, 0.0103508000, 0.0127061000, 0.0174180000, 0.0237085000, 0.0299950000, 0.0425760000, 0.0761724000, 0.1097660000, 0.1994690000, 0.2891580000, 0.5287140000, 0.7681910000", \
                        "0.0068750800, 0.0082526400, 0.0094933300, 0.0113558000, 0.0133620000, 0.0176432000, 0.0237085000, 0.0299977000, 0.0425761000, 0.0761659000, 0.1097650000, 0.1994680000, 0.2891580000, 0.5286880000, 0.7682370000", \
                        "0.0093001200, 0.0111127000, 0.0126981000, 0.0145848000, 0.0161923000, 0.0197392000, 0.0250175000, 0.0306649000, 0.0426328000, 0.0761715000, 0.1097580000, 0.1994520000, 0.2891610000, 0.5287120000, 0.7681820000", \
                        "0.0115151000, 0.0136363000, 0.0154708000, 0.0176409000, 0.0195938000, 0.0230066000, 0.0275911000, 0.0326725000, 0.0437170000, 0.0761676000, 0.1097640000, 0.1994680000, 0.2891500000, 0.5286750000, 0.7682560000", \
                        "0.0160625000, 0.0188096000, 0.0211497000, 0.0238882000, 0.0263234000, 0.0306309000, 0.0356203000, 0.0400050000, 0.0491742000, 0.0779965000, 0.1099330000, 0.1994710000, 0.2891670000, 0.5286890000, 0.7682490000", \
                        "0.0200913000, 0.0233928000, 0.0261809000, 0.0294163000, 0.0322817000, 0.0372964000, 0.0430584000, 0.0481449000, 0.0570461000, 0.0827103000, 0.1122930000, 0.1994710000, 0.2891750000, 0.5286910000, 0.7681800000", \
                        "0.0282691000, 0.0326527000, 0.0363269000, 0.0405534000, 0.0442679000, 0.0507003000, 0.0580039000, 0.0643904000, 0.0754834000, 0.0994778000, 0.1244290000, 0.2026910000, 0.2892200000, 0.5286970000, 0.7681820000", \
                        "0.0319920000, 0.0368417000, 0.0409080000, 0.0455726000, 0.0496629000, 0.0567299000, 0.0647199000, 0.0716853000, 0.0837384000, 0.1095060000, 0.1327070000, 0.2069320000, 0.2904670000, 0.5287030000, 0.7682090000", \
                        "0.0355458000, 0.0408309000, 0.0452590000, 0.0503382000, 0.0547811000, 0.0624407000, 0.0710826000, 0.0785872000, 0.0915369000, 0.1191030000, 0.1419660000, 0.2124200000, 0.2931170000, 0.5287080000, 0.7682500000", \
                        "0.0432740000, 0.0494584000, 0.0546407000, 0.0605798000, 0.0657616000, 0.0746858000, 0.0847010000, 0.0933672000, 0.1082310000, 0.1395980000, 0.1649170000, 0.2286650000, 0.3033980000, 0.5289130000, 0.7681840000", \
                        "0.0505218000, 0.0575040000, 0.0633552000, 0.0700653000, 0.0759234000, 0.0859827000, 0.0972492000, 0.1069670000, 0.1235790000, 0.1584070000, 0.1863340000, 0.2485610000, 0.3178600000, 0.5327570000, 0.7681760000", \
                        "0.0640668000, 0.0724205000, 0.0794511000, 0.0875189000, 0.0945616000, 0.1066440000, 0.1201430000, 0.1317620000, 0.1515140000, 0.1925660000, 0.2251850000, 0.2943180000, 0.3553140000, 0.5510240000, 0.7726090000", \
                        "0.0786243000, 0.0883212000, 0.0965141000, 0.1059450000, 0.1141730000, 0.1283040000, 0.1440830000, 0.1576250000, 0.1805900000, 0.2280320000, 0.2654620000, 0.3441040000, 0.4075890000, 0.5840600000, 0.7909920000", \
                        "0.0924351000, 0.1032940000, 0.1125090000, 0.1231330000, 0.1324430000, 0.1484010000, 0.1662240000, 0.1814930000, 0.2073900000, 0.2606200000, 0.3024290000, 0.3896780000, 0.4596320000, 0.6259130000, 0.8195030000", \
                        "0.1185920000, 0.1314040000, 0.1423690000, 0.1550770000, 0.1662340000, 0.1854480000, 0.2068800000, 0.2252610000, 0.2563290000, 0.3199630000, 0.3695740000, 0.4722960000, 0.5538660000, 0.7269830000, 0.8970250000");
                }
                related_pin : "A";
                rise_transition ("imdel_del_15_15") {
                    index_1("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2423517500, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630572500, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009175850, 0.0013351700, 0.0018927100, 0.0024502500, 0.0035653300, 0.0050541525, 0.0065429750, 0.0095206200, 0.0174719100, 0.0254232000, 0.0466557500, 0.0678883000, 0.1245861500, 0.1812840000");
                    values("0.0112896000, 0.0156784000, 0.0200648000, 0.0259199000, 0.0317718000, 0.0434715000, 0.0590962000, 0.0747100000, 0.1059540000, 0.1893630000, 0.2727690000, 0.4954840000, 0.7182060000, 1.3129300000, 1.9076100000", \
                        "0.0116146000, 0.0156790000, 0.0200637000, 0.0259173000, 0.0317712000, 0.0434722000, 0.0590959000, 0.0747114000, 0.1059540000, 0.1893580000, 0.2727480000, 0.4954570000, 0.7181980000, 1.3129000000, 1.9076400000", \
                        "0.0143217000, 0.0175523000, 0.0211721000, 0.0263622000, 0.0318282000, 0.0434740000, 0.0590962000, 0.0747133000, 0.1059520000, 0.1893630000, 0.2727460000, 0.4954930000, 0.7182050000, 1.3129500000, 1.9076300000", \
                        "0.0179013000, 0.0205307000, 0.0236297000, 0.0282501000, 0.0332357000, 0.0438869000, 0.0590965000, 0.0747141000, 0.1059470000, 0.1893610000, 0.2727620000, 0.4954440000, 0.7181590000, 1.3129500000, 1.9075700000", \
                        "0.0235260000, 0.0275914000, 0.0311585000, 0.0349196000, 0.0389432000, 0.0479960000, 0.0613790000, 0.0756691000, 0.1059460000, 0.1893620000, 0.2727680000, 0.4954530000, 0.7182140000, 1.3128600000, 1.9076400000", \
                        "0.0287190000, 0.0334209000, 0.0374718000, 0.0422844000, 0.0465842000, 0.0542899000, 0.0661794000, 0.0792220000, 0.1074270000, 0.1893540000, 0.2727700000, 0.4954620000, 0.7181760000, 1.3128800000, 1.9076800000", \
                        "0.0391144000, 0.0452821000, 0.0504756000, 0.0564922000, 0.0618308000, 0.0712550000, 0.0820545000, 0.0927120000, 0.1168770000, 0.1913150000, 0.2727460000, 0.4954910000, 0.7181950000, 1.3128800000, 1.9076900000", \
                        "0.0436735000, 0.0505431000, 0.0562910000, 0.0629140000, 0.0687468000, 0.0789385000, 0.0907519000, 0.1011150000, 0.1235600000, 0.1945070000, 0.2733900000, 0.4954840000, 0.7182140000, 1.3129500000, 1.9076500000", \
                        "0.0479101000, 0.0554579000, 0.0617566000, 0.0689705000, 0.0752848000, 0.0862471000, 0.0988308000, 0.1100400000, 0.1311350000, 0.1987690000, 0.2752440000, 0.4954650000, 0.7182080000, 1.3128800000, 1.9075200000", \
                        "0.0567729000, 0.0657409000, 0.0732307000, 0.0817746000, 0.0891886000, 0.1019100000, 0.1162570000, 0.1288240000, 0.1508690000, 0.2118170000, 0.2830810000, 0.4955030000, 0.7182090000, 1.3128600000, 1.9076400000", \
                        "0.0647401000, 0.0749465000, 0.0835202000, 0.0933018000, 0.1017810000, 0.1162130000, 0.1323040000, 0.1462460000, 0.1704610000, 0.2280820000, 0.2945800000, 0.4978900000, 0.7181930000, 1.3128300000, 1.9076900000", \
                        "0.0790438000, 0.0912666000, 0.1017030000, 0.1136870000, 0.1241000000, 0.1417720000, 0.1612590000, 0.1779040000, 0.2062220000, 0.2665990000, 0.3251600000, 0.5117580000, 0.7207560000, 1.3128800000, 1.9076000000", \
                        "0.0939473000, 0.1079690000, 0.1200990000, 0.1342150000, 0.1465680000, 0.1676140000, 0.1907840000, 0.2104180000, 0.2433860000, 0.3118970000, 0.3683210000, 0.5382140000, 0.7344720000, 1.3129600000, 1.9076900000", \
                        "0.1078660000, 0.1233120000, 0.1368240000, 0.1527050000, 0.1667220000, 0.1907620000, 0.2173090000, 0.2397760000, 0.2772540000, 0.3536920000, 0.4148690000, 0.5724010000, 0.7570380000, 1.3142000000, 1.9075700000", \
                        "0.1340530000, 0.1516390000, 0.1672950000, 0.1859620000, 0.2026470000, 0.2316940000, 0.2641820000, 0.2917760000, 0.3377140000, 0.4295960000, 0.5009250000, 0.6556260000, 0.8201450000, 1.3367500000, 1.9086500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
