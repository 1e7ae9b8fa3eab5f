    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:a5fed8d165780141ba9ba070b19da645b5e9a2c94a0eecd13c92e0b619c46e88 */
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
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0348471555, 0.0501107351, 0.0684181632, 0.1032419283, 0.3038937756, 1.0811236693", \
                        "0.0435362227, 0.0584657534, 0.0767589729, 0.1117708943, 0.3127758359, 1.0896664834", \
                        "0.0619521527, 0.0769601146, 0.0953126538, 0.1304840733, 0.3319686702, 1.1091638114", \
                        "0.0731659955, 0.0884846002, 0.1067102870, 0.1418919423, 0.3437482206, 1.1211915327", \
                        "0.0826584257, 0.0991361848, 0.1174006943, 0.1523814418, 0.3545456501, 1.1321753407", \
                        "0.0837113603, 0.1032632503, 0.1222105260, 0.1570682989, 0.3588252000, 1.1369648252", \
                        "0.0773308721, 0.0993003455, 0.1192575326, 0.1542693135, 0.3558132010, 1.1341083533", \
                        "0.0630958182, 0.0880338231, 0.1097689861, 0.1453638760, 0.3467990054, 1.1251294622");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0446100751, 0.0539486772, 0.0634042746, 0.0798267080, 0.1700683336, 0.5180739800", \
                        "0.0551569562, 0.0644155577, 0.0738775626, 0.0903190592, 0.1805929264, 0.5289025336", \
                        "0.0922510978, 0.1020334656, 0.1118695644, 0.1285804379, 0.2190572876, 0.5670479076", \
                        "0.1255849342, 0.1365750000, 0.1470563376, 0.1645700551, 0.2559261590, 0.6039324495", \
                        "0.1728014116, 0.1861623232, 0.1979057715, 0.2163716702, 0.3087765395, 0.6572232611", \
                        "0.2410472285, 0.2576142727, 0.2717476099, 0.2921917731, 0.3857565801, 0.7350749062", \
                        "0.2869477865, 0.3053748461, 0.3210510673, 0.3431753856, 0.4380238023, 0.7871481700", \
                        "0.3440765747, 0.3645556203, 0.3819904911, 0.4062967300, 0.5033337800, 0.8520760350");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0135821608, 0.0322986738, 0.0570736405, 0.1059427969, 0.3916349867, 1.4994240407", \
                        "0.0136372852, 0.0323144736, 0.0570759446, 0.1059424583, 0.3916315131, 1.4994158798", \
                        "0.0150801576, 0.0331265351, 0.0576502341, 0.1062287542, 0.3916360477, 1.4994345863", \
                        "0.0169637824, 0.0339676116, 0.0580317897, 0.1067296936, 0.3917760266, 1.4994251826", \
                        "0.0208302219, 0.0361627200, 0.0590321659, 0.1069705893, 0.3923039695, 1.4994375484", \
                        "0.0272191127, 0.0414518172, 0.0620139512, 0.1080400432, 0.3927299369, 1.4997626872", \
                        "0.0314768839, 0.0459542783, 0.0651359268, 0.1093895818, 0.3929017426, 1.5000492512", \
                        "0.0366345460, 0.0520082037, 0.0700168849, 0.1119080507, 0.3933335435, 1.5003468029");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0093374082, 0.0172147999, 0.0270048865, 0.0463425799, 0.1636296605, 0.6236210582", \
                        "0.0093609954, 0.0172532104, 0.0270295888, 0.0463499388, 0.1636200653, 0.6235701271", \
                        "0.0110188417, 0.0186468194, 0.0280540110, 0.0468479161, 0.1636482141, 0.6235644686", \
                        "0.0140680756, 0.0212618042, 0.0304306237, 0.0490662749, 0.1642013227, 0.6235933565", \
                        "0.0187913090, 0.0262460234, 0.0346435695, 0.0520035675, 0.1658836549, 0.6236499005", \
                        "0.0251635836, 0.0338952657, 0.0421948730, 0.0579870818, 0.1672692285, 0.6250892046", \
                        "0.0290713706, 0.0386918678, 0.0474007891, 0.0626388993, 0.1685748930, 0.6258437223", \
                        "0.0336234268, 0.0442693761, 0.0536244163, 0.0687777186, 0.1706706974, 0.6263812863");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0012351563, 0.0014795745, 0.0018100917, 0.0025906252, 0.0074780244, 0.0258716989", \
                        "0.0017943538, 0.0020448949, 0.0023929063, 0.0029713621, 0.0076642157, 0.0259595263", \
                        "0.0052686046, 0.0055112790, 0.0058223255, 0.0062395877, 0.0098129138, 0.0282940796", \
                        "0.0093447180, 0.0094681978, 0.0096216746, 0.0103774752, 0.0131643118, 0.0305156562", \
                        "0.0167826416, 0.0166131208, 0.0167471166, 0.0170354166, 0.0202658271, 0.0347026226", \
                        "0.0287334475, 0.0295117391, 0.0296599723, 0.0293245165, 0.0318978971, 0.0442221052", \
                        "0.0379000408, 0.0381749664, 0.0390804069, 0.0392664771, 0.0402358242, 0.0533382341", \
                        "0.0500070480, 0.0503228033, 0.0505418835, 0.0516714868, 0.0520750106, 0.0634285157");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0013277781, 0.0015693850, 0.0020661270, 0.0031005557, 0.0098825194, 0.0391915706", \
                        "0.0019464180, 0.0020860272, 0.0023794072, 0.0033873086, 0.0100231874, 0.0392863309", \
                        "0.0060316093, 0.0059706883, 0.0059613926, 0.0062847317, 0.0113043152, 0.0372980808", \
                        "0.0108266796, 0.0108772896, 0.0109344819, 0.0106874504, 0.0142002795, 0.0377057516", \
                        "0.0189211234, 0.0194152540, 0.0194482540, 0.0195392117, 0.0205843421, 0.0408432439", \
                        "0.0341352404, 0.0336227579, 0.0336873313, 0.0344236462, 0.0346339901, 0.0489350510", \
                        "0.0452340257, 0.0455204624, 0.0446864615, 0.0446715998, 0.0461999706, 0.0553705372", \
                        "0.0598895100, 0.0602448092, 0.0604596947, 0.0591854296, 0.0606193797, 0.0679341202");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0012053827, 0.0015209417, 0.0018855719, 0.0026636140, 0.0072906355, 0.0263277246", \
                        "0.0012422283, 0.0015203959, 0.0019051419, 0.0026273885, 0.0074199570, 0.0263385507", \
                        "0.0020184842, 0.0021395062, 0.0023490167, 0.0029048530, 0.0075979768, 0.0264509493", \
                        "0.0033362783, 0.0034102133, 0.0035955507, 0.0040000226, 0.0078456508, 0.0261509886", \
                        "0.0062789659, 0.0062531882, 0.0062923856, 0.0062690624, 0.0092028144, 0.0269665491", \
                        "0.0132013379, 0.0130355694, 0.0129190456, 0.0128721372, 0.0132785708, 0.0287331724", \
                        "0.0193019734, 0.0190569915, 0.0184646492, 0.0182904541, 0.0191755894, 0.0303099197", \
                        "0.0276869922, 0.0273743521, 0.0271095788, 0.0273868006, 0.0272315408, 0.0341683428");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0015176451, 0.0019028043, 0.0023486475, 0.0031673423, 0.0089433740, 0.0308830555", \
                        "0.0015758234, 0.0019934130, 0.0023834703, 0.0032621540, 0.0087473926, 0.0308804645", \
                        "0.0022625782, 0.0026119261, 0.0029785653, 0.0038286113, 0.0090237920, 0.0310922589", \
                        "0.0036472042, 0.0037623830, 0.0040111495, 0.0047021339, 0.0098837648, 0.0321762681", \
                        "0.0061512509, 0.0061772560, 0.0062910615, 0.0069651462, 0.0113254116, 0.0322576044", \
                        "0.0111750820, 0.0110970395, 0.0110611792, 0.0111841297, 0.0152053205, 0.0336689039", \
                        "0.0159355478, 0.0157643705, 0.0159312993, 0.0158702061, 0.0179572556, 0.0369534113", \
                        "0.0236614814, 0.0233887276, 0.0231590053, 0.0224947126, 0.0241885654, 0.0422452521");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0002793983, 0.0006900179, 0.0012791348, 0.0024134272, 0.0090448801, 0.0347610778", \
                        "0.0002689597, 0.0006886309, 0.0012788073, 0.0024134306, 0.0090449579, 0.0347605191", \
                        "0.0002317103, 0.0006754005, 0.0012646707, 0.0024013545, 0.0090452869, 0.0347612572", \
                        "0.0001898933, 0.0006364070, 0.0012602809, 0.0024168663, 0.0090267910, 0.0347607838", \
                        "0.0002367401, 0.0005911756, 0.0011848221, 0.0023998159, 0.0090351199, 0.0347629529", \
                        "0.0004013156, 0.0005451209, 0.0011096915, 0.0023279555, 0.0090543617, 0.0347441389", \
                        "0.0004977977, 0.0006222690, 0.0010179291, 0.0022447504, 0.0090417350, 0.0347482573", \
                        "0.0006320999, 0.0007102246, 0.0009357873, 0.0021426513, 0.0090192368, 0.0347497067");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0003625453, 0.0010480787, 0.0018664558, 0.0035211976, 0.0131923295, 0.0506997374", \
                        "0.0003529795, 0.0010461901, 0.0018659383, 0.0035210549, 0.0131927888, 0.0506976896", \
                        "0.0003036785, 0.0010300096, 0.0018464823, 0.0035035259, 0.0131929121, 0.0507006830", \
                        "0.0002355937, 0.0009679119, 0.0018420545, 0.0035243621, 0.0131656899, 0.0507005251", \
                        "0.0002232251, 0.0007820271, 0.0018067224, 0.0035053768, 0.0131787474, 0.0507033777", \
                        "0.0004033030, 0.0006428592, 0.0014849431, 0.0034070123, 0.0132078774, 0.0506739835", \
                        "0.0005448421, 0.0006632377, 0.0013276993, 0.0032902916, 0.0131885643, 0.0506818460", \
                        "0.0007068499, 0.0008330571, 0.0012189696, 0.0030212801, 0.0131535130, 0.0506808835");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0002532730, 0.0006441075, 0.0011484659, 0.0022768255, 0.0088767786, 0.0340298671", \
                        "0.0002524875, 0.0006430205, 0.0011476793, 0.0022763164, 0.0088755686, 0.0340407583", \
                        "0.0000750428, 0.0005156879, 0.0010672201, 0.0021943822, 0.0088689222, 0.0340419265", \
                        "0.0001136173, 0.0003010445, 0.0009242677, 0.0021530673, 0.0087976730, 0.0340332298", \
                        "0.0003414164, 0.0003643342, 0.0005967615, 0.0018080558, 0.0087878061, 0.0339748601", \
                        "0.0007905235, 0.0009098225, 0.0008803642, 0.0013790356, 0.0086412545, 0.0340086853", \
                        "0.0010209184, 0.0012341792, 0.0013495768, 0.0013584693, 0.0084286270, 0.0340388745", \
                        "0.0012388548, 0.0015346987, 0.0016438902, 0.0015193076, 0.0081022962, 0.0341507493");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0038181500, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0003322428, 0.0007726927, 0.0014218881, 0.0026896642, 0.0103988230, 0.0398457968", \
                        "0.0003300487, 0.0007715172, 0.0014213828, 0.0026892382, 0.0103994181, 0.0398583343", \
                        "0.0001664500, 0.0006612774, 0.0012726161, 0.0026017535, 0.0103925533, 0.0398575233", \
                        "0.0001514652, 0.0004511640, 0.0011977845, 0.0025662430, 0.0103043206, 0.0398545415", \
                        "0.0003348881, 0.0002599392, 0.0008064893, 0.0023045734, 0.0102980798, 0.0398034455", \
                        "0.0006755937, 0.0007776137, 0.0007601142, 0.0017538863, 0.0101852584, 0.0398113751", \
                        "0.0009502726, 0.0011080660, 0.0010741218, 0.0015563839, 0.0099774404, 0.0398440592", \
                        "0.0012654011, 0.0014536815, 0.0015451141, 0.0017254260, 0.0096562404, 0.0399803570");
                }
            }
        }
    }
