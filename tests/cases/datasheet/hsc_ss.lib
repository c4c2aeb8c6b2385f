/* hsc_ss.lib : ump_hsc_1 characterised from its schematic, placeholder area */
library (umpirecells__ss_100C_1v60) {
    technology (cmos);
    delay_model : table_lookup;
    bus_naming_style : "%s[%d]";

    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);

    nom_process : 1.0000000000;
    nom_voltage : 1.6000000000;
    nom_temperature : 100.0000000000;
    operating_conditions (ss_100C_1v60) {
        process : 1.0000000000;
        voltage : 1.6000000000;
        temperature : 100.0000000000;
    }
    default_operating_conditions : ss_100C_1v60;

    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;

    voltage_map (VPWR, 1.6000000000);
    voltage_map (VGND, 0.0000000000);
    voltage_map (VPB, 1.6000000000);
    voltage_map (VNB, 0.0000000000);

    lu_table_template (delay_7x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
        index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
    }
    power_lut_template (energy_7x7) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
        index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
    }
    power_lut_template (energy_7) {
        variable_1 : input_transition_time;
        index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
    }

    cell (ump_hsc_1) {
        area : 35.0336000000;
        cell_leakage_power : 0.0194476820;

        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
            related_bias_pin : VPB;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
            related_bias_pin : VNB;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPB;
            physical_connection : device_layer;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
            physical_connection : device_layer;
        }

        leakage_power () {
            when : "!WREQ&!RREQ&!WACK&RACK";
            value : 0.0147799946;
        }
        leakage_power () {
            when : "!WREQ&RREQ&!WACK&RACK";
            value : 0.0238951088;
        }
        leakage_power () {
            when : "!WREQ&RREQ&!WACK&!RACK";
            value : 0.0087411751;
        }
        leakage_power () {
            when : "WREQ&!RREQ&!WACK&RACK";
            value : 0.0256862247;
        }
        leakage_power () {
            when : "WREQ&!RREQ&WACK&RACK";
            value : 0.0202897900;
        }
        leakage_power () {
            when : "WREQ&RREQ&!WACK&!RACK";
            value : 0.0196673754;
        }
        leakage_power () {
            when : "WREQ&RREQ&WACK&RACK";
            value : 0.0282683467;
        }
        leakage_power () {
            when : "WREQ&RREQ&WACK&!RACK";
            value : 0.0142534408;
        }

        statetable ("WREQ RREQ", "W R") {
            table : "L L : - - : L L, L H : - - : L N, H L : - - : N L, H H : L L : H H, H H : L H : N N, H H : H - : N N";
        }

        pin (WREQ) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0020406712;
            rise_capacitance : 0.0019961797;
            fall_capacitance : 0.0020851626;
            internal_power () {
                when : "!RREQ&!WACK&RACK";
                rise_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("-0.0010116444, -0.0010122167, -0.0010118012, -0.0010121521, -0.0010107009, -0.0010049383, -0.0009946636");
                }
                fall_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("0.0035413826, 0.0035413253, 0.0035423903, 0.0035441881, 0.0035465826, 0.0035494334, 0.0035536454");
                }
            }
            internal_power () {
                when : "RREQ&!WACK&!RACK";
                rise_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("-0.0019649781, -0.0019645606, -0.0019654824, -0.0019657723, -0.0019645409, -0.0019598106, -0.0019494535");
                }
                fall_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("0.0035084565, 0.0035086182, 0.0035094642, 0.0035116185, 0.0035144135, 0.0035187158, 0.0035250749");
                }
            }
        }

        pin (RREQ) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0031888381;
            rise_capacitance : 0.0031686138;
            fall_capacitance : 0.0032090624;
            internal_power () {
                when : "!WREQ&!WACK&RACK";
                rise_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("-0.0039212631, -0.0039213502, -0.0039220700, -0.0039235715, -0.0039243668, -0.0039236782, -0.0039205022");
                }
                fall_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("0.0050010821, 0.0049711631, 0.0049376242, 0.0049070316, 0.0048830396, 0.0048657558, 0.0048534096");
                }
            }
            internal_power () {
                when : "WREQ&WACK&RACK";
                rise_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("-0.0032284176, -0.0032277576, -0.0032279600, -0.0032278055, -0.0032260220, -0.0032186252, -0.0032027237");
                }
                fall_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("0.0049615947, 0.0049326943, 0.0049042285, 0.0048830079, 0.0048696061, 0.0048622297, 0.0048633106");
                }
            }
        }

        pin (WACK) {
            direction : output;
            state_function : "W";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.1017899067;
            internal_power () {
                related_pin : "WREQ";
                rise_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0464487897, 0.0465995633, 0.0468565198, 0.0468050576, 0.0470340100, 0.0471648764, 0.0472056450", \
                        "0.0464271072, 0.0465777736, 0.0468359007, 0.0467817023, 0.0470082629, 0.0471377721, 0.0471789862", \
                        "0.0463609308, 0.0465099956, 0.0467702630, 0.0467134367, 0.0469375111, 0.0470632313, 0.0471066111", \
                        "0.0462049410, 0.0463513816, 0.0466148677, 0.0465540892, 0.0467731690, 0.0468957446, 0.0469425710", \
                        "0.0459341508, 0.0460764933, 0.0463452987, 0.0462776407, 0.0464923546, 0.0466118153, 0.0466626819", \
                        "0.0457167019, 0.0458702944, 0.0460966213, 0.0460394349, 0.0462535827, 0.0463734179, 0.0464321196", \
                        "0.0454414918, 0.0454317716, 0.0453804187, 0.0455804689, 0.0459667505, 0.0463219535, 0.0464165567");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0130831049, 0.0131447138, 0.0132345978, 0.0133032925, 0.0123287143, 0.0126044522, 0.0126516842", \
                        "0.0119940030, 0.0130268763, 0.0131199961, 0.0122093374, 0.0132131230, 0.0122135253, 0.0125441371", \
                        "0.0127882520, 0.0128467618, 0.0129388876, 0.0130192618, 0.0130476136, 0.0120500366, 0.0123835568", \
                        "0.0125767794, 0.0126272822, 0.0127160382, 0.0121128894, 0.0128743539, 0.0118948813, 0.0119538377", \
                        "0.0123902955, 0.0114465594, 0.0115295256, 0.0116480222, 0.0127433880, 0.0120864528, 0.0121631575", \
                        "0.0116616317, 0.0114108760, 0.0124814517, 0.0115934705, 0.0117114024, 0.0120927505, 0.0119141064", \
                        "0.0120129976, 0.0120248765, 0.0120598462, 0.0128602507, 0.0122261048, 0.0120530655, 0.0124577564");
                }
            }
            internal_power () {
                related_pin : "RREQ";
                rise_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0473415373, 0.0475081672, 0.0477455707, 0.0477269702, 0.0479890804, 0.0481725086, 0.0483188126", \
                        "0.0473243755, 0.0474910568, 0.0477264419, 0.0477068645, 0.0479704233, 0.0481540585, 0.0482954239", \
                        "0.0472612577, 0.0474283309, 0.0476619422, 0.0476428398, 0.0479048362, 0.0480886117, 0.0482290074", \
                        "0.0471276754, 0.0472943466, 0.0475248844, 0.0475051340, 0.0477648471, 0.0479472978, 0.0480859291", \
                        "0.0468601302, 0.0470295255, 0.0472475028, 0.0472281049, 0.0474852436, 0.0476654020, 0.0478018763", \
                        "0.0465349022, 0.0466914630, 0.0469381518, 0.0469108051, 0.0471635017, 0.0473371974, 0.0474689577", \
                        "0.0459587788, 0.0459764399, 0.0462058603, 0.0463142561, 0.0466884502, 0.0470922970, 0.0472208279");
                }
            }
            timing () {
                related_pin : "WREQ";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "RREQ&!WACK&RACK";
                sdf_cond : "RREQ == 1'b1 && WACK == 1'b0 && RACK == 1'b1";
                cell_rise (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.3916376667, 0.4014656667, 0.4255246667, 0.4845266667, 0.6336466667, 1.0171766667, 2.0138566667", \
                        "0.3959433333, 0.4057663333, 0.4298193333, 0.4888133333, 0.6379173333, 1.0214333333, 2.0181133333", \
                        "0.4058530000, 0.4156800000, 0.4397270000, 0.4987100000, 0.6477910000, 1.0312800000, 2.0279900000", \
                        "0.4288323333, 0.4386543333, 0.4626913333, 0.5216603333, 0.6707053333, 1.0541833333, 2.0509233333", \
                        "0.4811100000, 0.4909230000, 0.5149540000, 0.5738980000, 0.7229300000, 1.1063900000, 2.1031800000", \
                        "0.5750546667, 0.5848696667, 0.6088786667, 0.6678036667, 0.8168666667, 1.2003566667, 2.1972166667", \
                        "0.7373450000, 0.7473330000, 0.7716120000, 0.8308700000, 0.9810800000, 1.3662600000, 2.3632900000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0512950000, 0.0623010000, 0.0918000000, 0.1709320000, 0.3764640000, 0.9131700000, 2.3112200000", \
                        "0.0512950000, 0.0623070000, 0.0917990000, 0.1709320000, 0.3764710000, 0.9131800000, 2.3112100000", \
                        "0.0513080000, 0.0623090000, 0.0918100000, 0.1709340000, 0.3764610000, 0.9131700000, 2.3112200000", \
                        "0.0513090000, 0.0623200000, 0.0918160000, 0.1709380000, 0.3764700000, 0.9131800000, 2.3111700000", \
                        "0.0513240000, 0.0623330000, 0.0918260000, 0.1709420000, 0.3764580000, 0.9131800000, 2.3112300000", \
                        "0.0513980000, 0.0623950000, 0.0918350000, 0.1709350000, 0.3764740000, 0.9131700000, 2.3112200000", \
                        "0.0541600000, 0.0649090000, 0.0937550000, 0.1724670000, 0.3783600000, 0.9146700000, 2.3112400000");
                }
            }
            timing () {
                related_pin : "RREQ";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "WREQ&!WACK&RACK";
                sdf_cond : "WREQ == 1'b1 && WACK == 1'b0 && RACK == 1'b1";
                cell_rise (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.4418776667, 0.4518156667, 0.4761326667, 0.5356826667, 0.6858106667, 1.0707466667, 2.0693166667", \
                        "0.4469403333, 0.4568803333, 0.4811943333, 0.5407523333, 0.6908933333, 1.0758533333, 2.0744333333", \
                        "0.4560640000, 0.4660020000, 0.4903280000, 0.5498930000, 0.7000540000, 1.0850500000, 2.0836800000", \
                        "0.4733623333, 0.4833003333, 0.5076333333, 0.5672143333, 0.7174193333, 1.1024833333, 2.1012033333", \
                        "0.5085490000, 0.5184900000, 0.5428210000, 0.6024090000, 0.7526490000, 1.1378000000, 2.1366400000", \
                        "0.5723226667, 0.5822666667, 0.6065966667, 0.6662186667, 0.8165366667, 1.2018666667, 2.2009666667", \
                        "0.6766250000, 0.6865510000, 0.7108620000, 0.7705640000, 0.9209200000, 1.3064800000, 2.3059500000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0512600000, 0.0622850000, 0.0917780000, 0.1709200000, 0.3764750000, 0.9131800000, 2.3112200000", \
                        "0.0512650000, 0.0623020000, 0.0917800000, 0.1709190000, 0.3764750000, 0.9131700000, 2.3111400000", \
                        "0.0512670000, 0.0623030000, 0.0917730000, 0.1709200000, 0.3764750000, 0.9131700000, 2.3112200000", \
                        "0.0512610000, 0.0622850000, 0.0917740000, 0.1709190000, 0.3764660000, 0.9131800000, 2.3111400000", \
                        "0.0512660000, 0.0622870000, 0.0917690000, 0.1709180000, 0.3764590000, 0.9131800000, 2.3111500000", \
                        "0.0512810000, 0.0623080000, 0.0917870000, 0.1709260000, 0.3764380000, 0.9131800000, 2.3112200000", \
                        "0.0512670000, 0.0622550000, 0.0917280000, 0.1709260000, 0.3764600000, 0.9131700000, 2.3111800000");
                }
            }
            timing () {
                related_pin : "WREQ";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "WACK";
                sdf_cond : "WACK == 1'b1";
                cell_fall (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.1041066667, 0.1097666667, 0.1228866667, 0.1527366667, 0.2245866667, 0.4081466667, 0.8859166667", \
                        "0.1091643333, 0.1148333333, 0.1279733333, 0.1578333333, 0.2296933333, 0.4132633333, 0.8910333333", \
                        "0.1221900000, 0.1278300000, 0.1409600000, 0.1708500000, 0.2427500000, 0.4263100000, 0.9040800000", \
                        "0.1547533333, 0.1603733333, 0.1735033333, 0.2034563333, 0.2754533333, 0.4591233333, 0.9369233333", \
                        "0.2275100000, 0.2334200000, 0.2470450000, 0.2774300000, 0.3496500000, 0.5333800000, 1.0112300000", \
                        "0.3508876667, 0.3578376667, 0.3732666667, 0.4062566667, 0.4806366667, 0.6650866667, 1.1426766667", \
                        "0.5480590000, 0.5572920000, 0.5769950000, 0.6152800000, 0.6934100000, 0.8788600000, 1.3576400000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0294600000, 0.0346900000, 0.0479800000, 0.0823500000, 0.1742400000, 0.4181800000, 1.0562000000", \
                        "0.0294810000, 0.0346900000, 0.0479800000, 0.0823500000, 0.1742000000, 0.4182300000, 1.0562000000", \
                        "0.0295100000, 0.0347300000, 0.0480200000, 0.0823500000, 0.1742300000, 0.4182300000, 1.0562100000", \
                        "0.0296400000, 0.0348500000, 0.0481200000, 0.0823970000, 0.1742300000, 0.4182300000, 1.0561800000", \
                        "0.0325500000, 0.0375320000, 0.0502640000, 0.0835200000, 0.1744700000, 0.4181900000, 1.0562200000", \
                        "0.0425560000, 0.0471490000, 0.0591500000, 0.0909500000, 0.1791900000, 0.4195700000, 1.0562100000", \
                        "0.0625190000, 0.0673710000, 0.0785550000, 0.1068100000, 0.1884000000, 0.4240900000, 1.0587900000");
                }
            }
        }

        pin (RACK) {
            direction : output;
            state_function : "!R";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.1023096403;
            internal_power () {
                related_pin : "WREQ";
                fall_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0464487897, 0.0464791760, 0.0465459712, 0.0466096301, 0.0465104112, 0.0462474622, 0.0461108060", \
                        "0.0464271072, 0.0464582928, 0.0465251922, 0.0465889013, 0.0464890549, 0.0462249332, 0.0460872711", \
                        "0.0463609308, 0.0463920458, 0.0464596356, 0.0465234363, 0.0464224871, 0.0461582229, 0.0460199575", \
                        "0.0462049410, 0.0462368475, 0.0463050271, 0.0463685041, 0.0462670952, 0.0460018266, 0.0458622134", \
                        "0.0459341508, 0.0459665599, 0.0460356587, 0.0460997251, 0.0460000993, 0.0457342724, 0.0455907810", \
                        "0.0457167019, 0.0457423190, 0.0458015574, 0.0458621717, 0.0457801323, 0.0455263775, 0.0453744325", \
                        "0.0454414918, 0.0454669118, 0.0454195637, 0.0452938582, 0.0452605532, 0.0452372783, 0.0452807760");
                }
            }
            internal_power () {
                related_pin : "RREQ";
                rise_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0157287499, 0.0157791294, 0.0158743769, 0.0159929020, 0.0160900665, 0.0161427701, 0.0160951240", \
                        "0.0155828705, 0.0156337069, 0.0157291055, 0.0158482812, 0.0159416219, 0.0159890305, 0.0159411726", \
                        "0.0153983758, 0.0154489742, 0.0155452682, 0.0156642181, 0.0157559417, 0.0157984762, 0.0157477097", \
                        "0.0152053050, 0.0152556871, 0.0153515368, 0.0154752404, 0.0155684232, 0.0156030914, 0.0155575503", \
                        "0.0150628119, 0.0151130849, 0.0152100801, 0.0153430780, 0.0154489237, 0.0154838106, 0.0154316102", \
                        "0.0150811678, 0.0151267751, 0.0152157078, 0.0153406775, 0.0154580362, 0.0155043752, 0.0154495804", \
                        "0.0154577519, 0.0154954888, 0.0155719090, 0.0156884506, 0.0158125244, 0.0158503658, 0.0158021566");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0473415373, 0.0473700144, 0.0474355264, 0.0475056197, 0.0473645428, 0.0468834132, 0.0464689148", \
                        "0.0473243755, 0.0473523064, 0.0474175050, 0.0474864589, 0.0473452638, 0.0468629913, 0.0464463850", \
                        "0.0472612577, 0.0472887036, 0.0473532652, 0.0474208489, 0.0472791733, 0.0467956087, 0.0463788088", \
                        "0.0471276754, 0.0471536415, 0.0472161932, 0.0472812417, 0.0471379210, 0.0466534547, 0.0462357785", \
                        "0.0468601302, 0.0468836941, 0.0469416227, 0.0470006244, 0.0468561205, 0.0463741060, 0.0459551098", \
                        "0.0465349022, 0.0465622020, 0.0466243605, 0.0466838658, 0.0465427156, 0.0460727006, 0.0456507125", \
                        "0.0459587788, 0.0460169322, 0.0461193344, 0.0462071449, 0.0461029562, 0.0457762697, 0.0455010175");
                }
            }
            timing () {
                related_pin : "WREQ";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "RREQ&!WACK&RACK";
                sdf_cond : "RREQ == 1'b1 && WACK == 1'b0 && RACK == 1'b1";
                cell_fall (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.4611056667, 0.4672786667, 0.4814566667, 0.5127916667, 0.5851896667, 0.7678266667, 1.2447966667", \
                        "0.4655333333, 0.4717063333, 0.4858863333, 0.5172123333, 0.5896113333, 0.7722433333, 1.2492133333", \
                        "0.4756810000, 0.4818530000, 0.4960360000, 0.5273560000, 0.5997490000, 0.7823600000, 1.2593300000", \
                        "0.4990433333, 0.5052153333, 0.5194003333, 0.5507183333, 0.6231043333, 0.8057133333, 1.2826733333", \
                        "0.5519440000, 0.5581320000, 0.5723380000, 0.6037050000, 0.6761180000, 0.8587300000, 1.3356900000", \
                        "0.6426616667, 0.6488726667, 0.6631266667, 0.6945576667, 0.7670756667, 0.9497666667, 1.4267266667", \
                        "0.7672310000, 0.7733220000, 0.7874180000, 0.8190500000, 0.8916700000, 1.0744200000, 1.5513500000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0343500000, 0.0393930000, 0.0522360000, 0.0853490000, 0.1744710000, 0.4158200000, 1.0529000000", \
                        "0.0343480000, 0.0393950000, 0.0522350000, 0.0853510000, 0.1744770000, 0.4158100000, 1.0527500000", \
                        "0.0343520000, 0.0393790000, 0.0522300000, 0.0853480000, 0.1744670000, 0.4158600000, 1.0529200000", \
                        "0.0343440000, 0.0393820000, 0.0522010000, 0.0853490000, 0.1744690000, 0.4158500000, 1.0529100000", \
                        "0.0343230000, 0.0393640000, 0.0522170000, 0.0853470000, 0.1744710000, 0.4158200000, 1.0528100000", \
                        "0.0343990000, 0.0394310000, 0.0522680000, 0.0853590000, 0.1744680000, 0.4158600000, 1.0529200000", \
                        "0.0337630000, 0.0388690000, 0.0520310000, 0.0855760000, 0.1745500000, 0.4159000000, 1.0528900000");
                }
            }
            timing () {
                related_pin : "RREQ";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "WREQ&!WACK&RACK";
                sdf_cond : "WREQ == 1'b1 && WACK == 1'b0 && RACK == 1'b1";
                cell_fall (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.5088846667, 0.5150006667, 0.5291246667, 0.5604586667, 0.6327746667, 0.8149566667, 1.2915266667", \
                        "0.5138883333, 0.5200403333, 0.5342043333, 0.5655623333, 0.6378913333, 0.8200933333, 1.2966933333", \
                        "0.5228950000, 0.5291320000, 0.5434160000, 0.5748830000, 0.6472950000, 0.8295700000, 1.3062300000", \
                        "0.5399483333, 0.5462253333, 0.5606123333, 0.5922353333, 0.6648043333, 0.8472333333, 1.3240433333", \
                        "0.5744290000, 0.5807110000, 0.5951240000, 0.6268320000, 0.6995790000, 0.8822100000, 1.3592000000", \
                        "0.6405616667, 0.6468306667, 0.6612266667, 0.6929626667, 0.7658616667, 0.9487366667, 1.4259366667", \
                        "0.7768800000, 0.7831040000, 0.7975130000, 0.8293880000, 0.9026500000, 1.0859100000, 1.5633100000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0344000000, 0.0394450000, 0.0522580000, 0.0853670000, 0.1744990000, 0.4158400000, 1.0529200000", \
                        "0.0343850000, 0.0394430000, 0.0522570000, 0.0853720000, 0.1744960000, 0.4158800000, 1.0529200000", \
                        "0.0343990000, 0.0394470000, 0.0522820000, 0.0853610000, 0.1745020000, 0.4158300000, 1.0528900000", \
                        "0.0343970000, 0.0394570000, 0.0522660000, 0.0853730000, 0.1744980000, 0.4158800000, 1.0527600000", \
                        "0.0344010000, 0.0394700000, 0.0522970000, 0.0853810000, 0.1744990000, 0.4158800000, 1.0527900000", \
                        "0.0343830000, 0.0394270000, 0.0522560000, 0.0853540000, 0.1744710000, 0.4158600000, 1.0528500000", \
                        "0.0340740000, 0.0392180000, 0.0522350000, 0.0854650000, 0.1745800000, 0.4159400000, 1.0528600000");
                }
            }
            timing () {
                related_pin : "RREQ";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!RACK";
                sdf_cond : "RACK == 1'b0";
                cell_rise (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.1674456667, 0.1764516667, 0.1991326667, 0.2564316667, 0.4040366667, 0.7866266667, 1.7830366667", \
                        "0.1722803333, 0.1812933333, 0.2039773333, 0.2612773333, 0.4088433333, 0.7913933333, 1.7877733333", \
                        "0.1853040000, 0.1943220000, 0.2170180000, 0.2743240000, 0.4218600000, 0.8043100000, 1.8006300000", \
                        "0.2180163333, 0.2270363333, 0.2497353333, 0.3070683333, 0.4546133333, 0.8369933333, 1.8332133333", \
                        "0.2866810000, 0.2957140000, 0.3184380000, 0.3758390000, 0.5234800000, 0.9058400000, 1.9020100000", \
                        "0.4003646667, 0.4094386667, 0.4322276667, 0.4897266667, 0.6374066667, 1.0198166667, 2.0159366667", \
                        "0.5856160000, 0.5947570000, 0.6176420000, 0.6752600000, 0.8231700000, 1.2058200000, 2.2019800000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0442530000, 0.0551340000, 0.0841830000, 0.1618710000, 0.3677100000, 0.9047500000, 2.3068600000", \
                        "0.0442770000, 0.0551480000, 0.0841700000, 0.1618710000, 0.3676900000, 0.9050200000, 2.3067700000", \
                        "0.0443110000, 0.0551780000, 0.0841890000, 0.1618690000, 0.3676500000, 0.9050200000, 2.3068400000", \
                        "0.0443100000, 0.0551800000, 0.0842060000, 0.1618760000, 0.3676500000, 0.9049400000, 2.3067300000", \
                        "0.0443710000, 0.0552250000, 0.0842100000, 0.1618550000, 0.3675900000, 0.9050500000, 2.3066200000", \
                        "0.0448870000, 0.0557040000, 0.0846070000, 0.1620280000, 0.3676400000, 0.9050500000, 2.3063800000", \
                        "0.0458430000, 0.0565710000, 0.0852680000, 0.1624600000, 0.3678400000, 0.9048500000, 2.3066100000");
                }
            }
        }
    }

}
