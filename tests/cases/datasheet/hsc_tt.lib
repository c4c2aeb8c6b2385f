/* hsc_tt.lib : ump_hsc_1 characterised from its schematic, placeholder area */
library (umpirecells__tt_025C_1v80) {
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
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    operating_conditions (tt_025C_1v80) {
        process : 1.0000000000;
        voltage : 1.8000000000;
        temperature : 25.0000000000;
    }
    default_operating_conditions : tt_025C_1v80;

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

    voltage_map (VPWR, 1.8000000000);
    voltage_map (VGND, 0.0000000000);
    voltage_map (VPB, 1.8000000000);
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
        cell_leakage_power : 0.0143881731;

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
            value : 0.0087326911;
        }
        leakage_power () {
            when : "!WREQ&RREQ&!WACK&RACK";
            value : 0.0090116555;
        }
        leakage_power () {
            when : "!WREQ&RREQ&!WACK&!RACK";
            value : 0.0151985690;
        }
        leakage_power () {
            when : "WREQ&!RREQ&!WACK&RACK";
            value : 0.0092101904;
        }
        leakage_power () {
            when : "WREQ&!RREQ&WACK&RACK";
            value : 0.0168596246;
        }
        leakage_power () {
            when : "WREQ&RREQ&!WACK&!RACK";
            value : 0.0156456613;
        }
        leakage_power () {
            when : "WREQ&RREQ&WACK&RACK";
            value : 0.0171218555;
        }
        leakage_power () {
            when : "WREQ&RREQ&WACK&!RACK";
            value : 0.0233251371;
        }

        statetable ("WREQ RREQ", "W R") {
            table : "L L : - - : L L, L H : - - : L N, H L : - - : N L, H H : L L : H H, H H : L H : N N, H H : H - : N N";
        }

        pin (WREQ) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0020997482;
            rise_capacitance : 0.0020490379;
            fall_capacitance : 0.0021504586;
            internal_power () {
                when : "!RREQ&!WACK&RACK";
                rise_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("-0.0012695621, -0.0012708691, -0.0012708247, -0.0012722924, -0.0012697173, -0.0012640436, -0.0012555511");
                }
                fall_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("0.0046156728, 0.0046161239, 0.0046180584, 0.0046202486, 0.0046222036, 0.0046243706, 0.0046266335");
                }
            }
            internal_power () {
                when : "RREQ&!WACK&!RACK";
                rise_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("-0.0027400001, -0.0027403246, -0.0027421742, -0.0027429311, -0.0027421130, -0.0027391432, -0.0027302957");
                }
                fall_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("0.0045711395, 0.0045719009, 0.0045734500, 0.0045755584, 0.0045778211, 0.0045809754, 0.0045848439");
                }
            }
        }

        pin (RREQ) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0033063940;
            rise_capacitance : 0.0032828087;
            fall_capacitance : 0.0033299792;
            internal_power () {
                when : "!WREQ&!WACK&RACK";
                rise_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("-0.0052427942, -0.0052432714, -0.0052450297, -0.0052465872, -0.0052467993, -0.0052455351, -0.0052429294");
                }
                fall_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("0.0065251137, 0.0064776466, 0.0064317447, 0.0063964211, 0.0063704961, 0.0063517531, 0.0063379826");
                }
            }
            internal_power () {
                when : "WREQ&WACK&RACK";
                rise_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("-0.0042752658, -0.0042748738, -0.0042756717, -0.0042764239, -0.0042748507, -0.0042683953, -0.0042557110");
                }
                fall_power (energy_7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    values ("0.0064629624, 0.0064198756, 0.0063864307, 0.0063632786, 0.0063481838, 0.0063393157, 0.0063374031");
                }
            }
        }

        pin (WACK) {
            direction : output;
            state_function : "W";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.1401274725;
            internal_power () {
                related_pin : "WREQ";
                rise_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0599146251, 0.0600564157, 0.0604183577, 0.0604421155, 0.0608067216, 0.0611326135, 0.0617774161", \
                        "0.0598552926, 0.0599954747, 0.0603589446, 0.0603803269, 0.0607420985, 0.0610649041, 0.0617093332", \
                        "0.0597037383, 0.0598409092, 0.0602062989, 0.0602224018, 0.0605803204, 0.0608998553, 0.0615479818", \
                        "0.0593885669, 0.0595217377, 0.0598890673, 0.0599007350, 0.0602538126, 0.0605687577, 0.0612226570", \
                        "0.0590482556, 0.0591771318, 0.0595447023, 0.0595517214, 0.0599008374, 0.0602108930, 0.0608710797", \
                        "0.0586062308, 0.0588090297, 0.0589025899, 0.0591440715, 0.0597234059, 0.0600979649, 0.0607999787", \
                        "0.0586032524, 0.0585959179, 0.0586713317, 0.0589299499, 0.0594523937, 0.0601986388, 0.0613477013");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0158586405, 0.0155582768, 0.0169902572, 0.0170905902, 0.0171467640, 0.0162441973, 0.0164954218", \
                        "0.0165749632, 0.0153352255, 0.0167695658, 0.0155436320, 0.0169344742, 0.0160321010, 0.0159075093", \
                        "0.0163173850, 0.0150674234, 0.0165019223, 0.0152894878, 0.0153540153, 0.0154311030, 0.0160709227", \
                        "0.0160607862, 0.0147976476, 0.0149102113, 0.0150554875, 0.0165243331, 0.0152882768, 0.0155651436", \
                        "0.0146483309, 0.0150723130, 0.0161392669, 0.0149495808, 0.0151156778, 0.0156615620, 0.0159654359", \
                        "0.0149937278, 0.0150148413, 0.0150703553, 0.0155580634, 0.0157335465, 0.0155474138, 0.0158842793", \
                        "0.0162220397, 0.0162253125, 0.0162517341, 0.0167040534, 0.0164297124, 0.0169207708, 0.0168879553");
                }
            }
            internal_power () {
                related_pin : "RREQ";
                rise_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0611898430, 0.0613487496, 0.0617022030, 0.0617509010, 0.0621484135, 0.0625314996, 0.0632922931", \
                        "0.0611303237, 0.0612892100, 0.0616405818, 0.0616888907, 0.0620867430, 0.0624699797, 0.0632291911", \
                        "0.0609811643, 0.0611415721, 0.0614902774, 0.0615400562, 0.0619361693, 0.0623187193, 0.0630776488", \
                        "0.0606694118, 0.0608320625, 0.0611761258, 0.0612273238, 0.0616218029, 0.0620036810, 0.0627630281", \
                        "0.0602176040, 0.0603843095, 0.0607136137, 0.0607673159, 0.0611586481, 0.0615391364, 0.0622964739", \
                        "0.0595056906, 0.0595677041, 0.0599612568, 0.0601266944, 0.0607857540, 0.0612007277, 0.0619544313", \
                        "0.0594243206, 0.0594432279, 0.0594284506, 0.0597801678, 0.0600966596, 0.0607661555, 0.0619757692");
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
                    values ("0.2430746667, 0.2499806667, 0.2671186667, 0.3096456667, 0.4176266667, 0.6949766667, 1.4155766667", \
                        "0.2469613333, 0.2538643333, 0.2710023333, 0.3135203333, 0.4214913333, 0.6988233333, 1.4194333333", \
                        "0.2559560000, 0.2628580000, 0.2799910000, 0.3225020000, 0.4304440000, 0.7077700000, 1.4283900000", \
                        "0.2766693333, 0.2835683333, 0.3006933333, 0.3431873333, 0.4511123333, 0.7284233333, 1.4490733333", \
                        "0.3137950000, 0.3206950000, 0.3378020000, 0.3802890000, 0.4882050000, 0.7655000000, 1.4861800000", \
                        "0.3741256667, 0.3810526667, 0.3982366667, 0.4409106667, 0.5495706667, 0.8270966667, 1.5479366667", \
                        "0.4471500000, 0.4541290000, 0.4711940000, 0.5136950000, 0.6221000000, 0.9005800000, 1.6225000000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0371890000, 0.0453720000, 0.0675680000, 0.1248810000, 0.2753360000, 0.6673000000, 1.6927200000", \
                        "0.0371910000, 0.0453760000, 0.0675710000, 0.1248820000, 0.2753080000, 0.6673000000, 1.6925700000", \
                        "0.0371950000, 0.0453800000, 0.0675760000, 0.1248820000, 0.2753440000, 0.6673000000, 1.6925700000", \
                        "0.0372040000, 0.0453850000, 0.0675840000, 0.1248830000, 0.2753400000, 0.6672900000, 1.6925700000", \
                        "0.0372140000, 0.0453970000, 0.0675960000, 0.1248890000, 0.2752270000, 0.6672900000, 1.6926400000", \
                        "0.0381180000, 0.0462310000, 0.0682210000, 0.1255780000, 0.2760640000, 0.6674000000, 1.6926000000", \
                        "0.0410610000, 0.0485970000, 0.0697320000, 0.1260850000, 0.2762500000, 0.6687000000, 1.6935800000");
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
                    values ("0.2732676667, 0.2802176667, 0.2974656667, 0.3402206667, 0.4486286667, 0.7265966667, 1.4481266667", \
                        "0.2768943333, 0.2838483333, 0.3010953333, 0.3438553333, 0.4522733333, 0.7302533333, 1.4518033333", \
                        "0.2833250000, 0.2902800000, 0.3075290000, 0.3502980000, 0.4587330000, 0.7367400000, 1.4583200000", \
                        "0.2955433333, 0.3024993333, 0.3197533333, 0.3625263333, 0.4709783333, 0.7490233333, 1.4706333333", \
                        "0.3177770000, 0.3247310000, 0.3419850000, 0.3847630000, 0.4932510000, 0.7713600000, 1.4930600000", \
                        "0.3502966667, 0.3572446667, 0.3744926667, 0.4173366667, 0.5258146667, 0.8040166667, 1.5258466667", \
                        "0.3800520000, 0.3869910000, 0.4042170000, 0.4470840000, 0.5556100000, 0.8339700000, 1.5560100000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0371730000, 0.0453610000, 0.0675470000, 0.1248730000, 0.2753240000, 0.6673000000, 1.6925700000", \
                        "0.0371750000, 0.0453600000, 0.0675480000, 0.1248740000, 0.2753420000, 0.6673000000, 1.6925700000", \
                        "0.0371730000, 0.0453610000, 0.0675440000, 0.1248720000, 0.2753410000, 0.6673000000, 1.6925600000", \
                        "0.0371760000, 0.0453610000, 0.0675420000, 0.1248720000, 0.2753430000, 0.6672900000, 1.6926700000", \
                        "0.0371890000, 0.0453740000, 0.0675440000, 0.1248760000, 0.2753440000, 0.6673000000, 1.6925800000", \
                        "0.0371640000, 0.0453430000, 0.0676380000, 0.1248800000, 0.2752270000, 0.6673000000, 1.6925200000", \
                        "0.0371840000, 0.0453420000, 0.0676360000, 0.1248690000, 0.2753400000, 0.6672000000, 1.6927300000");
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
                    values ("0.0701786667, 0.0739576667, 0.0827266667, 0.1025766667, 0.1500066667, 0.2707666667, 0.5849766667", \
                        "0.0749233333, 0.0786943333, 0.0874633333, 0.1073133333, 0.1547633333, 0.2755233333, 0.5897333333", \
                        "0.0876900000, 0.0914400000, 0.1002000000, 0.1200700000, 0.1675400000, 0.2883200000, 0.6025400000", \
                        "0.1188033333, 0.1225663333, 0.1313573333, 0.1513233333, 0.1988933333, 0.3197333333, 0.6339633333", \
                        "0.1767420000, 0.1809730000, 0.1905800000, 0.2116500000, 0.2601100000, 0.3809200000, 0.6951000000", \
                        "0.2700816667, 0.2754386667, 0.2870266667, 0.3103606667, 0.3603766667, 0.4821366667, 0.7964366667", \
                        "0.4239320000, 0.4309800000, 0.4460900000, 0.4749000000, 0.5290300000, 0.6513300000, 0.9658100000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0202560000, 0.0236340000, 0.0322500000, 0.0545000000, 0.1139000000, 0.2720500000, 0.6858000000", \
                        "0.0202600000, 0.0236430000, 0.0322600000, 0.0544800000, 0.1139000000, 0.2720500000, 0.6858000000", \
                        "0.0203100000, 0.0236920000, 0.0322900000, 0.0545100000, 0.1139200000, 0.2721000000, 0.6858000000", \
                        "0.0207800000, 0.0240970000, 0.0325930000, 0.0546500000, 0.1139300000, 0.2721100000, 0.6858100000", \
                        "0.0257350000, 0.0287740000, 0.0367000000, 0.0578800000, 0.1155100000, 0.2721900000, 0.6858100000", \
                        "0.0359280000, 0.0388650000, 0.0460500000, 0.0650220000, 0.1197900000, 0.2745600000, 0.6864200000", \
                        "0.0520540000, 0.0555200000, 0.0633700000, 0.0809100000, 0.1296700000, 0.2778500000, 0.6887200000");
                }
            }
        }

        pin (RACK) {
            direction : output;
            state_function : "!R";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.1406152061;
            internal_power () {
                related_pin : "WREQ";
                fall_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0599146251, 0.0599637330, 0.0600654599, 0.0601404607, 0.0599492471, 0.0595608107, 0.0593927126", \
                        "0.0598552926, 0.0599045387, 0.0600062423, 0.0600815647, 0.0598908422, 0.0595005095, 0.0593324861", \
                        "0.0597037383, 0.0597537883, 0.0598565193, 0.0599318278, 0.0597405448, 0.0593495643, 0.0591793897", \
                        "0.0593885669, 0.0594390493, 0.0595426083, 0.0596196592, 0.0594296617, 0.0590386319, 0.0588670074", \
                        "0.0590482556, 0.0590998815, 0.0592037710, 0.0592829488, 0.0591068628, 0.0587186415, 0.0585371433", \
                        "0.0586062308, 0.0586030865, 0.0586333606, 0.0587249988, 0.0587434792, 0.0585908070, 0.0584093828", \
                        "0.0586032524, 0.0587080498, 0.0588629750, 0.0586090356, 0.0583947536, 0.0583231322, 0.0585313673");
                }
            }
            internal_power () {
                related_pin : "RREQ";
                rise_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0200166187, 0.0200848008, 0.0202121802, 0.0203816788, 0.0205237910, 0.0206051947, 0.0205487811", \
                        "0.0197821678, 0.0198498054, 0.0199781396, 0.0201471344, 0.0202860314, 0.0203600566, 0.0202977637", \
                        "0.0195412048, 0.0196084119, 0.0197367609, 0.0199085337, 0.0200469668, 0.0201117728, 0.0200437975", \
                        "0.0193351666, 0.0194017024, 0.0195303559, 0.0197136619, 0.0198683881, 0.0199278695, 0.0198599894", \
                        "0.0193180409, 0.0193805537, 0.0195025243, 0.0196859551, 0.0198514889, 0.0199164827, 0.0198399357", \
                        "0.0197141825, 0.0197680131, 0.0198759058, 0.0200482400, 0.0202163240, 0.0203064324, 0.0202238363", \
                        "0.0209554222, 0.0209994447, 0.0210897322, 0.0212427862, 0.0214238625, 0.0215255846, 0.0214582243");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0611898430, 0.0612370843, 0.0613381672, 0.0614147336, 0.0611117834, 0.0603677476, 0.0598247178", \
                        "0.0611303237, 0.0611761012, 0.0612775420, 0.0613522824, 0.0610495310, 0.0603043204, 0.0597628313", \
                        "0.0609811643, 0.0610272980, 0.0611266560, 0.0611999411, 0.0608962706, 0.0601513779, 0.0596108815", \
                        "0.0606694118, 0.0607136232, 0.0608108435, 0.0608819769, 0.0605792722, 0.0598369463, 0.0592967960", \
                        "0.0602176040, 0.0602573920, 0.0603469793, 0.0604105253, 0.0601153715, 0.0593839098, 0.0588403609", \
                        "0.0595056906, 0.0595820319, 0.0597232765, 0.0598429908, 0.0596760015, 0.0591554919, 0.0585921172", \
                        "0.0594243206, 0.0594862564, 0.0595825781, 0.0596130038, 0.0593229965, 0.0587085433, 0.0584372584");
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
                    values ("0.2870816667, 0.2912046667, 0.3006816667, 0.3215526667, 0.3694196667, 0.4895466667, 0.8031566667", \
                        "0.2910913333, 0.2952113333, 0.3046873333, 0.3255543333, 0.3734203333, 0.4935433333, 0.8071533333", \
                        "0.3002940000, 0.3044150000, 0.3138900000, 0.3347560000, 0.3826180000, 0.5027300000, 0.8163400000", \
                        "0.3213233333, 0.3254493333, 0.3349383333, 0.3558223333, 0.4036873333, 0.5238033333, 0.8374133333", \
                        "0.3587330000, 0.3628680000, 0.3723840000, 0.3933190000, 0.4412520000, 0.5614000000, 0.8750000000", \
                        "0.4057956667, 0.4099996667, 0.4196026667, 0.4405926667, 0.4885856667, 0.6087666667, 0.9223666667", \
                        "0.4449120000, 0.4490150000, 0.4584400000, 0.4792280000, 0.5274000000, 0.6476300000, 0.9612400000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0236170000, 0.0268850000, 0.0352270000, 0.0567100000, 0.1142000000, 0.2703800000, 0.6835400000", \
                        "0.0236180000, 0.0268830000, 0.0352300000, 0.0567100000, 0.1141970000, 0.2703800000, 0.6835400000", \
                        "0.0236080000, 0.0268740000, 0.0352290000, 0.0567050000, 0.1142010000, 0.2703900000, 0.6835400000", \
                        "0.0236040000, 0.0268670000, 0.0352240000, 0.0567100000, 0.1141970000, 0.2703900000, 0.6835600000", \
                        "0.0235960000, 0.0268630000, 0.0352260000, 0.0567100000, 0.1142010000, 0.2703900000, 0.6835400000", \
                        "0.0235380000, 0.0269230000, 0.0354190000, 0.0568000000, 0.1141940000, 0.2703200000, 0.6835400000", \
                        "0.0234250000, 0.0267210000, 0.0350360000, 0.0566450000, 0.1143600000, 0.2703600000, 0.6834500000");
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
                    values ("0.3159836667, 0.3200476667, 0.3294306667, 0.3501616667, 0.3977116667, 0.5172666667, 0.8304266667", \
                        "0.3195513333, 0.3236633333, 0.3331053333, 0.3538863333, 0.4014723333, 0.5210533333, 0.8342333333", \
                        "0.3258640000, 0.3300190000, 0.3395450000, 0.3604200000, 0.4080830000, 0.5277300000, 0.8409700000", \
                        "0.3377963333, 0.3419623333, 0.3515153333, 0.3724593333, 0.4202153333, 0.5399433333, 0.8532533333", \
                        "0.3593870000, 0.3635590000, 0.3731210000, 0.3941080000, 0.4419790000, 0.5618500000, 0.8752700000", \
                        "0.4029336667, 0.4070856667, 0.4166526667, 0.4377236667, 0.4857816667, 0.6057866667, 0.9192466667", \
                        "0.4613770000, 0.4655440000, 0.4751560000, 0.4963540000, 0.5446800000, 0.6649500000, 0.9785200000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0236480000, 0.0269120000, 0.0352500000, 0.0567260000, 0.1142370000, 0.2704100000, 0.6835400000", \
                        "0.0236490000, 0.0269160000, 0.0352500000, 0.0567250000, 0.1142380000, 0.2704100000, 0.6835600000", \
                        "0.0236540000, 0.0269230000, 0.0352540000, 0.0567200000, 0.1142380000, 0.2704100000, 0.6835700000", \
                        "0.0236610000, 0.0269270000, 0.0352560000, 0.0567280000, 0.1142390000, 0.2703800000, 0.6835700000", \
                        "0.0236730000, 0.0269480000, 0.0352800000, 0.0567390000, 0.1142410000, 0.2704100000, 0.6835400000", \
                        "0.0234790000, 0.0267840000, 0.0352170000, 0.0567530000, 0.1142560000, 0.2703900000, 0.6835000000", \
                        "0.0235440000, 0.0268870000, 0.0353440000, 0.0569020000, 0.1143900000, 0.2705000000, 0.6835000000");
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
                    values ("0.1092556667, 0.1156596667, 0.1319376667, 0.1733386667, 0.2800866667, 0.5566566667, 1.2768266667", \
                        "0.1139853333, 0.1203893333, 0.1366693333, 0.1780713333, 0.2847833333, 0.5612733333, 1.2813333333", \
                        "0.1269440000, 0.1333480000, 0.1496280000, 0.1910450000, 0.2977600000, 0.5742100000, 1.2942300000", \
                        "0.1571093333, 0.1635103333, 0.1797993333, 0.2212613333, 0.3280433333, 0.6044733333, 1.3244333333", \
                        "0.2102430000, 0.2166650000, 0.2329850000, 0.2743860000, 0.3811900000, 0.6576300000, 1.3776500000", \
                        "0.2971596667, 0.3035846667, 0.3199036667, 0.3614456667, 0.4683766667, 0.7449266667, 1.4648466667", \
                        "0.4455610000, 0.4520330000, 0.4683970000, 0.5099700000, 0.6169300000, 0.8936200000, 1.6137200000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0034000000, 0.0089000000, 0.0233000000, 0.0608000000, 0.1586000000");
                    values ("0.0316330000, 0.0396600000, 0.0611100000, 0.1182340000, 0.2690100000, 0.6624700000, 1.6886100000", \
                        "0.0316540000, 0.0396790000, 0.0611100000, 0.1182480000, 0.2690300000, 0.6623200000, 1.6886300000", \
                        "0.0316690000, 0.0396980000, 0.0611300000, 0.1182430000, 0.2690000000, 0.6624200000, 1.6886000000", \
                        "0.0316800000, 0.0397030000, 0.0611190000, 0.1182460000, 0.2690300000, 0.6624300000, 1.6887300000", \
                        "0.0318790000, 0.0398570000, 0.0611860000, 0.1182080000, 0.2689500000, 0.6623400000, 1.6887000000", \
                        "0.0322570000, 0.0402140000, 0.0615240000, 0.1184560000, 0.2689900000, 0.6624100000, 1.6884500000", \
                        "0.0331850000, 0.0410080000, 0.0620860000, 0.1187200000, 0.2691500000, 0.6623900000, 1.6883700000");
                }
            }
        }
    }

}
