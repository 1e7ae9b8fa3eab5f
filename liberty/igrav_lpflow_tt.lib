/* Written by igrav (make lib) from its own ngspice runs at the tt corner.
   Units, thresholds and conditions follow the kit's sky130_fd_sc_hd__tt_025C_1v80 header. */
library ("igrav_lpflow_tt") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("igrav_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.0150000000, 1.5000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        values ("0.0000000000, 0.0125000000, 0.0250000000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0027907988;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0027908176;
        }
        leakage_power () {
            when : "!A";
            value : 0.0027907801;
        }
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0015714131;
            rise_capacitance : 0.0016344868;
            fall_capacitance : 0.0015083393;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.1130640000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0348489073, 0.0501126305, 0.1032411970, 0.3038814318, 1.0806743782", \
                        "0.0435410491, 0.0584676904, 0.1117695181, 0.3127671449, 1.0896463243", \
                        "0.0619768612, 0.0769688491, 0.1304936033, 0.3320002587, 1.1091589678", \
                        "0.0732050438, 0.0884987353, 0.1419008189, 0.3438163225, 1.1211861839", \
                        "0.0826845373, 0.0991551825, 0.1523896800, 0.3545862696, 1.1322243696", \
                        "0.0837143315, 0.1032678201, 0.1570783828, 0.3588635777, 1.1369960315", \
                        "0.0773277368, 0.0993018208, 0.1542800647, 0.3558522052, 1.1342086792", \
                        "0.0630950683, 0.0880340428, 0.1453748029, 0.3468320402, 1.1251828269");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0446098989, 0.0539484245, 0.0798245369, 0.1700617764, 0.5179581585", \
                        "0.0551647389, 0.0644218494, 0.0903174666, 0.1805866977, 0.5284935234", \
                        "0.0922775530, 0.1020588061, 0.1285894479, 0.2190733670, 0.5670329785", \
                        "0.1256403482, 0.1366272897, 0.1645935760, 0.2559745409, 0.6039273250", \
                        "0.1729118483, 0.1862653010, 0.2164179941, 0.3088199645, 0.6573153316", \
                        "0.2410898208, 0.2576524166, 0.2922102292, 0.3857861481, 0.7351503637", \
                        "0.2869660740, 0.3053847813, 0.3431804224, 0.4380551339, 0.7872223292", \
                        "0.3440842222, 0.3645603115, 0.4062934220, 0.5033604931, 0.8521353115");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0135822028, 0.0322986931, 0.1059403146, 0.3916281517, 1.4994032347", \
                        "0.0136352271, 0.0323177231, 0.1059412979, 0.3916285362, 1.4994031835", \
                        "0.0150816375, 0.0331319413, 0.1062343334, 0.3916411757, 1.4994052836", \
                        "0.0169670816, 0.0339783995, 0.1067323027, 0.3917791262, 1.4994215309", \
                        "0.0208482140, 0.0361811893, 0.1069817529, 0.3923251771, 1.4994583730", \
                        "0.0272579879, 0.0414746684, 0.1080509668, 0.3927432646, 1.4997721664", \
                        "0.0314957174, 0.0459895885, 0.1094203824, 0.3929357734, 1.5000542009", \
                        "0.0366620480, 0.0520541605, 0.1119399887, 0.3933650136, 1.5003494074");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0093402170, 0.0172148112, 0.0463349175, 0.1636051308, 0.6235196865", \
                        "0.0093606852, 0.0172621803, 0.0463608838, 0.1636076777, 0.6235205933", \
                        "0.0110219044, 0.0186499048, 0.0468742297, 0.1636482968, 0.6235252905", \
                        "0.0140695862, 0.0212804292, 0.0491006753, 0.1642345844, 0.6235676745", \
                        "0.0188019229, 0.0262632012, 0.0520674239, 0.1659683514, 0.6237129781", \
                        "0.0251734397, 0.0339092978, 0.0580277911, 0.1673842074, 0.6251896169", \
                        "0.0290749585, 0.0387183836, 0.0627165303, 0.1686893494, 0.6258650575", \
                        "0.0336388775, 0.0443006306, 0.0688202656, 0.1708449979, 0.6264776553");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0010758116, 0.0012869274, 0.0023258397, 0.0072312689, 0.0258042382", \
                        "0.0016795487, 0.0018372240, 0.0026295464, 0.0071837897, 0.0257969911", \
                        "0.0054259734, 0.0053830501, 0.0056830195, 0.0088197004, 0.0272788375", \
                        "0.0096899429, 0.0097495835, 0.0099899182, 0.0119183728, 0.0285376811", \
                        "0.0165136875, 0.0166028085, 0.0167619720, 0.0183744565, 0.0310547245", \
                        "0.0289394834, 0.0291162497, 0.0297824022, 0.0306209648, 0.0387861411", \
                        "0.0382454472, 0.0384643231, 0.0385742910, 0.0399089145, 0.0475838248", \
                        "0.0515223249, 0.0517694415, 0.0519205409, 0.0522036667, 0.0601295128");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0013668422, 0.0014419641, 0.0023110972, 0.0066883706, 0.0255580322", \
                        "0.0019476508, 0.0020095649, 0.0026984391, 0.0069410454, 0.0256273607", \
                        "0.0057329323, 0.0058819226, 0.0060570051, 0.0087032901, 0.0253148035", \
                        "0.0103066235, 0.0103367581, 0.0104067332, 0.0121280816, 0.0264741306", \
                        "0.0192007839, 0.0192820712, 0.0192651580, 0.0196964364, 0.0309210972", \
                        "0.0338990231, 0.0341204787, 0.0333812762, 0.0335714910, 0.0415646017", \
                        "0.0448781263, 0.0451849078, 0.0452325840, 0.0441825288, 0.0490738852", \
                        "0.0580833659, 0.0584666118, 0.0586500924, 0.0582384686, 0.0599156164");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0010580637, 0.0012928380, 0.0021401963, 0.0060154689, 0.0221437737", \
                        "0.0011267671, 0.0013542969, 0.0021608941, 0.0061265274, 0.0221411489", \
                        "0.0017993154, 0.0019310126, 0.0025685155, 0.0062115004, 0.0222516991", \
                        "0.0030322182, 0.0031042421, 0.0034788663, 0.0066819431, 0.0216839816", \
                        "0.0055095276, 0.0054001085, 0.0056132997, 0.0080036112, 0.0218289837", \
                        "0.0103820832, 0.0102775252, 0.0106534824, 0.0119134955, 0.0233961064", \
                        "0.0154082602, 0.0152152218, 0.0141437450, 0.0161095198, 0.0262814155", \
                        "0.0237131062, 0.0234205750, 0.0228661255, 0.0221737192, 0.0291441849");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0013393023, 0.0017445664, 0.0030796464, 0.0082185834, 0.0274611155", \
                        "0.0013514158, 0.0017389051, 0.0031053268, 0.0080463136, 0.0274742510", \
                        "0.0020308010, 0.0023442362, 0.0034806101, 0.0086002317, 0.0277907491", \
                        "0.0032469287, 0.0033585311, 0.0045382368, 0.0093425617, 0.0297202343", \
                        "0.0058197209, 0.0059147409, 0.0065767600, 0.0112003548, 0.0318202349", \
                        "0.0123889313, 0.0122062944, 0.0116964336, 0.0152785544, 0.0352526352", \
                        "0.0178213802, 0.0175637543, 0.0184445777, 0.0196435090, 0.0373592109", \
                        "0.0252715225, 0.0249611336, 0.0244087808, 0.0277893605, 0.0457389036");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0002652932, 0.0006861475, 0.0023368659, 0.0087708933, 0.0337236930", \
                        "0.0002629586, 0.0006852250, 0.0023367120, 0.0087708699, 0.0337236805", \
                        "0.0002075224, 0.0006687084, 0.0023354598, 0.0087706041, 0.0337244482", \
                        "0.0001749475, 0.0006380617, 0.0023446658, 0.0087602686, 0.0337230653", \
                        "0.0002840137, 0.0005481047, 0.0023216801, 0.0087682556, 0.0337213748", \
                        "0.0004190894, 0.0005242333, 0.0022487597, 0.0087837197, 0.0337161363", \
                        "0.0004814642, 0.0005451583, 0.0021612383, 0.0087740345, 0.0337143383", \
                        "0.0006049378, 0.0006661704, 0.0020609673, 0.0087720259, 0.0337165413");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0002447878, 0.0006820167, 0.0023965974, 0.0089812748, 0.0345177683", \
                        "0.0002327046, 0.0006809538, 0.0023966065, 0.0089811930, 0.0345177614", \
                        "0.0002124754, 0.0006680691, 0.0023854268, 0.0089815964, 0.0345179757", \
                        "0.0001667047, 0.0006174293, 0.0023993575, 0.0089595980, 0.0345183922", \
                        "0.0001784481, 0.0005344210, 0.0023838122, 0.0089713178, 0.0345156089", \
                        "0.0003808057, 0.0004796404, 0.0023121019, 0.0089921173, 0.0345033239", \
                        "0.0005497029, 0.0006433927, 0.0022257290, 0.0089800109, 0.0345029843", \
                        "0.0007168629, 0.0008310923, 0.0020392376, 0.0089542226, 0.0345052045");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0002044086, 0.0005223672, 0.0019138507, 0.0074595534, 0.0286051846", \
                        "0.0002026555, 0.0005300735, 0.0019139583, 0.0074594832, 0.0286051296", \
                        "0.0000661582, 0.0004372759, 0.0018436071, 0.0074538315, 0.0286046249", \
                        "0.0001308372, 0.0002395025, 0.0018013583, 0.0073895967, 0.0286017367", \
                        "0.0004335529, 0.0003369269, 0.0015332862, 0.0073744900, 0.0285438062", \
                        "0.0008406773, 0.0010121380, 0.0012057573, 0.0072568208, 0.0285709659", \
                        "0.0010709168, 0.0013031719, 0.0011510427, 0.0070876053, 0.0286060233", \
                        "0.0013139729, 0.0015818112, 0.0013699639, 0.0068553388, 0.0287056423");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0003211699, 0.0007275931, 0.0023884064, 0.0092012218, 0.0352507813", \
                        "0.0003192613, 0.0007100316, 0.0023878445, 0.0092010930, 0.0352507390", \
                        "0.0001224936, 0.0005630008, 0.0022969322, 0.0091931637, 0.0352491604", \
                        "0.0001199004, 0.0003776427, 0.0022592005, 0.0090967156, 0.0352453803", \
                        "0.0002465474, 0.0002284341, 0.0019456162, 0.0090863751, 0.0351978416", \
                        "0.0005954608, 0.0006691189, 0.0013808246, 0.0089794864, 0.0351921694", \
                        "0.0008624335, 0.0009980726, 0.0013529406, 0.0087881600, 0.0352087832", \
                        "0.0011483761, 0.0013541011, 0.0016003980, 0.0085151888, 0.0353534057");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000000;
        cell_leakage_power : 0.0062682465;
        cell_footprint : "sky130_fd_sc_hd__inputiso0p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!SLEEP&A";
            value : 0.0084465247;
        }
        leakage_power () {
            when : "!SLEEP&!A";
            value : 0.0029060707;
        }
        leakage_power () {
            when : "SLEEP&A";
            value : 0.0068764994;
        }
        leakage_power () {
            when : "SLEEP&!A";
            value : 0.0068438911;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0009926488;
            rise_capacitance : 0.0010478279;
            fall_capacitance : 0.0009374698;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010400630;
            rise_capacitance : 0.0010868484;
            fall_capacitance : 0.0009932775;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(!SLEEP&A)";
            max_capacitance : 0.1421950000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0609085811, 0.0759394357, 0.1260902301, 0.3200864981, 1.1119624958", \
                        "0.0676102555, 0.0826290862, 0.1327438692, 0.3267970647, 1.1186783925", \
                        "0.0879028872, 0.1032110590, 0.1533480084, 0.3476381001, 1.1397072574", \
                        "0.1054380377, 0.1213920711, 0.1721025094, 0.3666419312, 1.1589012965", \
                        "0.1254097629, 0.1427776134, 0.1943205516, 0.3892456699, 1.1817652330", \
                        "0.1409811464, 0.1615552126, 0.2152881997, 0.4100273522, 1.2029544176", \
                        "0.1381608758, 0.1641883903, 0.2238066228, 0.4186924721, 1.2117818921");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0872547036, 0.0988228929, 0.1277417701, 0.2159887901, 0.5619662361", \
                        "0.0978686082, 0.1094025827, 0.1383172453, 0.2265753145, 0.5725554281", \
                        "0.1384160702, 0.1498740868, 0.1787340686, 0.2670748542, 0.6130934507", \
                        "0.1875764721, 0.1993607927, 0.2284298765, 0.3169380447, 0.6629948663", \
                        "0.2621323240, 0.2762814849, 0.3081043196, 0.3982591333, 0.7444492293", \
                        "0.3694267414, 0.3871731318, 0.4242739708, 0.5175245389, 0.8643936660", \
                        "0.5253215824, 0.5476872470, 0.5932564264, 0.6926291862, 1.0398336083");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0164435636, 0.0319995061, 0.0968708757, 0.3709400140, 1.4991597987", \
                        "0.0164421576, 0.0320105507, 0.0968766427, 0.3709408148, 1.4991601356", \
                        "0.0174149072, 0.0328257597, 0.0970510717, 0.3709578515, 1.4991637374", \
                        "0.0191487603, 0.0343197454, 0.0979460720, 0.3710087894, 1.4991764784", \
                        "0.0227950459, 0.0372989106, 0.0990969609, 0.3715311849, 1.4991838127", \
                        "0.0295002486, 0.0435946321, 0.1017255738, 0.3720466668, 1.4994471242", \
                        "0.0394409125, 0.0552742255, 0.1083606061, 0.3727033308, 1.5000189779");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0155487629, 0.0227995233, 0.0482123202, 0.1536515608, 0.6064682247", \
                        "0.0155479242, 0.0228087988, 0.0482356940, 0.1536552873, 0.6064685732", \
                        "0.0155489900, 0.0228694232, 0.0482911537, 0.1537138435, 0.6064799159", \
                        "0.0170091364, 0.0239080575, 0.0487579312, 0.1538409720, 0.6064961120", \
                        "0.0225192952, 0.0295705590, 0.0528715661, 0.1552501773, 0.6065936972", \
                        "0.0307459242, 0.0388884972, 0.0608344283, 0.1588907494, 0.6075105769", \
                        "0.0420296792, 0.0521296235, 0.0747065184, 0.1654271440, 0.6092069445");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0018981185, 0.0020867524, 0.0023899941, 0.0068848062, 0.0273166312", \
                        "0.0027132915, 0.0027565345, 0.0030916550, 0.0067213815, 0.0265684322", \
                        "0.0062801802, 0.0063072630, 0.0063084343, 0.0078807866, 0.0256701546", \
                        "0.0110552485, 0.0110849602, 0.0110817939, 0.0120288847, 0.0265499058", \
                        "0.0199634914, 0.0200163739, 0.0200008003, 0.0209822104, 0.0290109030", \
                        "0.0357059998, 0.0358426454, 0.0358882904, 0.0364239166, 0.0400334490", \
                        "0.0629499106, 0.0632378923, 0.0635357288, 0.0630709209, 0.0672113451");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0019184552, 0.0019591644, 0.0025818077, 0.0059275483, 0.0236747164", \
                        "0.0024132191, 0.0025641107, 0.0029004339, 0.0062796248, 0.0241588535", \
                        "0.0058081510, 0.0058298044, 0.0058637870, 0.0082361725, 0.0250938282", \
                        "0.0106039873, 0.0106270507, 0.0105878965, 0.0113313146, 0.0257249934", \
                        "0.0191849670, 0.0192277316, 0.0191513610, 0.0184653362, 0.0300152334", \
                        "0.0344484882, 0.0345711615, 0.0345503961, 0.0334221887, 0.0395364789", \
                        "0.0609134817, 0.0612028759, 0.0614510599, 0.0606546215, 0.0594680796");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0034097147, 0.0036430143, 0.0043185818, 0.0067710209, 0.0193605479", \
                        "0.0035201455, 0.0037528143, 0.0045119664, 0.0068542498, 0.0190484410", \
                        "0.0040575304, 0.0042166640, 0.0049617635, 0.0071925915, 0.0196063470", \
                        "0.0053744500, 0.0054409341, 0.0059394808, 0.0084538431, 0.0200982974", \
                        "0.0088633704, 0.0090410041, 0.0091316076, 0.0113905422, 0.0219665369", \
                        "0.0161452595, 0.0161134199, 0.0161837258, 0.0169313075, 0.0268935574", \
                        "0.0299278465, 0.0292438714, 0.0290832899, 0.0305850731, 0.0370068419");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0034113431, 0.0036466244, 0.0042959556, 0.0071139072, 0.0203729482", \
                        "0.0035354075, 0.0037696417, 0.0043251376, 0.0072113312, 0.0208754606", \
                        "0.0039022524, 0.0042232586, 0.0047394063, 0.0075137270, 0.0205808580", \
                        "0.0050228311, 0.0050997843, 0.0055722401, 0.0076865706, 0.0209471586", \
                        "0.0085277669, 0.0083780815, 0.0088006136, 0.0100667659, 0.0223657273", \
                        "0.0140739125, 0.0140907290, 0.0142108294, 0.0159412778, 0.0251448143", \
                        "0.0246156029, 0.0250744927, 0.0250870220, 0.0251556416, 0.0327910873");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0002507332, 0.0005951641, 0.0022120082, 0.0089357269, 0.0363540736", \
                        "0.0002509173, 0.0005960240, 0.0022123690, 0.0089356414, 0.0363541124", \
                        "0.0002176470, 0.0005720358, 0.0022123104, 0.0089362017, 0.0363537156", \
                        "0.0001667783, 0.0005441096, 0.0021973899, 0.0089382306, 0.0363544296", \
                        "0.0001933106, 0.0004364420, 0.0021397094, 0.0089398821, 0.0363529290", \
                        "0.0004315154, 0.0004224262, 0.0019977127, 0.0089397055, 0.0363512670", \
                        "0.0007990083, 0.0008749781, 0.0016836968, 0.0089106237, 0.0363589192");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0002649956, 0.0005067827, 0.0020140407, 0.0081302865, 0.0330862157", \
                        "0.0002645537, 0.0005063564, 0.0020142055, 0.0081302583, 0.0330861925", \
                        "0.0001931231, 0.0004877073, 0.0020070366, 0.0081296133, 0.0330860458", \
                        "0.0001707281, 0.0004593382, 0.0019926124, 0.0081259352, 0.0330876031", \
                        "0.0001652175, 0.0004247554, 0.0019501669, 0.0081278551, 0.0330838625", \
                        "0.0002921814, 0.0004022257, 0.0018448156, 0.0081313751, 0.0330765712", \
                        "0.0006766376, 0.0006874159, 0.0016408293, 0.0080875657, 0.0330850481");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0004510585, 0.0005603125, 0.0013615192, 0.0058572731, 0.0239869159", \
                        "0.0004514152, 0.0005609113, 0.0013604004, 0.0058568075, 0.0239869307", \
                        "0.0004482730, 0.0005529577, 0.0013577984, 0.0058507927, 0.0239857836", \
                        "0.0002641155, 0.0002015812, 0.0012366917, 0.0058308379, 0.0239842617", \
                        "0.0004765083, 0.0003646137, 0.0009038488, 0.0056723803, 0.0239723558", \
                        "0.0007490981, 0.0008192428, 0.0006004300, 0.0053534588, 0.0239341748", \
                        "0.0016277271, 0.0019503825, 0.0014583203, 0.0047607120, 0.0239431697");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0004579808, 0.0005148622, 0.0014871708, 0.0057821971, 0.0236501383", \
                        "0.0004579929, 0.0005139553, 0.0014851003, 0.0057816129, 0.0236500698", \
                        "0.0004559350, 0.0005089656, 0.0014821025, 0.0057785936, 0.0236497459", \
                        "0.0003740735, 0.0002609761, 0.0013813869, 0.0057595050, 0.0236477267", \
                        "0.0005472046, 0.0004804195, 0.0011192806, 0.0056303210, 0.0236440118", \
                        "0.0007337205, 0.0009709719, 0.0006966284, 0.0055818336, 0.0236039775", \
                        "0.0010555852, 0.0014353326, 0.0013687779, 0.0052944779, 0.0236237782");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0978615865, 0.1130193671, 0.1631281449, 0.3572312684, 1.1491495555", \
                        "0.1083033313, 0.1233274888, 0.1734222760, 0.3675253222, 1.1594452389", \
                        "0.1478970321, 0.1628948567, 0.2129615908, 0.4071428790, 1.1990859538", \
                        "0.1870421311, 0.2020752800, 0.2521811313, 0.4464885408, 1.2385665650", \
                        "0.2441096390, 0.2591725096, 0.3092920055, 0.5037127028, 1.2963542361", \
                        "0.3283142950, 0.3434894149, 0.3937293409, 0.5882343034, 1.3809995961", \
                        "0.4560025431, 0.4714670832, 0.5219496608, 0.7166528964, 1.5092524775");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0897570508, 0.1010184439, 0.1295098004, 0.2172792705, 0.5629848899", \
                        "0.0976281466, 0.1088426604, 0.1373275155, 0.2251046004, 0.5708127737", \
                        "0.1129869670, 0.1241655820, 0.1526270551, 0.2404874635, 0.5861907017", \
                        "0.1217265822, 0.1329003456, 0.1613726455, 0.2493190191, 0.5951407412", \
                        "0.1286303949, 0.1397891281, 0.1682562101, 0.2562022515, 0.6023751547", \
                        "0.1275103536, 0.1386706807, 0.1671612608, 0.2551648384, 0.6013321347", \
                        "0.1050741889, 0.1163418733, 0.1449754584, 0.2331210448, 0.5792833543");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0165299297, 0.0320777996, 0.0968958719, 0.3709402929, 1.4991597745", \
                        "0.0165428187, 0.0320851369, 0.0968982645, 0.3709417963, 1.4991594570", \
                        "0.0165670217, 0.0321073083, 0.0969143741, 0.3709625441, 1.4991652286", \
                        "0.0167466740, 0.0323091393, 0.0970129774, 0.3709526850, 1.4991772292", \
                        "0.0170383217, 0.0325276883, 0.0971548463, 0.3710132414, 1.4992099075", \
                        "0.0175973283, 0.0329969790, 0.0974819636, 0.3710424662, 1.4992128616", \
                        "0.0188078231, 0.0338682553, 0.0980421636, 0.3711363975, 1.4992203634");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0143419755, 0.0217603781, 0.0474590182, 0.1532046759, 0.6061925526", \
                        "0.0143430077, 0.0217670927, 0.0474795778, 0.1532082186, 0.6061931190", \
                        "0.0144371902, 0.0218363221, 0.0475332372, 0.1532713759, 0.6062078754", \
                        "0.0144395319, 0.0218871542, 0.0475793975, 0.1533440865, 0.6062139629", \
                        "0.0144919682, 0.0219339949, 0.0476280786, 0.1533399428, 0.6062786214", \
                        "0.0145986395, 0.0220674372, 0.0477475977, 0.1533839124, 0.6063667568", \
                        "0.0150873525, 0.0225072107, 0.0480328091, 0.1534366176, 0.6063752646");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0023189290, 0.0023877880, 0.0027330221, 0.0070980121, 0.0270471725", \
                        "0.0023441358, 0.0024227457, 0.0028177425, 0.0071161511, 0.0270569194", \
                        "0.0030547757, 0.0031296512, 0.0034029109, 0.0073362562, 0.0271362816", \
                        "0.0048617202, 0.0048237006, 0.0052077988, 0.0078928825, 0.0268691902", \
                        "0.0085149486, 0.0082322320, 0.0085485962, 0.0102415618, 0.0282091560", \
                        "0.0153841332, 0.0156695405, 0.0160451006, 0.0177117841, 0.0292179009", \
                        "0.0302477178, 0.0302303196, 0.0307472842, 0.0316445645, 0.0395324279");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0028511066, 0.0029677015, 0.0035785236, 0.0065963150, 0.0244795433", \
                        "0.0029028348, 0.0030225598, 0.0035496780, 0.0066431038, 0.0245144461", \
                        "0.0034723391, 0.0035765517, 0.0041471146, 0.0071576802, 0.0248115794", \
                        "0.0053729611, 0.0055764238, 0.0057762124, 0.0089685008, 0.0261059921", \
                        "0.0097159354, 0.0102164812, 0.0102693843, 0.0129196020, 0.0276662861", \
                        "0.0205420155, 0.0201086927, 0.0198686265, 0.0206690409, 0.0357829070", \
                        "0.0442012199, 0.0442042144, 0.0432940623, 0.0434623927, 0.0522002828");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0032464103, 0.0035678932, 0.0041481842, 0.0069554201, 0.0205724723", \
                        "0.0034370702, 0.0036273926, 0.0043452168, 0.0069781950, 0.0206245473", \
                        "0.0070840039, 0.0074193492, 0.0079274030, 0.0095047679, 0.0214507479", \
                        "0.0129666564, 0.0127244837, 0.0127626638, 0.0135714120, 0.0235392617", \
                        "0.0235628806, 0.0235532903, 0.0234959181, 0.0229794383, 0.0308263556", \
                        "0.0430512556, 0.0430208120, 0.0429017603, 0.0425423672, 0.0434099152", \
                        "0.0736713198, 0.0736345869, 0.0750650440, 0.0761894572, 0.0740166255");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0027242732, 0.0028695618, 0.0034646969, 0.0057224552, 0.0180378887", \
                        "0.0032489987, 0.0034270193, 0.0037501017, 0.0057906388, 0.0178024891", \
                        "0.0068437189, 0.0066171780, 0.0065290120, 0.0074474951, 0.0174034549", \
                        "0.0110545865, 0.0113038771, 0.0113648430, 0.0116054533, 0.0183392104", \
                        "0.0192301171, 0.0192365052, 0.0192239212, 0.0196588500, 0.0222490848", \
                        "0.0336465464, 0.0336400614, 0.0335865399, 0.0334161629, 0.0356996719", \
                        "0.0620780205, 0.0620720817, 0.0608381103, 0.0594358116, 0.0606002723");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0002438411, 0.0005919020, 0.0022109356, 0.0089356892, 0.0363540730", \
                        "0.0002437664, 0.0005915989, 0.0022104380, 0.0089357013, 0.0363540002", \
                        "0.0002422817, 0.0005913399, 0.0022095695, 0.0089354218, 0.0363540157", \
                        "0.0002413281, 0.0005903632, 0.0022063206, 0.0089353705, 0.0363537251", \
                        "0.0002398647, 0.0005851702, 0.0022071355, 0.0089348076, 0.0363519748", \
                        "0.0002347259, 0.0005697567, 0.0022058183, 0.0089307573, 0.0363481272", \
                        "0.0003027796, 0.0005664158, 0.0022139445, 0.0089258574, 0.0363594722");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0002587413, 0.0005063008, 0.0020143389, 0.0081302741, 0.0330862148", \
                        "0.0002596092, 0.0005065469, 0.0020142512, 0.0081303582, 0.0330860869", \
                        "0.0002567648, 0.0005050660, 0.0020130513, 0.0081291810, 0.0330863411", \
                        "0.0002544841, 0.0005038318, 0.0020100711, 0.0081304354, 0.0330862918", \
                        "0.0002331334, 0.0005018536, 0.0020148418, 0.0081314356, 0.0330891261", \
                        "0.0002169568, 0.0005136279, 0.0020209114, 0.0081258705, 0.0330796104", \
                        "0.0002857763, 0.0005361934, 0.0020381366, 0.0081235273, 0.0330912347");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0004064219, 0.0005669744, 0.0014766336, 0.0058497034, 0.0239762210", \
                        "0.0004058277, 0.0005656439, 0.0014755399, 0.0058492091, 0.0239761725", \
                        "0.0003922806, 0.0005678835, 0.0014676517, 0.0058453779, 0.0239759314", \
                        "0.0004071434, 0.0005654731, 0.0014729429, 0.0058399460, 0.0239755858", \
                        "0.0004020966, 0.0005609294, 0.0014725151, 0.0058367960, 0.0239728199", \
                        "0.0003880638, 0.0005452791, 0.0014647790, 0.0058406215, 0.0239595705", \
                        "0.0003294500, 0.0004974735, 0.0014345118, 0.0058310083, 0.0239665357");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319300, 0.0346263000, 0.1421950000");
                    values ("0.0003877303, 0.0005086439, 0.0013772532, 0.0057649162, 0.0236345566", \
                        "0.0003874802, 0.0005071071, 0.0013762490, 0.0057644217, 0.0236345421", \
                        "0.0003926981, 0.0004951832, 0.0013752754, 0.0057635553, 0.0236339011", \
                        "0.0003883429, 0.0005066728, 0.0013750440, 0.0057569488, 0.0236322428", \
                        "0.0003849324, 0.0005033955, 0.0013720047, 0.0057508461, 0.0236280114", \
                        "0.0003735911, 0.0004937084, 0.0013700670, 0.0057541233, 0.0236179855", \
                        "0.0003144060, 0.0004373953, 0.0013529402, 0.0057501973, 0.0236223078");
                }
            }
        }
    }
}
