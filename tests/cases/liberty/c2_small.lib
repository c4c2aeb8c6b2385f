/* ---------------------------------------------------------------
 * c2_small.lib : hand-written case in the characteriser's layout
 * --------------------------------------------------------------- */
library (umpirecells__tt_025C_1v80) {
    technology (cmos);
    delay_model : table_lookup;

    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);

    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions (tt_025C_1v80) {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
    default_operating_conditions : tt_025C_1v80;

    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;

    lu_table_template (delay_7x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
        index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
    }
    power_lut_template (energy_7x7) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
        index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
    }
    power_lut_template (energy_7) {
        variable_1 : input_transition_time;
        index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
    }

    cell (ump_c2_1) {
        area : 8.7584;
        cell_leakage_power : 0.0033;

        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
        }

        leakage_power () {
            when : "!A&!B&!Y";
            value : 0.0026;
        }

        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                     H H : - : H, \
                     L H : - : N, \
                     H L : - : N";
        }

        pin (A) {
            direction : input;
            capacitance : 0.0016;
            internal_power () {
                rise_power (energy_7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    values ("-0.0008, -0.0008, -0.0008, -0.0008, -0.0008, -0.0008, -0.0008");
                }
                fall_power (energy_7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    values ("0.0030, 0.0030, 0.0030, 0.0030, 0.0030, 0.0030, 0.0030");
                }
            }
        }

        pin (B) {
            direction : input;
            capacitance : 0.0035;
        }

        pin (Y) {
            direction : output;
            state_function : "IQ";
            max_capacitance : 0.1586;
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.013820, 0.015100, 0.018460, 0.027260, 0.050300, 0.110300, 0.266780", \
                            "0.013846, 0.015126, 0.018486, 0.027286, 0.050326, 0.110326, 0.266806", \
                            "0.013906, 0.015186, 0.018546, 0.027346, 0.050386, 0.110386, 0.266866", \
                            "0.014045, 0.015325, 0.018685, 0.027485, 0.050525, 0.110525, 0.267005", \
                            "0.014364, 0.015644, 0.019004, 0.027804, 0.050844, 0.110844, 0.267324", \
                            "0.015100, 0.016380, 0.019740, 0.028540, 0.051580, 0.111580, 0.268060", \
                            "0.016800, 0.018080, 0.021440, 0.030240, 0.053280, 0.113280, 0.269760");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.018220, 0.016940, 0.013580, 0.004780, -0.018260, -0.078260, -0.234740", \
                            "0.018246, 0.016966, 0.013606, 0.004806, -0.018234, -0.078234, -0.234714", \
                            "0.018306, 0.017026, 0.013666, 0.004866, -0.018174, -0.078174, -0.234654", \
                            "0.018445, 0.017165, 0.013805, 0.005005, -0.018035, -0.078035, -0.234515", \
                            "0.018764, 0.017484, 0.014124, 0.005324, -0.017716, -0.077716, -0.234196", \
                            "0.019500, 0.018220, 0.014860, 0.006060, -0.016980, -0.076980, -0.233460", \
                            "0.021200, 0.019920, 0.016560, 0.007760, -0.015280, -0.075280, -0.231760");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.013820, 0.015100, 0.018460, 0.027260, 0.050300, 0.110300, 0.266780", \
                            "0.013846, 0.015126, 0.018486, 0.027286, 0.050326, 0.110326, 0.266806", \
                            "0.013906, 0.015186, 0.018546, 0.027346, 0.050386, 0.110386, 0.266866", \
                            "0.014045, 0.015325, 0.018685, 0.027485, 0.050525, 0.110525, 0.267005", \
                            "0.014364, 0.015644, 0.019004, 0.027804, 0.050844, 0.110844, 0.267324", \
                            "0.015100, 0.016380, 0.019740, 0.028540, 0.051580, 0.111580, 0.268060", \
                            "0.016800, 0.018080, 0.021440, 0.030240, 0.053280, 0.113280, 0.269760");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.018220, 0.016940, 0.013580, 0.004780, -0.018260, -0.078260, -0.234740", \
                            "0.018246, 0.016966, 0.013606, 0.004806, -0.018234, -0.078234, -0.234714", \
                            "0.018306, 0.017026, 0.013666, 0.004866, -0.018174, -0.078174, -0.234654", \
                            "0.018445, 0.017165, 0.013805, 0.005005, -0.018035, -0.078035, -0.234515", \
                            "0.018764, 0.017484, 0.014124, 0.005324, -0.017716, -0.077716, -0.234196", \
                            "0.019500, 0.018220, 0.014860, 0.006060, -0.016980, -0.076980, -0.233460", \
                            "0.021200, 0.019920, 0.016560, 0.007760, -0.015280, -0.075280, -0.231760");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise (delay_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.0885, 0.0973, 0.1204, 0.1809, 0.3393, 0.7518, 1.8276", \
                            "0.0924, 0.1012, 0.1243, 0.1848, 0.3432, 0.7557, 1.8315", \
                            "0.1014, 0.1102, 0.1333, 0.1938, 0.3522, 0.7647, 1.8405", \
                            "0.1222, 0.1310, 0.1541, 0.2146, 0.3730, 0.7855, 1.8613", \
                            "0.1701, 0.1789, 0.2020, 0.2625, 0.4209, 0.8334, 1.9092", \
                            "0.2806, 0.2894, 0.3125, 0.3730, 0.5314, 0.9439, 2.0197", \
                            "0.5355, 0.5443, 0.5674, 0.6279, 0.7863, 1.1988, 2.2746");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.0645, 0.0749, 0.1022, 0.1737, 0.3609, 0.8484, 2.1198", \
                            "0.0671, 0.0775, 0.1048, 0.1763, 0.3635, 0.8510, 2.1224", \
                            "0.0731, 0.0835, 0.1108, 0.1823, 0.3695, 0.8570, 2.1284", \
                            "0.0870, 0.0974, 0.1247, 0.1962, 0.3834, 0.8709, 2.1423", \
                            "0.1189, 0.1293, 0.1566, 0.2281, 0.4153, 0.9028, 2.1742", \
                            "0.1925, 0.2029, 0.2302, 0.3017, 0.4889, 0.9764, 2.2478", \
                            "0.3625, 0.3729, 0.4002, 0.4717, 0.6589, 1.1464, 2.4178");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_fall (delay_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.0955, 0.1003, 0.1129, 0.1459, 0.2323, 0.4573, 1.0441", \
                            "0.0988, 0.1036, 0.1162, 0.1492, 0.2356, 0.4606, 1.0474", \
                            "0.1063, 0.1111, 0.1237, 0.1567, 0.2431, 0.4681, 1.0549", \
                            "0.1236, 0.1284, 0.1410, 0.1740, 0.2604, 0.4854, 1.0722", \
                            "0.1635, 0.1683, 0.1809, 0.2139, 0.3003, 0.5253, 1.1121", \
                            "0.2555, 0.2603, 0.2729, 0.3059, 0.3923, 0.6174, 1.2042", \
                            "0.4680, 0.4728, 0.4854, 0.5184, 0.6048, 0.8298, 1.4166");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.0500, 0.0556, 0.0703, 0.1088, 0.2096, 0.4721, 1.1567", \
                            "0.0520, 0.0576, 0.0722, 0.1108, 0.2116, 0.4740, 1.1586", \
                            "0.0565, 0.0621, 0.0768, 0.1153, 0.2161, 0.4786, 1.1632", \
                            "0.0668, 0.0724, 0.0871, 0.1256, 0.2264, 0.4889, 1.1735", \
                            "0.0908, 0.0964, 0.1111, 0.1496, 0.2504, 0.5129, 1.1975", \
                            "0.1460, 0.1516, 0.1663, 0.2048, 0.3056, 0.5681, 1.2527", \
                            "0.2735, 0.2791, 0.2938, 0.3323, 0.4331, 0.6956, 1.3802");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise (delay_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.0935, 0.1023, 0.1254, 0.1859, 0.3443, 0.7568, 1.8326", \
                            "0.0974, 0.1062, 0.1293, 0.1898, 0.3482, 0.7607, 1.8365", \
                            "0.1064, 0.1152, 0.1383, 0.1988, 0.3572, 0.7697, 1.8455", \
                            "0.1272, 0.1360, 0.1591, 0.2196, 0.3780, 0.7905, 1.8663", \
                            "0.1751, 0.1839, 0.2070, 0.2675, 0.4259, 0.8384, 1.9142", \
                            "0.2856, 0.2944, 0.3175, 0.3780, 0.5364, 0.9489, 2.0247", \
                            "0.5405, 0.5493, 0.5724, 0.6329, 0.7913, 1.2038, 2.2796");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.0680, 0.0784, 0.1057, 0.1772, 0.3644, 0.8519, 2.1233", \
                            "0.0706, 0.0810, 0.1083, 0.1798, 0.3670, 0.8545, 2.1259", \
                            "0.0766, 0.0870, 0.1143, 0.1858, 0.3730, 0.8605, 2.1319", \
                            "0.0905, 0.1009, 0.1282, 0.1997, 0.3869, 0.8744, 2.1458", \
                            "0.1224, 0.1328, 0.1601, 0.2316, 0.4188, 0.9063, 2.1777", \
                            "0.1960, 0.2064, 0.2337, 0.3052, 0.4924, 0.9799, 2.2513", \
                            "0.3660, 0.3764, 0.4037, 0.4752, 0.6624, 1.1499, 2.4213");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_fall (delay_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.1005, 0.1053, 0.1179, 0.1509, 0.2373, 0.4623, 1.0491", \
                            "0.1038, 0.1086, 0.1212, 0.1542, 0.2406, 0.4656, 1.0524", \
                            "0.1113, 0.1161, 0.1287, 0.1617, 0.2481, 0.4731, 1.0599", \
                            "0.1286, 0.1334, 0.1460, 0.1790, 0.2654, 0.4904, 1.0772", \
                            "0.1685, 0.1733, 0.1859, 0.2189, 0.3053, 0.5303, 1.1171", \
                            "0.2606, 0.2653, 0.2779, 0.3110, 0.3973, 0.6223, 1.2091", \
                            "0.4730, 0.4778, 0.4904, 0.5234, 0.6098, 0.8348, 1.4216");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2820, 0.6502, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586");
                    values ("0.0525, 0.0581, 0.0728, 0.1113, 0.2121, 0.4746, 1.1592", \
                            "0.0545, 0.0601, 0.0747, 0.1133, 0.2141, 0.4765, 1.1611", \
                            "0.0590, 0.0646, 0.0793, 0.1178, 0.2186, 0.4811, 1.1657", \
                            "0.0693, 0.0749, 0.0896, 0.1281, 0.2289, 0.4914, 1.1760", \
                            "0.0933, 0.0989, 0.1136, 0.1521, 0.2529, 0.5154, 1.2000", \
                            "0.1485, 0.1541, 0.1688, 0.2073, 0.3081, 0.5706, 1.2552", \
                            "0.2760, 0.2816, 0.2963, 0.3348, 0.4356, 0.6981, 1.3827");
                }
            }
        }
    }

}
