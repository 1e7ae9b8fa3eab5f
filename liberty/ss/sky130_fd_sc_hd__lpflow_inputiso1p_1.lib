    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso1p_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:b18d768688d7cc225e2db80348772b3b7f56bed99c5444024eb81396d7721b0d */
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
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0613808210, 0.0786946869, 0.0985276642, 0.1353414461, 0.2055994517, 0.3415794316, 0.6060702645, 1.1214814372", \
                        "0.0722671046, 0.0894919831, 0.1092807028, 0.1461580140, 0.2165115361, 0.3525315277, 0.6170639088, 1.1324593933", \
                        "0.1085965342, 0.1256095486, 0.1452548540, 0.1821529138, 0.2527846629, 0.3891503528, 0.6538542051, 1.1690757235", \
                        "0.1412940004, 0.1590894261, 0.1790397197, 0.2160985193, 0.2867067763, 0.4231963663, 0.6880965121, 1.2034555658", \
                        "0.1851651956, 0.2044120664, 0.2248002584, 0.2619378228, 0.3328517784, 0.4694743332, 0.7344380656, 1.2499690044", \
                        "0.2115404322, 0.2321578134, 0.2530320082, 0.2902772626, 0.3610548776, 0.4979973752, 0.7629314716, 1.2784951624", \
                        "0.2404619057, 0.2632084332, 0.2849111510, 0.3224557249, 0.3931095132, 0.5298781324, 0.7951910201, 1.3107104900", \
                        "0.3021394062, 0.3318735361, 0.3573593505, 0.3968666136, 0.4675464905, 0.6038299041, 0.8690350170, 1.3850237445");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.2334431708, 0.2565721680, 0.2774699398, 0.3085632906, 0.3559162285, 0.4321371097, 0.5648987402, 0.8135348477", \
                        "0.2386157412, 0.2616517008, 0.2825274568, 0.3136203395, 0.3609868025, 0.4372219564, 0.5699905116, 0.8186596150", \
                        "0.2733175016, 0.2962782273, 0.3170840148, 0.3481045765, 0.3954453889, 0.4716542950, 0.6044167490, 0.8530863298", \
                        "0.3212596056, 0.3442053503, 0.3649788106, 0.3959530582, 0.4432781843, 0.5195358541, 0.6523051877, 0.9009625842", \
                        "0.4136618260, 0.4365233904, 0.4572285904, 0.4881517149, 0.5354776009, 0.6118186552, 0.7446814714, 0.9934085456", \
                        "0.4853340158, 0.5087594534, 0.5296530855, 0.5607216000, 0.6081631752, 0.6845966392, 0.8175298947, 1.0662539575", \
                        "0.5726782466, 0.5981762409, 0.6203342714, 0.6526949601, 0.7014442410, 0.7785997276, 0.9118103692, 1.1605730365", \
                        "0.8030676590, 0.8347256837, 0.8613850493, 0.8981250118, 0.9505408368, 1.0313869818, 1.1679317841, 1.4188059368");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0193292375, 0.0384688984, 0.0637150071, 0.1136787689, 0.2115533893, 0.4023990700, 0.7742611892, 1.4988054222", \
                        "0.0193318323, 0.0384837679, 0.0637253830, 0.1136786724, 0.2115476042, 0.4024048384, 0.7742635472, 1.4988399523", \
                        "0.0201261716, 0.0388502153, 0.0638723336, 0.1137094434, 0.2115478634, 0.4023987654, 0.7742602136, 1.4988401238", \
                        "0.0224271856, 0.0407274581, 0.0652368345, 0.1143450680, 0.2116777994, 0.4024023687, 0.7742676564, 1.4988440874", \
                        "0.0269404543, 0.0440219086, 0.0673950178, 0.1157356663, 0.2126794233, 0.4029119124, 0.7742656774, 1.4988574927", \
                        "0.0306607827, 0.0469326290, 0.0693727498, 0.1167004870, 0.2132595744, 0.4034112494, 0.7746294320, 1.4988605824", \
                        "0.0356420288, 0.0512629942, 0.0724578021, 0.1183065966, 0.2138079218, 0.4039733870, 0.7751323912, 1.4989284032", \
                        "0.0499053254, 0.0661854881, 0.0846581588, 0.1254777934, 0.2166113296, 0.4049202878, 0.7763042033, 1.5000121383");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0386759771, 0.0521102179, 0.0660305918, 0.0898492340, 0.1322218132, 0.2121012221, 0.3714003113, 0.6934327236", \
                        "0.0386758462, 0.0521108879, 0.0660312388, 0.0898503001, 0.1322220731, 0.2121241449, 0.3713767037, 0.6934075367", \
                        "0.0386759518, 0.0521117491, 0.0660403526, 0.0898631321, 0.1322416299, 0.2121433862, 0.3713858148, 0.6934134531", \
                        "0.0386770372, 0.0521259037, 0.0660760043, 0.0899338912, 0.1322947862, 0.2121575338, 0.3714017552, 0.6934331562", \
                        "0.0387821087, 0.0523065769, 0.0662960920, 0.0901452566, 0.1324414937, 0.2122296566, 0.3714274457, 0.6934205170", \
                        "0.0416405885, 0.0543084527, 0.0677213078, 0.0910997695, 0.1330561687, 0.2125780884, 0.3715143964, 0.6934592799", \
                        "0.0477797031, 0.0603815246, 0.0733351911, 0.0960974653, 0.1369662009, 0.2148986591, 0.3725125191, 0.6936988563", \
                        "0.0650658201, 0.0791322833, 0.0917357793, 0.1123473639, 0.1506877516, 0.2266766617, 0.3820372629, 0.6986693490");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0037622838, 0.0039749701, 0.0040954611, 0.0043705275, 0.0056052046, 0.0084526467, 0.0155281443, 0.0277855388", \
                        "0.0043263498, 0.0046552537, 0.0047491810, 0.0050280566, 0.0059442075, 0.0089204029, 0.0157055877, 0.0278824529", \
                        "0.0081078077, 0.0085031692, 0.0087923167, 0.0086390664, 0.0089076901, 0.0106586220, 0.0164725627, 0.0298501279", \
                        "0.0144790506, 0.0145937282, 0.0149591947, 0.0156369269, 0.0153190696, 0.0159163330, 0.0198531748, 0.0310178805", \
                        "0.0261877623, 0.0263141871, 0.0263944750, 0.0264841270, 0.0283860339, 0.0277803993, 0.0290857505, 0.0370294558", \
                        "0.0352883781, 0.0354338072, 0.0355279359, 0.0356181388, 0.0372482282, 0.0385635965, 0.0379561845, 0.0435518502", \
                        "0.0475756153, 0.0477558632, 0.0478727239, 0.0479744723, 0.0481052420, 0.0515808088, 0.0506906578, 0.0535584194", \
                        "0.0863102986, 0.0866577125, 0.0868921553, 0.0870823057, 0.0871861092, 0.0873943950, 0.0937565397, 0.0925370564");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0042213741, 0.0044582877, 0.0047713610, 0.0054996981, 0.0067210905, 0.0101798543, 0.0169315821, 0.0332765987", \
                        "0.0049524127, 0.0051114238, 0.0054291532, 0.0059979436, 0.0073882497, 0.0102744008, 0.0170618002, 0.0333167758", \
                        "0.0084049848, 0.0082056843, 0.0081739955, 0.0087675826, 0.0100137116, 0.0128901348, 0.0189850937, 0.0325850228", \
                        "0.0150009940, 0.0151111754, 0.0148564185, 0.0143202432, 0.0153653744, 0.0177897177, 0.0230727381, 0.0359129428", \
                        "0.0271419964, 0.0272648724, 0.0273338582, 0.0274006060, 0.0260205111, 0.0278726501, 0.0325978214, 0.0431874976", \
                        "0.0366006878, 0.0367432917, 0.0368269437, 0.0368905401, 0.0355686146, 0.0354384305, 0.0401922464, 0.0499223464", \
                        "0.0494003495, 0.0495768290, 0.0496837591, 0.0497581448, 0.0498340766, 0.0473692799, 0.0509837564, 0.0602880238", \
                        "0.0899386269, 0.0902727417, 0.0904920802, 0.0906570066, 0.0907000321, 0.0908014501, 0.0863764899, 0.0934981474");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0091507289, 0.0097154122, 0.0102412049, 0.0110973527, 0.0125878774, 0.0148783926, 0.0203085444, 0.0344780674", \
                        "0.0092358259, 0.0100172542, 0.0103389591, 0.0112060424, 0.0127137413, 0.0150282720, 0.0204952972, 0.0346933598", \
                        "0.0095188521, 0.0100809743, 0.0106047666, 0.0114563071, 0.0126754344, 0.0152000987, 0.0205773924, 0.0346861275", \
                        "0.0099534623, 0.0105077473, 0.0110182083, 0.0116000976, 0.0132663891, 0.0157412996, 0.0206526334, 0.0345921759", \
                        "0.0112116532, 0.0117577892, 0.0122431012, 0.0127368677, 0.0137652218, 0.0160111102, 0.0213082995, 0.0338677115", \
                        "0.0139571089, 0.0138430339, 0.0141307925, 0.0147457487, 0.0149477616, 0.0172895686, 0.0227915463, 0.0346649204", \
                        "0.0157073389, 0.0158562254, 0.0163581318, 0.0182531783, 0.0186393352, 0.0196554249, 0.0244941097, 0.0354201155", \
                        "0.0265755653, 0.0267011714, 0.0267869004, 0.0269662755, 0.0274257493, 0.0291353470, 0.0336708000, 0.0419970561");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0081323658, 0.0086692197, 0.0092050810, 0.0101225288, 0.0118031364, 0.0158383248, 0.0245510288, 0.0405768702", \
                        "0.0082314881, 0.0086079169, 0.0093124566, 0.0102364969, 0.0119269616, 0.0159758697, 0.0246941996, 0.0407211987", \
                        "0.0084871312, 0.0090111021, 0.0095317670, 0.0104234259, 0.0123042299, 0.0160537485, 0.0247273882, 0.0407246640", \
                        "0.0088830713, 0.0093866280, 0.0098784607, 0.0109284102, 0.0122733824, 0.0158240093, 0.0247291444, 0.0406702167", \
                        "0.0096990286, 0.0101486622, 0.0105669325, 0.0114922010, 0.0131265675, 0.0165059962, 0.0242748429, 0.0415319722", \
                        "0.0110884454, 0.0114276543, 0.0116789687, 0.0122074734, 0.0141150246, 0.0168751863, 0.0236449663, 0.0408012372", \
                        "0.0163113362, 0.0163896864, 0.0161636207, 0.0152375293, 0.0161156611, 0.0188225521, 0.0248016448, 0.0414047908", \
                        "0.0290471620, 0.0290857090, 0.0291162366, 0.0291804130, 0.0293663299, 0.0294974052, 0.0315841176, 0.0433480777");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0004927362, 0.0008424084, 0.0014108520, 0.0025428178, 0.0048052442, 0.0092055979, 0.0177782096, 0.0344899474", \
                        "0.0004898980, 0.0008578866, 0.0014107579, 0.0025435996, 0.0048062183, 0.0092051924, 0.0177802508, 0.0344880411", \
                        "0.0002830182, 0.0007498690, 0.0013845143, 0.0025379520, 0.0048055337, 0.0092064084, 0.0177802943, 0.0344891767", \
                        "0.0002655507, 0.0007352609, 0.0013193397, 0.0025125523, 0.0047906029, 0.0092056614, 0.0177802595, 0.0344879440", \
                        "0.0002336165, 0.0006366469, 0.0012733914, 0.0024903636, 0.0047881603, 0.0091917665, 0.0177719460, 0.0344895860", \
                        "0.0002520055, 0.0005400572, 0.0011991117, 0.0024407624, 0.0047947915, 0.0091948854, 0.0177607760, 0.0344900170", \
                        "0.0003376627, 0.0004912135, 0.0011375222, 0.0023634790, 0.0047628458, 0.0092055528, 0.0177675119, 0.0344649205", \
                        "0.0007050505, 0.0007959371, 0.0009549296, 0.0020961896, 0.0045982390, 0.0091860457, 0.0177834257, 0.0344719055");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0005929437, 0.0009784022, 0.0016843367, 0.0031918922, 0.0060394354, 0.0115699771, 0.0223433969, 0.0433466942", \
                        "0.0005907033, 0.0009572191, 0.0016847445, 0.0031924925, 0.0060400162, 0.0115699989, 0.0223464598, 0.0433454258", \
                        "0.0003466931, 0.0009262684, 0.0016646109, 0.0031870744, 0.0060387458, 0.0115705396, 0.0223468766, 0.0433491281", \
                        "0.0002943064, 0.0008542793, 0.0016581973, 0.0031598498, 0.0060217551, 0.0115698159, 0.0223478543, 0.0433434825", \
                        "0.0002016485, 0.0007323963, 0.0015387110, 0.0031362729, 0.0060178035, 0.0115527752, 0.0223417283, 0.0433468840", \
                        "0.0002267171, 0.0006639261, 0.0014482203, 0.0030729374, 0.0060250559, 0.0115570961, 0.0223200505, 0.0433457561", \
                        "0.0002972080, 0.0005418766, 0.0012619339, 0.0029782165, 0.0059915452, 0.0115653972, 0.0223293757, 0.0433219027", \
                        "0.0006337450, 0.0006354754, 0.0009751239, 0.0025234529, 0.0057928151, 0.0115494896, 0.0223467743, 0.0433253854");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0010773559, 0.0012874305, 0.0017550161, 0.0026855539, 0.0050976779, 0.0103621221, 0.0213860526, 0.0427316812", \
                        "0.0010773039, 0.0012873910, 0.0017553697, 0.0026843947, 0.0051920138, 0.0103630509, 0.0213788878, 0.0427429902", \
                        "0.0010773541, 0.0012869096, 0.0017534056, 0.0026837589, 0.0050954445, 0.0105735821, 0.0213785552, 0.0427411509", \
                        "0.0010770898, 0.0012835213, 0.0017152663, 0.0026826685, 0.0051933268, 0.0103624211, 0.0213797154, 0.0427291423", \
                        "0.0009607408, 0.0012096892, 0.0016661815, 0.0026589656, 0.0050831784, 0.0103540300, 0.0213712516, 0.0427427407", \
                        "0.0003755067, 0.0005102265, 0.0011444981, 0.0025194674, 0.0050547139, 0.0102884545, 0.0213490516, 0.0427194237", \
                        "0.0005413043, 0.0004637527, 0.0007703593, 0.0021037356, 0.0048043747, 0.0100622985, 0.0212109697, 0.0426760309", \
                        "0.0009248964, 0.0010208447, 0.0008921970, 0.0010029988, 0.0035392243, 0.0094892840, 0.0204517549, 0.0423977075");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0009081989, 0.0012307751, 0.0018813797, 0.0035070170, 0.0060670398, 0.0112560610, 0.0222025422, 0.0442158837", \
                        "0.0009081845, 0.0012306290, 0.0018810435, 0.0035070035, 0.0059382022, 0.0112606201, 0.0221957719, 0.0442265941", \
                        "0.0009081089, 0.0012303255, 0.0018796858, 0.0035061156, 0.0060657418, 0.0110371795, 0.0221954385, 0.0442258285", \
                        "0.0009080062, 0.0012281313, 0.0019166002, 0.0035053753, 0.0059378604, 0.0112561897, 0.0221950501, 0.0442143733", \
                        "0.0008680684, 0.0011832148, 0.0018870938, 0.0034855815, 0.0060557586, 0.0112498959, 0.0221907222, 0.0442252071", \
                        "0.0003546534, 0.0007307688, 0.0016347962, 0.0030992999, 0.0057941411, 0.0111810979, 0.0221692183, 0.0442073557", \
                        "0.0004997138, 0.0004550635, 0.0012092668, 0.0028757106, 0.0054713064, 0.0108928592, 0.0220167203, 0.0441642219", \
                        "0.0007729088, 0.0010470351, 0.0009336822, 0.0013296060, 0.0046797932, 0.0104458049, 0.0220811990, 0.0438257063");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0659120685, 0.0832805302, 0.1031868494, 0.1401729617, 0.2106701708, 0.3468910923, 0.6115846835, 1.1272458390", \
                        "0.0766528647, 0.0939741348, 0.1138422283, 0.1508398768, 0.2213830451, 0.3576232201, 0.6223320777, 1.1379154931", \
                        "0.1142328052, 0.1312799836, 0.1509750575, 0.1879437714, 0.2586624836, 0.3951576511, 0.6600272350, 1.1754220182", \
                        "0.1499420144, 0.1676464675, 0.1875805427, 0.2246054987, 0.2953110155, 0.4319195191, 0.6969653839, 1.2125009228", \
                        "0.1984281848, 0.2173530446, 0.2376528744, 0.2748066645, 0.3457822197, 0.4824635644, 0.7475847082, 1.2632870823", \
                        "0.2280159667, 0.2480697051, 0.2687731997, 0.3060099612, 0.3768693115, 0.5138539089, 0.7789477863, 1.2946735570", \
                        "0.2610105220, 0.2828264529, 0.3042011693, 0.3416665223, 0.4124194642, 0.5493022601, 0.8147000933, 1.3304012854", \
                        "0.3343125805, 0.3622086709, 0.3866104536, 0.4255673308, 0.4962852889, 0.6327717215, 0.8981451365, 1.4142557226");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.2469516059, 0.2702147743, 0.2912537198, 0.3226551841, 0.3704441330, 0.4470476852, 0.5801753174, 0.8291941290", \
                        "0.2555623662, 0.2787528408, 0.2997553619, 0.3311470961, 0.3788914978, 0.4555122827, 0.5886675069, 0.8376863143", \
                        "0.2917621844, 0.3148693279, 0.3358139639, 0.3671780290, 0.4149731277, 0.4916809779, 0.6249455176, 0.8740873593", \
                        "0.3357097442, 0.3587913810, 0.3797200370, 0.4110390874, 0.4588156080, 0.5355770576, 0.6688679458, 0.9180608718", \
                        "0.4176872899, 0.4405944970, 0.4613993118, 0.4926357611, 0.5403634567, 0.6171564846, 0.7505088808, 0.9997791567", \
                        "0.4795287465, 0.5032634192, 0.5243731738, 0.5556727621, 0.6035524938, 0.6804406110, 0.8138588421, 1.0631092628", \
                        "0.5561185353, 0.5811399743, 0.6033777263, 0.6360272198, 0.6852006150, 0.7629927119, 0.8967623036, 1.1460857226", \
                        "0.7693836058, 0.7980891002, 0.8231896556, 0.8594125135, 0.9126205218, 0.9946120057, 1.1320037650, 1.3830697541");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0197244140, 0.0389069050, 0.0641390044, 0.1140558397, 0.2118926161, 0.4027050829, 0.7745386747, 1.4990736710", \
                        "0.0197145949, 0.0389060492, 0.0641379725, 0.1140567589, 0.2118934285, 0.4027095249, 0.7745469964, 1.4990723051", \
                        "0.0200446214, 0.0390419605, 0.0641756508, 0.1140399122, 0.2118737885, 0.4026991993, 0.7745347544, 1.4990882295", \
                        "0.0220929684, 0.0405996904, 0.0652117031, 0.1144823026, 0.2119212582, 0.4027041553, 0.7745406385, 1.4990978769", \
                        "0.0259174657, 0.0434023498, 0.0671015272, 0.1157364954, 0.2127969325, 0.4031164639, 0.7745624666, 1.4990941407", \
                        "0.0291036966, 0.0458316499, 0.0687596704, 0.1165396687, 0.2133711978, 0.4035734952, 0.7748500364, 1.4991267686", \
                        "0.0334292359, 0.0494427701, 0.0713067063, 0.1178649909, 0.2138304669, 0.4041004651, 0.7753156985, 1.4991588136", \
                        "0.0460288458, 0.0621472450, 0.0813516277, 0.1236562839, 0.2161147523, 0.4049974911, 0.7764346776, 1.5001698940");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0386760924, 0.0521109036, 0.0660239382, 0.0898387828, 0.1322044021, 0.2121110350, 0.3713942068, 0.6934270523", \
                        "0.0386760938, 0.0521104246, 0.0660334517, 0.0898403787, 0.1322166481, 0.2121242003, 0.3713763227, 0.6933843648", \
                        "0.0386762797, 0.0521127097, 0.0660355887, 0.0898608158, 0.1322300346, 0.2121266485, 0.3714021675, 0.6933596091", \
                        "0.0386767758, 0.0521206419, 0.0660611024, 0.0899002393, 0.1322416947, 0.2121358739, 0.3713619265, 0.6934317864", \
                        "0.0388489670, 0.0523189393, 0.0662666537, 0.0900724897, 0.1323891421, 0.2121934025, 0.3713753634, 0.6933672104", \
                        "0.0415308590, 0.0545423503, 0.0679958688, 0.0912512093, 0.1331134245, 0.2125722708, 0.3715797885, 0.6934267559", \
                        "0.0448885645, 0.0584571921, 0.0722818986, 0.0957277073, 0.1369394879, 0.2150151950, 0.3725266877, 0.6937133808", \
                        "0.0551760295, 0.0696679718, 0.0840590063, 0.1080053832, 0.1495475121, 0.2267834753, 0.3813858657, 0.6978040707");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0046453943, 0.0048948881, 0.0052182397, 0.0054593433, 0.0065510818, 0.0089819809, 0.0138885689, 0.0258022452", \
                        "0.0052853575, 0.0054631071, 0.0058957673, 0.0060810442, 0.0071071547, 0.0090814543, 0.0141236861, 0.0255028722", \
                        "0.0090336455, 0.0092195872, 0.0095793052, 0.0095031787, 0.0099819673, 0.0117546030, 0.0159068010, 0.0262874033", \
                        "0.0160482472, 0.0161848603, 0.0166097219, 0.0167296165, 0.0165761651, 0.0175310150, 0.0207204854, 0.0295378791", \
                        "0.0289544439, 0.0290985028, 0.0292177163, 0.0293943415, 0.0303326275, 0.0299896443, 0.0324986911, 0.0383640122", \
                        "0.0389957723, 0.0391483880, 0.0392761240, 0.0394484394, 0.0405624405, 0.0412955572, 0.0410098734, 0.0469885856", \
                        "0.0525675583, 0.0527339657, 0.0528743441, 0.0530516494, 0.0533435342, 0.0551039063, 0.0546556556, 0.0585923110", \
                        "0.0954677767, 0.0957301202, 0.0959351826, 0.0961595475, 0.0964161233, 0.0969341870, 0.1002053444, 0.1016901832");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0057517941, 0.0060481039, 0.0061758938, 0.0070460463, 0.0083180058, 0.0118993896, 0.0214331920, 0.0379330726", \
                        "0.0064427156, 0.0069185642, 0.0068711600, 0.0077357750, 0.0089005201, 0.0129436868, 0.0217537159, 0.0392476342", \
                        "0.0093374077, 0.0096048907, 0.0096141763, 0.0104041113, 0.0116832039, 0.0145840430, 0.0229405185, 0.0405944968", \
                        "0.0163839817, 0.0165268174, 0.0162742973, 0.0164435464, 0.0178443858, 0.0203713824, 0.0269550100, 0.0429604136", \
                        "0.0295471370, 0.0296959831, 0.0298169479, 0.0300018414, 0.0297688947, 0.0322827185, 0.0364019640, 0.0502938389", \
                        "0.0398202755, 0.0399747476, 0.0401021770, 0.0402746551, 0.0398095914, 0.0406965249, 0.0467620214, 0.0569129914", \
                        "0.0537441569, 0.0539067350, 0.0540443760, 0.0542167234, 0.0545138376, 0.0542119759, 0.0589887186, 0.0687304507", \
                        "0.0980274764, 0.0982612723, 0.0984458377, 0.0986558725, 0.0988960624, 0.0994202283, 0.0989560880, 0.1059627622");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0095915542, 0.0099669208, 0.0105002919, 0.0113646819, 0.0128607361, 0.0154363710, 0.0201782751, 0.0353297118", \
                        "0.0090487756, 0.0098069265, 0.0103394192, 0.0112067628, 0.0127088750, 0.0153070168, 0.0200875366, 0.0346106724", \
                        "0.0096036130, 0.0103634429, 0.0108861514, 0.0117389340, 0.0129402807, 0.0154482900, 0.0208026573, 0.0348713979", \
                        "0.0105315502, 0.0108511377, 0.0115626209, 0.0118997288, 0.0134994085, 0.0158932085, 0.0218154589, 0.0353191793", \
                        "0.0132853456, 0.0137760558, 0.0139377052, 0.0143834250, 0.0156806028, 0.0182898764, 0.0241959088, 0.0364114510", \
                        "0.0161786263, 0.0163786559, 0.0165818445, 0.0167432775, 0.0178415739, 0.0202455311, 0.0258840057, 0.0399726887", \
                        "0.0206918881, 0.0208941901, 0.0210983222, 0.0210586990, 0.0218379503, 0.0242113181, 0.0294577082, 0.0423972880", \
                        "0.0367983592, 0.0369279233, 0.0370470197, 0.0365118260, 0.0356046434, 0.0369132809, 0.0422749624, 0.0528707727");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0081030021, 0.0088071939, 0.0093577348, 0.0102979910, 0.0120069414, 0.0157341707, 0.0253531340, 0.0399150092", \
                        "0.0084201448, 0.0088034960, 0.0093500352, 0.0102842777, 0.0119811763, 0.0156969606, 0.0252970128, 0.0407025021", \
                        "0.0089645123, 0.0093261352, 0.0098672636, 0.0107956832, 0.0127156856, 0.0164564978, 0.0250590099, 0.0409532979", \
                        "0.0099183530, 0.0106706123, 0.0109997871, 0.0124274390, 0.0138435733, 0.0175640374, 0.0250653970, 0.0413740380", \
                        "0.0117684255, 0.0122380911, 0.0129627670, 0.0140682603, 0.0155719451, 0.0185706489, 0.0253361323, 0.0423215460", \
                        "0.0149950793, 0.0151580364, 0.0154432341, 0.0164148023, 0.0177396572, 0.0204808362, 0.0268336697, 0.0408357972", \
                        "0.0193780818, 0.0195797158, 0.0198283439, 0.0207239154, 0.0216683305, 0.0234343524, 0.0290200252, 0.0427752549", \
                        "0.0332055069, 0.0333377869, 0.0334982098, 0.0344812024, 0.0366392484, 0.0383393315, 0.0409917594, 0.0518991192");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0005772424, 0.0008124271, 0.0013095308, 0.0025350920, 0.0048002256, 0.0092011245, 0.0177734201, 0.0344828190", \
                        "0.0005795848, 0.0008121509, 0.0013083816, 0.0025356518, 0.0048006952, 0.0092006863, 0.0177751356, 0.0344807915", \
                        "0.0003624917, 0.0007661915, 0.0012961096, 0.0025345855, 0.0048011372, 0.0092012176, 0.0177733005, 0.0344826571", \
                        "0.0002768207, 0.0006630066, 0.0013210467, 0.0025164122, 0.0047952115, 0.0092010134, 0.0177747174, 0.0344845166", \
                        "0.0002677626, 0.0006000582, 0.0011987798, 0.0024947860, 0.0047918114, 0.0091943258, 0.0177733899, 0.0344859346", \
                        "0.0003101149, 0.0005570522, 0.0011221382, 0.0024545768, 0.0047903712, 0.0092001136, 0.0177638460, 0.0344853599", \
                        "0.0003840203, 0.0005052631, 0.0010405707, 0.0023053004, 0.0047697811, 0.0092048008, 0.0177691036, 0.0344744179", \
                        "0.0006691203, 0.0007216161, 0.0008824901, 0.0020145417, 0.0046370546, 0.0091943751, 0.0177829347, 0.0344761877");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0007162114, 0.0011809515, 0.0019293696, 0.0032436716, 0.0060808046, 0.0116114270, 0.0223870946, 0.0433876075", \
                        "0.0007191451, 0.0011806298, 0.0019289458, 0.0032434181, 0.0060823305, 0.0116117194, 0.0223892984, 0.0433836848", \
                        "0.0004986583, 0.0010869609, 0.0019100576, 0.0032414514, 0.0060827543, 0.0116110623, 0.0223862084, 0.0433875796", \
                        "0.0003974952, 0.0010322734, 0.0016769876, 0.0031708619, 0.0060573574, 0.0116100737, 0.0223869428, 0.0433863933", \
                        "0.0002901798, 0.0009437731, 0.0017684779, 0.0031789293, 0.0060211228, 0.0115571184, 0.0223820191, 0.0433882480", \
                        "0.0002500137, 0.0008349871, 0.0017422023, 0.0031403122, 0.0060395536, 0.0115597904, 0.0223282917, 0.0433851180", \
                        "0.0002683652, 0.0007239666, 0.0016313645, 0.0032173941, 0.0060365645, 0.0115655822, 0.0223341022, 0.0433559303", \
                        "0.0004282035, 0.0005704472, 0.0012568477, 0.0029986202, 0.0059064638, 0.0115892046, 0.0223488197, 0.0433288033");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0010773275, 0.0012870958, 0.0017558087, 0.0026832170, 0.0051942236, 0.0103617761, 0.0213779527, 0.0427309171", \
                        "0.0010773686, 0.0012869814, 0.0017551158, 0.0026857513, 0.0050975572, 0.0103651351, 0.0213784502, 0.0427456711", \
                        "0.0010774018, 0.0012870426, 0.0017548776, 0.0026852862, 0.0050965036, 0.0103616901, 0.0213801202, 0.0427438132", \
                        "0.0010771296, 0.0012845784, 0.0017516052, 0.0026828705, 0.0050966383, 0.0103635739, 0.0213807849, 0.0427367423", \
                        "0.0008697846, 0.0011832704, 0.0016828630, 0.0026476150, 0.0051727535, 0.0103515370, 0.0213771295, 0.0427387249", \
                        "0.0005752370, 0.0006678469, 0.0011877957, 0.0024401158, 0.0052126193, 0.0102603928, 0.0213360693, 0.0427211001", \
                        "0.0005927252, 0.0006816341, 0.0011122980, 0.0023021714, 0.0047679553, 0.0099258951, 0.0211413604, 0.0426556610", \
                        "0.0005580817, 0.0005003447, 0.0007827736, 0.0017957308, 0.0043940457, 0.0094550682, 0.0205412629, 0.0421577241");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0036991100, 0.0072078800, 0.0140448000, 0.0273669000, 0.0533255000, 0.1039070000");
                    values ("0.0009080945, 0.0012308329, 0.0018803089, 0.0035061348, 0.0059382724, 0.0112548358, 0.0221994181, 0.0442160690", \
                        "0.0009081556, 0.0012304020, 0.0018814858, 0.0035075678, 0.0060673468, 0.0112571551, 0.0221974457, 0.0442270605", \
                        "0.0009081037, 0.0012305273, 0.0018800273, 0.0035072229, 0.0060674951, 0.0112589063, 0.0222003924, 0.0442280703", \
                        "0.0009080197, 0.0012286666, 0.0018784229, 0.0035056236, 0.0060676052, 0.0112591898, 0.0221987332, 0.0442244742", \
                        "0.0008812795, 0.0011642262, 0.0018323198, 0.0034744033, 0.0059204619, 0.0112491976, 0.0221970554, 0.0442225385", \
                        "0.0008436198, 0.0008923228, 0.0014995056, 0.0030236368, 0.0055300954, 0.0111650699, 0.0221619099, 0.0442082508", \
                        "0.0008294154, 0.0008985885, 0.0014702387, 0.0027588954, 0.0053099318, 0.0108562748, 0.0220015399, 0.0441584017", \
                        "0.0008087794, 0.0007182756, 0.0011341269, 0.0026719274, 0.0049908571, 0.0104359184, 0.0214586100, 0.0437269094");
                }
            }
        }
    }
