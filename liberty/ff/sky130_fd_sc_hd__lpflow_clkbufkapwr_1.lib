    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:798b9e3aa8877e42a3c810f6aaa2fdc25ac37cebd144747c8e8557f50159c459 */
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0084519143;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0084519329;
        }
        leakage_power () {
            when : "!A";
            value : 0.0084518957;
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
            capacitance : 0.0016350097;
            rise_capacitance : 0.0016735210;
            fall_capacitance : 0.0015964984;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.1350640000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0258277671, 0.0304306522, 0.0391350661, 0.0557579566, 0.0881439219, 0.1148090913, 0.1525243883, 0.2817763714, 1.0652962632", \
                        "0.0323797259, 0.0368174978, 0.0453265856, 0.0619018294, 0.0944625435, 0.1212514378, 0.1590798749, 0.2884375381, 1.0718845445", \
                        "0.0404324882, 0.0449693853, 0.0534042043, 0.0698702700, 0.1025463234, 0.1294034071, 0.1673095653, 0.2968805798, 1.0806210233", \
                        "0.0415357460, 0.0465132031, 0.0551246252, 0.0714462118, 0.1039254976, 0.1308144097, 0.1688344688, 0.2985234657, 1.0825394051", \
                        "0.0353330028, 0.0413201848, 0.0508566236, 0.0673469312, 0.0995956040, 0.1263821067, 0.1643199569, 0.2941431135, 1.0783148916", \
                        "0.0128869106, 0.0203613967, 0.0319931211, 0.0501321068, 0.0825203980, 0.1092280132, 0.1470800403, 0.2767379243, 1.0611476663", \
                        "-0.0093603139, -0.0009526414, 0.0121183748, 0.0320765156, 0.0652140136, 0.0919737437, 0.1298677485, 0.2595124724, 1.0439585264", \
                        "-0.0430772297, -0.0336501662, -0.0188645808, 0.0035213544, 0.0385665141, 0.0655495361, 0.1035997023, 0.2334947016, 1.0178545814");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0341517031, 0.0368576761, 0.0412956551, 0.0486513689, 0.0615368404, 0.0717009522, 0.0858964034, 0.1342817826, 0.4278830433", \
                        "0.0439214059, 0.0465920488, 0.0510013418, 0.0583591447, 0.0712688370, 0.0814454205, 0.0956513041, 0.1440759885, 0.4375835078", \
                        "0.0733348921, 0.0765403333, 0.0814950186, 0.0893972645, 0.1029105117, 0.1132978233, 0.1275678266, 0.1759660357, 0.4691549281", \
                        "0.0978528254, 0.1017040605, 0.1075691170, 0.1163086549, 0.1303597219, 0.1409657299, 0.1554859848, 0.2044181109, 0.4975527076", \
                        "0.1337419497, 0.1383203496, 0.1453842826, 0.1557054423, 0.1710291758, 0.1820182524, 0.1967389093, 0.2455574476, 0.5393264465", \
                        "0.1901393634, 0.1955004085, 0.2039271862, 0.2163508415, 0.2341458347, 0.2460836468, 0.2614172875, 0.3104967077, 0.6043237025", \
                        "0.2307711216, 0.2366055246, 0.2458423129, 0.2595993789, 0.2792095009, 0.2920763235, 0.3081021533, 0.3577699197, 0.6511756254", \
                        "0.2836311232, 0.2900162863, 0.3001874747, 0.3155114407, 0.3374145507, 0.3516041924, 0.3688416325, 0.4198321041, 0.7131263404");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0108771754, 0.0163714774, 0.0275990441, 0.0503242687, 0.0961006484, 0.1341948786, 0.1882486339, 0.3737723106, 1.4994088226", \
                        "0.0112067675, 0.0165538500, 0.0276431442, 0.0503281697, 0.0961006054, 0.1341953914, 0.1882494095, 0.3737734466, 1.4994197607", \
                        "0.0129742946, 0.0178114047, 0.0283820425, 0.0507858943, 0.0964240908, 0.1344300647, 0.1883810987, 0.3737725921, 1.4994013344", \
                        "0.0155005773, 0.0198620210, 0.0295298106, 0.0511436343, 0.0966020199, 0.1347099041, 0.1886699202, 0.3739687818, 1.4994253130", \
                        "0.0195251589, 0.0239544616, 0.0326447272, 0.0525775355, 0.0969467866, 0.1348476905, 0.1888472003, 0.3742665237, 1.4994203449", \
                        "0.0254966896, 0.0306777917, 0.0394855624, 0.0573232686, 0.0988799207, 0.1358889885, 0.1894308263, 0.3745426817, 1.4996554016", \
                        "0.0294929566, 0.0352524607, 0.0447372707, 0.0620256447, 0.1015898478, 0.1375800875, 0.1904582385, 0.3749660943, 1.4998181675", \
                        "0.0343175085, 0.0408518976, 0.0513219457, 0.0689964585, 0.1064516079, 0.1410521607, 0.1926891321, 0.3760527518, 1.4999987400");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0074417344, 0.0094517661, 0.0132999752, 0.0207820140, 0.0358330829, 0.0486023920, 0.0670208075, 0.1312496131, 0.5236920166", \
                        "0.0074780075, 0.0095011625, 0.0133513485, 0.0208115404, 0.0358439774, 0.0486113645, 0.0670256877, 0.1312530235, 0.5236467367", \
                        "0.0103673077, 0.0122900355, 0.0157761022, 0.0228124826, 0.0373173325, 0.0496962364, 0.0677169974, 0.1313626271, 0.5236622189", \
                        "0.0133570144, 0.0156036963, 0.0191336668, 0.0255957226, 0.0392922146, 0.0514174444, 0.0693144403, 0.1323639120, 0.5236912434", \
                        "0.0171770263, 0.0199230717, 0.0240630090, 0.0305390601, 0.0431153525, 0.0543391257, 0.0712558429, 0.1335001254, 0.5241660747", \
                        "0.0223024976, 0.0255441235, 0.0305735005, 0.0379350754, 0.0500144190, 0.0602472203, 0.0757694009, 0.1351633863, 0.5251863527", \
                        "0.0257995632, 0.0292792032, 0.0348350163, 0.0429346127, 0.0553415390, 0.0651667167, 0.0799249751, 0.1371283013, 0.5256499914", \
                        "0.0302537675, 0.0339716264, 0.0400984011, 0.0491658241, 0.0624402994, 0.0721492439, 0.0862355661, 0.1408586352, 0.5258007664");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0007360184, 0.0007943877, 0.0009231606, 0.0012189207, 0.0018068754, 0.0024010859, 0.0032116784, 0.0060338888, 0.0225695661", \
                        "0.0015148151, 0.0015364052, 0.0016630652, 0.0019685132, 0.0023728658, 0.0029247562, 0.0035525069, 0.0062746435, 0.0223013304", \
                        "0.0045492016, 0.0045840073, 0.0046478568, 0.0047870509, 0.0053404281, 0.0056557930, 0.0064566294, 0.0082187435, 0.0243314710", \
                        "0.0081002426, 0.0079856058, 0.0080443820, 0.0081557047, 0.0084341990, 0.0090504597, 0.0093182126, 0.0115207025, 0.0261924872", \
                        "0.0141155707, 0.0141468302, 0.0141929515, 0.0142722052, 0.0142065964, 0.0144233517, 0.0150582700, 0.0165553049, 0.0295793822", \
                        "0.0243131922, 0.0243241963, 0.0243362556, 0.0248232121, 0.0248958843, 0.0245466775, 0.0247871843, 0.0264628073, 0.0366390903", \
                        "0.0323119069, 0.0323128304, 0.0322986422, 0.0322738013, 0.0328833129, 0.0329337295, 0.0330870887, 0.0328303825, 0.0449185603", \
                        "0.0422404208, 0.0422333941, 0.0429656525, 0.0428802398, 0.0435889875, 0.0435666176, 0.0436195752, 0.0426918425, 0.0544553875");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0008005301, 0.0008559081, 0.0010141766, 0.0014095449, 0.0023835877, 0.0030944005, 0.0041909054, 0.0079949993, 0.0327005624", \
                        "0.0016118181, 0.0016274186, 0.0016696863, 0.0018403445, 0.0026610994, 0.0032716021, 0.0044519827, 0.0081753080, 0.0336298222", \
                        "0.0052645168, 0.0052800801, 0.0053032854, 0.0053729134, 0.0054093752, 0.0057182479, 0.0060984811, 0.0093899160, 0.0319437626", \
                        "0.0091429355, 0.0093641183, 0.0093852078, 0.0094147224, 0.0095503003, 0.0093393506, 0.0098996483, 0.0114660828, 0.0322909365", \
                        "0.0160707416, 0.0160985556, 0.0161293571, 0.0161373490, 0.0165211893, 0.0166101338, 0.0164509471, 0.0176537124, 0.0348916459", \
                        "0.0289274359, 0.0289360181, 0.0289437294, 0.0283225471, 0.0282322907, 0.0288161072, 0.0288692988, 0.0288723334, 0.0423904675", \
                        "0.0384884673, 0.0384798995, 0.0384578256, 0.0384088095, 0.0374503535, 0.0373507494, 0.0373022642, 0.0393229136, 0.0467378514", \
                        "0.0524372847, 0.0524068553, 0.0511938343, 0.0510806366, 0.0497879494, 0.0496121617, 0.0494454781, 0.0516588336, 0.0559654301");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0008005039, 0.0008719025, 0.0009681581, 0.0011967090, 0.0016236662, 0.0020347306, 0.0025964962, 0.0045884431, 0.0168567000", \
                        "0.0008351169, 0.0009053351, 0.0009958101, 0.0011963733, 0.0016354192, 0.0020050090, 0.0025996672, 0.0045836289, 0.0168606377", \
                        "0.0018177395, 0.0018250887, 0.0018604055, 0.0019158465, 0.0021641640, 0.0024419315, 0.0029103278, 0.0047562082, 0.0170145574", \
                        "0.0032909433, 0.0032839898, 0.0032047167, 0.0032288177, 0.0033925872, 0.0034547626, 0.0038057971, 0.0054810324, 0.0168781042", \
                        "0.0071312965, 0.0070963567, 0.0070244484, 0.0069266543, 0.0068889430, 0.0068033593, 0.0069525776, 0.0074453448, 0.0181011139", \
                        "0.0152413081, 0.0151918163, 0.0147866575, 0.0146169372, 0.0150320460, 0.0146542344, 0.0146768025, 0.0148236998, 0.0225215790", \
                        "0.0219321570, 0.0218858075, 0.0217915827, 0.0216147029, 0.0213751299, 0.0217075060, 0.0216727548, 0.0211365920, 0.0265183659", \
                        "0.0319115214, 0.0318764447, 0.0318024226, 0.0316525746, 0.0314247698, 0.0313092665, 0.0312373980, 0.0321566721, 0.0350287441");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0010422353, 0.0010902517, 0.0012566619, 0.0014818579, 0.0019922313, 0.0023850243, 0.0030296267, 0.0053212519, 0.0194002329", \
                        "0.0011027473, 0.0011469759, 0.0013088445, 0.0015606437, 0.0020246872, 0.0024647831, 0.0030480249, 0.0053262052, 0.0194518824", \
                        "0.0019125155, 0.0019244181, 0.0019751995, 0.0022254351, 0.0027386485, 0.0030860916, 0.0036649990, 0.0058784444, 0.0197313570", \
                        "0.0031814828, 0.0031875628, 0.0032567151, 0.0033285374, 0.0036067019, 0.0040641663, 0.0045652353, 0.0063713370, 0.0205934482", \
                        "0.0060310980, 0.0060074417, 0.0059513238, 0.0058817135, 0.0059261949, 0.0061920128, 0.0064979320, 0.0085245624, 0.0207806061", \
                        "0.0134689361, 0.0134222591, 0.0135924450, 0.0134228884, 0.0127287730, 0.0129366236, 0.0130209796, 0.0140707069, 0.0235007939", \
                        "0.0202776910, 0.0202334548, 0.0201486904, 0.0199910675, 0.0197781564, 0.0193115405, 0.0193228507, 0.0206799133, 0.0287766158", \
                        "0.0295442771, 0.0295123595, 0.0294519084, 0.0293360878, 0.0291657655, 0.0290878571, 0.0290667938, 0.0289554908, 0.0363670237");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0002037675, 0.0003087570, 0.0005559184, 0.0010430187, 0.0020223428, 0.0028374789, 0.0039943657, 0.0079657280, 0.0320619002", \
                        "0.0001829445, 0.0003120678, 0.0005502230, 0.0010424123, 0.0020224374, 0.0028375701, 0.0039945741, 0.0079657492, 0.0320651902", \
                        "0.0001459277, 0.0002730870, 0.0005232077, 0.0010437239, 0.0020175649, 0.0028316388, 0.0039868511, 0.0079658548, 0.0320604619", \
                        "0.0001406188, 0.0002330836, 0.0004831414, 0.0010159446, 0.0020243303, 0.0028387515, 0.0039901248, 0.0079586904, 0.0320641153", \
                        "0.0001197726, 0.0001800646, 0.0004004179, 0.0009505306, 0.0019958041, 0.0028305094, 0.0039957226, 0.0079613139, 0.0320614038", \
                        "0.0002499604, 0.0001875565, 0.0002748638, 0.0007833931, 0.0019601463, 0.0028730847, 0.0040312944, 0.0079555299, 0.0320550983", \
                        "0.0004339393, 0.0003193700, 0.0003103165, 0.0006944832, 0.0018358677, 0.0028108821, 0.0040738679, 0.0079276767, 0.0320568503", \
                        "0.0006585147, 0.0005789775, 0.0004420888, 0.0006595503, 0.0017806656, 0.0027303446, 0.0040311339, 0.0081850884, 0.0320539053");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0002672109, 0.0004656501, 0.0008081757, 0.0015159258, 0.0029383592, 0.0041224730, 0.0058028684, 0.0115709074, 0.0465734328", \
                        "0.0002529301, 0.0004162179, 0.0007998196, 0.0015150781, 0.0029383213, 0.0041226181, 0.0058031355, 0.0115715139, 0.0465746831", \
                        "0.0001877261, 0.0003786046, 0.0007936542, 0.0015200082, 0.0029314049, 0.0041140967, 0.0057918852, 0.0115716864, 0.0465726609", \
                        "0.0001530143, 0.0002978789, 0.0007014470, 0.0014792895, 0.0029424133, 0.0041227169, 0.0057967220, 0.0115607221, 0.0465750067", \
                        "0.0001727060, 0.0002391521, 0.0005329141, 0.0013325045, 0.0029026061, 0.0041132686, 0.0058056480, 0.0115650751, 0.0465709857", \
                        "0.0002226808, 0.0002367882, 0.0004174077, 0.0011048905, 0.0026255729, 0.0038433960, 0.0056173020, 0.0115578560, 0.0465622773", \
                        "0.0003786467, 0.0003171828, 0.0004047467, 0.0009798457, 0.0025481894, 0.0037460835, 0.0054364285, 0.0115129488, 0.0465647346", \
                        "0.0006099055, 0.0005127409, 0.0005421402, 0.0009460181, 0.0023459255, 0.0036022490, 0.0053436481, 0.0109387225, 0.0465642480");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0001240677, 0.0001924724, 0.0003523611, 0.0006609546, 0.0013612341, 0.0019539985, 0.0027980143, 0.0056538674, 0.0227188272", \
                        "0.0001193776, 0.0001842643, 0.0003493595, 0.0006594762, 0.0013605571, 0.0019538790, 0.0027979445, 0.0056534835, 0.0227245823", \
                        "0.0001049528, 0.0000982968, 0.0001403178, 0.0005280439, 0.0012617041, 0.0018682186, 0.0027274473, 0.0056301337, 0.0227226493", \
                        "0.0002319310, 0.0002554837, 0.0002608129, 0.0003383843, 0.0011003908, 0.0017897121, 0.0027074171, 0.0055971626, 0.0227202343", \
                        "0.0004937060, 0.0005454971, 0.0006196967, 0.0006367527, 0.0008949537, 0.0015406395, 0.0024216421, 0.0055778774, 0.0226861591", \
                        "0.0006643211, 0.0006866915, 0.0008289348, 0.0009278905, 0.0008842481, 0.0011686630, 0.0020644040, 0.0053001927, 0.0227260688", \
                        "0.0006971575, 0.0007209671, 0.0007907200, 0.0009286794, 0.0008967079, 0.0009778793, 0.0016898592, 0.0050224266, 0.0227803352", \
                        "0.0006998831, 0.0006963679, 0.0007174941, 0.0008274433, 0.0007809823, 0.0007416164, 0.0012346929, 0.0045916988, 0.0227458589");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0116608000, 0.0165463000, 0.0333156000, 0.1350640000");
                    values ("0.0001727932, 0.0002534096, 0.0004255069, 0.0008117965, 0.0015880028, 0.0022695009, 0.0032401999, 0.0065259067, 0.0262043553", \
                        "0.0001676215, 0.0002541106, 0.0004228977, 0.0008103843, 0.0015874022, 0.0022697311, 0.0032402729, 0.0065261102, 0.0262045368", \
                        "0.0001278570, 0.0001092882, 0.0002187929, 0.0006801938, 0.0014786654, 0.0021748053, 0.0031603025, 0.0065026842, 0.0262025554", \
                        "0.0002146126, 0.0002542636, 0.0002242808, 0.0004507783, 0.0013751360, 0.0021078266, 0.0031484178, 0.0064641797, 0.0262087775", \
                        "0.0004371698, 0.0004833780, 0.0005516147, 0.0005333065, 0.0010565350, 0.0017596040, 0.0029680870, 0.0064644903, 0.0261599297", \
                        "0.0007051998, 0.0007580042, 0.0008415648, 0.0009831348, 0.0010911706, 0.0014915624, 0.0023795674, 0.0061848217, 0.0262026608", \
                        "0.0008159502, 0.0008172998, 0.0009347512, 0.0011042676, 0.0011870462, 0.0013671303, 0.0021030570, 0.0059097194, 0.0262501797", \
                        "0.0009240986, 0.0008700648, 0.0009507505, 0.0011430230, 0.0013151749, 0.0012920599, 0.0017410165, 0.0054742596, 0.0262577740");
                }
            }
        }
    }
