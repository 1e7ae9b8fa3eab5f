    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputisolatch_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:f4e498434963d916339fbc5b809040554688a853cab5afa208e25fefbebaefa5 */
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000000;
        cell_leakage_power : 0.0079569532;
        cell_footprint : "sky130_fd_sc_hd__inputisolatch";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "D&SLEEP_B&Q";
            value : 0.0119888738;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            value : 0.0040791995;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            value : 0.0038519854;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            value : 0.0116206170;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            value : 0.0045452878;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            value : 0.0116557555;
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
            capacitance : 0.0011509866;
            rise_capacitance : 0.0011898091;
            fall_capacitance : 0.0011121642;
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
                    values ("0.0360952481, 0.1933645983, 0.3952821264", \
                        "-0.1600197340, -0.0128983562, 0.1845152858", \
                        "-0.3752969110, -0.2455264628, -0.0592074633");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.2748492480, 0.4523374408, 0.7428128672", \
                        "0.1643204820, 0.3306638086, 0.6133643192", \
                        "0.1643846425, 0.2810547942, 0.5067984187");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0130894856, -0.1676727986, -0.3535043407", \
                        "0.1785294793, 0.0365453425, -0.1444032672", \
                        "0.3992820520, 0.2681904440, 0.0986791056");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.2222317118, -0.3990745084, -0.6720687846", \
                        "-0.1119079145, -0.2841082543, -0.5483433667", \
                        "-0.0410961606, -0.1887082190, -0.4322692395");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1038090000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.1681095634, 0.1948659570, 0.2654440436, 0.4769047835, 1.2573262165", \
                        "0.1771699995, 0.2039555285, 0.2745293930, 0.4860010943, 1.2664090980", \
                        "0.2053081694, 0.2320920867, 0.3026231875, 0.5140878363, 1.2945359883", \
                        "0.2997931019, 0.3277526739, 0.3992781148, 0.6108755449, 1.3916271788", \
                        "0.3896538694, 0.4202973992, 0.4955208268, 0.7088720094, 1.4898094115", \
                        "0.5156693363, 0.5514081770, 0.6332027247, 0.8492495855, 1.6308516872");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.3379086462, 0.3714672517, 0.4415261096, 0.5813471431, 0.9715981604", \
                        "0.3488829931, 0.3824351157, 0.4524919419, 0.5923251176, 0.9826059169", \
                        "0.3823638272, 0.4159094922, 0.4859880643, 0.6259444293, 1.0164652167", \
                        "0.4889242385, 0.5223776383, 0.5922726957, 0.7321128516, 1.1228648936", \
                        "0.6122306117, 0.6469865097, 0.7181438451, 0.8585679099, 1.2494759341", \
                        "0.8023414185, 0.8414171743, 0.9199277959, 1.0677250076, 1.4628714997");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0349267485, 0.0577964294, 0.1292496744, 0.4062184027, 1.5000915993", \
                        "0.0349270420, 0.0578045636, 0.1292487598, 0.4062194100, 1.5000667168", \
                        "0.0349258139, 0.0578069070, 0.1292708092, 0.4062126695, 1.5000892222", \
                        "0.0376284644, 0.0603929691, 0.1306507189, 0.4063631099, 1.5000811639", \
                        "0.0427567645, 0.0661370879, 0.1355250975, 0.4078035698, 1.5001400728", \
                        "0.0528344929, 0.0769410928, 0.1441192059, 0.4103904942, 1.5008427700");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0524797310, 0.0731339735, 0.1115181241, 0.2271703292, 0.6965760646", \
                        "0.0524816776, 0.0731357273, 0.1115033749, 0.2271532488, 0.6965592964", \
                        "0.0524954550, 0.0731441557, 0.1115294835, 0.2271754772, 0.6965711716", \
                        "0.0525357697, 0.0731971641, 0.1116740755, 0.2272384902, 0.6965629753", \
                        "0.0563225127, 0.0769390552, 0.1140808248, 0.2280802949, 0.6967402333", \
                        "0.0657768490, 0.0882541852, 0.1260607342, 0.2375950498, 0.6999305762");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0077037243, 0.0086092843, 0.0098715576, 0.0139911839, 0.0323885015", \
                        "0.0081148045, 0.0089827187, 0.0106139924, 0.0152669003, 0.0334932267", \
                        "0.0115425343, 0.0124905885, 0.0139547673, 0.0185363648, 0.0362814639", \
                        "0.0271470389, 0.0275223986, 0.0284214842, 0.0322980677, 0.0474263141", \
                        "0.0471641494, 0.0475411961, 0.0484049205, 0.0511919675, 0.0660275365", \
                        "0.0847057957, 0.0851305025, 0.0860176491, 0.0886052110, 0.1067295711");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0075348792, 0.0080328365, 0.0094733126, 0.0134064578, 0.0392439515", \
                        "0.0089365706, 0.0094356613, 0.0105521989, 0.0138629516, 0.0388990321", \
                        "0.0128573543, 0.0132692935, 0.0145555054, 0.0172289264, 0.0402494284", \
                        "0.0299239128, 0.0302122648, 0.0309365604, 0.0325258532, 0.0505499182", \
                        "0.0545290829, 0.0548336730, 0.0555019738, 0.0571039955, 0.0684372209", \
                        "0.0986207144, 0.0989712950, 0.0997155374, 0.1011992168, 0.1030786787");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0152442516, 0.0163752308, 0.0175924148, 0.0211582692, 0.0393778551", \
                        "0.0152590765, 0.0163894145, 0.0176060556, 0.0211762425, 0.0394046608", \
                        "0.0152447456, 0.0166840182, 0.0175888970, 0.0204061327, 0.0393989833", \
                        "0.0158624519, 0.0169552636, 0.0178591804, 0.0210765054, 0.0399410961", \
                        "0.0175351763, 0.0185807955, 0.0196991968, 0.0220107339, 0.0394520695", \
                        "0.0238242638, 0.0255754652, 0.0250497047, 0.0271447654, 0.0406563345");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0174702661, 0.0193696743, 0.0196403104, 0.0235584141, 0.0406894130", \
                        "0.0174771886, 0.0193757436, 0.0196530987, 0.0235763418, 0.0407129151", \
                        "0.0173911437, 0.0188829548, 0.0196012791, 0.0245804740, 0.0406660954", \
                        "0.0163569749, 0.0181248212, 0.0188789194, 0.0231392880, 0.0394156739", \
                        "0.0190511196, 0.0201912751, 0.0196254665, 0.0238295915, 0.0403213446", \
                        "0.0268613314, 0.0267822643, 0.0272231296, 0.0293293985, 0.0450411685");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0010596737, 0.0016562129, 0.0028150281, 0.0103792485, 0.0385847612", \
                        "0.0010601774, 0.0016553699, 0.0028148180, 0.0103789212, 0.0385786967", \
                        "0.0010578652, 0.0016537423, 0.0028115584, 0.0103796562, 0.0385827371", \
                        "0.0006435302, 0.0011044282, 0.0025008152, 0.0103362517, 0.0385782378", \
                        "0.0006214603, 0.0010460927, 0.0023911277, 0.0100629347, 0.0385668008", \
                        "0.0006602157, 0.0010199953, 0.0021943595, 0.0101343706, 0.0385257812");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0010995593, 0.0015517118, 0.0034660466, 0.0125165934, 0.0482376200", \
                        "0.0011004887, 0.0015520174, 0.0034650189, 0.0125177351, 0.0482324378", \
                        "0.0010994923, 0.0015510706, 0.0034629418, 0.0125163936, 0.0482368222", \
                        "0.0005966514, 0.0010863977, 0.0031349810, 0.0124751848, 0.0482354714", \
                        "0.0005550071, 0.0010773612, 0.0029466943, 0.0126237421, 0.0482212929", \
                        "0.0005523242, 0.0009896277, 0.0027285285, 0.0122427610, 0.0481492989");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0022142103, 0.0025934664, 0.0021113350, 0.0083966879, 0.0386365354", \
                        "0.0022139253, 0.0025926671, 0.0021113143, 0.0083975958, 0.0386397977", \
                        "0.0022131708, 0.0025903327, 0.0021107604, 0.0083983196, 0.0386398661", \
                        "0.0022077724, 0.0025767483, 0.0021035388, 0.0083909056, 0.0386372662", \
                        "0.0019888536, 0.0022735788, 0.0018249899, 0.0081589267, 0.0385911952", \
                        "0.0021734226, 0.0025957850, 0.0023804794, 0.0075569753, 0.0381774949");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0031420847, 0.0027514734, 0.0025943825, 0.0084511354, 0.0343310551", \
                        "0.0031415669, 0.0027507649, 0.0025944929, 0.0084501196, 0.0343337810", \
                        "0.0031393181, 0.0027489718, 0.0025936348, 0.0084538545, 0.0343344197", \
                        "0.0031297733, 0.0027366068, 0.0025863617, 0.0084450973, 0.0343345698", \
                        "0.0027563072, 0.0022454187, 0.0022790047, 0.0082446925, 0.0342917378", \
                        "0.0030321958, 0.0022163470, 0.0021722041, 0.0074137654, 0.0339379751");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.2410466796, 0.2679780538, 0.3383320169, 0.5497213834, 1.3302170888", \
                        "0.2514779309, 0.2784292085, 0.3485578937, 0.5599376283, 1.3409891187", \
                        "0.2860121495, 0.3128011790, 0.3833261023, 0.5947594460, 1.3755842501", \
                        "0.3611073167, 0.3878928651, 0.4584829052, 0.6699337126, 1.4507116762", \
                        "0.4182426779, 0.4450107386, 0.5155340258, 0.7269677324, 1.5076635147", \
                        "0.4874818046, 0.5142447317, 0.5847533882, 0.7961954473, 1.5768096504");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.3415667504, 0.3750599443, 0.4448567134, 0.5833421241, 0.9733454474", \
                        "0.3516265168, 0.3851099398, 0.4549089335, 0.5937171742, 0.9834934564", \
                        "0.3851442035, 0.4186014239, 0.4883652688, 0.6275717634, 1.0170778604", \
                        "0.4621739597, 0.4956149392, 0.5653699570, 0.7046695482, 1.0943303912", \
                        "0.5226022976, 0.5561114296, 0.6259332407, 0.7652402726, 1.1548815833", \
                        "0.6004526247, 0.6339632322, 0.7037335540, 0.8430253962, 1.2327127591");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0349376739, 0.0577461556, 0.1292932825, 0.4062217845, 1.5000861131", \
                        "0.0349360964, 0.0577543672, 0.1292939260, 0.4062306399, 1.5000763794", \
                        "0.0349370755, 0.0577551639, 0.1292971145, 0.4062240206, 1.5000880740", \
                        "0.0349304613, 0.0577409977, 0.1292925996, 0.4062333487, 1.5000888980", \
                        "0.0349281088, 0.0577394491, 0.1292938602, 0.4062208742, 1.5000698599", \
                        "0.0349482025, 0.0577398596, 0.1292878686, 0.4062163538, 1.5000959392");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0528404824, 0.0732365141, 0.1115259326, 0.2271782184, 0.6965873149", \
                        "0.0528410435, 0.0732367495, 0.1115269785, 0.2271607499, 0.6965406370", \
                        "0.0528411442, 0.0732338238, 0.1115444696, 0.2271831585, 0.6965584849", \
                        "0.0528441675, 0.0732401481, 0.1115596607, 0.2271865810, 0.6965635373", \
                        "0.0530019304, 0.0734145104, 0.1117183484, 0.2272981442, 0.6965854966", \
                        "0.0530217883, 0.0734289854, 0.1117704413, 0.2273565373, 0.6966144895");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0082631022, 0.0088896939, 0.0098045058, 0.0147290716, 0.0345024680", \
                        "0.0086774406, 0.0091123660, 0.0101441401, 0.0150582554, 0.0339566869", \
                        "0.0114719392, 0.0119240591, 0.0128853889, 0.0173120102, 0.0354869145", \
                        "0.0284449752, 0.0281776272, 0.0286699963, 0.0316793794, 0.0467158492", \
                        "0.0502694775, 0.0504237988, 0.0517385910, 0.0532107363, 0.0636792288", \
                        "0.0901205792, 0.0902521557, 0.0923099170, 0.0917447157, 0.0964890171");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0104574512, 0.0110834611, 0.0125453423, 0.0153315429, 0.0393918692", \
                        "0.0111047093, 0.0115215227, 0.0131184502, 0.0157568913, 0.0403043701", \
                        "0.0145099975, 0.0150439133, 0.0161706629, 0.0185498460, 0.0419122299", \
                        "0.0372863433, 0.0385911918, 0.0394360293, 0.0403040225, 0.0563398922", \
                        "0.0633848566, 0.0636889346, 0.0629727516, 0.0652800384, 0.0794949138", \
                        "0.1099971539, 0.1102616256, 0.1085370462, 0.1129288489, 0.1288979639");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0150036553, 0.0162985145, 0.0170727215, 0.0207297950, 0.0383165236", \
                        "0.0151922615, 0.0167676980, 0.0172322780, 0.0204837411, 0.0383850626", \
                        "0.0165914048, 0.0181091468, 0.0187494301, 0.0213609472, 0.0388413016", \
                        "0.0328396942, 0.0336918648, 0.0337721776, 0.0352908840, 0.0449313428", \
                        "0.0543759563, 0.0561481347, 0.0548385655, 0.0555142462, 0.0622137545", \
                        "0.0925388363, 0.0948336211, 0.0945317561, 0.0928216228, 0.0952164762");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0211950643, 0.0226465256, 0.0232401459, 0.0265921976, 0.0436703246", \
                        "0.0216919053, 0.0225901498, 0.0236921529, 0.0276181520, 0.0439221223", \
                        "0.0241232550, 0.0249012135, 0.0254033036, 0.0296492335, 0.0453174419", \
                        "0.0391975000, 0.0400793053, 0.0404337040, 0.0428676198, 0.0597806901", \
                        "0.0636704802, 0.0630638240, 0.0645586531, 0.0663592882, 0.0782842712", \
                        "0.1118389814, 0.1100951042, 0.1102826782, 0.1139675596, 0.1244863218");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0010602259, 0.0016530388, 0.0028226407, 0.0103787801, 0.0385799515", \
                        "0.0010600136, 0.0016533037, 0.0028232330, 0.0103781647, 0.0385839749", \
                        "0.0010598359, 0.0016538744, 0.0028223087, 0.0103791936, 0.0385846533", \
                        "0.0010609852, 0.0016572828, 0.0028241911, 0.0103776159, 0.0385778064", \
                        "0.0010581034, 0.0016525690, 0.0028233407, 0.0103774226, 0.0385833444", \
                        "0.0010568567, 0.0016509484, 0.0028236876, 0.0103780019, 0.0385819279");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0010997824, 0.0015490891, 0.0034731487, 0.0125171814, 0.0482371099", \
                        "0.0010995543, 0.0015501673, 0.0034722780, 0.0125161064, 0.0482371616", \
                        "0.0010989657, 0.0015495780, 0.0034726883, 0.0125185028, 0.0482361303", \
                        "0.0011010003, 0.0015524623, 0.0034740216, 0.0125148135, 0.0482323257", \
                        "0.0010985473, 0.0015492720, 0.0034734259, 0.0125155329, 0.0482352532", \
                        "0.0010964353, 0.0015469009, 0.0034744934, 0.0125157758, 0.0482360748");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0021950969, 0.0025042612, 0.0021136680, 0.0083846979, 0.0386311478", \
                        "0.0021951371, 0.0025043539, 0.0021146356, 0.0083880916, 0.0386508911", \
                        "0.0021949944, 0.0025040466, 0.0021134805, 0.0083845932, 0.0386452575", \
                        "0.0021884522, 0.0024995087, 0.0021121713, 0.0083838630, 0.0386312903", \
                        "0.0021983294, 0.0025021749, 0.0021127970, 0.0083709250, 0.0386306145", \
                        "0.0021958424, 0.0024505226, 0.0021100056, 0.0083747794, 0.0386399156");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0072044800, 0.0273476000, 0.1038090000");
                    values ("0.0030588025, 0.0026704418, 0.0025974840, 0.0084420993, 0.0343297816", \
                        "0.0030589569, 0.0026706771, 0.0025982183, 0.0084426178, 0.0343395176", \
                        "0.0030586098, 0.0026701708, 0.0025973713, 0.0084376287, 0.0343385203", \
                        "0.0030528783, 0.0026665688, 0.0025963521, 0.0084395401, 0.0343234053", \
                        "0.0030587513, 0.0026590075, 0.0025908548, 0.0084248458, 0.0343238715", \
                        "0.0030554696, 0.0027198350, 0.0025943890, 0.0084337859, 0.0343283277");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0010928029;
            rise_capacitance : 0.0011523542;
            fall_capacitance : 0.0010332516;
            clock : "true";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                rise_constraint ("igrav_pulse") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.2750940716, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
