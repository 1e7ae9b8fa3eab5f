    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputisolatch_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:867a2cd65f6c8021f56b536d2f58e1615c6df514c8e8df6aba5033e9606deaaf */
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000000;
        cell_leakage_power : 0.0211271734;
        cell_footprint : "sky130_fd_sc_hd__inputisolatch";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "D&SLEEP_B&Q";
            value : 0.0164037489;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            value : 0.0258198863;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            value : 0.0257981423;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            value : 0.0164523061;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            value : 0.0258365902;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            value : 0.0164523669;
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
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0012449737;
            rise_capacitance : 0.0012977959;
            fall_capacitance : 0.0011921516;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                rise_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0003509012, 0.0559947689, 0.0302158299", \
                        "-0.1299639845, -0.0876913340, -0.1116492195", \
                        "-0.2845198867, -0.2544435010, -0.2792892871");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1239725684, 0.2639942698, 0.4737928925", \
                        "0.0435950096, 0.1756957103, 0.3797899512", \
                        "-0.0124867857, 0.0650863459, 0.2596443514");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.0063162221, -0.0393626594, -0.0027468936", \
                        "0.1366684758, 0.1019888341, 0.1382323670", \
                        "0.2951561441, 0.2703462198, 0.3077354181");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0917991515, -0.2258186278, -0.4169377454", \
                        "-0.0143404637, -0.1411840530, -0.3283600620", \
                        "0.0874074997, -0.0260345384, -0.2065987312");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1586040000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0594230063, 0.0737316320, 0.0906165306, 0.1224279259, 0.1853294067, 0.2380174796, 0.3133310799, 1.1133154486", \
                        "0.0653638846, 0.0796735928, 0.0965507612, 0.1283383027, 0.1912329388, 0.2439258929, 0.3192477068, 1.1193655949", \
                        "0.0844462677, 0.0990563385, 0.1159871815, 0.1476831363, 0.2105050429, 0.2632180333, 0.3385887158, 1.1387100030", \
                        "0.0986767232, 0.1142095748, 0.1315253452, 0.1634196197, 0.2262655124, 0.2789589574, 0.3543338804, 1.1546503293", \
                        "0.1105335573, 0.1282083578, 0.1464761562, 0.1787843278, 0.2415470084, 0.2942389498, 0.3696710204, 1.1700627952", \
                        "0.1115192023, 0.1326985796, 0.1533213081, 0.1869092904, 0.2497107701, 0.3022508741, 0.3775448839, 1.1780814971", \
                        "0.1034475247, 0.1267179295, 0.1492649175, 0.1842898090, 0.2473350519, 0.2997881690, 0.3749911744, 1.1754894336", \
                        "0.0857928386, 0.1113142766, 0.1362118087, 0.1735548528, 0.2372388493, 0.2896297305, 0.3647305210, 1.1650685760");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.1448513953, 0.1621358070, 0.1789589228, 0.2025220790, 0.2362040399, 0.2595543520, 0.2897857130, 0.5713563827", \
                        "0.1530672991, 0.1703398474, 0.1871606586, 0.2107345105, 0.2444273738, 0.2677858365, 0.2980291187, 0.5796305121", \
                        "0.1795300662, 0.1967801380, 0.2135758616, 0.2371164322, 0.2707982733, 0.2941521855, 0.3244144551, 0.6060805407", \
                        "0.2117661473, 0.2289631905, 0.2457382204, 0.2692671819, 0.3029539055, 0.3263205806, 0.3566024425, 0.6383247818", \
                        "0.2654886790, 0.2837093220, 0.3013332491, 0.3258620854, 0.3604430732, 0.3841448864, 0.4146422419, 0.6966131979", \
                        "0.3517553100, 0.3716347986, 0.3908288021, 0.4175389985, 0.4543514101, 0.4790900881, 0.5105462073, 0.7945462238", \
                        "0.4123027308, 0.4333824602, 0.4537185351, 0.4820332545, 0.5205895177, 0.5461276670, 0.5782922275, 0.8636226716", \
                        "0.4886534117, 0.5111553612, 0.5328765855, 0.5631954295, 0.6040222349, 0.6306083591, 0.6636986785, 0.9506864799");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0155950925, 0.0303317395, 0.0502393099, 0.0915315602, 0.1785621503, 0.2529544170, 0.3598660198, 1.4995141439", \
                        "0.0155968305, 0.0303339227, 0.0502423827, 0.0915364270, 0.1785614760, 0.2529531097, 0.3598675137, 1.4995143100", \
                        "0.0165595090, 0.0311134862, 0.0507405016, 0.0917416875, 0.1786050687, 0.2529690150, 0.3598697910, 1.4995108532", \
                        "0.0188741679, 0.0330441725, 0.0521805566, 0.0926054549, 0.1789286340, 0.2531326687, 0.3599325379, 1.4995177415", \
                        "0.0230998551, 0.0371600928, 0.0552375111, 0.0941544051, 0.1795040961, 0.2535089081, 0.3602167289, 1.4995239605", \
                        "0.0289574284, 0.0446513880, 0.0618162104, 0.0979689793, 0.1806687571, 0.2540098181, 0.3604985406, 1.4996943299", \
                        "0.0325599226, 0.0498165705, 0.0671184225, 0.1016329681, 0.1819706402, 0.2545928259, 0.3607099432, 1.4998448740", \
                        "0.0367879441, 0.0559613672, 0.0740615279, 0.1071110037, 0.1843025237, 0.2557218271, 0.3611732750, 1.5000015783");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0262559430, 0.0379155984, 0.0478191716, 0.0615597708, 0.0857880140, 0.1064003581, 0.1364214100, 0.4817695033", \
                        "0.0262571066, 0.0379160652, 0.0478252757, 0.0615700412, 0.0857894576, 0.1063936356, 0.1364116792, 0.4817395042", \
                        "0.0262585014, 0.0379190695, 0.0478432351, 0.0616032162, 0.0858156101, 0.1064094486, 0.1364306417, 0.4818277310", \
                        "0.0265490675, 0.0381190006, 0.0480248515, 0.0617666211, 0.0859096806, 0.1064829727, 0.1364729387, 0.4817657398", \
                        "0.0294359990, 0.0412862877, 0.0513220752, 0.0648914283, 0.0883173689, 0.1084045826, 0.1379169028, 0.4819292640", \
                        "0.0344549550, 0.0468944866, 0.0575076690, 0.0714589288, 0.0943956544, 0.1139778933, 0.1428657360, 0.4834432799", \
                        "0.0382723830, 0.0511240893, 0.0621380118, 0.0764116970, 0.0990476733, 0.1182241838, 0.1465683060, 0.4847707438", \
                        "0.0430029596, 0.0563917888, 0.0679329953, 0.0827292863, 0.1051084393, 0.1237979688, 0.1514787931, 0.4861087221");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0015737532, 0.0018359672, 0.0021818597, 0.0025397921, 0.0033949194, 0.0044408182, 0.0059263150, 0.0221958904", \
                        "0.0024033279, 0.0026729125, 0.0029697542, 0.0034598653, 0.0042384252, 0.0050236622, 0.0063802555, 0.0220864148", \
                        "0.0061508636, 0.0063089542, 0.0064845248, 0.0070832656, 0.0080286590, 0.0084175508, 0.0097043999, 0.0245242209", \
                        "0.0108942919, 0.0110475960, 0.0112279797, 0.0115309717, 0.0126612540, 0.0135738352, 0.0142806669, 0.0262991467", \
                        "0.0192779465, 0.0194638441, 0.0196525053, 0.0199431376, 0.0205337518, 0.0214821563, 0.0227766634, 0.0331259924", \
                        "0.0337981234, 0.0340858512, 0.0343185604, 0.0346267195, 0.0351595281, 0.0356300524, 0.0363563339, 0.0470171326", \
                        "0.0446907086, 0.0450412255, 0.0453114140, 0.0456405225, 0.0461413208, 0.0465728889, 0.0472427726, 0.0586134570", \
                        "0.0591162917, 0.0595361762, 0.0598470383, 0.0602085745, 0.0606743400, 0.0610515153, 0.0616522042, 0.0744675765");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0016244713, 0.0017871306, 0.0019264400, 0.0024523369, 0.0038384938, 0.0048739027, 0.0065327868, 0.0254158148", \
                        "0.0027293314, 0.0028663800, 0.0029972354, 0.0033064180, 0.0044821198, 0.0056416568, 0.0072639164, 0.0263818102", \
                        "0.0070501530, 0.0071695456, 0.0072829994, 0.0072113224, 0.0076643600, 0.0086927740, 0.0097329934, 0.0270554626", \
                        "0.0126031432, 0.0127283405, 0.0128510600, 0.0130418411, 0.0128966567, 0.0130984557, 0.0142174878, 0.0312010655", \
                        "0.0225311574, 0.0226956534, 0.0228338247, 0.0230209539, 0.0233525598, 0.0231851661, 0.0232616601, 0.0368099429", \
                        "0.0398180023, 0.0401016928, 0.0403143192, 0.0405574602, 0.0408476475, 0.0410981387, 0.0415172070, 0.0493330093", \
                        "0.0527647990, 0.0531242054, 0.0533967537, 0.0537035358, 0.0539890737, 0.0542065850, 0.0545697444, 0.0593403166", \
                        "0.0698570694, 0.0702945687, 0.0706292002, 0.0710276439, 0.0713245934, 0.0715020362, 0.0718066190, 0.0732206122");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0052943821, 0.0059612585, 0.0062490357, 0.0061823194, 0.0062548427, 0.0067691349, 0.0075408542, 0.0158347268", \
                        "0.0054132494, 0.0059746824, 0.0063920084, 0.0062000531, 0.0062741874, 0.0067898520, 0.0074149369, 0.0158471366", \
                        "0.0055295560, 0.0060915097, 0.0065198137, 0.0062061740, 0.0065349282, 0.0069359496, 0.0074194183, 0.0157985834", \
                        "0.0054494194, 0.0060615129, 0.0062042089, 0.0062855542, 0.0066102290, 0.0070024389, 0.0076149220, 0.0160805796", \
                        "0.0063609031, 0.0069058456, 0.0069597761, 0.0068403426, 0.0071855947, 0.0073502023, 0.0078642816, 0.0164509690", \
                        "0.0091312590, 0.0093524836, 0.0094226984, 0.0094560791, 0.0097098011, 0.0100990567, 0.0104382649, 0.0159023799", \
                        "0.0125833245, 0.0126010995, 0.0125463873, 0.0123168165, 0.0122410032, 0.0122903988, 0.0126725956, 0.0172090123", \
                        "0.0192315027, 0.0190301392, 0.0188044037, 0.0184010702, 0.0181076067, 0.0180073956, 0.0182955573, 0.0207100651");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0058705886, 0.0063263516, 0.0065019863, 0.0064425514, 0.0070843622, 0.0073544995, 0.0078410479, 0.0157273638", \
                        "0.0057494381, 0.0063262743, 0.0063804538, 0.0064517599, 0.0070967713, 0.0073669746, 0.0080150675, 0.0157377285", \
                        "0.0055810206, 0.0061483924, 0.0062193330, 0.0064158647, 0.0067700926, 0.0071788504, 0.0079731298, 0.0156661086", \
                        "0.0058881660, 0.0063167077, 0.0066479854, 0.0064618532, 0.0068013398, 0.0071987100, 0.0078115162, 0.0152781713", \
                        "0.0069831093, 0.0073024539, 0.0076077317, 0.0074376390, 0.0074671637, 0.0079240749, 0.0084491328, 0.0150077978", \
                        "0.0106552215, 0.0109216930, 0.0110109619, 0.0105188650, 0.0102571606, 0.0101907553, 0.0104657075, 0.0169709725", \
                        "0.0154422370, 0.0155292449, 0.0155106494, 0.0151441943, 0.0149135359, 0.0149245984, 0.0147311835, 0.0190659599", \
                        "0.0232904588, 0.0231354797, 0.0229533564, 0.0224458580, 0.0219844045, 0.0218431982, 0.0213274662, 0.0238493155");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0002839964, 0.0005592930, 0.0009435554, 0.0018315625, 0.0036099026, 0.0051607395, 0.0073700078, 0.0308464634", \
                        "0.0002834811, 0.0005588668, 0.0009434545, 0.0018309695, 0.0036097757, 0.0051611658, 0.0073701215, 0.0308448946", \
                        "0.0001774843, 0.0004842747, 0.0008805724, 0.0017749579, 0.0036038863, 0.0051588168, 0.0073695195, 0.0308442299", \
                        "0.0001839174, 0.0004769308, 0.0008577781, 0.0017884894, 0.0035876510, 0.0051480852, 0.0073602282, 0.0308452098", \
                        "0.0003505973, 0.0004473325, 0.0008285794, 0.0017318557, 0.0035724794, 0.0051397134, 0.0073591823, 0.0308452787", \
                        "0.0006593705, 0.0006347060, 0.0007838875, 0.0015371627, 0.0035543132, 0.0051051911, 0.0073531443, 0.0308347033", \
                        "0.0008400510, 0.0007964345, 0.0008146735, 0.0014084943, 0.0034580221, 0.0050470567, 0.0073215872, 0.0308374549", \
                        "0.0009779286, 0.0010138310, 0.0009543786, 0.0013070496, 0.0032925252, 0.0049347887, 0.0072529567, 0.0308350528");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0002690820, 0.0006124209, 0.0010915967, 0.0021115997, 0.0044830352, 0.0063993966, 0.0091343069, 0.0382156657", \
                        "0.0002682388, 0.0006116810, 0.0010912086, 0.0021109014, 0.0044828549, 0.0063999242, 0.0091345224, 0.0382148473", \
                        "0.0001998123, 0.0005486314, 0.0010593917, 0.0021300257, 0.0044765690, 0.0063974614, 0.0091335043, 0.0382148249", \
                        "0.0001944927, 0.0005042733, 0.0010340930, 0.0020575022, 0.0044539600, 0.0063804261, 0.0091208113, 0.0382141489", \
                        "0.0003127687, 0.0005022374, 0.0009283030, 0.0020082674, 0.0044435156, 0.0063732852, 0.0091179963, 0.0382175259", \
                        "0.0006049395, 0.0006097587, 0.0009172564, 0.0019728655, 0.0042660146, 0.0063448225, 0.0091187245, 0.0382001233", \
                        "0.0007664738, 0.0007749279, 0.0009984178, 0.0019295169, 0.0041809720, 0.0062891112, 0.0090877487, 0.0382029306", \
                        "0.0009334190, 0.0009927924, 0.0010983712, 0.0018529169, 0.0040298556, 0.0061791851, 0.0090191151, 0.0382001235");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0006492697, 0.0007627099, 0.0007451656, 0.0007546797, 0.0011238036, 0.0019474749, 0.0033222661, 0.0169703116", \
                        "0.0006489200, 0.0007625703, 0.0007451987, 0.0007537883, 0.0011219087, 0.0019471682, 0.0033229692, 0.0169675695", \
                        "0.0006479554, 0.0007610317, 0.0007433360, 0.0007535381, 0.0011207948, 0.0019472909, 0.0033213115, 0.0169695467", \
                        "0.0005456806, 0.0006939898, 0.0007262898, 0.0007359295, 0.0010505617, 0.0019211051, 0.0033049780, 0.0169664838", \
                        "0.0005567599, 0.0006400621, 0.0008336234, 0.0008538463, 0.0008384356, 0.0016325208, 0.0030310036, 0.0169408874", \
                        "0.0006233014, 0.0007544532, 0.0011784331, 0.0014336471, 0.0008390720, 0.0013978675, 0.0027457658, 0.0168436008", \
                        "0.0009372269, 0.0010717863, 0.0016127900, 0.0018908112, 0.0012078483, 0.0013734605, 0.0025343766, 0.0167930849", \
                        "0.0013119650, 0.0015506147, 0.0020485262, 0.0024083421, 0.0018710676, 0.0017806333, 0.0025026673, 0.0167346340");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0008381561, 0.0009193142, 0.0007079519, 0.0009077433, 0.0012424646, 0.0019954056, 0.0030283588, 0.0147084498", \
                        "0.0008375554, 0.0009190785, 0.0007076852, 0.0009065029, 0.0012429230, 0.0019948423, 0.0030299590, 0.0147074672", \
                        "0.0008361387, 0.0009177250, 0.0007063225, 0.0009055442, 0.0012402217, 0.0019944677, 0.0030272302, 0.0147118753", \
                        "0.0006967415, 0.0008232233, 0.0006724604, 0.0009185670, 0.0012703362, 0.0019741172, 0.0030158920, 0.0147125881", \
                        "0.0006596172, 0.0007012545, 0.0005822965, 0.0009316013, 0.0010056406, 0.0017797159, 0.0028949891, 0.0146917045", \
                        "0.0007187644, 0.0007446454, 0.0007202008, 0.0010854034, 0.0009668646, 0.0014816126, 0.0026622836, 0.0146065496", \
                        "0.0009493071, 0.0010611026, 0.0010693750, 0.0014814472, 0.0012358313, 0.0014362573, 0.0025576156, 0.0145747578", \
                        "0.0015011971, 0.0016455287, 0.0017874631, 0.0022882090, 0.0019571632, 0.0016397092, 0.0024744377, 0.0145313290");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0908606581, 0.1043822799, 0.1214844237, 0.1532643141, 0.2161126132, 0.2687893090, 0.3441320465, 1.1448782236", \
                        "0.0975028487, 0.1118279973, 0.1286779513, 0.1604550511, 0.2233016525, 0.2759828911, 0.3513081310, 1.1519388310", \
                        "0.1087852483, 0.1231422408, 0.1399868256, 0.1717904712, 0.2346466802, 0.2873323508, 0.3626635662, 1.1627424415", \
                        "0.1128715133, 0.1271356263, 0.1439990111, 0.1758220543, 0.2386815992, 0.2913676185, 0.3666967406, 1.1671300436", \
                        "0.1111037858, 0.1254082625, 0.1422909086, 0.1740960987, 0.2369592960, 0.2896421184, 0.3649675498, 1.1651953000", \
                        "0.0947646703, 0.1090528487, 0.1259133118, 0.1576913038, 0.2205552656, 0.2732406431, 0.3485646098, 1.1488181174", \
                        "0.0759177983, 0.0902141416, 0.1070758542, 0.1388524616, 0.2017155133, 0.2544038205, 0.3297273017, 1.1299063705", \
                        "0.0455558922, 0.0598667242, 0.0767345454, 0.1085133706, 0.1713762261, 0.2240651503, 0.2993922118, 1.0994620743");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.1373420967, 0.1546088732, 0.1713960258, 0.1949418577, 0.2284590831, 0.2517745006, 0.2819461729, 0.5633786731", \
                        "0.1435148172, 0.1607443530, 0.1773084119, 0.2010498747, 0.2346507313, 0.2579562843, 0.2881370511, 0.5695036682", \
                        "0.1545606246, 0.1718316895, 0.1885838295, 0.2121079259, 0.2457059497, 0.2690016503, 0.2992160447, 0.5806584133", \
                        "0.1591145679, 0.1763247274, 0.1930860354, 0.2166302326, 0.2502299203, 0.2735549781, 0.3037826386, 0.5854084119", \
                        "0.1589647319, 0.1761899017, 0.1929429395, 0.2164711112, 0.2501199502, 0.2734466035, 0.3036637988, 0.5852246522", \
                        "0.1475481755, 0.1647636383, 0.1815034680, 0.2050248544, 0.2386485308, 0.2619729327, 0.2921752650, 0.5737054252", \
                        "0.1334651279, 0.1506924997, 0.1674379744, 0.1909698143, 0.2246129895, 0.2479445467, 0.2781577383, 0.5597012450", \
                        "0.1100787574, 0.1273398676, 0.1441107013, 0.1676785537, 0.2013642311, 0.2247179359, 0.2549533425, 0.5365074568");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0156335114, 0.0303259756, 0.0502477714, 0.0915681596, 0.1785716726, 0.2529546922, 0.3598655105, 1.4995020060", \
                        "0.0156307603, 0.0303227822, 0.0502487635, 0.0915674868, 0.1785699301, 0.2529554558, 0.3598647375, 1.4995055276", \
                        "0.0156247939, 0.0303232359, 0.0502490501, 0.0915693980, 0.1785706696, 0.2529568989, 0.3598657615, 1.4995099903", \
                        "0.0156331527, 0.0303232254, 0.0502506115, 0.0915677754, 0.1785727953, 0.2529563613, 0.3598682275, 1.4995138342", \
                        "0.0156454355, 0.0303310989, 0.0502529298, 0.0915682483, 0.1785702614, 0.2529547690, 0.3598625922, 1.4995131850", \
                        "0.0156731011, 0.0303473028, 0.0502655699, 0.0915721710, 0.1785683354, 0.2529526249, 0.3598679764, 1.4995114800", \
                        "0.0156971947, 0.0303626845, 0.0502762477, 0.0915840814, 0.1785722912, 0.2529555041, 0.3598644173, 1.4995085054", \
                        "0.0157236189, 0.0303922791, 0.0503023826, 0.0916009491, 0.1785774036, 0.2529570009, 0.3598653112, 1.4995041918");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0262753227, 0.0378227512, 0.0477433990, 0.0615303173, 0.0857935961, 0.1063958456, 0.1364048862, 0.4817822491", \
                        "0.0262748339, 0.0378235090, 0.0477433090, 0.0615275739, 0.0857832724, 0.1063895816, 0.1364061182, 0.4817821015", \
                        "0.0262722690, 0.0378223612, 0.0477450600, 0.0615343201, 0.0857793151, 0.1064005480, 0.1364094922, 0.4818165786", \
                        "0.0263423904, 0.0379005190, 0.0478329536, 0.0616120191, 0.0858419958, 0.1064359908, 0.1364435664, 0.4818079772", \
                        "0.0263352230, 0.0378926593, 0.0478264954, 0.0616167862, 0.0858659939, 0.1064594856, 0.1364741206, 0.4818399149", \
                        "0.0263663941, 0.0379319418, 0.0478804463, 0.0616822202, 0.0859066604, 0.1064851029, 0.1365037851, 0.4818336666", \
                        "0.0264386749, 0.0380149660, 0.0479715570, 0.0617730554, 0.0859754228, 0.1065426471, 0.1365449083, 0.4818560907", \
                        "0.0265856440, 0.0381811658, 0.0481564888, 0.0619488754, 0.0861069408, 0.1066547832, 0.1366195599, 0.4818098405");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0019889138, 0.0021805885, 0.0023005856, 0.0027875556, 0.0038700405, 0.0047771869, 0.0061301528, 0.0221297014", \
                        "0.0024794321, 0.0027468092, 0.0029099346, 0.0034082849, 0.0044907114, 0.0053570209, 0.0066820717, 0.0223618195", \
                        "0.0067504219, 0.0071094287, 0.0069067017, 0.0071135586, 0.0075627550, 0.0083568943, 0.0094524179, 0.0246215718", \
                        "0.0115675253, 0.0118160114, 0.0119017734, 0.0120522992, 0.0120238497, 0.0122699164, 0.0133142731, 0.0267167154", \
                        "0.0200079027, 0.0204393527, 0.0204967482, 0.0206033198, 0.0205291119, 0.0208682349, 0.0214649280, 0.0322618384", \
                        "0.0350222225, 0.0357269705, 0.0357714989, 0.0358744323, 0.0354530288, 0.0357074315, 0.0361401186, 0.0440119362", \
                        "0.0465175394, 0.0474418199, 0.0474878668, 0.0475865507, 0.0469246752, 0.0471503241, 0.0475259312, 0.0548957852", \
                        "0.0619368582, 0.0619735514, 0.0631992608, 0.0632944461, 0.0635103661, 0.0625266129, 0.0628580520, 0.0690505073");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0025505913, 0.0027443560, 0.0025651218, 0.0028989035, 0.0039633515, 0.0051156754, 0.0068800942, 0.0261699247", \
                        "0.0032248184, 0.0032613344, 0.0034347067, 0.0036406157, 0.0044847178, 0.0055222938, 0.0071624472, 0.0263237705", \
                        "0.0081384827, 0.0078926884, 0.0083633425, 0.0086307641, 0.0094932566, 0.0099406298, 0.0110400391, 0.0273989274", \
                        "0.0140316518, 0.0138386860, 0.0139706171, 0.0141854197, 0.0153786070, 0.0162994272, 0.0168010269, 0.0311056365", \
                        "0.0245413815, 0.0241094455, 0.0242117345, 0.0244033646, 0.0254066241, 0.0258565051, 0.0265652383, 0.0387597773", \
                        "0.0430289089, 0.0422078336, 0.0423114240, 0.0425039248, 0.0438583484, 0.0442571047, 0.0448681018, 0.0550900152", \
                        "0.0571281561, 0.0560109287, 0.0561155626, 0.0563063354, 0.0579458900, 0.0583288063, 0.0589071660, 0.0670284053", \
                        "0.0759746343, 0.0760617582, 0.0745651891, 0.0747548272, 0.0751666261, 0.0771547688, 0.0777098132, 0.0851662592");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0051594023, 0.0056722482, 0.0061693064, 0.0058588840, 0.0062362587, 0.0065985906, 0.0072157863, 0.0159057889", \
                        "0.0052702288, 0.0057553871, 0.0060966585, 0.0059178228, 0.0062720676, 0.0066341249, 0.0072215861, 0.0159532485", \
                        "0.0083320459, 0.0087031585, 0.0090497568, 0.0088991977, 0.0092050516, 0.0092729726, 0.0095245443, 0.0173086820", \
                        "0.0127202486, 0.0129644515, 0.0130651156, 0.0128998098, 0.0129463074, 0.0131085387, 0.0133894158, 0.0188822236", \
                        "0.0205961627, 0.0207665988, 0.0208146931, 0.0206556615, 0.0206453806, 0.0207171864, 0.0212580969, 0.0248804928", \
                        "0.0360385863, 0.0361381295, 0.0361469143, 0.0359833552, 0.0352548544, 0.0359460975, 0.0360111241, 0.0366379006", \
                        "0.0476497842, 0.0477176055, 0.0477047326, 0.0466421421, 0.0465643987, 0.0465645003, 0.0465964089, 0.0498522142", \
                        "0.0620990861, 0.0621351552, 0.0620992178, 0.0619120540, 0.0618093801, 0.0617898256, 0.0617936561, 0.0651503270");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0065939545, 0.0071553782, 0.0070199142, 0.0072516380, 0.0074007309, 0.0077549486, 0.0083991313, 0.0158576247", \
                        "0.0072500075, 0.0078032868, 0.0077731355, 0.0078793191, 0.0080101772, 0.0084131818, 0.0090449581, 0.0160623352", \
                        "0.0104425231, 0.0108638067, 0.0107763059, 0.0106961102, 0.0107091228, 0.0112277472, 0.0119534287, 0.0178926950", \
                        "0.0157915154, 0.0161340807, 0.0162432601, 0.0161707100, 0.0163524808, 0.0165935006, 0.0169733488, 0.0226556266", \
                        "0.0264735864, 0.0267494589, 0.0268426396, 0.0267880444, 0.0269084027, 0.0270859364, 0.0267981170, 0.0312054606", \
                        "0.0441215045, 0.0443398750, 0.0444097396, 0.0443551523, 0.0453976761, 0.0445773742, 0.0448018640, 0.0502752246", \
                        "0.0580709670, 0.0582644295, 0.0583205748, 0.0595110879, 0.0595789197, 0.0597010311, 0.0599041173, 0.0603147144", \
                        "0.0784086350, 0.0785783259, 0.0786169709, 0.0785365207, 0.0785788625, 0.0786833517, 0.0788632212, 0.0781538849");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0002871024, 0.0005576932, 0.0009444642, 0.0018314478, 0.0036087267, 0.0051602681, 0.0073706637, 0.0308450685", \
                        "0.0002811083, 0.0005578528, 0.0009446462, 0.0018317169, 0.0036093816, 0.0051603879, 0.0073709511, 0.0308442273", \
                        "0.0002819116, 0.0005591037, 0.0009442843, 0.0018316522, 0.0036087961, 0.0051605338, 0.0073704445, 0.0308481408", \
                        "0.0002872909, 0.0005575289, 0.0009440834, 0.0018311202, 0.0036085838, 0.0051607404, 0.0073705890, 0.0308468541", \
                        "0.0002802337, 0.0005577178, 0.0009443334, 0.0018318376, 0.0036087743, 0.0051604420, 0.0073704524, 0.0308442877", \
                        "0.0002793985, 0.0005569286, 0.0009438464, 0.0018312102, 0.0036091204, 0.0051613077, 0.0073703783, 0.0308462553", \
                        "0.0002843109, 0.0005567435, 0.0009442288, 0.0018308156, 0.0036085881, 0.0051608394, 0.0073705710, 0.0308458677", \
                        "0.0002827093, 0.0005562406, 0.0009436886, 0.0018303832, 0.0036087011, 0.0051604011, 0.0073699884, 0.0308451781");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0002609808, 0.0006100771, 0.0010928834, 0.0021115768, 0.0044819251, 0.0063991175, 0.0091345233, 0.0382158208", \
                        "0.0002656197, 0.0006100781, 0.0010920815, 0.0021115090, 0.0044827441, 0.0063993586, 0.0091349603, 0.0382154436", \
                        "0.0002663022, 0.0006111135, 0.0010920026, 0.0021118375, 0.0044823590, 0.0063994484, 0.0091344514, 0.0382176390", \
                        "0.0002607553, 0.0006103349, 0.0010925266, 0.0021110972, 0.0044821952, 0.0063994336, 0.0091349788, 0.0382171324", \
                        "0.0002651755, 0.0006100183, 0.0010922255, 0.0021115045, 0.0044822640, 0.0063992365, 0.0091344307, 0.0382163037", \
                        "0.0002639432, 0.0006091962, 0.0010918304, 0.0021108745, 0.0044824469, 0.0063997023, 0.0091344663, 0.0382145712", \
                        "0.0002581343, 0.0006090340, 0.0010928494, 0.0021107335, 0.0044823654, 0.0063999259, 0.0091346575, 0.0382156519", \
                        "0.0002572522, 0.0006088459, 0.0010918993, 0.0021105102, 0.0044822462, 0.0063995302, 0.0091346244, 0.0382180437");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0006307821, 0.0007580817, 0.0007507171, 0.0007623064, 0.0011223964, 0.0019466517, 0.0033222427, 0.0169690780", \
                        "0.0006310100, 0.0007581002, 0.0007509639, 0.0007618106, 0.0011236532, 0.0019468921, 0.0033222612, 0.0169660088", \
                        "0.0006313888, 0.0007582741, 0.0007502705, 0.0007625274, 0.0011231332, 0.0019475878, 0.0033216519, 0.0169623887", \
                        "0.0006328815, 0.0007584833, 0.0007537296, 0.0007653488, 0.0010961441, 0.0019414199, 0.0033176298, 0.0169702951", \
                        "0.0006319632, 0.0007578188, 0.0007520916, 0.0007504449, 0.0011201708, 0.0019440998, 0.0033180114, 0.0169711210", \
                        "0.0006393248, 0.0007686503, 0.0007692876, 0.0007539137, 0.0010988346, 0.0019441550, 0.0033180343, 0.0169589474", \
                        "0.0006243043, 0.0007664180, 0.0007777381, 0.0007773656, 0.0011002988, 0.0019836083, 0.0032453380, 0.0169641580", \
                        "0.0006266957, 0.0007755180, 0.0008100271, 0.0008108687, 0.0010975970, 0.0019383231, 0.0032419972, 0.0169666012");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0021101100, 0.0043348500, 0.0089051700, 0.0182941000, 0.0262207000, 0.0375818000, 0.1586040000");
                    values ("0.0008007731, 0.0008819679, 0.0006924595, 0.0008785084, 0.0012433326, 0.0019951222, 0.0030303001, 0.0147167975", \
                        "0.0008007913, 0.0008821517, 0.0006924411, 0.0008788524, 0.0012434721, 0.0019940718, 0.0030289625, 0.0147136597", \
                        "0.0008013724, 0.0008823036, 0.0006926326, 0.0008784888, 0.0012430401, 0.0019951011, 0.0030272919, 0.0147100202", \
                        "0.0008023514, 0.0008787476, 0.0006881692, 0.0008806645, 0.0012635882, 0.0019880308, 0.0030248113, 0.0147095349", \
                        "0.0008010852, 0.0008819404, 0.0006934808, 0.0009012076, 0.0012404738, 0.0019920460, 0.0030262337, 0.0147156022", \
                        "0.0007746756, 0.0008553740, 0.0006834844, 0.0009086131, 0.0012670809, 0.0019899853, 0.0030255009, 0.0147034064", \
                        "0.0007797890, 0.0008463834, 0.0006899234, 0.0009052222, 0.0012687199, 0.0019486779, 0.0030785020, 0.0147115851", \
                        "0.0007431110, 0.0008148501, 0.0006862274, 0.0009103275, 0.0012670767, 0.0019791731, 0.0030735789, 0.0147128500");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0012171251;
            rise_capacitance : 0.0012728636;
            fall_capacitance : 0.0011613867;
            clock : "true";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "min_pulse_width";
                rise_constraint ("igrav_pulse") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1156437074, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
