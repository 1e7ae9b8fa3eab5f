    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso1p_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:b26fc7d8415dd4f37640097e290b392107c1f13198348dddd3674f80f63fbd57 */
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
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0613808210, 0.0786946869, 0.0871340456, 0.0923984630, 0.0985276642, 0.1056789471, 0.1140420264, 0.1353414461, 0.3415794316, 1.1214814372", \
                        "0.0722671046, 0.0894919831, 0.0979006772, 0.1031553521, 0.1092807028, 0.1164373730, 0.1248144009, 0.1461580140, 0.3525315277, 1.1324593933", \
                        "0.1085965342, 0.1256095486, 0.1339386733, 0.1391562477, 0.1452548540, 0.1523923123, 0.1607653077, 0.1821529138, 0.3891503528, 1.1690757235", \
                        "0.1412940004, 0.1590894261, 0.1675873004, 0.1728787685, 0.1790397197, 0.1862430577, 0.1946872510, 0.2160985193, 0.4231963663, 1.2034555658", \
                        "0.1851651956, 0.2044120664, 0.2131833301, 0.2185677359, 0.2248002584, 0.2320339660, 0.2404705376, 0.2619378228, 0.4694743332, 1.2499690044", \
                        "0.2115404322, 0.2321578134, 0.2412088889, 0.2467132038, 0.2530320082, 0.2603289555, 0.2688057941, 0.2902772626, 0.4979973752, 1.2784951624", \
                        "0.2404619057, 0.2632084332, 0.2727269740, 0.2784244786, 0.2849111510, 0.2923402321, 0.3009071321, 0.3224557249, 0.5298781324, 1.3107104900", \
                        "0.2711433166, 0.2969265787, 0.3072310911, 0.3132686680, 0.3200488648, 0.3277235518, 0.3364833952, 0.3582426205, 0.5653837856, 1.3464543803", \
                        "0.3021394062, 0.3318735361, 0.3434342104, 0.3500558720, 0.3573593505, 0.3654869906, 0.3746189180, 0.3968666136, 0.6038299041, 1.3850237445");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.2334431708, 0.2565721680, 0.2659944209, 0.2714502515, 0.2774699398, 0.2841156144, 0.2914577967, 0.3085632906, 0.4321371097, 0.8135348477", \
                        "0.2386157412, 0.2616517008, 0.2710588466, 0.2765095550, 0.2825274568, 0.2891702024, 0.2965118709, 0.3136203395, 0.4372219564, 0.8186596150", \
                        "0.2733175016, 0.2962782273, 0.3056543197, 0.3110862941, 0.3170840148, 0.3237073749, 0.3310274409, 0.3481045765, 0.4716542950, 0.8530863298", \
                        "0.3212596056, 0.3442053503, 0.3535663683, 0.3589907203, 0.3649788106, 0.3715900050, 0.3789011788, 0.3959530582, 0.5195358541, 0.9009625842", \
                        "0.4136618260, 0.4365233904, 0.4458524127, 0.4512583445, 0.4572285904, 0.4638248358, 0.4711209184, 0.4881517149, 0.6118186552, 0.9934085456", \
                        "0.4853340158, 0.5087594534, 0.5181892710, 0.5236415783, 0.5296530855, 0.5362889001, 0.5436194027, 0.5607216000, 0.6845966392, 1.0662539575", \
                        "0.5726782466, 0.5981762409, 0.6082411101, 0.6140083952, 0.6203342714, 0.6272841530, 0.6349331409, 0.6526949601, 0.7785997276, 1.1605730365", \
                        "0.6775102812, 0.7057859698, 0.7167855450, 0.7230284411, 0.7298170800, 0.7372126864, 0.7452853584, 0.7638161992, 0.8933373144, 1.2771456232", \
                        "0.8030676590, 0.8347256837, 0.8469742056, 0.8538950699, 0.8613850493, 0.8694941456, 0.8782710836, 0.8981250118, 1.0313869818, 1.4188059368");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0193292375, 0.0384688984, 0.0489460738, 0.0557007562, 0.0637150071, 0.0732336111, 0.0845091917, 0.1136787689, 0.4023990700, 1.4988054222", \
                        "0.0193318323, 0.0384837679, 0.0489505580, 0.0557036554, 0.0637253830, 0.0732315190, 0.0845122377, 0.1136786724, 0.4024048384, 1.4988399523", \
                        "0.0201261716, 0.0388502153, 0.0492078259, 0.0559090712, 0.0638723336, 0.0733446144, 0.0845848666, 0.1137094434, 0.4023987654, 1.4988401238", \
                        "0.0224271856, 0.0407274581, 0.0508748205, 0.0574384182, 0.0652368345, 0.0745134719, 0.0855678303, 0.1143450680, 0.4024023687, 1.4988440874", \
                        "0.0269404543, 0.0440219086, 0.0535947198, 0.0598654193, 0.0673950178, 0.0764358307, 0.0872801274, 0.1157356663, 0.4029119124, 1.4988574927", \
                        "0.0306607827, 0.0469326290, 0.0560684484, 0.0621018455, 0.0693727498, 0.0781572735, 0.0887338592, 0.1167004870, 0.4034112494, 1.4988605824", \
                        "0.0356420288, 0.0512629942, 0.0598380440, 0.0655433708, 0.0724578021, 0.0808620292, 0.0910654730, 0.1183065966, 0.4039733870, 1.4989284032", \
                        "0.0419811236, 0.0575217888, 0.0655369721, 0.0708330543, 0.0772839084, 0.0851753148, 0.0948189028, 0.1209825075, 0.4043970203, 1.4994671725", \
                        "0.0499053254, 0.0661854881, 0.0737784687, 0.0786974069, 0.0846581588, 0.0919470721, 0.1008953166, 0.1254777934, 0.4049202878, 1.5000121383");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0386759771, 0.0521102179, 0.0581665440, 0.0618393832, 0.0660305918, 0.0708182296, 0.0763067333, 0.0898492340, 0.2121012221, 0.6934327236", \
                        "0.0386758462, 0.0521108879, 0.0581683632, 0.0618382586, 0.0660312388, 0.0708211294, 0.0763076266, 0.0898503001, 0.2121241449, 0.6934075367", \
                        "0.0386759518, 0.0521117491, 0.0581737303, 0.0618485867, 0.0660403526, 0.0708358628, 0.0763218717, 0.0898631321, 0.2121433862, 0.6934134531", \
                        "0.0386770372, 0.0521259037, 0.0581972646, 0.0618790233, 0.0660760043, 0.0708720963, 0.0763783551, 0.0899338912, 0.2121575338, 0.6934331562", \
                        "0.0387821087, 0.0523065769, 0.0583957915, 0.0620857149, 0.0662960920, 0.0710912011, 0.0765904858, 0.0901452566, 0.2122296566, 0.6934205170", \
                        "0.0416405885, 0.0543084527, 0.0601148453, 0.0636613762, 0.0677213078, 0.0724011702, 0.0777792094, 0.0910997695, 0.2125780884, 0.6934592799", \
                        "0.0477797031, 0.0603815246, 0.0659739542, 0.0694011089, 0.0733351911, 0.0778756186, 0.0831116941, 0.0960974653, 0.2148986591, 0.6936988563", \
                        "0.0555490098, 0.0685960789, 0.0740463597, 0.0773140357, 0.0810350446, 0.0853193334, 0.0902504764, 0.1026756461, 0.2207464542, 0.6947947500", \
                        "0.0650658201, 0.0791322833, 0.0847738287, 0.0880640110, 0.0917357793, 0.0958793244, 0.1006044701, 0.1123473639, 0.2266766617, 0.6986693490");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0037622838, 0.0039749701, 0.0039812262, 0.0040333982, 0.0040954611, 0.0041711350, 0.0041851282, 0.0043705275, 0.0084526467, 0.0277855388", \
                        "0.0043263498, 0.0046552537, 0.0047389973, 0.0047876620, 0.0047491810, 0.0048140885, 0.0048942186, 0.0050280566, 0.0089204029, 0.0278824529", \
                        "0.0081078077, 0.0085031692, 0.0085475129, 0.0087596421, 0.0087923167, 0.0088303698, 0.0086892491, 0.0086390664, 0.0106586220, 0.0298501279", \
                        "0.0144790506, 0.0145937282, 0.0146297599, 0.0146480700, 0.0149591947, 0.0152873434, 0.0153031005, 0.0156369269, 0.0159163330, 0.0310178805", \
                        "0.0261877623, 0.0263141871, 0.0263549037, 0.0263765739, 0.0263944750, 0.0264149719, 0.0264346237, 0.0264841270, 0.0277803993, 0.0370294558", \
                        "0.0352883781, 0.0354338072, 0.0354816386, 0.0355043049, 0.0355279359, 0.0355512186, 0.0355722120, 0.0356181388, 0.0385635965, 0.0435518502", \
                        "0.0475756153, 0.0477558632, 0.0478146759, 0.0478447837, 0.0478727239, 0.0479006275, 0.0479270094, 0.0479744723, 0.0515808088, 0.0535584194", \
                        "0.0641151209, 0.0643604193, 0.0644395019, 0.0644789148, 0.0645177338, 0.0645552111, 0.0645892276, 0.0646479219, 0.0677181870, 0.0695534454", \
                        "0.0863102986, 0.0866577125, 0.0867739109, 0.0868336627, 0.0868921553, 0.0869473189, 0.0869980657, 0.0870823057, 0.0873943950, 0.0925370564");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0042213741, 0.0044582877, 0.0046438802, 0.0047019897, 0.0047713610, 0.0048560133, 0.0050687367, 0.0054996981, 0.0101798543, 0.0332765987", \
                        "0.0049524127, 0.0051114238, 0.0052034238, 0.0052573532, 0.0054291532, 0.0055050747, 0.0055993777, 0.0059979436, 0.0102744008, 0.0333167758", \
                        "0.0084049848, 0.0082056843, 0.0082608966, 0.0081376469, 0.0081739955, 0.0082175693, 0.0084303217, 0.0087675826, 0.0128901348, 0.0325850228", \
                        "0.0150009940, 0.0151111754, 0.0151397043, 0.0151509205, 0.0148564185, 0.0145728795, 0.0145700975, 0.0143202432, 0.0177897177, 0.0359129428", \
                        "0.0271419964, 0.0272648724, 0.0273010058, 0.0273196559, 0.0273338582, 0.0273494398, 0.0273639997, 0.0274006060, 0.0278726501, 0.0431874976", \
                        "0.0366006878, 0.0367432917, 0.0367873182, 0.0368071296, 0.0368269437, 0.0368453153, 0.0368605427, 0.0368905401, 0.0354384305, 0.0499223464", \
                        "0.0494003495, 0.0495768290, 0.0496319664, 0.0496592300, 0.0496837591, 0.0497070364, 0.0497273731, 0.0497581448, 0.0473692799, 0.0602880238", \
                        "0.0666785044, 0.0669158048, 0.0669905530, 0.0670270934, 0.0670623197, 0.0670952378, 0.0671237177, 0.0671662406, 0.0647953222, 0.0739953975", \
                        "0.0899386269, 0.0902727417, 0.0903822737, 0.0904381186, 0.0904920802, 0.0905425327, 0.0905878071, 0.0906570066, 0.0908014501, 0.0934981474");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0091507289, 0.0097154122, 0.0099481939, 0.0100862274, 0.0102412049, 0.0104164335, 0.0106146597, 0.0110973527, 0.0148783926, 0.0344780674", \
                        "0.0092358259, 0.0100172542, 0.0102581843, 0.0101819319, 0.0103389591, 0.0105164779, 0.0107174843, 0.0112060424, 0.0150282720, 0.0346933598", \
                        "0.0095188521, 0.0100809743, 0.0103130244, 0.0104503951, 0.0106047666, 0.0110111578, 0.0109763962, 0.0114563071, 0.0152000987, 0.0346861275", \
                        "0.0099534623, 0.0105077473, 0.0107345972, 0.0108683481, 0.0110182083, 0.0111868041, 0.0113772811, 0.0116000976, 0.0157412996, 0.0345921759", \
                        "0.0112116532, 0.0117577892, 0.0119754261, 0.0121021257, 0.0122431012, 0.0124014663, 0.0123146433, 0.0127368677, 0.0160111102, 0.0338677115", \
                        "0.0139571089, 0.0138430339, 0.0139546910, 0.0140336351, 0.0141307925, 0.0142479134, 0.0143871438, 0.0147457487, 0.0172895686, 0.0346649204", \
                        "0.0157073389, 0.0158562254, 0.0159342188, 0.0159872437, 0.0163581318, 0.0171100442, 0.0172120153, 0.0182531783, 0.0196554249, 0.0354201155", \
                        "0.0203228942, 0.0208321371, 0.0208799398, 0.0209112555, 0.0209500919, 0.0206069073, 0.0206682672, 0.0208419150, 0.0249735127, 0.0386293649", \
                        "0.0265755653, 0.0267011714, 0.0267395548, 0.0267614067, 0.0267869004, 0.0268179961, 0.0268558435, 0.0269662755, 0.0291353470, 0.0419970561");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0081323658, 0.0086692197, 0.0089030830, 0.0090443979, 0.0092050810, 0.0093891335, 0.0095998204, 0.0101225288, 0.0158383248, 0.0405768702", \
                        "0.0082314881, 0.0086079169, 0.0088393281, 0.0091502174, 0.0093124566, 0.0094976263, 0.0097101423, 0.0102364969, 0.0159758697, 0.0407211987", \
                        "0.0084871312, 0.0090111021, 0.0092383769, 0.0093755694, 0.0095317670, 0.0095287980, 0.0099150809, 0.0104234259, 0.0160537485, 0.0407246640", \
                        "0.0088830713, 0.0093866280, 0.0096020730, 0.0097314709, 0.0098784607, 0.0100460786, 0.0102384104, 0.0109284102, 0.0158240093, 0.0406702167", \
                        "0.0096990286, 0.0101486622, 0.0103333110, 0.0104428376, 0.0105669325, 0.0107087538, 0.0110785833, 0.0114922010, 0.0165059962, 0.0415319722", \
                        "0.0110884454, 0.0114276543, 0.0115288096, 0.0115968481, 0.0116789687, 0.0117775419, 0.0118955575, 0.0122074734, 0.0168751863, 0.0408012372", \
                        "0.0163113362, 0.0163896864, 0.0164362188, 0.0164694495, 0.0161636207, 0.0155791785, 0.0156426919, 0.0152375293, 0.0188225521, 0.0414047908", \
                        "0.0216531873, 0.0212437899, 0.0212636175, 0.0212777510, 0.0212953038, 0.0217768019, 0.0218076619, 0.0219000723, 0.0219796321, 0.0408859678", \
                        "0.0290471620, 0.0290857090, 0.0290990995, 0.0291072329, 0.0291162366, 0.0291278258, 0.0291417555, 0.0291804130, 0.0294974052, 0.0433480777");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0004927362, 0.0008424084, 0.0010924358, 0.0012251258, 0.0014108520, 0.0016353375, 0.0018653263, 0.0025428178, 0.0092055979, 0.0344899474", \
                        "0.0004898980, 0.0008578866, 0.0010913688, 0.0012244798, 0.0014107579, 0.0016343103, 0.0018658758, 0.0025435996, 0.0092051924, 0.0344880411", \
                        "0.0002830182, 0.0007498690, 0.0010239802, 0.0011892992, 0.0013845143, 0.0016153273, 0.0018535303, 0.0025379520, 0.0092064084, 0.0344891767", \
                        "0.0002655507, 0.0007352609, 0.0009621610, 0.0011235451, 0.0013193397, 0.0015470744, 0.0018186931, 0.0025125523, 0.0092056614, 0.0344879440", \
                        "0.0002336165, 0.0006366469, 0.0009094740, 0.0010660035, 0.0012733914, 0.0014893127, 0.0017711450, 0.0024903636, 0.0091917665, 0.0344895860", \
                        "0.0002520055, 0.0005400572, 0.0008467440, 0.0010290691, 0.0011991117, 0.0014477758, 0.0017080558, 0.0024407624, 0.0091948854, 0.0344900170", \
                        "0.0003376627, 0.0004912135, 0.0006893439, 0.0008833419, 0.0011375222, 0.0013441026, 0.0016444493, 0.0023634790, 0.0092055528, 0.0344649205", \
                        "0.0005129903, 0.0005470884, 0.0006758790, 0.0008060409, 0.0009507758, 0.0012270242, 0.0015008599, 0.0022398504, 0.0092108350, 0.0344668878", \
                        "0.0007050505, 0.0007959371, 0.0007864254, 0.0008542584, 0.0009549296, 0.0011231626, 0.0013220522, 0.0020961896, 0.0091860457, 0.0344719055");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0005929437, 0.0009784022, 0.0012378002, 0.0014543500, 0.0016843367, 0.0019597037, 0.0023348251, 0.0031918922, 0.0115699771, 0.0433466942", \
                        "0.0005907033, 0.0009572191, 0.0012368821, 0.0014536732, 0.0016847445, 0.0019589301, 0.0023354498, 0.0031924925, 0.0115699989, 0.0433454258", \
                        "0.0003466931, 0.0009262684, 0.0012229064, 0.0014253230, 0.0016646109, 0.0019437225, 0.0023249031, 0.0031870744, 0.0115705396, 0.0433491281", \
                        "0.0002943064, 0.0008542793, 0.0012128338, 0.0014143236, 0.0016581973, 0.0019469004, 0.0022890401, 0.0031598498, 0.0115698159, 0.0433434825", \
                        "0.0002016485, 0.0007323963, 0.0010533914, 0.0012870036, 0.0015387110, 0.0018751146, 0.0022302538, 0.0031362729, 0.0115527752, 0.0433468840", \
                        "0.0002267171, 0.0006639261, 0.0009374215, 0.0011445196, 0.0014482203, 0.0017509909, 0.0021519857, 0.0030729374, 0.0115570961, 0.0433457561", \
                        "0.0002972080, 0.0005418766, 0.0008801288, 0.0010557152, 0.0012619339, 0.0016218081, 0.0019874578, 0.0029782165, 0.0115653972, 0.0433219027", \
                        "0.0003937253, 0.0005015570, 0.0007025982, 0.0008777142, 0.0011605956, 0.0014081894, 0.0018048233, 0.0028215532, 0.0115793604, 0.0433157392", \
                        "0.0006337450, 0.0006354754, 0.0007371437, 0.0008159412, 0.0009751239, 0.0012144367, 0.0016078684, 0.0025234529, 0.0115494896, 0.0433253854");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0010773559, 0.0012874305, 0.0014949034, 0.0016263131, 0.0017550161, 0.0018507433, 0.0020902870, 0.0026855539, 0.0103621221, 0.0427316812", \
                        "0.0010773039, 0.0012873910, 0.0014954129, 0.0016255846, 0.0017553697, 0.0018505965, 0.0020888549, 0.0026843947, 0.0103630509, 0.0427429902", \
                        "0.0010773541, 0.0012869096, 0.0014937356, 0.0016249292, 0.0017534056, 0.0018489080, 0.0020873161, 0.0026837589, 0.0105735821, 0.0427411509", \
                        "0.0010770898, 0.0012835213, 0.0014899315, 0.0016201628, 0.0017152663, 0.0018456816, 0.0020847681, 0.0026826685, 0.0103624211, 0.0427291423", \
                        "0.0009607408, 0.0012096892, 0.0014249784, 0.0015630961, 0.0016661815, 0.0018048182, 0.0020503946, 0.0026589656, 0.0103540300, 0.0427427407", \
                        "0.0003755067, 0.0005102265, 0.0007641906, 0.0009453881, 0.0011444981, 0.0014233775, 0.0017896890, 0.0025194674, 0.0102884545, 0.0427194237", \
                        "0.0005413043, 0.0004637527, 0.0004801816, 0.0006007175, 0.0007703593, 0.0010020995, 0.0013290682, 0.0021037356, 0.0100622985, 0.0426760309", \
                        "0.0007073162, 0.0006795261, 0.0006598269, 0.0005869856, 0.0005551690, 0.0005775469, 0.0007460378, 0.0015084373, 0.0099019834, 0.0424925848", \
                        "0.0009248964, 0.0010208447, 0.0009860801, 0.0009219097, 0.0008921970, 0.0008777692, 0.0008143378, 0.0010029988, 0.0094892840, 0.0423977075");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0009081989, 0.0012307751, 0.0014562227, 0.0016310260, 0.0018813797, 0.0022800228, 0.0026046938, 0.0035070170, 0.0112560610, 0.0442158837", \
                        "0.0009081845, 0.0012306290, 0.0014564006, 0.0016312053, 0.0018810435, 0.0022806630, 0.0026034494, 0.0035070035, 0.0112606201, 0.0442265941", \
                        "0.0009081089, 0.0012303255, 0.0014557319, 0.0016303601, 0.0018796858, 0.0022783498, 0.0026024860, 0.0035061156, 0.0110371795, 0.0442258285", \
                        "0.0009080062, 0.0012281313, 0.0014536076, 0.0016279109, 0.0019166002, 0.0022771648, 0.0026004320, 0.0035053753, 0.0112561897, 0.0442143733", \
                        "0.0008680684, 0.0011832148, 0.0014172467, 0.0015967513, 0.0018870938, 0.0022507903, 0.0025770962, 0.0034855815, 0.0112498959, 0.0442252071", \
                        "0.0003546534, 0.0007307688, 0.0010904151, 0.0013241008, 0.0016347962, 0.0019121838, 0.0021775787, 0.0030992999, 0.0111810979, 0.0442073557", \
                        "0.0004997138, 0.0004550635, 0.0007029920, 0.0009020349, 0.0012092668, 0.0015881022, 0.0019416763, 0.0028757106, 0.0108928592, 0.0441642219", \
                        "0.0006159981, 0.0007350313, 0.0005720972, 0.0005497982, 0.0006121851, 0.0008847319, 0.0012820538, 0.0022512122, 0.0107407632, 0.0439597447", \
                        "0.0007729088, 0.0010470351, 0.0010560322, 0.0010465366, 0.0009336822, 0.0007911357, 0.0007599539, 0.0013296060, 0.0104458049, 0.0438257063");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0659120685, 0.0832805302, 0.0917474818, 0.0970313629, 0.1031868494, 0.1103713319, 0.1187745980, 0.1401729617, 0.3468910923, 1.1272458390", \
                        "0.0766528647, 0.0939741348, 0.1024185220, 0.1076941030, 0.1138422283, 0.1210241760, 0.1294285314, 0.1508398768, 0.3576232201, 1.1379154931", \
                        "0.1142328052, 0.1312799836, 0.1396308350, 0.1448627850, 0.1509750575, 0.1581319115, 0.1665202408, 0.1879437714, 0.3951576511, 1.1754220182", \
                        "0.1499420144, 0.1676464675, 0.1761291584, 0.1814161772, 0.1875805427, 0.1947902463, 0.2032020153, 0.2246054987, 0.4319195191, 1.2125009228", \
                        "0.1984281848, 0.2173530446, 0.2260685809, 0.2314364669, 0.2376528744, 0.2448816473, 0.2533186679, 0.2748066645, 0.4824635644, 1.2632870823", \
                        "0.2280159667, 0.2480697051, 0.2570198840, 0.2624821981, 0.2687731997, 0.2760544643, 0.2845223349, 0.3060099612, 0.5138539089, 1.2946735570", \
                        "0.2610105220, 0.2828264529, 0.2921543856, 0.2977766140, 0.3042011693, 0.3115860249, 0.3201266031, 0.3416665223, 0.5493022601, 1.3304012854", \
                        "0.2968336930, 0.3212424159, 0.3311965230, 0.3370882890, 0.3437453978, 0.3513227779, 0.3600109125, 0.3817078647, 0.5890970590, 1.3704377006", \
                        "0.3343125805, 0.3622086709, 0.3731924332, 0.3795444185, 0.3866104536, 0.3945373941, 0.4035101840, 0.4255673308, 0.6327717215, 1.4142557226");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.2469516059, 0.2702147743, 0.2797048854, 0.2851874512, 0.2912537198, 0.2979323993, 0.3053710319, 0.3226551841, 0.4470476852, 0.8291941290", \
                        "0.2555623662, 0.2787528408, 0.2882212379, 0.2937087898, 0.2997553619, 0.3064556843, 0.3138712852, 0.3311470961, 0.4555122827, 0.8376863143", \
                        "0.2917621844, 0.3148693279, 0.3243174647, 0.3297774616, 0.3358139639, 0.3424921238, 0.3499006442, 0.3671780290, 0.4916809779, 0.8740873593", \
                        "0.3357097442, 0.3587913810, 0.3682287015, 0.3736848584, 0.3797200370, 0.3863987633, 0.3937888239, 0.4110390874, 0.5355770576, 0.9180608718", \
                        "0.4176872899, 0.4405944970, 0.4499450983, 0.4553834976, 0.4613993118, 0.4680558906, 0.4754257688, 0.4926357611, 0.6171564846, 0.9997791567", \
                        "0.4795287465, 0.5032634192, 0.5128077759, 0.5183111537, 0.5243731738, 0.5310584483, 0.5384339357, 0.5556727621, 0.6804406110, 1.0631092628", \
                        "0.5561185353, 0.5811399743, 0.5912041257, 0.5970029541, 0.6033777263, 0.6103955931, 0.6181193195, 0.6360272198, 0.7629927119, 1.1460857226", \
                        "0.6514594149, 0.6780859096, 0.6887368367, 0.6948579147, 0.7015773666, 0.7089536990, 0.7170617243, 0.7357973491, 0.8665574750, 1.2515709146", \
                        "0.7693836058, 0.7980891002, 0.8094942592, 0.8160286456, 0.8231896556, 0.8310307407, 0.8396261812, 0.8594125135, 0.9946120057, 1.3830697541");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0197244140, 0.0389069050, 0.0493767278, 0.0561269374, 0.0641390044, 0.0736394968, 0.0849068126, 0.1140558397, 0.4027050829, 1.4990736710", \
                        "0.0197145949, 0.0389060492, 0.0493738163, 0.0561244825, 0.0641379725, 0.0736412081, 0.0849045015, 0.1140567589, 0.4027095249, 1.4990723051", \
                        "0.0200446214, 0.0390419605, 0.0494564115, 0.0561847288, 0.0641756508, 0.0736577757, 0.0849105080, 0.1140399122, 0.4026991993, 1.4990882295", \
                        "0.0220929684, 0.0405996904, 0.0508089010, 0.0573786491, 0.0652117031, 0.0745259785, 0.0856244370, 0.1144823026, 0.4027041553, 1.4990978769", \
                        "0.0259174657, 0.0434023498, 0.0531313153, 0.0594801865, 0.0671015272, 0.0762303659, 0.0871479272, 0.1157364954, 0.4031164639, 1.4990941407", \
                        "0.0291036966, 0.0458316499, 0.0552042049, 0.0613549135, 0.0687596704, 0.0776681947, 0.0883635132, 0.1165396687, 0.4035734952, 1.4991267686", \
                        "0.0334292359, 0.0494427701, 0.0583358622, 0.0642032707, 0.0713067063, 0.0798972824, 0.0902777970, 0.1178649909, 0.4041004651, 1.4991588136", \
                        "0.0390229496, 0.0547282540, 0.0630612300, 0.0685540049, 0.0752551712, 0.0834119613, 0.0933436617, 0.1200453095, 0.4045312887, 1.4996552246", \
                        "0.0460288458, 0.0621472450, 0.0699983385, 0.0751416312, 0.0813516277, 0.0889585720, 0.0982619681, 0.1236562839, 0.4049974911, 1.5001698940");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0386760924, 0.0521109036, 0.0581674018, 0.0618369681, 0.0660239382, 0.0708136636, 0.0763050808, 0.0898387828, 0.2121110350, 0.6934270523", \
                        "0.0386760938, 0.0521104246, 0.0581649462, 0.0618422981, 0.0660334517, 0.0708224182, 0.0763069918, 0.0898403787, 0.2121242003, 0.6933843648", \
                        "0.0386762797, 0.0521127097, 0.0581691329, 0.0618410972, 0.0660355887, 0.0708254331, 0.0763092099, 0.0898608158, 0.2121266485, 0.6933596091", \
                        "0.0386767758, 0.0521206419, 0.0581867756, 0.0618669007, 0.0660611024, 0.0708632375, 0.0763548750, 0.0899002393, 0.2121358739, 0.6934317864", \
                        "0.0388489670, 0.0523189393, 0.0583928252, 0.0620677419, 0.0662666537, 0.0710663615, 0.0765429766, 0.0900724897, 0.2121934025, 0.6933672104", \
                        "0.0415308590, 0.0545423503, 0.0603838033, 0.0639327459, 0.0679958688, 0.0726475687, 0.0779927698, 0.0912512093, 0.2125722708, 0.6934267559", \
                        "0.0448885645, 0.0584571921, 0.0644898176, 0.0681321544, 0.0722818986, 0.0770176744, 0.0824231676, 0.0957277073, 0.2150151950, 0.6937133808", \
                        "0.0492735771, 0.0632706330, 0.0694373118, 0.0731510912, 0.0773741280, 0.0821747858, 0.0876383359, 0.1010643566, 0.2204378018, 0.6948141418", \
                        "0.0551760295, 0.0696679718, 0.0759803048, 0.0797650053, 0.0840590063, 0.0889325947, 0.0944775070, 0.1080053832, 0.2267834753, 0.6978040707");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0046453943, 0.0048948881, 0.0050865017, 0.0051478444, 0.0052182397, 0.0052047768, 0.0052081246, 0.0054593433, 0.0089819809, 0.0258022452", \
                        "0.0052853575, 0.0054631071, 0.0057671847, 0.0058278007, 0.0058957673, 0.0059732020, 0.0060639778, 0.0060810442, 0.0090814543, 0.0255028722", \
                        "0.0090336455, 0.0092195872, 0.0092984667, 0.0093434277, 0.0095793052, 0.0096366787, 0.0095142425, 0.0095031787, 0.0117546030, 0.0262874033", \
                        "0.0160482472, 0.0161848603, 0.0162355525, 0.0162613410, 0.0166097219, 0.0166347631, 0.0166564670, 0.0167296165, 0.0175310150, 0.0295378791", \
                        "0.0289544439, 0.0290985028, 0.0291536831, 0.0291856258, 0.0292177163, 0.0292541026, 0.0292938252, 0.0293943415, 0.0299896443, 0.0383640122", \
                        "0.0389957723, 0.0391483880, 0.0392074956, 0.0392409154, 0.0392761240, 0.0393131064, 0.0393539628, 0.0394484394, 0.0412955572, 0.0469885856", \
                        "0.0525675583, 0.0527339657, 0.0528000350, 0.0528364441, 0.0528743441, 0.0529149118, 0.0529572092, 0.0530516494, 0.0551039063, 0.0585923110", \
                        "0.0708650318, 0.0710649135, 0.0711413146, 0.0711828619, 0.0712266467, 0.0712722833, 0.0713191223, 0.0714185197, 0.0737163470, 0.0750670525", \
                        "0.0954677767, 0.0957301202, 0.0958278596, 0.0958807108, 0.0959351826, 0.0959905633, 0.0960466969, 0.0961595475, 0.0969341870, 0.1016901832");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0057517941, 0.0060481039, 0.0060263977, 0.0060949059, 0.0061758938, 0.0064149420, 0.0066923989, 0.0070460463, 0.0118993896, 0.0379330726", \
                        "0.0064427156, 0.0069185642, 0.0067255411, 0.0067931213, 0.0068711600, 0.0069635970, 0.0070763818, 0.0077357750, 0.0129436868, 0.0392476342", \
                        "0.0093374077, 0.0096048907, 0.0097004736, 0.0097537731, 0.0096141763, 0.0096801675, 0.0099601193, 0.0104041113, 0.0145840430, 0.0405944968", \
                        "0.0163839817, 0.0165268174, 0.0165730045, 0.0165923762, 0.0162742973, 0.0162924933, 0.0163209875, 0.0164435464, 0.0203713824, 0.0429604136", \
                        "0.0295471370, 0.0296959831, 0.0297519669, 0.0297840506, 0.0298169479, 0.0298541270, 0.0298953116, 0.0300018414, 0.0322827185, 0.0502938389", \
                        "0.0398202755, 0.0399747476, 0.0400339978, 0.0400672756, 0.0401021770, 0.0401390622, 0.0401794695, 0.0402746551, 0.0406965249, 0.0569129914", \
                        "0.0537441569, 0.0539067350, 0.0539715164, 0.0540071798, 0.0540443760, 0.0540838873, 0.0541249817, 0.0542167234, 0.0542119759, 0.0687304507", \
                        "0.0725838379, 0.0727695825, 0.0728415916, 0.0728812390, 0.0729231263, 0.0729668782, 0.0730117557, 0.0731063299, 0.0725215092, 0.0860463053", \
                        "0.0980274764, 0.0982612723, 0.0983481239, 0.0983960214, 0.0984458377, 0.0984972556, 0.0985498019, 0.0986558725, 0.0994202283, 0.1059627622");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0095915542, 0.0099669208, 0.0102039680, 0.0103431386, 0.0105002919, 0.0106770505, 0.0108782591, 0.0113646819, 0.0154363710, 0.0353297118", \
                        "0.0090487756, 0.0098069265, 0.0100427411, 0.0101823620, 0.0103394192, 0.0105169052, 0.0107183301, 0.0112067628, 0.0153070168, 0.0346106724", \
                        "0.0096036130, 0.0103634429, 0.0105948684, 0.0107319202, 0.0108861514, 0.0110601729, 0.0112583449, 0.0117389340, 0.0154482900, 0.0348713979", \
                        "0.0105315502, 0.0108511377, 0.0110666375, 0.0111940255, 0.0115626209, 0.0114992789, 0.0116819889, 0.0118997288, 0.0158932085, 0.0353191793", \
                        "0.0132853456, 0.0137760558, 0.0139799885, 0.0138040742, 0.0139377052, 0.0140888406, 0.0142603615, 0.0143834250, 0.0182898764, 0.0364114510", \
                        "0.0161786263, 0.0163786559, 0.0164584295, 0.0165126913, 0.0165818445, 0.0166697448, 0.0164415418, 0.0167432775, 0.0202455311, 0.0399726887", \
                        "0.0206918881, 0.0208941901, 0.0209809240, 0.0210350257, 0.0210983222, 0.0211729303, 0.0212613343, 0.0210586990, 0.0242113181, 0.0423972880", \
                        "0.0270935708, 0.0272499432, 0.0262435358, 0.0262827530, 0.0263296422, 0.0263857270, 0.0269768854, 0.0271581125, 0.0288995186, 0.0464441361", \
                        "0.0367983592, 0.0369279233, 0.0369774923, 0.0370093085, 0.0370470197, 0.0370930136, 0.0371483529, 0.0365118260, 0.0369132809, 0.0528707727");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0081030021, 0.0088071939, 0.0090475280, 0.0091923239, 0.0093577348, 0.0095458460, 0.0097628823, 0.0102979910, 0.0157341707, 0.0399150092", \
                        "0.0084201448, 0.0088034960, 0.0090421524, 0.0091861319, 0.0093500352, 0.0095379451, 0.0097529258, 0.0102842777, 0.0156969606, 0.0407025021", \
                        "0.0089645123, 0.0093261352, 0.0095616855, 0.0097042704, 0.0098672636, 0.0100534020, 0.0102678043, 0.0107956832, 0.0164564978, 0.0409532979", \
                        "0.0099183530, 0.0106706123, 0.0109129050, 0.0110594183, 0.0109997871, 0.0114166957, 0.0116336650, 0.0124274390, 0.0175640374, 0.0413740380", \
                        "0.0117684255, 0.0122380911, 0.0124478841, 0.0128147749, 0.0129627670, 0.0131312791, 0.0133237430, 0.0140682603, 0.0185706489, 0.0423215460", \
                        "0.0149950793, 0.0151580364, 0.0152667846, 0.0153450033, 0.0154432341, 0.0155642179, 0.0160222916, 0.0164148023, 0.0204808362, 0.0408357972", \
                        "0.0193780818, 0.0195797158, 0.0196827941, 0.0197493248, 0.0198283439, 0.0199223967, 0.0200335156, 0.0207239154, 0.0234343524, 0.0427752549", \
                        "0.0254813616, 0.0256452671, 0.0267797538, 0.0268368027, 0.0269051225, 0.0269864353, 0.0265367376, 0.0267841836, 0.0302204039, 0.0462065940", \
                        "0.0332055069, 0.0333377869, 0.0334028651, 0.0334459495, 0.0334982098, 0.0335610888, 0.0336367924, 0.0344812024, 0.0383393315, 0.0518991192");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0005772424, 0.0008124271, 0.0009713491, 0.0011205460, 0.0013095308, 0.0015144234, 0.0017923125, 0.0025350920, 0.0092011245, 0.0344828190", \
                        "0.0005795848, 0.0008121509, 0.0009717965, 0.0011210371, 0.0013083816, 0.0015150283, 0.0017613149, 0.0025356518, 0.0092006863, 0.0344807915", \
                        "0.0003624917, 0.0007661915, 0.0009588132, 0.0011027624, 0.0012961096, 0.0015074123, 0.0017880772, 0.0025345855, 0.0092012176, 0.0344826571", \
                        "0.0002768207, 0.0006630066, 0.0009126309, 0.0011268944, 0.0013210467, 0.0015516290, 0.0018245042, 0.0025164122, 0.0092010134, 0.0344845166", \
                        "0.0002677626, 0.0006000582, 0.0008366093, 0.0009922561, 0.0011987798, 0.0014255757, 0.0017194103, 0.0024947860, 0.0091943258, 0.0344859346", \
                        "0.0003101149, 0.0005570522, 0.0007786071, 0.0009353538, 0.0011221382, 0.0013688686, 0.0016675510, 0.0024545768, 0.0092001136, 0.0344853599", \
                        "0.0003840203, 0.0005052631, 0.0007148433, 0.0008530910, 0.0010405707, 0.0012668165, 0.0015635774, 0.0023053004, 0.0092048008, 0.0344744179", \
                        "0.0004992321, 0.0005213225, 0.0006531298, 0.0007660766, 0.0009354345, 0.0011547586, 0.0014240534, 0.0021669936, 0.0092127142, 0.0344733576", \
                        "0.0006691203, 0.0007216161, 0.0007408361, 0.0007685958, 0.0008824901, 0.0010232890, 0.0012813659, 0.0020145417, 0.0091943751, 0.0344761877");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0007162114, 0.0011809515, 0.0015621391, 0.0017279281, 0.0019293696, 0.0022215469, 0.0025089718, 0.0032436716, 0.0116114270, 0.0433876075", \
                        "0.0007191451, 0.0011806298, 0.0015625868, 0.0017283097, 0.0019289458, 0.0022221217, 0.0025700808, 0.0032434181, 0.0116117194, 0.0433836848", \
                        "0.0004986583, 0.0010869609, 0.0014829581, 0.0017006726, 0.0019100576, 0.0022090312, 0.0025023318, 0.0032414514, 0.0116110623, 0.0433875796", \
                        "0.0003974952, 0.0010322734, 0.0013299161, 0.0014360337, 0.0016769876, 0.0019644938, 0.0023043715, 0.0031708619, 0.0116100737, 0.0433863933", \
                        "0.0002901798, 0.0009437731, 0.0013049218, 0.0015391559, 0.0017684779, 0.0020883060, 0.0024012501, 0.0031789293, 0.0115571184, 0.0433882480", \
                        "0.0002500137, 0.0008349871, 0.0012245742, 0.0014621625, 0.0017422023, 0.0020212262, 0.0023435151, 0.0031403122, 0.0115597904, 0.0433851180", \
                        "0.0002683652, 0.0007239666, 0.0010762794, 0.0013446866, 0.0016313645, 0.0019712819, 0.0023104947, 0.0032173941, 0.0115655822, 0.0433559303", \
                        "0.0003238348, 0.0006160630, 0.0009348174, 0.0011855657, 0.0014710854, 0.0018157346, 0.0022229627, 0.0031822586, 0.0116099301, 0.0433284502", \
                        "0.0004282035, 0.0005704472, 0.0007841571, 0.0010147322, 0.0012568477, 0.0016561702, 0.0020135310, 0.0029986202, 0.0115892046, 0.0433288033");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0010773275, 0.0012870958, 0.0014951352, 0.0016259646, 0.0017558087, 0.0018502099, 0.0020891890, 0.0026832170, 0.0103617761, 0.0427309171", \
                        "0.0010773686, 0.0012869814, 0.0014947627, 0.0016258611, 0.0017551158, 0.0018505914, 0.0020899772, 0.0026857513, 0.0103651351, 0.0427456711", \
                        "0.0010774018, 0.0012870426, 0.0014944775, 0.0016252381, 0.0017548776, 0.0018497244, 0.0020883927, 0.0026852862, 0.0103616901, 0.0427438132", \
                        "0.0010771296, 0.0012845784, 0.0014911488, 0.0016224855, 0.0017516052, 0.0018468514, 0.0020862541, 0.0026828705, 0.0103635739, 0.0427367423", \
                        "0.0008697846, 0.0011832704, 0.0014044740, 0.0015443572, 0.0016828630, 0.0017906595, 0.0020367325, 0.0026476150, 0.0103515370, 0.0427387249", \
                        "0.0005752370, 0.0006678469, 0.0008650992, 0.0009865335, 0.0011877957, 0.0013901326, 0.0016652076, 0.0024401158, 0.0102603928, 0.0427211001", \
                        "0.0005927252, 0.0006816341, 0.0008519622, 0.0009551981, 0.0011122980, 0.0013137100, 0.0015592062, 0.0023021714, 0.0099258951, 0.0426556610", \
                        "0.0005656052, 0.0005977660, 0.0007143199, 0.0008508730, 0.0009854453, 0.0012029138, 0.0014260819, 0.0021306326, 0.0097121556, 0.0424039683", \
                        "0.0005580817, 0.0005003447, 0.0005273517, 0.0006284252, 0.0007827736, 0.0009845256, 0.0012023582, 0.0017957308, 0.0094550682, 0.0421577241");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018984000, 0.0026499800, 0.0031309100, 0.0036991100, 0.0043704400, 0.0051636000, 0.0072078800, 0.0273669000, 0.1039070000");
                    values ("0.0009080945, 0.0012308329, 0.0014563228, 0.0016312045, 0.0018803089, 0.0022802452, 0.0026040477, 0.0035061348, 0.0112548358, 0.0442160690", \
                        "0.0009081556, 0.0012304020, 0.0014566285, 0.0016304232, 0.0018814858, 0.0022809745, 0.0026040378, 0.0035075678, 0.0112571551, 0.0442270605", \
                        "0.0009081037, 0.0012305273, 0.0014566390, 0.0016305595, 0.0018800273, 0.0022788851, 0.0026027650, 0.0035072229, 0.0112589063, 0.0442280703", \
                        "0.0009080197, 0.0012286666, 0.0014543478, 0.0016284931, 0.0018784229, 0.0022781872, 0.0026013338, 0.0035056236, 0.0112591898, 0.0442244742", \
                        "0.0008812795, 0.0011642262, 0.0013995336, 0.0015790202, 0.0018323198, 0.0022345525, 0.0025627963, 0.0034744033, 0.0112491976, 0.0442225385", \
                        "0.0008436198, 0.0008923228, 0.0010724475, 0.0012861586, 0.0014995056, 0.0018345711, 0.0021930044, 0.0030236368, 0.0111650699, 0.0442082508", \
                        "0.0008294154, 0.0008985885, 0.0010552808, 0.0012501668, 0.0014702387, 0.0017445247, 0.0020677465, 0.0027588954, 0.0108562748, 0.0441584017", \
                        "0.0008373276, 0.0008342160, 0.0009989829, 0.0011066288, 0.0013439882, 0.0015757190, 0.0019367328, 0.0027113011, 0.0106546395, 0.0439552786", \
                        "0.0008087794, 0.0007182756, 0.0008939054, 0.0009832801, 0.0011341269, 0.0013632728, 0.0017155652, 0.0026719274, 0.0104359184, 0.0437269094");
                }
            }
        }
    }
