    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso0p_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:e3d7a89ea23f3d37406344f16779d8602211c8b6c589bbccecaff06fe22372ed */
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000000;
        cell_leakage_power : 0.0032237296;
        cell_footprint : "sky130_fd_sc_hd__inputiso0p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!SLEEP&A";
            value : 0.0068501690;
        }
        leakage_power () {
            when : "!SLEEP&!A";
            value : 0.0014508561;
        }
        leakage_power () {
            when : "SLEEP&A";
            value : 0.0023549898;
        }
        leakage_power () {
            when : "SLEEP&!A";
            value : 0.0022389035;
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
            capacitance : 0.0009246461;
            rise_capacitance : 0.0009697130;
            fall_capacitance : 0.0008795793;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0009730600;
            rise_capacitance : 0.0010370212;
            fall_capacitance : 0.0009090987;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(!SLEEP&A)";
            max_capacitance : 0.1038200000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.1026292194, 0.1228075557, 0.1443410381, 0.1605993393, 0.1825003162, 0.3897761375, 1.1690520454", \
                        "0.1122888458, 0.1324985931, 0.1540298937, 0.1702893830, 0.1921958884, 0.3994972187, 1.1787816008", \
                        "0.1405141973, 0.1606415074, 0.1820990343, 0.1983208253, 0.2202050062, 0.4276654200, 1.2071675770", \
                        "0.2209437165, 0.2429994200, 0.2654769491, 0.2821199426, 0.3043415986, 0.5125215760, 1.2923106123", \
                        "0.2879223833, 0.3125441273, 0.3364290556, 0.3536553634, 0.3763041170, 0.5852862545, 1.3654476035", \
                        "0.3276476793, 0.3545662895, 0.3796756771, 0.3974189975, 0.4204673759, 0.6297399936, 1.4102906214", \
                        "0.3700213437, 0.4003002864, 0.4273052028, 0.4458499040, 0.4695333085, 0.6793991855, 1.4602608784");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.1404360856, 0.1562991643, 0.1711920839, 0.1814716877, 0.1944202288, 0.3001247263, 0.6749920859", \
                        "0.1518941124, 0.1677397601, 0.1826407664, 0.1929291895, 0.2058824522, 0.3115997334, 0.6864482924", \
                        "0.1953092968, 0.2111075083, 0.2259666610, 0.2362414585, 0.2491996480, 0.3549501257, 0.7298171588", \
                        "0.3502999223, 0.3664925748, 0.3814701748, 0.3918083951, 0.4048354718, 0.5110123746, 0.8860394551", \
                        "0.5060467880, 0.5256677791, 0.5428364797, 0.5542592052, 0.5683520238, 0.6776919803, 1.0530094567", \
                        "0.6095217147, 0.6316147050, 0.6505447291, 0.6628579311, 0.6777904207, 0.7896309618, 1.1657876384", \
                        "0.7346145080, 0.7597071186, 0.7809334840, 0.7944976083, 0.8106300062, 0.9259631369, 1.3031704656");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0251849546, 0.0446070500, 0.0689931426, 0.0890368274, 0.1173686535, 0.4039272266, 1.4992817515", \
                        "0.0251806391, 0.0446045038, 0.0689911353, 0.0890369659, 0.1173637402, 0.4039310989, 1.4993101508", \
                        "0.0252329696, 0.0446709434, 0.0690536171, 0.0890841966, 0.1173965764, 0.4039261146, 1.4993121668", \
                        "0.0297985621, 0.0489736029, 0.0726750075, 0.0921982068, 0.1199739729, 0.4043167680, 1.4992796226", \
                        "0.0359481410, 0.0546156107, 0.0774461084, 0.0962806943, 0.1231989277, 0.4055679664, 1.4993072540", \
                        "0.0411334339, 0.0594880962, 0.0815417230, 0.0998066637, 0.1260567430, 0.4062359675, 1.4998211957", \
                        "0.0480305917, 0.0665809841, 0.0877062188, 0.1051604875, 0.1304340432, 0.4069990634, 1.5003858252");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0230861506, 0.0335096328, 0.0452319158, 0.0543310143, 0.0667853918, 0.1909719408, 0.6855597517", \
                        "0.0230854524, 0.0335083203, 0.0452362499, 0.0543331168, 0.0667768627, 0.1909910920, 0.6856267459", \
                        "0.0230837999, 0.0335253130, 0.0452675141, 0.0543682078, 0.0668144378, 0.1909974488, 0.6855859965", \
                        "0.0252478171, 0.0351814992, 0.0465378686, 0.0554254573, 0.0676710326, 0.1911835456, 0.6855901819", \
                        "0.0340745976, 0.0441629400, 0.0549195852, 0.0633187609, 0.0749626764, 0.1945695520, 0.6858609329", \
                        "0.0403243361, 0.0509125511, 0.0615163149, 0.0696238346, 0.0808335956, 0.1979579561, 0.6867058037", \
                        "0.0480917851, 0.0594658009, 0.0702461331, 0.0781364415, 0.0888775805, 0.2023109020, 0.6880918252");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0058093675, 0.0058675090, 0.0059497577, 0.0062999397, 0.0064799558, 0.0097744803, 0.0295920762", \
                        "0.0066594192, 0.0069478797, 0.0071280086, 0.0070913963, 0.0070957154, 0.0101269166, 0.0296204629", \
                        "0.0100435695, 0.0103032252, 0.0104451976, 0.0107212475, 0.0107795647, 0.0121772457, 0.0289984238", \
                        "0.0265314764, 0.0265917654, 0.0265929106, 0.0265635783, 0.0265038092, 0.0272603621, 0.0350384118", \
                        "0.0476703700, 0.0477243478, 0.0477316312, 0.0477056736, 0.0476407193, 0.0469297908, 0.0507087591", \
                        "0.0641580572, 0.0642133903, 0.0642319743, 0.0642134985, 0.0641549185, 0.0632667373, 0.0647019081", \
                        "0.0862812091, 0.0863579303, 0.0864036962, 0.0864008665, 0.0863566881, 0.0853577863, 0.0866246847");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0072622567, 0.0079415830, 0.0083722050, 0.0081569661, 0.0083380598, 0.0119584438, 0.0369487711", \
                        "0.0078969893, 0.0082511196, 0.0084844352, 0.0087970753, 0.0091618847, 0.0123313430, 0.0368353207", \
                        "0.0104150740, 0.0107688638, 0.0109822921, 0.0108728244, 0.0109910952, 0.0138337685, 0.0384990122", \
                        "0.0270458031, 0.0271692532, 0.0272378036, 0.0272596300, 0.0272702921, 0.0265747932, 0.0432811781", \
                        "0.0483484864, 0.0484382636, 0.0485031133, 0.0485248725, 0.0485275768, 0.0484872175, 0.0559472824", \
                        "0.0651244343, 0.0651872683, 0.0652507473, 0.0652758063, 0.0652816927, 0.0650595926, 0.0697849673", \
                        "0.0877912506, 0.0878365812, 0.0879010480, 0.0879325065, 0.0879464373, 0.0876058889, 0.0881691807");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0061355875, 0.0062877097, 0.0066434174, 0.0069007061, 0.0075144052, 0.0114060057, 0.0267303246", \
                        "0.0062762723, 0.0066642476, 0.0067761547, 0.0070319510, 0.0076485250, 0.0115151699, 0.0267745265", \
                        "0.0067859827, 0.0071720501, 0.0075318951, 0.0076423689, 0.0078286688, 0.0121228967, 0.0273704155", \
                        "0.0103189512, 0.0104294996, 0.0106003856, 0.0109813130, 0.0112215815, 0.0139160079, 0.0282582010", \
                        "0.0176606147, 0.0180662427, 0.0181439624, 0.0178625034, 0.0183287067, 0.0193446919, 0.0334118515", \
                        "0.0239210198, 0.0239792115, 0.0240424701, 0.0240973074, 0.0241812003, 0.0255486710, 0.0384750678", \
                        "0.0317578784, 0.0318399974, 0.0319105753, 0.0319620358, 0.0320324544, 0.0330541379, 0.0431987483");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0071668032, 0.0079799827, 0.0084557286, 0.0088005326, 0.0088625552, 0.0132120685, 0.0394978081", \
                        "0.0072913802, 0.0077630256, 0.0085819343, 0.0089252564, 0.0089793548, 0.0132998113, 0.0395564871", \
                        "0.0078053054, 0.0082754659, 0.0087227647, 0.0092385469, 0.0098877159, 0.0133784147, 0.0387793596", \
                        "0.0107399108, 0.0109347676, 0.0112243494, 0.0112406059, 0.0115674236, 0.0155904556, 0.0397912020", \
                        "0.0190118744, 0.0187066993, 0.0188279113, 0.0193373367, 0.0191305914, 0.0226686244, 0.0406337939", \
                        "0.0247575672, 0.0248253399, 0.0249074150, 0.0249925749, 0.0251346109, 0.0273353001, 0.0424960559", \
                        "0.0329952514, 0.0330748492, 0.0331388596, 0.0331974997, 0.0332994688, 0.0350839063, 0.0490276367");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0006682572, 0.0009622456, 0.0013980650, 0.0019170860, 0.0026230149, 0.0102425416, 0.0385101829", \
                        "0.0006699785, 0.0009631316, 0.0013984183, 0.0019169911, 0.0026232902, 0.0102435255, 0.0385123220", \
                        "0.0005842387, 0.0009256751, 0.0013918108, 0.0019141734, 0.0026220572, 0.0102434152, 0.0385125605", \
                        "0.0003472747, 0.0007421514, 0.0013550676, 0.0018432843, 0.0026680049, 0.0104206500, 0.0385114117", \
                        "0.0003001050, 0.0005851817, 0.0011664322, 0.0016927403, 0.0024593824, 0.0104054164, 0.0385009680", \
                        "0.0005285243, 0.0006043416, 0.0010899394, 0.0016480629, 0.0023604443, 0.0102031366, 0.0385072442", \
                        "0.0007938869, 0.0007454456, 0.0011029961, 0.0015115825, 0.0022935836, 0.0101503351, 0.0385113123");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0008946280, 0.0011787357, 0.0019184632, 0.0025005167, 0.0035196641, 0.0128453278, 0.0481688938", \
                        "0.0008963016, 0.0011792190, 0.0019189618, 0.0025010736, 0.0035202109, 0.0128458015, 0.0481698146", \
                        "0.0009135135, 0.0011846011, 0.0019146369, 0.0025001628, 0.0035198222, 0.0128464155, 0.0481718492", \
                        "0.0004820373, 0.0009242735, 0.0016536225, 0.0024029958, 0.0032859915, 0.0125554901, 0.0481718848", \
                        "0.0002898314, 0.0007609814, 0.0015883675, 0.0022865539, 0.0032923395, 0.0125393932, 0.0481788909", \
                        "0.0004039878, 0.0005606379, 0.0013776882, 0.0020211855, 0.0031425631, 0.0128107485, 0.0481724980", \
                        "0.0006152705, 0.0005843041, 0.0010302180, 0.0017755101, 0.0027663474, 0.0127526667, 0.0481807150");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0007676996, 0.0009558509, 0.0013880948, 0.0016569655, 0.0022415028, 0.0083800819, 0.0322029865", \
                        "0.0007672917, 0.0009554688, 0.0013868791, 0.0016570215, 0.0022417500, 0.0083826083, 0.0321948467", \
                        "0.0007676645, 0.0009517033, 0.0013570260, 0.0016547779, 0.0022403575, 0.0083801977, 0.0321986193", \
                        "0.0001728228, 0.0003778719, 0.0009526721, 0.0014075872, 0.0019952992, 0.0083525872, 0.0321980784", \
                        "0.0005502345, 0.0002477525, 0.0004397804, 0.0008634069, 0.0015193489, 0.0080892051, 0.0321647672", \
                        "0.0007462382, 0.0005523577, 0.0003721424, 0.0005983787, 0.0011598701, 0.0079163009, 0.0321059011", \
                        "0.0009839020, 0.0009560085, 0.0006463459, 0.0006914654, 0.0008851439, 0.0074490034, 0.0320795497");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0008307066, 0.0011466237, 0.0017134078, 0.0024497944, 0.0032056818, 0.0123257785, 0.0469301896", \
                        "0.0008301812, 0.0011462727, 0.0017129989, 0.0024502438, 0.0032048683, 0.0123298101, 0.0469243454", \
                        "0.0008308609, 0.0011428552, 0.0017462807, 0.0024468342, 0.0032035114, 0.0123275075, 0.0469236797", \
                        "0.0003708038, 0.0006898176, 0.0015190470, 0.0021808321, 0.0031684891, 0.0122851441, 0.0469187737", \
                        "0.0006857324, 0.0004496093, 0.0007326245, 0.0014784909, 0.0024854483, 0.0118699162, 0.0468769077", \
                        "0.0009388486, 0.0007507920, 0.0003859443, 0.0008797885, 0.0019702312, 0.0116711154, 0.0467666765", \
                        "0.0012522584, 0.0010928758, 0.0008129126, 0.0004811784, 0.0012039987, 0.0115334244, 0.0467317689");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.1628824778, 0.1835262365, 0.2050289309, 0.2212691706, 0.2431757221, 0.4505750849, 1.2301436091", \
                        "0.1731555599, 0.1938504532, 0.2153202256, 0.2315692436, 0.2534743278, 0.4608742113, 1.2403084799", \
                        "0.2169645313, 0.2371396696, 0.2586302014, 0.2748813316, 0.2968022668, 0.5042049557, 1.2839247269", \
                        "0.3510755651, 0.3713299173, 0.3928721921, 0.4091387297, 0.4310661467, 0.6386615725, 1.4182738323", \
                        "0.4721139898, 0.4924624455, 0.5140248688, 0.5303037280, 0.5522486425, 0.7600194307, 1.5397830655", \
                        "0.5528201564, 0.5732628619, 0.5948756706, 0.6111791887, 0.6331557259, 0.8409898568, 1.6208536899", \
                        "0.6507083774, 0.6713102325, 0.6930057769, 0.7093504559, 0.7313687676, 0.9393562104, 1.7192655821");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.1472007188, 0.1629048667, 0.1774764934, 0.1876335391, 0.2003090561, 0.3053366279, 0.6799721380", \
                        "0.1569673320, 0.1726057741, 0.1873767192, 0.1975478367, 0.2103606808, 0.3153919821, 0.6897405898", \
                        "0.1864178983, 0.2020358125, 0.2167594328, 0.2269290399, 0.2397513372, 0.3447901263, 0.7190261350", \
                        "0.2434456096, 0.2590819664, 0.2738111635, 0.2839844942, 0.2968174659, 0.4019477872, 0.7763759610", \
                        "0.2842249079, 0.2998531105, 0.3145638422, 0.3247390970, 0.3375775101, 0.4427630384, 0.8172267440", \
                        "0.3066871203, 0.3223218065, 0.3370353989, 0.3472162496, 0.3600661289, 0.4653197087, 0.8397692081", \
                        "0.3290385568, 0.3447004101, 0.3594289159, 0.3696229922, 0.3824922394, 0.4878436562, 0.8623205448");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0252750590, 0.0446939704, 0.0690635929, 0.0890896474, 0.1174040661, 0.4039325489, 1.4992970424", \
                        "0.0252765090, 0.0446922951, 0.0690662012, 0.0890920750, 0.1174045342, 0.4039322329, 1.4993116775", \
                        "0.0252738169, 0.0446966083, 0.0690692272, 0.0890973247, 0.1174077402, 0.4039351367, 1.4992945776", \
                        "0.0255976926, 0.0450444887, 0.0693949300, 0.0893772079, 0.1176256460, 0.4039438904, 1.4993177570", \
                        "0.0260636585, 0.0454477934, 0.0697541566, 0.0897160389, 0.1179415347, 0.4040691841, 1.4993150817", \
                        "0.0264594792, 0.0458057832, 0.0700762594, 0.0900233778, 0.1182182202, 0.4041272623, 1.4993236761", \
                        "0.0270672006, 0.0463299502, 0.0705265602, 0.0904376478, 0.1185959767, 0.4042036693, 1.4993314733");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0221005979, 0.0325068696, 0.0442530451, 0.0533769735, 0.0658602845, 0.1902148896, 0.6850113080", \
                        "0.0221008506, 0.0325036987, 0.0442492502, 0.0533777744, 0.0658610390, 0.1902125506, 0.6849793509", \
                        "0.0221013532, 0.0325142008, 0.0442644523, 0.0533855028, 0.0658562115, 0.1902052435, 0.6850204834", \
                        "0.0222833453, 0.0327080173, 0.0444599573, 0.0535804891, 0.0660505959, 0.1903005618, 0.6850220602", \
                        "0.0223746482, 0.0328170667, 0.0445787770, 0.0536993727, 0.0661570605, 0.1903465034, 0.6850196327", \
                        "0.0224765995, 0.0329260610, 0.0446863919, 0.0538062515, 0.0662570862, 0.1903712551, 0.6850223344", \
                        "0.0226673064, 0.0331101957, 0.0448666098, 0.0539675771, 0.0664218359, 0.1904626981, 0.6849666704");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0076200933, 0.0076806002, 0.0077635326, 0.0078504299, 0.0079719127, 0.0114480324, 0.0288401307", \
                        "0.0074147436, 0.0076610501, 0.0077988564, 0.0078884630, 0.0078698004, 0.0115040409, 0.0288494277", \
                        "0.0077349308, 0.0078072404, 0.0080914106, 0.0081750755, 0.0082907721, 0.0116599683, 0.0288282816", \
                        "0.0128696657, 0.0133571394, 0.0134783776, 0.0135274427, 0.0130295753, 0.0150356462, 0.0310415594", \
                        "0.0186063914, 0.0187636992, 0.0188450488, 0.0188758523, 0.0189042206, 0.0202618973, 0.0354130139", \
                        "0.0232129724, 0.0233335193, 0.0233855601, 0.0233963426, 0.0233978226, 0.0254374489, 0.0388115746", \
                        "0.0301702782, 0.0302522386, 0.0302722890, 0.0302608650, 0.0302313174, 0.0309745544, 0.0412782704");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0095975512, 0.0100456092, 0.0101872011, 0.0102907099, 0.0104191664, 0.0123288896, 0.0382903865", \
                        "0.0098612527, 0.0100965439, 0.0102792787, 0.0103819036, 0.0107453532, 0.0124078426, 0.0383516737", \
                        "0.0099987620, 0.0105112486, 0.0104591804, 0.0105555964, 0.0106742165, 0.0124865982, 0.0383511323", \
                        "0.0138366679, 0.0137144731, 0.0137672948, 0.0137797974, 0.0143345616, 0.0153924825, 0.0363922632", \
                        "0.0221307984, 0.0221738086, 0.0221466450, 0.0220998138, 0.0220259144, 0.0217536686, 0.0357856099", \
                        "0.0290808883, 0.0290891220, 0.0290263898, 0.0289523242, 0.0288397225, 0.0267244713, 0.0371841733", \
                        "0.0379930257, 0.0379660454, 0.0378705746, 0.0377728664, 0.0376272951, 0.0359372052, 0.0426711516");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0054200612, 0.0060010972, 0.0065590009, 0.0066418597, 0.0072689718, 0.0109848319, 0.0266093579", \
                        "0.0057061840, 0.0060587329, 0.0064118589, 0.0067865665, 0.0072673472, 0.0118574702, 0.0266411358", \
                        "0.0099045196, 0.0099395758, 0.0101752588, 0.0103526375, 0.0102080192, 0.0138754666, 0.0293919042", \
                        "0.0293487613, 0.0293750040, 0.0293970316, 0.0288274515, 0.0288627497, 0.0292023142, 0.0433299023", \
                        "0.0531292905, 0.0531029108, 0.0530723562, 0.0530507016, 0.0530274294, 0.0520300187, 0.0591159244", \
                        "0.0715811223, 0.0715386047, 0.0714896425, 0.0714542795, 0.0714108570, 0.0712147792, 0.0732403331", \
                        "0.0963016616, 0.0962493781, 0.0961876025, 0.0961425271, 0.0960847163, 0.0956884513, 0.0953701586");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0070413658, 0.0072036267, 0.0075797287, 0.0083219346, 0.0084429668, 0.0137681685, 0.0410225488", \
                        "0.0076433579, 0.0081393704, 0.0086243242, 0.0087679657, 0.0090282055, 0.0129261491, 0.0408125448", \
                        "0.0101108042, 0.0105579495, 0.0108055490, 0.0109957207, 0.0117605883, 0.0142707905, 0.0364235101", \
                        "0.0287616770, 0.0287899526, 0.0287978302, 0.0293745156, 0.0293797708, 0.0303941759, 0.0372487578", \
                        "0.0518143693, 0.0518067849, 0.0517793531, 0.0517535431, 0.0517177314, 0.0525171798, 0.0551578615", \
                        "0.0697012511, 0.0696830861, 0.0696432422, 0.0696080478, 0.0695582256, 0.0691392119, 0.0723712049", \
                        "0.0936830447, 0.0936593084, 0.0936113983, 0.0935697318, 0.0935101787, 0.0929476429, 0.0951370546");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0006519466, 0.0009513707, 0.0013933513, 0.0019143144, 0.0026218690, 0.0102427329, 0.0385108753", \
                        "0.0006519636, 0.0009513097, 0.0013930561, 0.0019144865, 0.0026217492, 0.0102431002, 0.0385154580", \
                        "0.0006528439, 0.0009509471, 0.0013931178, 0.0019144369, 0.0026217105, 0.0102424797, 0.0385105395", \
                        "0.0006323755, 0.0009236734, 0.0013896750, 0.0018836860, 0.0026254812, 0.0102433209, 0.0385144184", \
                        "0.0005989795, 0.0008842733, 0.0013820517, 0.0018816158, 0.0026708319, 0.0102408380, 0.0385125252", \
                        "0.0005544692, 0.0008674001, 0.0013785280, 0.0019165811, 0.0026755708, 0.0102383559, 0.0385079992", \
                        "0.0004943831, 0.0008302067, 0.0013752420, 0.0019206403, 0.0026400134, 0.0102386188, 0.0385108743");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0008749256, 0.0011649060, 0.0019116435, 0.0024964247, 0.0035170867, 0.0128456085, 0.0481691548", \
                        "0.0008747072, 0.0011653870, 0.0019116703, 0.0024966725, 0.0035167905, 0.0128458296, 0.0481730186", \
                        "0.0008756147, 0.0011648937, 0.0019114212, 0.0024958449, 0.0035165262, 0.0128454221, 0.0481693410", \
                        "0.0008553722, 0.0011760257, 0.0018986592, 0.0025455801, 0.0035052895, 0.0128450803, 0.0481727111", \
                        "0.0008220742, 0.0011711687, 0.0018849719, 0.0025379832, 0.0034153715, 0.0128386488, 0.0481694107", \
                        "0.0008036988, 0.0011466642, 0.0018748814, 0.0024713433, 0.0034115307, 0.0128339566, 0.0481647925", \
                        "0.0007554396, 0.0011371509, 0.0018621992, 0.0024654721, 0.0034941258, 0.0128268449, 0.0481701517");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0006774646, 0.0009643691, 0.0013895316, 0.0017750206, 0.0022981351, 0.0084429120, 0.0322059225", \
                        "0.0006774308, 0.0009646232, 0.0013892602, 0.0017748788, 0.0022983048, 0.0084424355, 0.0322051286", \
                        "0.0006773688, 0.0009639567, 0.0013889255, 0.0017747702, 0.0022980843, 0.0084417482, 0.0322100589", \
                        "0.0006770706, 0.0009597135, 0.0013839130, 0.0017690231, 0.0022936854, 0.0084373631, 0.0322026241", \
                        "0.0006693558, 0.0009515791, 0.0013783986, 0.0017652437, 0.0022904352, 0.0084334864, 0.0322087753", \
                        "0.0006462573, 0.0009415814, 0.0013704114, 0.0017593884, 0.0022857720, 0.0084291507, 0.0322099174", \
                        "0.0006229498, 0.0009199555, 0.0013544812, 0.0017465133, 0.0022759288, 0.0084263561, 0.0322030372");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018980100, 0.0036979600, 0.0051617100, 0.0072048600, 0.0273497000, 0.1038200000");
                    values ("0.0008515909, 0.0013146822, 0.0020174385, 0.0025860077, 0.0034827989, 0.0124300591, 0.0469438781", \
                        "0.0008516040, 0.0013145714, 0.0020173963, 0.0025849289, 0.0034829359, 0.0124316660, 0.0469315565", \
                        "0.0008514338, 0.0013139226, 0.0020163650, 0.0025850424, 0.0034827410, 0.0124297211, 0.0469445523", \
                        "0.0008513739, 0.0013088073, 0.0020107236, 0.0025782437, 0.0034772803, 0.0124248157, 0.0469402314", \
                        "0.0008428931, 0.0012995338, 0.0020033589, 0.0025728306, 0.0034717739, 0.0124185019, 0.0469423672", \
                        "0.0008493102, 0.0012872398, 0.0019931774, 0.0025649317, 0.0034652612, 0.0124127844, 0.0469459114", \
                        "0.0008216629, 0.0012607080, 0.0019727193, 0.0025490990, 0.0034510966, 0.0124064570, 0.0469322346");
                }
            }
        }
    }
