    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso0p_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:5e872617b6871b929b315cd69458cc45a8946815a0c984d82fd8786a0c987442 */
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000000;
        cell_leakage_power : 0.0062682472;
        cell_footprint : "sky130_fd_sc_hd__inputiso0p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!SLEEP&A";
            value : 0.0084465279;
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
            capacitance : 0.0009926308;
            rise_capacitance : 0.0010478117;
            fall_capacitance : 0.0009374499;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010400055;
            rise_capacitance : 0.0010867916;
            fall_capacitance : 0.0009932194;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(!SLEEP&A)";
            max_capacitance : 0.1421940000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0609107578, 0.0759401387, 0.0932951827, 0.1260942135, 0.1383270973, 0.1528399569, 0.1905971257, 0.3201032855, 1.1122814926", \
                        "0.0676015165, 0.0826187896, 0.0999525614, 0.1327405118, 0.1449785320, 0.1594988960, 0.1972733772, 0.3268018504, 1.1189697179", \
                        "0.0878820065, 0.1031910123, 0.1205870814, 0.1533402729, 0.1655805678, 0.1801126711, 0.2179351705, 0.3476174487, 1.1397070218", \
                        "0.1054027416, 0.1213589982, 0.1390646828, 0.1720963372, 0.1844027484, 0.1990089437, 0.2368701394, 0.3666093962, 1.1589012228", \
                        "0.1253606946, 0.1427286658, 0.1610399993, 0.1943082115, 0.2066110151, 0.2211954178, 0.2591358183, 0.3892165926, 1.1816435164", \
                        "0.1409631409, 0.1615387425, 0.1812962132, 0.2152737231, 0.2276214887, 0.2422104129, 0.2800830990, 0.4100072761, 1.2028933695", \
                        "0.1431295623, 0.1661812685, 0.1873840368, 0.2221732942, 0.2346031688, 0.2492303400, 0.2870861505, 0.4168737046, 1.2099067564", \
                        "0.1381580732, 0.1641854468, 0.1875500558, 0.2237945757, 0.2363994228, 0.2511308107, 0.2890345222, 0.4186693864, 1.2117369024");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0872684939, 0.0988243980, 0.1099140746, 0.1277431319, 0.1338456183, 0.1408639057, 0.1584279523, 0.2159983426, 0.5620218683", \
                        "0.0978614312, 0.1093974114, 0.1204824452, 0.1383211140, 0.1444241863, 0.1514425220, 0.1690076750, 0.2265808180, 0.5726238178", \
                        "0.1383901412, 0.1498505104, 0.1608837978, 0.1787168131, 0.1848325194, 0.1918647239, 0.2094571106, 0.2670686240, 0.6132916386", \
                        "0.1875299783, 0.1993159750, 0.2104578864, 0.2283924552, 0.2345312440, 0.2415922959, 0.2592414826, 0.3169323660, 0.6630105568", \
                        "0.2620471662, 0.2762042572, 0.2887874240, 0.3080298964, 0.3144662099, 0.3218009612, 0.3399472709, 0.3982267690, 0.7443844386", \
                        "0.3693716244, 0.3871230857, 0.4023965726, 0.4242284773, 0.4312230695, 0.4390825108, 0.4581147525, 0.5174886414, 0.8643311871", \
                        "0.4398413351, 0.4597936815, 0.4768663963, 0.5007594101, 0.5082204677, 0.5165011593, 0.5362696893, 0.5965276954, 0.9437729655", \
                        "0.5252961013, 0.5476662403, 0.5667998575, 0.5932419756, 0.6013521714, 0.6102441681, 0.6310388636, 0.6926000537, 1.0397909942");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0164475206, 0.0319994946, 0.0530920960, 0.0968734554, 0.1137625501, 0.1339881387, 0.1871056562, 0.3709403282, 1.4991495630", \
                        "0.0164403528, 0.0319991312, 0.0530940603, 0.0968748590, 0.1137648898, 0.1339857985, 0.1871041511, 0.3709468398, 1.4991574428", \
                        "0.0174040796, 0.0328143868, 0.0536049862, 0.0970434864, 0.1138773255, 0.1340606157, 0.1871288761, 0.3709435895, 1.4991708793", \
                        "0.0191359678, 0.0343057947, 0.0548347000, 0.0979426108, 0.1146463261, 0.1346938142, 0.1875325960, 0.3709813028, 1.4991794609", \
                        "0.0227810891, 0.0372768169, 0.0569805357, 0.0990831785, 0.1156178224, 0.1355418373, 0.1882557344, 0.3715044618, 1.4991813575", \
                        "0.0294634556, 0.0435540076, 0.0617133213, 0.1016873928, 0.1177168140, 0.1371826213, 0.1891258785, 0.3720257133, 1.4994102114", \
                        "0.0340039759, 0.0486383122, 0.0659846003, 0.1042246774, 0.1198024538, 0.1388414453, 0.1900881913, 0.3722319831, 1.4997035709", \
                        "0.0393963205, 0.0552345217, 0.0721313166, 0.1083055717, 0.1232230949, 0.1416215115, 0.1917557940, 0.3726698041, 1.5000010098");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0155459327, 0.0228019405, 0.0314582513, 0.0482239377, 0.0545648251, 0.0621631346, 0.0822317618, 0.1536772285, 0.6065316126", \
                        "0.0155462077, 0.0228024875, 0.0314621474, 0.0482220339, 0.0545624997, 0.0621623351, 0.0822418158, 0.1536639817, 0.6065453897", \
                        "0.0155417844, 0.0228561099, 0.0315349685, 0.0482779158, 0.0546093724, 0.0622003513, 0.0822625008, 0.1536803974, 0.6065335870", \
                        "0.0170028466, 0.0238853779, 0.0322497041, 0.0487115486, 0.0549869548, 0.0625099829, 0.0824827415, 0.1537564413, 0.6065573174", \
                        "0.0225161369, 0.0295459296, 0.0373305747, 0.0528503307, 0.0588592694, 0.0661005272, 0.0854237337, 0.1551725096, 0.6066135253", \
                        "0.0307348573, 0.0388637759, 0.0465626924, 0.0608120443, 0.0663501754, 0.0730680827, 0.0912387559, 0.1587826567, 0.6074152115", \
                        "0.0359778578, 0.0449947277, 0.0530507153, 0.0669058048, 0.0721666296, 0.0785470796, 0.0959042871, 0.1614681304, 0.6082090914", \
                        "0.0420150305, 0.0521173817, 0.0607675339, 0.0746402100, 0.0796703895, 0.0857429116, 0.1022187484, 0.1652769197, 0.6091498041");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0025521498, 0.0026248721, 0.0027817698, 0.0030762174, 0.0032283968, 0.0034364234, 0.0039903063, 0.0063275676, 0.0251414630", \
                        "0.0035149312, 0.0036385736, 0.0035689849, 0.0036747617, 0.0037748324, 0.0039177030, 0.0042478864, 0.0064259568, 0.0242594920", \
                        "0.0072994324, 0.0071907933, 0.0071524542, 0.0074089788, 0.0074223740, 0.0073067030, 0.0073189077, 0.0084745934, 0.0245222306", \
                        "0.0124698314, 0.0124958924, 0.0124825630, 0.0124073915, 0.0123847862, 0.0123564346, 0.0127958219, 0.0128104542, 0.0263735391", \
                        "0.0222306660, 0.0222717624, 0.0222652171, 0.0221691592, 0.0221234204, 0.0220720813, 0.0219669675, 0.0227576334, 0.0300114620", \
                        "0.0394141968, 0.0395244857, 0.0395618910, 0.0394821717, 0.0394322266, 0.0393682289, 0.0392009505, 0.0388107017, 0.0421548992", \
                        "0.0522205654, 0.0523927267, 0.0524862604, 0.0524361012, 0.0523835768, 0.0523130461, 0.0521200180, 0.0515976128, 0.0530249454", \
                        "0.0689641320, 0.0692121337, 0.0693941278, 0.0694160682, 0.0693661042, 0.0692894251, 0.0690610121, 0.0683931216, 0.0696734464");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0031962899, 0.0034218633, 0.0034718341, 0.0037617669, 0.0039078314, 0.0041066076, 0.0048555979, 0.0083323082, 0.0306390682", \
                        "0.0036833854, 0.0038330647, 0.0041050590, 0.0044417463, 0.0045649697, 0.0047377032, 0.0055526475, 0.0086832845, 0.0319375262", \
                        "0.0072533069, 0.0074751044, 0.0074788385, 0.0072461257, 0.0072963777, 0.0075265305, 0.0079925511, 0.0100727214, 0.0316320898", \
                        "0.0127020930, 0.0127684654, 0.0128006238, 0.0128120677, 0.0128208476, 0.0128180870, 0.0123649831, 0.0139260592, 0.0309485800", \
                        "0.0226621352, 0.0227257669, 0.0227606678, 0.0227445730, 0.0227316233, 0.0227203700, 0.0227180763, 0.0220637212, 0.0353149067", \
                        "0.0404584654, 0.0405609947, 0.0406248839, 0.0406263527, 0.0406083340, 0.0405824807, 0.0405158101, 0.0404655633, 0.0468233988", \
                        "0.0538086291, 0.0539663678, 0.0540753352, 0.0541069515, 0.0540893136, 0.0540600288, 0.0539717034, 0.0537892911, 0.0578772753", \
                        "0.0712826575, 0.0715200123, 0.0717083704, 0.0718109202, 0.0717993587, 0.0717691368, 0.0716583115, 0.0713484965, 0.0720676788");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0030145482, 0.0032175138, 0.0034925668, 0.0039466466, 0.0040890893, 0.0042597367, 0.0049116411, 0.0064709527, 0.0179360104", \
                        "0.0032468781, 0.0033926685, 0.0035417434, 0.0040587636, 0.0042824127, 0.0043672213, 0.0050163935, 0.0065514158, 0.0179639368", \
                        "0.0037186089, 0.0039391261, 0.0039941588, 0.0042645994, 0.0044712774, 0.0047135494, 0.0051378669, 0.0069359389, 0.0180174768", \
                        "0.0049635072, 0.0050264323, 0.0051546639, 0.0051331477, 0.0052405215, 0.0054740756, 0.0058458475, 0.0075224412, 0.0182638365", \
                        "0.0079822457, 0.0080189016, 0.0080827725, 0.0080798118, 0.0079927907, 0.0080738741, 0.0084703288, 0.0095583188, 0.0199750091", \
                        "0.0131533076, 0.0132171906, 0.0132760206, 0.0133794695, 0.0134189998, 0.0134680988, 0.0133548823, 0.0140362238, 0.0225999192", \
                        "0.0172798677, 0.0173558101, 0.0174169639, 0.0175080013, 0.0175400317, 0.0175781931, 0.0176843571, 0.0178452449, 0.0249875756", \
                        "0.0231479266, 0.0232008695, 0.0232470476, 0.0233069628, 0.0233274891, 0.0229151910, 0.0234192962, 0.0237508395, 0.0282701550");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0037741103, 0.0040417618, 0.0042277764, 0.0046135362, 0.0047888837, 0.0049992301, 0.0053497435, 0.0078024537, 0.0262339913", \
                        "0.0037271295, 0.0040687935, 0.0044394065, 0.0047193479, 0.0047932739, 0.0050996929, 0.0054393556, 0.0078743202, 0.0262754424", \
                        "0.0040711973, 0.0043296522, 0.0047794737, 0.0053533064, 0.0054027530, 0.0054851722, 0.0060173284, 0.0079647764, 0.0263676375", \
                        "0.0050564836, 0.0051595546, 0.0053430863, 0.0060737694, 0.0062237416, 0.0062704205, 0.0067572213, 0.0085470036, 0.0267049561", \
                        "0.0085141238, 0.0085562470, 0.0086426683, 0.0090562587, 0.0093526731, 0.0094798482, 0.0096377048, 0.0111443141, 0.0266959854", \
                        "0.0149686523, 0.0149906741, 0.0150282361, 0.0151497452, 0.0152107840, 0.0152910446, 0.0158652474, 0.0170001244, 0.0298931898", \
                        "0.0200185678, 0.0200245728, 0.0200379488, 0.0200995068, 0.0201369655, 0.0201908615, 0.0203653649, 0.0217014483, 0.0331863660", \
                        "0.0273264652, 0.0272854716, 0.0272405131, 0.0272108861, 0.0272164633, 0.0278196195, 0.0273275221, 0.0279578726, 0.0394344704");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0003046164, 0.0005509888, 0.0010136521, 0.0020550533, 0.0024536924, 0.0029267081, 0.0041568147, 0.0083576246, 0.0340233752", \
                        "0.0003045691, 0.0005506724, 0.0010138301, 0.0020548651, 0.0024539316, 0.0029268460, 0.0041570022, 0.0083575074, 0.0340279745", \
                        "0.0002454658, 0.0005112738, 0.0010217378, 0.0020873237, 0.0024497153, 0.0029237699, 0.0041552452, 0.0083574404, 0.0340276557", \
                        "0.0001900436, 0.0004959109, 0.0009988257, 0.0020754193, 0.0024828555, 0.0029678212, 0.0042252909, 0.0083526212, 0.0340253044", \
                        "0.0002045554, 0.0004294492, 0.0009352248, 0.0019896642, 0.0023994354, 0.0028850638, 0.0041381492, 0.0085045019, 0.0340281799", \
                        "0.0003986141, 0.0004939884, 0.0008212170, 0.0018458615, 0.0022594345, 0.0027973914, 0.0040811897, 0.0083593058, 0.0340197025", \
                        "0.0005423857, 0.0005825053, 0.0008718508, 0.0018085686, 0.0022043074, 0.0026692990, 0.0040254220, 0.0083450750, 0.0340257006", \
                        "0.0007396830, 0.0008276625, 0.0009123736, 0.0016489868, 0.0021040186, 0.0026307762, 0.0038674235, 0.0083234278, 0.0340263227");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0004258768, 0.0007267543, 0.0013072995, 0.0025889867, 0.0030808263, 0.0036659523, 0.0051899504, 0.0104095624, 0.0423353012", \
                        "0.0004264071, 0.0007266192, 0.0013075177, 0.0025890284, 0.0030811397, 0.0036660468, 0.0051901280, 0.0104094610, 0.0423364684", \
                        "0.0002925484, 0.0006766275, 0.0012664188, 0.0025332781, 0.0030848044, 0.0036683079, 0.0051893020, 0.0104087638, 0.0423387994", \
                        "0.0002359039, 0.0006292149, 0.0012325281, 0.0025085483, 0.0029959455, 0.0035729622, 0.0050690004, 0.0104132782, 0.0423361538", \
                        "0.0001827328, 0.0005407926, 0.0011428456, 0.0025080585, 0.0030166997, 0.0036191408, 0.0051710841, 0.0101740349, 0.0423382501", \
                        "0.0003561410, 0.0003946740, 0.0009449354, 0.0024142841, 0.0029577610, 0.0035114113, 0.0051093210, 0.0104190979, 0.0423327944", \
                        "0.0005189323, 0.0005390149, 0.0007529349, 0.0021611303, 0.0027622685, 0.0034947223, 0.0050523774, 0.0104115123, 0.0423386820", \
                        "0.0007733171, 0.0007707654, 0.0008350447, 0.0020017886, 0.0025081853, 0.0031704841, 0.0050846533, 0.0104169551, 0.0423428842");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0004353804, 0.0004907917, 0.0007265879, 0.0012731416, 0.0014898501, 0.0017527499, 0.0025324983, 0.0053922947, 0.0222610185", \
                        "0.0004354541, 0.0004901381, 0.0007124948, 0.0012727171, 0.0014890620, 0.0017530523, 0.0025316780, 0.0053907086, 0.0222606682", \
                        "0.0004321297, 0.0004833641, 0.0007087366, 0.0012720144, 0.0014885733, 0.0017521380, 0.0025318904, 0.0053922429, 0.0222596884", \
                        "0.0003280251, 0.0002152325, 0.0004892142, 0.0011644278, 0.0013960284, 0.0016979204, 0.0024977633, 0.0053807174, 0.0222621057", \
                        "0.0005522703, 0.0003958286, 0.0003139607, 0.0008941120, 0.0011720547, 0.0014803467, 0.0023166762, 0.0052744048, 0.0222606435", \
                        "0.0008784099, 0.0009801292, 0.0007624864, 0.0008070087, 0.0009038797, 0.0011538393, 0.0019998359, 0.0049961867, 0.0222271711", \
                        "0.0011548992, 0.0013827298, 0.0013314954, 0.0011585469, 0.0012438315, 0.0013869245, 0.0018022447, 0.0048705405, 0.0222368299", \
                        "0.0016496977, 0.0019085463, 0.0020088455, 0.0019143848, 0.0019294692, 0.0019018051, 0.0022601426, 0.0046101390, 0.0222393648");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0005415608, 0.0006051699, 0.0008792215, 0.0017970638, 0.0021965848, 0.0026950787, 0.0038767009, 0.0078269118, 0.0321052481", \
                        "0.0005418012, 0.0006047447, 0.0008973892, 0.0017967583, 0.0021964551, 0.0026953795, 0.0038771890, 0.0078264438, 0.0321093899", \
                        "0.0005396986, 0.0005983450, 0.0008934325, 0.0017959117, 0.0021954562, 0.0026944394, 0.0038769972, 0.0078276802, 0.0321104816", \
                        "0.0004012634, 0.0003546999, 0.0007551792, 0.0017413858, 0.0021688611, 0.0026257337, 0.0038287323, 0.0078112846, 0.0321051911", \
                        "0.0005863597, 0.0006312057, 0.0003398634, 0.0013696079, 0.0017767168, 0.0023128887, 0.0035563697, 0.0076473047, 0.0320982433", \
                        "0.0007729313, 0.0010486002, 0.0009054472, 0.0006684947, 0.0010888742, 0.0016290240, 0.0030002971, 0.0076118187, 0.0320484744", \
                        "0.0009970453, 0.0013748113, 0.0013345889, 0.0008247682, 0.0008342769, 0.0011025358, 0.0026102239, 0.0071502954, 0.0320625389", \
                        "0.0013392603, 0.0018677049, 0.0019811312, 0.0015319249, 0.0013355153, 0.0012854145, 0.0018498314, 0.0067801378, 0.0320642113");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0979042764, 0.1127904781, 0.1303416923, 0.1631315929, 0.1753738505, 0.1899001366, 0.2276894502, 0.3572613811, 1.1494900697", \
                        "0.1082140191, 0.1233029332, 0.1406302423, 0.1734230373, 0.1856640236, 0.2001880696, 0.2379741232, 0.3675429102, 1.1601992835", \
                        "0.1478580496, 0.1628633385, 0.1801569601, 0.2129503623, 0.2251916835, 0.2397182660, 0.2775169020, 0.4071118413, 1.1994817895", \
                        "0.1869828369, 0.2020104100, 0.2193344677, 0.2521535139, 0.2644103433, 0.2789425470, 0.3167541622, 0.4463972359, 1.2385609429", \
                        "0.2440015351, 0.2590634243, 0.2763793065, 0.3092372236, 0.3215126467, 0.3360667046, 0.3739084140, 0.5036275182, 1.2959552242", \
                        "0.3282492383, 0.3434198862, 0.3607830851, 0.3936975777, 0.4059849797, 0.4205532117, 0.4584194224, 0.5881729761, 1.3806504743", \
                        "0.3851593026, 0.4004485597, 0.4178671122, 0.4508335891, 0.4631319707, 0.4777142627, 0.5156071433, 0.6453877194, 1.4379007310", \
                        "0.4559608643, 0.4714239481, 0.4889162863, 0.5219359591, 0.5342535057, 0.5488565058, 0.5867883691, 0.7166031959, 1.5091163784");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0899660882, 0.1011858590, 0.1120517112, 0.1295179200, 0.1355568223, 0.1425109988, 0.1599612336, 0.2173536299, 0.5633169061", \
                        "0.0976300264, 0.1088381558, 0.1197317974, 0.1373202995, 0.1433601658, 0.1503167736, 0.1677557695, 0.2251130090, 0.5708466187", \
                        "0.1129491740, 0.1241248943, 0.1349936908, 0.1525930998, 0.1586395453, 0.1656014291, 0.1830510178, 0.2404305269, 0.5863105385", \
                        "0.1216669358, 0.1328457567, 0.1437249764, 0.1613447656, 0.1673919213, 0.1743593616, 0.1918164723, 0.2492180006, 0.5951440909", \
                        "0.1286061916, 0.1397692133, 0.1506312030, 0.1682393871, 0.1742884592, 0.1812541084, 0.1987190057, 0.2561165891, 0.6022550299", \
                        "0.1275089114, 0.1386682769, 0.1495278982, 0.1671507049, 0.1732080830, 0.1801833918, 0.1976656509, 0.2550896093, 0.6011374978", \
                        "0.1202360775, 0.1314212268, 0.1422963142, 0.1599470298, 0.1660130861, 0.1729976614, 0.1904978490, 0.2479447940, 0.5939600554", \
                        "0.1050744467, 0.1163408138, 0.1272609181, 0.1449672030, 0.1510480485, 0.1580474813, 0.1755753276, 0.2330556192, 0.5790608172");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0165387767, 0.0320794632, 0.0531497365, 0.0968959514, 0.1137825707, 0.1339997940, 0.1871107050, 0.3709401611, 1.4991743179", \
                        "0.0165347972, 0.0320789464, 0.0531489399, 0.0968968503, 0.1137825076, 0.1339989391, 0.1871102531, 0.3709462378, 1.4991649616", \
                        "0.0165605709, 0.0321008065, 0.0531672558, 0.0969066834, 0.1137890749, 0.1340034614, 0.1871103179, 0.3709454444, 1.4991647678", \
                        "0.0167375649, 0.0322979380, 0.0533418328, 0.0970025203, 0.1138634009, 0.1340590897, 0.1871349929, 0.3709467227, 1.4991779340", \
                        "0.0170140684, 0.0325199296, 0.0535327384, 0.0971474461, 0.1140091962, 0.1341980804, 0.1872421187, 0.3709905453, 1.4991690936", \
                        "0.0175918007, 0.0329874397, 0.0539337685, 0.0974701917, 0.1142829035, 0.1344259339, 0.1873860597, 0.3710135545, 1.4991741320", \
                        "0.0180956148, 0.0333636158, 0.0542371821, 0.0977158911, 0.1145082111, 0.1346274087, 0.1875328492, 0.3710389337, 1.4991861344", \
                        "0.0187941410, 0.0338535955, 0.0546167915, 0.0980278418, 0.1148034217, 0.1348992026, 0.1877453828, 0.3711132256, 1.4991860663");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0143430290, 0.0217617583, 0.0305518326, 0.0474686527, 0.0538550301, 0.0614887019, 0.0816476821, 0.1532150822, 0.6062733651", \
                        "0.0143416465, 0.0217612904, 0.0305525280, 0.0474703649, 0.0538549461, 0.0614884758, 0.0816447086, 0.1532163263, 0.6062819632", \
                        "0.0144308545, 0.0218236102, 0.0305960423, 0.0474901288, 0.0538772104, 0.0614987388, 0.0816552188, 0.1532265057, 0.6062326391", \
                        "0.0144359498, 0.0218674916, 0.0306609875, 0.0475595089, 0.0539356501, 0.0615655479, 0.0817225779, 0.1532592173, 0.6062481438", \
                        "0.0144707445, 0.0219163546, 0.0307101898, 0.0476072837, 0.0539839500, 0.0616044334, 0.0817381589, 0.1532763232, 0.6062331853", \
                        "0.0145875556, 0.0220420585, 0.0308300670, 0.0477105637, 0.0540717827, 0.0616888436, 0.0818179060, 0.1533128039, 0.6062943904", \
                        "0.0147464019, 0.0221909519, 0.0309607851, 0.0478126841, 0.0541755513, 0.0617841919, 0.0818870332, 0.1533458911, 0.6062296127", \
                        "0.0150760755, 0.0224837116, 0.0312083816, 0.0479958355, 0.0543493068, 0.0619425679, 0.0820035471, 0.1533914413, 0.6062892382");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0034359364, 0.0035885798, 0.0036193038, 0.0038392547, 0.0041108482, 0.0042763684, 0.0048060872, 0.0071905020, 0.0248479314", \
                        "0.0034362402, 0.0035334322, 0.0036651043, 0.0038792925, 0.0042354666, 0.0043120283, 0.0048337806, 0.0072026999, 0.0248208300", \
                        "0.0043653454, 0.0044471090, 0.0044171574, 0.0045751235, 0.0046678242, 0.0047982556, 0.0052378488, 0.0077408047, 0.0242408391", \
                        "0.0060390680, 0.0059880883, 0.0059043169, 0.0058648288, 0.0059145407, 0.0062390966, 0.0064105799, 0.0087244728, 0.0244434219", \
                        "0.0084237800, 0.0086459382, 0.0086568471, 0.0086653597, 0.0086773947, 0.0087042196, 0.0090367848, 0.0101742782, 0.0257287566", \
                        "0.0144653726, 0.0144712359, 0.0144338565, 0.0143258516, 0.0140209448, 0.0142497144, 0.0139304453, 0.0142538700, 0.0277092508", \
                        "0.0205938706, 0.0205725476, 0.0209349963, 0.0207739875, 0.0202951886, 0.0202289928, 0.0193317049, 0.0185640269, 0.0294685759", \
                        "0.0309500847, 0.0308969641, 0.0308224674, 0.0299888466, 0.0299174455, 0.0298365237, 0.0296506674, 0.0281302250, 0.0337455812");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0044314566, 0.0046258714, 0.0046221449, 0.0048066876, 0.0047093544, 0.0048536100, 0.0053505493, 0.0079989928, 0.0309451239", \
                        "0.0044196486, 0.0046951363, 0.0046556373, 0.0048358509, 0.0046435893, 0.0048778092, 0.0053693043, 0.0080011416, 0.0309418839", \
                        "0.0046790470, 0.0047465079, 0.0048934672, 0.0050285849, 0.0051055902, 0.0052230276, 0.0056487177, 0.0077772104, 0.0316053443", \
                        "0.0060856056, 0.0062305948, 0.0063475576, 0.0064997092, 0.0065340667, 0.0063363735, 0.0067297252, 0.0081509847, 0.0308287670", \
                        "0.0097095250, 0.0094847788, 0.0094221772, 0.0093070287, 0.0092756537, 0.0092548970, 0.0091124054, 0.0101033536, 0.0287036133", \
                        "0.0167712845, 0.0167023779, 0.0165932453, 0.0163560998, 0.0166243515, 0.0161863755, 0.0163565338, 0.0162733763, 0.0277198616", \
                        "0.0228235127, 0.0227299366, 0.0221553999, 0.0218796395, 0.0222141588, 0.0221043117, 0.0227901929, 0.0233486478, 0.0295785643", \
                        "0.0315279071, 0.0314099089, 0.0312630335, 0.0315476869, 0.0314332183, 0.0313034902, 0.0309960955, 0.0314634515, 0.0352999214");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0027278534, 0.0030887777, 0.0033160386, 0.0036857239, 0.0038377103, 0.0040192774, 0.0047768500, 0.0061982964, 0.0180776729", \
                        "0.0031409129, 0.0033093608, 0.0035011706, 0.0038507674, 0.0040513895, 0.0042883749, 0.0049143243, 0.0068129856, 0.0180832708", \
                        "0.0076993757, 0.0074664570, 0.0076909531, 0.0081920245, 0.0082645374, 0.0085341643, 0.0084353349, 0.0094336791, 0.0209289595", \
                        "0.0137124903, 0.0137333774, 0.0134789549, 0.0135308038, 0.0135559269, 0.0135872791, 0.0134331594, 0.0138171208, 0.0236238125", \
                        "0.0244571649, 0.0244392658, 0.0244218175, 0.0243964064, 0.0243924129, 0.0243905980, 0.0243970566, 0.0240917127, 0.0316309725", \
                        "0.0435435122, 0.0435085846, 0.0434707223, 0.0434106629, 0.0433910513, 0.0433695356, 0.0433199969, 0.0432336128, 0.0450366424", \
                        "0.0580238471, 0.0579833594, 0.0579386110, 0.0578645925, 0.0578395454, 0.0578109804, 0.0577421151, 0.0575655838, 0.0589314092", \
                        "0.0772428344, 0.0772054257, 0.0771584826, 0.0770759465, 0.0770468992, 0.0770133765, 0.0769299117, 0.0766852478, 0.0754545067");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0035262176, 0.0035457276, 0.0038223130, 0.0044455917, 0.0046427395, 0.0048797473, 0.0051917424, 0.0081394387, 0.0264237595", \
                        "0.0040620162, 0.0043023277, 0.0045654448, 0.0050417106, 0.0050966277, 0.0051886993, 0.0055209925, 0.0075894926, 0.0262125702", \
                        "0.0078591479, 0.0082465094, 0.0081313251, 0.0079229069, 0.0079680237, 0.0078773579, 0.0083857424, 0.0096525152, 0.0229382149", \
                        "0.0134561496, 0.0134813201, 0.0137618847, 0.0137787091, 0.0137879449, 0.0137991187, 0.0141371489, 0.0148478431, 0.0237419376", \
                        "0.0238956121, 0.0238944823, 0.0238810711, 0.0238465723, 0.0238353030, 0.0238231437, 0.0237969064, 0.0242985775, 0.0279325092", \
                        "0.0423979246, 0.0423858353, 0.0423591058, 0.0423019646, 0.0422802048, 0.0422545588, 0.0421890523, 0.0420140333, 0.0445222349", \
                        "0.0563728454, 0.0563579513, 0.0563271771, 0.0562612591, 0.0562360548, 0.0562059196, 0.0561277267, 0.0558889473, 0.0564997695", \
                        "0.0748474648, 0.0748382162, 0.0748079103, 0.0747380709, 0.0747106419, 0.0746776916, 0.0745907066, 0.0743064499, 0.0755796120");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0002945212, 0.0005458882, 0.0010122535, 0.0020543004, 0.0024529561, 0.0029269229, 0.0041565804, 0.0083579236, 0.0340280911", \
                        "0.0002950803, 0.0005459827, 0.0010123080, 0.0020542814, 0.0024529047, 0.0029266651, 0.0041566684, 0.0083568294, 0.0340247359", \
                        "0.0002913779, 0.0005359621, 0.0010128284, 0.0020544023, 0.0024534682, 0.0029266232, 0.0041564874, 0.0083574536, 0.0340235508", \
                        "0.0002863425, 0.0005352584, 0.0010150212, 0.0020568557, 0.0024550353, 0.0029281077, 0.0041564862, 0.0083571086, 0.0340256578", \
                        "0.0002783104, 0.0005301460, 0.0010161819, 0.0020582212, 0.0024560514, 0.0029291489, 0.0041567626, 0.0083566074, 0.0340259071", \
                        "0.0002692164, 0.0005387255, 0.0010078543, 0.0020682195, 0.0024646717, 0.0029354671, 0.0041594929, 0.0083551409, 0.0340259505", \
                        "0.0002941703, 0.0005456527, 0.0010148113, 0.0021142882, 0.0025168873, 0.0029946401, 0.0041640097, 0.0083554035, 0.0340285185", \
                        "0.0003985237, 0.0005691818, 0.0010532829, 0.0021233222, 0.0025267495, 0.0030046601, 0.0042450539, 0.0083544625, 0.0340277037");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0004127058, 0.0007199440, 0.0013041534, 0.0025878701, 0.0030797613, 0.0036654192, 0.0051894234, 0.0104093321, 0.0423391246", \
                        "0.0004138205, 0.0007202377, 0.0013040423, 0.0025878056, 0.0030798254, 0.0036652128, 0.0051893887, 0.0104093115, 0.0423369150", \
                        "0.0004087461, 0.0007358131, 0.0013030269, 0.0025867459, 0.0030794838, 0.0036649362, 0.0051893404, 0.0104092527, 0.0423366345", \
                        "0.0004059323, 0.0007355687, 0.0012998754, 0.0025832434, 0.0030757585, 0.0036616239, 0.0051868917, 0.0104084634, 0.0423355473", \
                        "0.0003763310, 0.0007253068, 0.0012984921, 0.0025829746, 0.0030767365, 0.0036612924, 0.0051854537, 0.0104084914, 0.0423388306", \
                        "0.0003324015, 0.0007012572, 0.0013355288, 0.0025868295, 0.0030775504, 0.0036614642, 0.0051833507, 0.0104055464, 0.0423358358", \
                        "0.0003285660, 0.0007029480, 0.0013433832, 0.0025348926, 0.0030131825, 0.0035821022, 0.0051854664, 0.0104040134, 0.0423404314", \
                        "0.0003399324, 0.0006926848, 0.0012875520, 0.0025458570, 0.0030235092, 0.0035913966, 0.0050714449, 0.0104016842, 0.0423385726");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0003420601, 0.0004999417, 0.0007519371, 0.0013263471, 0.0015647563, 0.0018551030, 0.0026376339, 0.0054281304, 0.0222697110", \
                        "0.0003484984, 0.0004998487, 0.0007518921, 0.0013272526, 0.0015641437, 0.0018542744, 0.0026384978, 0.0054282173, 0.0222665084", \
                        "0.0003436510, 0.0004849111, 0.0007343366, 0.0013242929, 0.0015621866, 0.0018529013, 0.0026370421, 0.0054280558, 0.0222712831", \
                        "0.0003420480, 0.0004975815, 0.0007496814, 0.0013250231, 0.0015627111, 0.0018525695, 0.0026373175, 0.0054256821, 0.0222675726", \
                        "0.0003393672, 0.0004941982, 0.0007470732, 0.0013226986, 0.0015610781, 0.0018511868, 0.0026349049, 0.0054238501, 0.0222680880", \
                        "0.0003262191, 0.0004818368, 0.0007378982, 0.0013182489, 0.0015573579, 0.0018474991, 0.0026320013, 0.0054227798, 0.0222626758", \
                        "0.0003081748, 0.0004654355, 0.0007261762, 0.0013114175, 0.0015514855, 0.0018422250, 0.0026272200, 0.0054197681, 0.0222664407", \
                        "0.0002748656, 0.0004242938, 0.0006994492, 0.0012958607, 0.0015372336, 0.0018307940, 0.0026188061, 0.0054156603, 0.0222631728");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0041609000, 0.0084319000, 0.0100603000, 0.0120031000, 0.0170869000, 0.0346261000, 0.1421940000");
                    values ("0.0004405635, 0.0006719337, 0.0010831036, 0.0019903402, 0.0023375477, 0.0027584176, 0.0038862545, 0.0078836940, 0.0321178349", \
                        "0.0004306563, 0.0006719829, 0.0010833900, 0.0019909056, 0.0023370965, 0.0027579672, 0.0038874855, 0.0078835936, 0.0321226328", \
                        "0.0004282765, 0.0006826607, 0.0011048778, 0.0019875148, 0.0023347468, 0.0027563420, 0.0038870672, 0.0078830618, 0.0321213902", \
                        "0.0004406574, 0.0006685211, 0.0010793602, 0.0019874121, 0.0023349000, 0.0027560204, 0.0038861606, 0.0078808889, 0.0321131404", \
                        "0.0004371340, 0.0006643626, 0.0010763706, 0.0019850266, 0.0023327780, 0.0027541632, 0.0038833170, 0.0078790168, 0.0321214289", \
                        "0.0004224903, 0.0006502790, 0.0010660624, 0.0019781115, 0.0023277876, 0.0027485841, 0.0038777899, 0.0078776047, 0.0321176648", \
                        "0.0004013521, 0.0006304399, 0.0010511086, 0.0019697543, 0.0023200127, 0.0027419944, 0.0038721919, 0.0078730513, 0.0321148918", \
                        "0.0003597207, 0.0006013606, 0.0010167168, 0.0019478725, 0.0022995337, 0.0027250008, 0.0038604330, 0.0078689299, 0.0321192057");
                }
            }
        }
    }
