    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso1p_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:d58d2cf213ca53235bae23c1c40d1b5e52c672e7689a65ba55fde20706e8c707 */
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0043269031;
        cell_footprint : "sky130_fd_sc_hd__inputiso1p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0047169810;
        }
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0014484677;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0055395522;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 0.0056026114;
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
            capacitance : 0.0009051327;
            rise_capacitance : 0.0009922953;
            fall_capacitance : 0.0008179701;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0009245664;
            rise_capacitance : 0.0009629810;
            fall_capacitance : 0.0008861518;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            max_capacitance : 0.1039070000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0613808210, 0.0786946869, 0.1353414461, 0.3415794316, 1.1214814372", \
                        "0.0722671046, 0.0894919831, 0.1461580140, 0.3525315277, 1.1324593933", \
                        "0.1085965342, 0.1256095486, 0.1821529138, 0.3891503528, 1.1690757235", \
                        "0.1412940004, 0.1590894261, 0.2160985193, 0.4231963663, 1.2034555658", \
                        "0.1851651956, 0.2044120664, 0.2619378228, 0.4694743332, 1.2499690044", \
                        "0.2404619057, 0.2632084332, 0.3224557249, 0.5298781324, 1.3107104900", \
                        "0.3021394062, 0.3318735361, 0.3968666136, 0.6038299041, 1.3850237445");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.2334431708, 0.2565721680, 0.3085632906, 0.4321371097, 0.8135348477", \
                        "0.2386157412, 0.2616517008, 0.3136203395, 0.4372219564, 0.8186596150", \
                        "0.2733175016, 0.2962782273, 0.3481045765, 0.4716542950, 0.8530863298", \
                        "0.3212596056, 0.3442053503, 0.3959530582, 0.5195358541, 0.9009625842", \
                        "0.4136618260, 0.4365233904, 0.4881517149, 0.6118186552, 0.9934085456", \
                        "0.5726782466, 0.5981762409, 0.6526949601, 0.7785997276, 1.1605730365", \
                        "0.8030676590, 0.8347256837, 0.8981250118, 1.0313869818, 1.4188059368");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0193292375, 0.0384688984, 0.1136787689, 0.4023990700, 1.4988054222", \
                        "0.0193318323, 0.0384837679, 0.1136786724, 0.4024048384, 1.4988399523", \
                        "0.0201261716, 0.0388502153, 0.1137094434, 0.4023987654, 1.4988401238", \
                        "0.0224271856, 0.0407274581, 0.1143450680, 0.4024023687, 1.4988440874", \
                        "0.0269404543, 0.0440219086, 0.1157356663, 0.4029119124, 1.4988574927", \
                        "0.0356420288, 0.0512629942, 0.1183065966, 0.4039733870, 1.4989284032", \
                        "0.0499053254, 0.0661854881, 0.1254777934, 0.4049202878, 1.5000121383");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0386759771, 0.0521102179, 0.0898492340, 0.2121012221, 0.6934327236", \
                        "0.0386758462, 0.0521108879, 0.0898503001, 0.2121241449, 0.6934075367", \
                        "0.0386759518, 0.0521117491, 0.0898631321, 0.2121433862, 0.6934134531", \
                        "0.0386770372, 0.0521259037, 0.0899338912, 0.2121575338, 0.6934331562", \
                        "0.0387821087, 0.0523065769, 0.0901452566, 0.2122296566, 0.6934205170", \
                        "0.0477797031, 0.0603815246, 0.0960974653, 0.2148986591, 0.6936988563", \
                        "0.0650658201, 0.0791322833, 0.1123473639, 0.2266766617, 0.6986693490");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0037622838, 0.0039749701, 0.0043705275, 0.0084526467, 0.0277855388", \
                        "0.0043263498, 0.0046552537, 0.0050280566, 0.0089204029, 0.0278824529", \
                        "0.0081078077, 0.0085031692, 0.0086390664, 0.0106586220, 0.0298501279", \
                        "0.0144790506, 0.0145937282, 0.0156369269, 0.0159163330, 0.0310178805", \
                        "0.0261877623, 0.0263141871, 0.0264841270, 0.0277803993, 0.0370294558", \
                        "0.0475756153, 0.0477558632, 0.0479744723, 0.0515808088, 0.0535584194", \
                        "0.0863102986, 0.0866577125, 0.0870823057, 0.0873943950, 0.0925370564");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0042213741, 0.0044582877, 0.0054996981, 0.0101798543, 0.0332765987", \
                        "0.0049524127, 0.0051114238, 0.0059979436, 0.0102744008, 0.0333167758", \
                        "0.0084049848, 0.0082056843, 0.0087675826, 0.0128901348, 0.0325850228", \
                        "0.0150009940, 0.0151111754, 0.0143202432, 0.0177897177, 0.0359129428", \
                        "0.0271419964, 0.0272648724, 0.0274006060, 0.0278726501, 0.0431874976", \
                        "0.0494003495, 0.0495768290, 0.0497581448, 0.0473692799, 0.0602880238", \
                        "0.0899386269, 0.0902727417, 0.0906570066, 0.0908014501, 0.0934981474");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0091507289, 0.0097154122, 0.0110973527, 0.0148783926, 0.0344780674", \
                        "0.0092358259, 0.0100172542, 0.0112060424, 0.0150282720, 0.0346933598", \
                        "0.0095188521, 0.0100809743, 0.0114563071, 0.0152000987, 0.0346861275", \
                        "0.0099534623, 0.0105077473, 0.0116000976, 0.0157412996, 0.0345921759", \
                        "0.0112116532, 0.0117577892, 0.0127368677, 0.0160111102, 0.0338677115", \
                        "0.0157073389, 0.0158562254, 0.0182531783, 0.0196554249, 0.0354201155", \
                        "0.0265755653, 0.0267011714, 0.0269662755, 0.0291353470, 0.0419970561");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0081323658, 0.0086692197, 0.0101225288, 0.0158383248, 0.0405768702", \
                        "0.0082314881, 0.0086079169, 0.0102364969, 0.0159758697, 0.0407211987", \
                        "0.0084871312, 0.0090111021, 0.0104234259, 0.0160537485, 0.0407246640", \
                        "0.0088830713, 0.0093866280, 0.0109284102, 0.0158240093, 0.0406702167", \
                        "0.0096990286, 0.0101486622, 0.0114922010, 0.0165059962, 0.0415319722", \
                        "0.0163113362, 0.0163896864, 0.0152375293, 0.0188225521, 0.0414047908", \
                        "0.0290471620, 0.0290857090, 0.0291804130, 0.0294974052, 0.0433480777");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0004927362, 0.0008424084, 0.0025428178, 0.0092055979, 0.0344899474", \
                        "0.0004898980, 0.0008578866, 0.0025435996, 0.0092051924, 0.0344880411", \
                        "0.0002830182, 0.0007498690, 0.0025379520, 0.0092064084, 0.0344891767", \
                        "0.0002655507, 0.0007352609, 0.0025125523, 0.0092056614, 0.0344879440", \
                        "0.0002336165, 0.0006366469, 0.0024903636, 0.0091917665, 0.0344895860", \
                        "0.0003376627, 0.0004912135, 0.0023634790, 0.0092055528, 0.0344649205", \
                        "0.0007050505, 0.0007959371, 0.0020961896, 0.0091860457, 0.0344719055");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0005929437, 0.0009784022, 0.0031918922, 0.0115699771, 0.0433466942", \
                        "0.0005907033, 0.0009572191, 0.0031924925, 0.0115699989, 0.0433454258", \
                        "0.0003466931, 0.0009262684, 0.0031870744, 0.0115705396, 0.0433491281", \
                        "0.0002943064, 0.0008542793, 0.0031598498, 0.0115698159, 0.0433434825", \
                        "0.0002016485, 0.0007323963, 0.0031362729, 0.0115527752, 0.0433468840", \
                        "0.0002972080, 0.0005418766, 0.0029782165, 0.0115653972, 0.0433219027", \
                        "0.0006337450, 0.0006354754, 0.0025234529, 0.0115494896, 0.0433253854");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0010773559, 0.0012874305, 0.0026855539, 0.0103621221, 0.0427316812", \
                        "0.0010773039, 0.0012873910, 0.0026843947, 0.0103630509, 0.0427429902", \
                        "0.0010773541, 0.0012869096, 0.0026837589, 0.0105735821, 0.0427411509", \
                        "0.0010770898, 0.0012835213, 0.0026826685, 0.0103624211, 0.0427291423", \
                        "0.0009607408, 0.0012096892, 0.0026589656, 0.0103540300, 0.0427427407", \
                        "0.0005413043, 0.0004637527, 0.0021037356, 0.0100622985, 0.0426760309", \
                        "0.0009248964, 0.0010208447, 0.0010029988, 0.0094892840, 0.0423977075");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0009081989, 0.0012307751, 0.0035070170, 0.0112560610, 0.0442158837", \
                        "0.0009081845, 0.0012306290, 0.0035070035, 0.0112606201, 0.0442265941", \
                        "0.0009081089, 0.0012303255, 0.0035061156, 0.0110371795, 0.0442258285", \
                        "0.0009080062, 0.0012281313, 0.0035053753, 0.0112561897, 0.0442143733", \
                        "0.0008680684, 0.0011832148, 0.0034855815, 0.0112498959, 0.0442252071", \
                        "0.0004997138, 0.0004550635, 0.0028757106, 0.0108928592, 0.0441642219", \
                        "0.0007729088, 0.0010470351, 0.0013296060, 0.0104458049, 0.0438257063");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0659120685, 0.0832805302, 0.1401729617, 0.3468910923, 1.1272458390", \
                        "0.0766528647, 0.0939741348, 0.1508398768, 0.3576232201, 1.1379154931", \
                        "0.1142328052, 0.1312799836, 0.1879437714, 0.3951576511, 1.1754220182", \
                        "0.1499420144, 0.1676464675, 0.2246054987, 0.4319195191, 1.2125009228", \
                        "0.1984281848, 0.2173530446, 0.2748066645, 0.4824635644, 1.2632870823", \
                        "0.2610105220, 0.2828264529, 0.3416665223, 0.5493022601, 1.3304012854", \
                        "0.3343125805, 0.3622086709, 0.4255673308, 0.6327717215, 1.4142557226");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.2469516059, 0.2702147743, 0.3226551841, 0.4470476852, 0.8291941290", \
                        "0.2555623662, 0.2787528408, 0.3311470961, 0.4555122827, 0.8376863143", \
                        "0.2917621844, 0.3148693279, 0.3671780290, 0.4916809779, 0.8740873593", \
                        "0.3357097442, 0.3587913810, 0.4110390874, 0.5355770576, 0.9180608718", \
                        "0.4176872899, 0.4405944970, 0.4926357611, 0.6171564846, 0.9997791567", \
                        "0.5561185353, 0.5811399743, 0.6360272198, 0.7629927119, 1.1460857226", \
                        "0.7693836058, 0.7980891002, 0.8594125135, 0.9946120057, 1.3830697541");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0197244140, 0.0389069050, 0.1140558397, 0.4027050829, 1.4990736710", \
                        "0.0197145949, 0.0389060492, 0.1140567589, 0.4027095249, 1.4990723051", \
                        "0.0200446214, 0.0390419605, 0.1140399122, 0.4026991993, 1.4990882295", \
                        "0.0220929684, 0.0405996904, 0.1144823026, 0.4027041553, 1.4990978769", \
                        "0.0259174657, 0.0434023498, 0.1157364954, 0.4031164639, 1.4990941407", \
                        "0.0334292359, 0.0494427701, 0.1178649909, 0.4041004651, 1.4991588136", \
                        "0.0460288458, 0.0621472450, 0.1236562839, 0.4049974911, 1.5001698940");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0386760924, 0.0521109036, 0.0898387828, 0.2121110350, 0.6934270523", \
                        "0.0386760938, 0.0521104246, 0.0898403787, 0.2121242003, 0.6933843648", \
                        "0.0386762797, 0.0521127097, 0.0898608158, 0.2121266485, 0.6933596091", \
                        "0.0386767758, 0.0521206419, 0.0899002393, 0.2121358739, 0.6934317864", \
                        "0.0388489670, 0.0523189393, 0.0900724897, 0.2121934025, 0.6933672104", \
                        "0.0448885645, 0.0584571921, 0.0957277073, 0.2150151950, 0.6937133808", \
                        "0.0551760295, 0.0696679718, 0.1080053832, 0.2267834753, 0.6978040707");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0046453943, 0.0048948881, 0.0054593433, 0.0089819809, 0.0258022452", \
                        "0.0052853575, 0.0054631071, 0.0060810442, 0.0090814543, 0.0255028722", \
                        "0.0090336455, 0.0092195872, 0.0095031787, 0.0117546030, 0.0262874033", \
                        "0.0160482472, 0.0161848603, 0.0167296165, 0.0175310150, 0.0295378791", \
                        "0.0289544439, 0.0290985028, 0.0293943415, 0.0299896443, 0.0383640122", \
                        "0.0525675583, 0.0527339657, 0.0530516494, 0.0551039063, 0.0585923110", \
                        "0.0954677767, 0.0957301202, 0.0961595475, 0.0969341870, 0.1016901832");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0057517941, 0.0060481039, 0.0070460463, 0.0118993896, 0.0379330726", \
                        "0.0064427156, 0.0069185642, 0.0077357750, 0.0129436868, 0.0392476342", \
                        "0.0093374077, 0.0096048907, 0.0104041113, 0.0145840430, 0.0405944968", \
                        "0.0163839817, 0.0165268174, 0.0164435464, 0.0203713824, 0.0429604136", \
                        "0.0295471370, 0.0296959831, 0.0300018414, 0.0322827185, 0.0502938389", \
                        "0.0537441569, 0.0539067350, 0.0542167234, 0.0542119759, 0.0687304507", \
                        "0.0980274764, 0.0982612723, 0.0986558725, 0.0994202283, 0.1059627622");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0095915542, 0.0099669208, 0.0113646819, 0.0154363710, 0.0353297118", \
                        "0.0090487756, 0.0098069265, 0.0112067628, 0.0153070168, 0.0346106724", \
                        "0.0096036130, 0.0103634429, 0.0117389340, 0.0154482900, 0.0348713979", \
                        "0.0105315502, 0.0108511377, 0.0118997288, 0.0158932085, 0.0353191793", \
                        "0.0132853456, 0.0137760558, 0.0143834250, 0.0182898764, 0.0364114510", \
                        "0.0206918881, 0.0208941901, 0.0210586990, 0.0242113181, 0.0423972880", \
                        "0.0367983592, 0.0369279233, 0.0365118260, 0.0369132809, 0.0528707727");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0081030021, 0.0088071939, 0.0102979910, 0.0157341707, 0.0399150092", \
                        "0.0084201448, 0.0088034960, 0.0102842777, 0.0156969606, 0.0407025021", \
                        "0.0089645123, 0.0093261352, 0.0107956832, 0.0164564978, 0.0409532979", \
                        "0.0099183530, 0.0106706123, 0.0124274390, 0.0175640374, 0.0413740380", \
                        "0.0117684255, 0.0122380911, 0.0140682603, 0.0185706489, 0.0423215460", \
                        "0.0193780818, 0.0195797158, 0.0207239154, 0.0234343524, 0.0427752549", \
                        "0.0332055069, 0.0333377869, 0.0344812024, 0.0383393315, 0.0518991192");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0005772424, 0.0008124271, 0.0025350920, 0.0092011245, 0.0344828190", \
                        "0.0005795848, 0.0008121509, 0.0025356518, 0.0092006863, 0.0344807915", \
                        "0.0003624917, 0.0007661915, 0.0025345855, 0.0092012176, 0.0344826571", \
                        "0.0002768207, 0.0006630066, 0.0025164122, 0.0092010134, 0.0344845166", \
                        "0.0002677626, 0.0006000582, 0.0024947860, 0.0091943258, 0.0344859346", \
                        "0.0003840203, 0.0005052631, 0.0023053004, 0.0092048008, 0.0344744179", \
                        "0.0006691203, 0.0007216161, 0.0020145417, 0.0091943751, 0.0344761877");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0007162114, 0.0011809515, 0.0032436716, 0.0116114270, 0.0433876075", \
                        "0.0007191451, 0.0011806298, 0.0032434181, 0.0116117194, 0.0433836848", \
                        "0.0004986583, 0.0010869609, 0.0032414514, 0.0116110623, 0.0433875796", \
                        "0.0003974952, 0.0010322734, 0.0031708619, 0.0116100737, 0.0433863933", \
                        "0.0002901798, 0.0009437731, 0.0031789293, 0.0115571184, 0.0433882480", \
                        "0.0002683652, 0.0007239666, 0.0032173941, 0.0115655822, 0.0433559303", \
                        "0.0004282035, 0.0005704472, 0.0029986202, 0.0115892046, 0.0433288033");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0010773275, 0.0012870958, 0.0026832170, 0.0103617761, 0.0427309171", \
                        "0.0010773686, 0.0012869814, 0.0026857513, 0.0103651351, 0.0427456711", \
                        "0.0010774018, 0.0012870426, 0.0026852862, 0.0103616901, 0.0427438132", \
                        "0.0010771296, 0.0012845784, 0.0026828705, 0.0103635739, 0.0427367423", \
                        "0.0008697846, 0.0011832704, 0.0026476150, 0.0103515370, 0.0427387249", \
                        "0.0005927252, 0.0006816341, 0.0023021714, 0.0099258951, 0.0426556610", \
                        "0.0005580817, 0.0005003447, 0.0017957308, 0.0094550682, 0.0421577241");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0009080945, 0.0012308329, 0.0035061348, 0.0112548358, 0.0442160690", \
                        "0.0009081556, 0.0012304020, 0.0035075678, 0.0112571551, 0.0442270605", \
                        "0.0009081037, 0.0012305273, 0.0035072229, 0.0112589063, 0.0442280703", \
                        "0.0009080197, 0.0012286666, 0.0035056236, 0.0112591898, 0.0442244742", \
                        "0.0008812795, 0.0011642262, 0.0034744033, 0.0112491976, 0.0442225385", \
                        "0.0008294154, 0.0008985885, 0.0027588954, 0.0108562748, 0.0441584017", \
                        "0.0008087794, 0.0007182756, 0.0026719274, 0.0104359184, 0.0437269094");
                }
            }
        }
    }
