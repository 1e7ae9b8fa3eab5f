    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_isobufsrc_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:145e83eb07bbea23c2ee5dacc0977f11d26311a1c04bdd1d2ad44bbf96b3c23c */
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0035950590;
        cell_footprint : "sky130_fd_sc_hd__isobufsrc";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0028016464;
        }
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0028035074;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0042520440;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 0.0045230382;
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
            capacitance : 0.0010202253;
            rise_capacitance : 0.0010826189;
            fall_capacitance : 0.0009578318;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0019334278;
            rise_capacitance : 0.0020115240;
            fall_capacitance : 0.0018553317;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.0703601000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0531325116, 0.0739764156, 0.0978351690, 0.1406250780, 0.2183924527, 0.3614360306, 0.6261420260, 1.1170373782", \
                        "0.0618867458, 0.0823369388, 0.1060239814, 0.1488736331, 0.2269220747, 0.3702719525, 0.6351820616, 1.1261404391", \
                        "0.0709521226, 0.0911535262, 0.1147257636, 0.1575562790, 0.2357532504, 0.3793525413, 0.6444742302, 1.1355496004", \
                        "0.0825788240, 0.1026811202, 0.1261334965, 0.1688350242, 0.2470465362, 0.3908262313, 0.6562042688, 1.1475081886", \
                        "0.0962584646, 0.1160383392, 0.1393487439, 0.1820435900, 0.2602007109, 0.4040202923, 0.6695831363, 1.1611197274", \
                        "0.1098812600, 0.1295059619, 0.1525137798, 0.1948773143, 0.2729518140, 0.4168752642, 0.6824914458, 1.1742006417", \
                        "0.1149854009, 0.1347714382, 0.1576128322, 0.1997670284, 0.2776520940, 0.4215274293, 0.6872342983, 1.1789859059", \
                        "0.1171640559, 0.1375483382, 0.1602627928, 0.2021614120, 0.2798154650, 0.4235046995, 0.6893456587, 1.1810948648", \
                        "0.1142061457, 0.1359343966, 0.1586970305, 0.2003008396, 0.2776652559, 0.4211239537, 0.6868087053, 1.1787359244", \
                        "0.1030988190, 0.1270081271, 0.1503012611, 0.1916487404, 0.2686525448, 0.4118235672, 0.6772936738, 1.1692810698");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0736056306, 0.0821254992, 0.0899801627, 0.1019176790, 0.1208077857, 0.1526094478, 0.2093242330, 0.3136877951", \
                        "0.0837423433, 0.0921995733, 0.1000307867, 0.1119637303, 0.1308512843, 0.1626528642, 0.2193677948, 0.3237314069", \
                        "0.0976368490, 0.1060577621, 0.1138732538, 0.1258051289, 0.1447072908, 0.1765158379, 0.2332301582, 0.3375962825", \
                        "0.1243313340, 0.1327087748, 0.1405252511, 0.1524919727, 0.1714570432, 0.2033124549, 0.2600608358, 0.3644648555", \
                        "0.1700276474, 0.1791192713, 0.1873817092, 0.1998078089, 0.2190944329, 0.2511304313, 0.3079338218, 0.4123298144", \
                        "0.2364949766, 0.2473709691, 0.2568982770, 0.2706005241, 0.2911968313, 0.3243297335, 0.3817922026, 0.4861251654", \
                        "0.2800077786, 0.2920498909, 0.3025433546, 0.3173067384, 0.3387894774, 0.3725672534, 0.4303111019, 0.5351547258", \
                        "0.3323560681, 0.3457072061, 0.3573428802, 0.3735202725, 0.3962878161, 0.4309683310, 0.4890897609, 0.5939849797", \
                        "0.3957807484, 0.4105626331, 0.4234783332, 0.4413615578, 0.4659149222, 0.5018806065, 0.5606240335, 0.6654592015", \
                        "0.4734492772, 0.4897568041, 0.5040692074, 0.5238846178, 0.5507285805, 0.5885366187, 0.6482449650, 0.7531421724");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0327231652, 0.0585069484, 0.0893537794, 0.1463529457, 0.2519048735, 0.4476093518, 0.8106893533, 1.4844344801", \
                        "0.0327147258, 0.0585020761, 0.0893527520, 0.1463531694, 0.2519052073, 0.4476108457, 0.8106886453, 1.4844309798", \
                        "0.0327482786, 0.0584899946, 0.0893490513, 0.1463527613, 0.2519057289, 0.4476091393, 0.8106856010, 1.4844314047", \
                        "0.0331715336, 0.0588274367, 0.0895479895, 0.1463752533, 0.2519057813, 0.4476101644, 0.8106868559, 1.4844350297", \
                        "0.0338661354, 0.0590947916, 0.0898770228, 0.1468141500, 0.2521474637, 0.4476099558, 0.8106865540, 1.4844352318", \
                        "0.0360859668, 0.0599700050, 0.0902360683, 0.1470787870, 0.2526016034, 0.4480277305, 0.8107932052, 1.4844324291", \
                        "0.0383768280, 0.0610491480, 0.0907057565, 0.1472595948, 0.2527181138, 0.4482696835, 0.8110188644, 1.4844351989", \
                        "0.0417244570, 0.0630306735, 0.0916346213, 0.1475912647, 0.2528858038, 0.4485064636, 0.8112607729, 1.4846453797", \
                        "0.0461642978, 0.0664011076, 0.0934637436, 0.1482463021, 0.2531641244, 0.4486504350, 0.8115226243, 1.4848824970", \
                        "0.0515779661, 0.0716276114, 0.0968702425, 0.1496170211, 0.2536536492, 0.4489425182, 0.8117462932, 1.4851407836");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0153313219, 0.0207675153, 0.0268854061, 0.0378205111, 0.0578036530, 0.0955151578, 0.1676536874, 0.3039672894", \
                        "0.0153383688, 0.0207770873, 0.0268949110, 0.0378265136, 0.0578081178, 0.0955270053, 0.1676543304, 0.3039806834", \
                        "0.0153573207, 0.0208165795, 0.0269282027, 0.0378538492, 0.0578190479, 0.0955322710, 0.1676533376, 0.3039759669", \
                        "0.0154855964, 0.0209661336, 0.0270654443, 0.0379426334, 0.0578630358, 0.0955426438, 0.1676599131, 0.3039803048", \
                        "0.0185221177, 0.0236635215, 0.0293594070, 0.0396531855, 0.0589186080, 0.0960185498, 0.1678003847, 0.3039728115", \
                        "0.0244266146, 0.0298654860, 0.0352764692, 0.0449654228, 0.0634045929, 0.0994434644, 0.1696155292, 0.3045619731", \
                        "0.0283249095, 0.0342063830, 0.0397147898, 0.0490446093, 0.0667136151, 0.1017232994, 0.1713493884, 0.3055251366", \
                        "0.0329068906, 0.0393678967, 0.0451962478, 0.0544152023, 0.0712701566, 0.1049415197, 0.1731404215, 0.3067965655", \
                        "0.0382007673, 0.0453297767, 0.0516615659, 0.0611225359, 0.0773072570, 0.1094392955, 0.1756955217, 0.3080432457", \
                        "0.0442536833, 0.0520999973, 0.0590489681, 0.0691128752, 0.0850484996, 0.1155493138, 0.1793622092, 0.3095866791");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0017303650, 0.0018769035, 0.0021834938, 0.0025996738, 0.0035643086, 0.0057310440, 0.0101453332, 0.0186446376", \
                        "0.0026187571, 0.0026526661, 0.0028969026, 0.0033927963, 0.0039898215, 0.0059738020, 0.0100938321, 0.0183685184", \
                        "0.0044008182, 0.0043308699, 0.0043112953, 0.0047163607, 0.0055796180, 0.0065352958, 0.0105101789, 0.0182489538", \
                        "0.0075597130, 0.0077831786, 0.0076838011, 0.0077758403, 0.0083304319, 0.0098612006, 0.0116527031, 0.0190235598", \
                        "0.0135114633, 0.0135655280, 0.0139155952, 0.0143936423, 0.0139223454, 0.0148983690, 0.0176740560, 0.0213866491", \
                        "0.0241613244, 0.0242190910, 0.0242731359, 0.0248909985, 0.0257401982, 0.0254160957, 0.0272185897, 0.0318290356", \
                        "0.0322445488, 0.0323214603, 0.0323659217, 0.0324752546, 0.0334019657, 0.0334124611, 0.0336234926, 0.0388488975", \
                        "0.0429560770, 0.0430780511, 0.0431165169, 0.0431934749, 0.0434253893, 0.0448750504, 0.0453286727, 0.0486503947", \
                        "0.0571336317, 0.0573334336, 0.0573812244, 0.0574134168, 0.0575825270, 0.0592286029, 0.0604583874, 0.0598266949", \
                        "0.0759077559, 0.0761949672, 0.0762972561, 0.0762817635, 0.0763510651, 0.0767416228, 0.0777968968, 0.0803139982");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0019747672, 0.0021319334, 0.0024141510, 0.0033860318, 0.0052717965, 0.0085329513, 0.0143107909, 0.0249229039", \
                        "0.0027460853, 0.0030142915, 0.0031860191, 0.0037043257, 0.0057109359, 0.0088703893, 0.0149522109, 0.0257441542", \
                        "0.0041256308, 0.0043824414, 0.0047399077, 0.0050592255, 0.0060486409, 0.0102705393, 0.0156073683, 0.0269315214", \
                        "0.0076816530, 0.0075489934, 0.0077386647, 0.0081520762, 0.0088719395, 0.0106417036, 0.0183120466, 0.0282510508", \
                        "0.0137921342, 0.0138101750, 0.0135600052, 0.0133951164, 0.0145834334, 0.0158429667, 0.0190640856, 0.0321987198", \
                        "0.0248483287, 0.0248748603, 0.0248752521, 0.0244018097, 0.0240847390, 0.0256648792, 0.0278785938, 0.0344306250", \
                        "0.0333132019, 0.0333633765, 0.0333568616, 0.0333568811, 0.0327694736, 0.0338770353, 0.0370474140, 0.0407115824", \
                        "0.0445904956, 0.0446923046, 0.0446872639, 0.0446575163, 0.0446827889, 0.0440348967, 0.0460446171, 0.0500889329", \
                        "0.0595827546, 0.0597718319, 0.0597893643, 0.0597270576, 0.0596878370, 0.0586043176, 0.0593306694, 0.0663289617", \
                        "0.0795014610, 0.0797931954, 0.0798854024, 0.0797983719, 0.0796747001, 0.0796734278, 0.0801053289, 0.0821608574");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0029521736, 0.0031678971, 0.0033903579, 0.0036791690, 0.0043224200, 0.0054558612, 0.0079429403, 0.0123443170", \
                        "0.0030178142, 0.0032290398, 0.0034477959, 0.0038147887, 0.0043688493, 0.0054938981, 0.0081431357, 0.0123604905", \
                        "0.0030968157, 0.0033751858, 0.0035889448, 0.0038604683, 0.0044865997, 0.0055923130, 0.0082214865, 0.0126556579", \
                        "0.0034616221, 0.0036581651, 0.0039409921, 0.0042780312, 0.0047815261, 0.0058423413, 0.0080833918, 0.0128110620", \
                        "0.0052657711, 0.0053313874, 0.0054318985, 0.0057476669, 0.0061954365, 0.0070886400, 0.0091682291, 0.0135255613", \
                        "0.0084865060, 0.0086661508, 0.0086875246, 0.0089593909, 0.0094444177, 0.0101766110, 0.0119220903, 0.0153942421", \
                        "0.0119798869, 0.0119797256, 0.0117353145, 0.0117658580, 0.0119577170, 0.0127633920, 0.0145556803, 0.0178480726", \
                        "0.0169578793, 0.0165833487, 0.0165301146, 0.0164802764, 0.0165550276, 0.0166266906, 0.0181526202, 0.0213407350", \
                        "0.0244480860, 0.0243749436, 0.0242732180, 0.0241349774, 0.0240598265, 0.0242829919, 0.0241744143, 0.0273142129", \
                        "0.0349422311, 0.0348085951, 0.0346477699, 0.0344098229, 0.0349327868, 0.0341563891, 0.0347686035, 0.0360716196");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0027326733, 0.0029296724, 0.0031294356, 0.0035217410, 0.0041177633, 0.0054062252, 0.0079200947, 0.0134386600", \
                        "0.0028054381, 0.0029992991, 0.0031956230, 0.0035192127, 0.0041697796, 0.0054446458, 0.0077930907, 0.0134489788", \
                        "0.0029900859, 0.0031285052, 0.0033211333, 0.0037050502, 0.0042785774, 0.0055355479, 0.0078572012, 0.0132219231", \
                        "0.0033017306, 0.0034934160, 0.0036137056, 0.0039157984, 0.0045378646, 0.0057581141, 0.0083402826, 0.0133553998", \
                        "0.0048534120, 0.0049269981, 0.0050310060, 0.0051187060, 0.0055453198, 0.0066244768, 0.0089879679, 0.0139925180", \
                        "0.0088832971, 0.0087318912, 0.0087755842, 0.0087320442, 0.0088942671, 0.0096675359, 0.0114396925, 0.0162725451", \
                        "0.0112736625, 0.0113034455, 0.0115553960, 0.0116355923, 0.0119086286, 0.0123420287, 0.0137425927, 0.0178512679", \
                        "0.0148121574, 0.0151281099, 0.0151237134, 0.0151447531, 0.0153247330, 0.0162218345, 0.0173556360, 0.0209243469", \
                        "0.0199059236, 0.0198877578, 0.0198339627, 0.0197696213, 0.0198102953, 0.0202259808, 0.0222997246, 0.0250154041", \
                        "0.0281043356, 0.0280100007, 0.0278730595, 0.0276733377, 0.0270129227, 0.0276967533, 0.0287189517, 0.0320909879");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0003969416, 0.0007930640, 0.0012606287, 0.0021612413, 0.0037716536, 0.0069542831, 0.0127393073, 0.0234758652", \
                        "0.0003967619, 0.0007930840, 0.0012607286, 0.0021613298, 0.0037717703, 0.0069544182, 0.0127390794, 0.0234756480", \
                        "0.0003911103, 0.0007919231, 0.0012608231, 0.0021613507, 0.0037715193, 0.0069542946, 0.0127392055, 0.0234758620", \
                        "0.0003882562, 0.0007941259, 0.0012857080, 0.0021584555, 0.0037718059, 0.0069542602, 0.0127392571, 0.0234760326", \
                        "0.0003434365, 0.0007799311, 0.0012662211, 0.0022035387, 0.0038378634, 0.0069514466, 0.0127391410, 0.0234758779", \
                        "0.0003327698, 0.0007085573, 0.0012421014, 0.0021640320, 0.0038423933, 0.0069541021, 0.0127351207, 0.0234757754", \
                        "0.0004054622, 0.0006795873, 0.0011933700, 0.0021564958, 0.0037765794, 0.0069558376, 0.0127370486, 0.0234737594", \
                        "0.0005784945, 0.0006570274, 0.0011237404, 0.0021016849, 0.0037727930, 0.0069600274, 0.0127387991, 0.0234721055", \
                        "0.0007060100, 0.0006751624, 0.0010684099, 0.0020621702, 0.0037658662, 0.0069562426, 0.0127403964, 0.0234736630", \
                        "0.0007898170, 0.0009116929, 0.0010410576, 0.0019467337, 0.0037516574, 0.0069507741, 0.0127419064, 0.0234746465");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004571838, 0.0009507026, 0.0015787325, 0.0027118691, 0.0049334138, 0.0087345233, 0.0160015275, 0.0294881104", \
                        "0.0004581345, 0.0009510568, 0.0015787999, 0.0027119172, 0.0049333686, 0.0087348426, 0.0160012082, 0.0294878823", \
                        "0.0004400470, 0.0009506395, 0.0015792522, 0.0027119340, 0.0049333113, 0.0087346363, 0.0160014895, 0.0294881708", \
                        "0.0004789723, 0.0009344058, 0.0015283878, 0.0026963412, 0.0049336229, 0.0087345643, 0.0160015918, 0.0294879663", \
                        "0.0004406573, 0.0009419013, 0.0015953336, 0.0026382505, 0.0048025417, 0.0087315824, 0.0160014326, 0.0294876142", \
                        "0.0003759437, 0.0009438955, 0.0015642681, 0.0027148377, 0.0048111902, 0.0087191830, 0.0159797618, 0.0294878724", \
                        "0.0003581106, 0.0008791252, 0.0015764675, 0.0027078027, 0.0049385877, 0.0087224633, 0.0159839783, 0.0294857618", \
                        "0.0003956260, 0.0008055157, 0.0015656944, 0.0027539219, 0.0049324141, 0.0087392220, 0.0159872045, 0.0294684241", \
                        "0.0005373523, 0.0008379012, 0.0014464471, 0.0027106903, 0.0049186214, 0.0087334914, 0.0159915453, 0.0294718920", \
                        "0.0008029717, 0.0009007067, 0.0013311868, 0.0026848771, 0.0048825470, 0.0087147184, 0.0160035711, 0.0294752321");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0003713779, 0.0005322005, 0.0007603259, 0.0012762908, 0.0022711009, 0.0043019365, 0.0080303504, 0.0148553856", \
                        "0.0003710289, 0.0005312080, 0.0007603380, 0.0012762908, 0.0022715346, 0.0043018070, 0.0080295840, 0.0148565094", \
                        "0.0003685110, 0.0005280386, 0.0007578201, 0.0012748036, 0.0022709143, 0.0043031359, 0.0080295197, 0.0148558956", \
                        "0.0003237435, 0.0004925135, 0.0007335600, 0.0012602600, 0.0022622573, 0.0042981291, 0.0080286191, 0.0148562609", \
                        "0.0001539023, 0.0001394523, 0.0003657741, 0.0009699380, 0.0021148265, 0.0041970875, 0.0079911124, 0.0148472381", \
                        "0.0004159508, 0.0004000020, 0.0003221194, 0.0005753299, 0.0017439521, 0.0039618984, 0.0078087258, 0.0147413991", \
                        "0.0007001925, 0.0007662612, 0.0006469900, 0.0005065669, 0.0014576570, 0.0036140057, 0.0077248152, 0.0147080619", \
                        "0.0010892571, 0.0011858547, 0.0012501238, 0.0009568551, 0.0011672883, 0.0032272675, 0.0074083428, 0.0146446816", \
                        "0.0015281631, 0.0016947848, 0.0017806180, 0.0015942059, 0.0014533968, 0.0029442154, 0.0070932994, 0.0146037825", \
                        "0.0021437562, 0.0023500792, 0.0024607780, 0.0024985530, 0.0022474462, 0.0026075810, 0.0066527026, 0.0143677217");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004345982, 0.0005692132, 0.0008402284, 0.0013509540, 0.0023994939, 0.0043677636, 0.0081570285, 0.0150913652", \
                        "0.0004339584, 0.0005682205, 0.0008397284, 0.0013508447, 0.0024000940, 0.0043674903, 0.0081572945, 0.0150912425", \
                        "0.0004311566, 0.0005650371, 0.0008380656, 0.0013503198, 0.0023998145, 0.0043687591, 0.0081569031, 0.0150906657", \
                        "0.0003938160, 0.0005368141, 0.0008183630, 0.0013392782, 0.0023930267, 0.0043653986, 0.0081556612, 0.0150913360", \
                        "0.0001413581, 0.0002075530, 0.0005526828, 0.0011226363, 0.0021825431, 0.0042840059, 0.0081278486, 0.0150844114", \
                        "0.0002819865, 0.0003007396, 0.0002017009, 0.0008340074, 0.0020163376, 0.0040739789, 0.0079694710, 0.0149876432", \
                        "0.0003859691, 0.0004470655, 0.0003918204, 0.0005441663, 0.0017428772, 0.0040737552, 0.0078865911, 0.0149656745", \
                        "0.0006010167, 0.0006927404, 0.0006758428, 0.0005642393, 0.0014453770, 0.0038482071, 0.0079154741, 0.0149092856", \
                        "0.0010055915, 0.0011056689, 0.0011663280, 0.0011355255, 0.0011403711, 0.0032919845, 0.0076222411, 0.0148907999", \
                        "0.0015743632, 0.0017005994, 0.0018453980, 0.0018874313, 0.0016085127, 0.0029541898, 0.0072077830, 0.0146732920");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0458398173, 0.0661474279, 0.0895971605, 0.1320332939, 0.2096479401, 0.3527183667, 0.6175335970, 1.1085090660", \
                        "0.0557179139, 0.0755103845, 0.0988372227, 0.1414783868, 0.2195770289, 0.3631964036, 0.6284517345, 1.1197308645", \
                        "0.0676899860, 0.0873337284, 0.1104525405, 0.1528968640, 0.2309795423, 0.3748102739, 0.6403749636, 1.1319248617", \
                        "0.0867000808, 0.1090106203, 0.1321805576, 0.1744299748, 0.2523092546, 0.3961111561, 0.6618825014, 1.1537315810", \
                        "0.1149914671, 0.1427538159, 0.1704934692, 0.2149140578, 0.2927130141, 0.4363680576, 0.7021386137, 1.1942107679", \
                        "0.1562492258, 0.1940271774, 0.2294957322, 0.2837288149, 0.3684277917, 0.5123001055, 0.7780596309, 1.2702009452", \
                        "0.1832687286, 0.2281114347, 0.2695594218, 0.3311270746, 0.4243878957, 0.5723324990, 0.8382729944, 1.3304592667", \
                        "0.2166267340, 0.2695157413, 0.3183547027, 0.3896264936, 0.4942249688, 0.6538303112, 0.9206860714, 1.4130389334", \
                        "0.2592290282, 0.3207556447, 0.3780407538, 0.4614183023, 0.5809630194, 0.7574038308, 1.0332967848, 1.5261030911", \
                        "0.3149450224, 0.3855728677, 0.4520711986, 0.5494842988, 0.6880618000, 0.8867356787, 1.1855085832, 1.6807333811");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0138491731, 0.0186368598, 0.0239239741, 0.0332434958, 0.0499917851, 0.0805796897, 0.1369656705, 0.2413355964", \
                        "0.0229758190, 0.0281939617, 0.0333218358, 0.0425820290, 0.0593370121, 0.0899372594, 0.1463334115, 0.2507114433", \
                        "0.0299969245, 0.0371539947, 0.0440315683, 0.0543076190, 0.0709454990, 0.1015245763, 0.1579073260, 0.2622786473", \
                        "0.0379344491, 0.0478687005, 0.0574587910, 0.0717704849, 0.0924424290, 0.1233878661, 0.1796922846, 0.2840101960", \
                        "0.0454569537, 0.0593140890, 0.0727882436, 0.0929133918, 0.1218609454, 0.1624989528, 0.2207445645, 0.3248626782", \
                        "0.0491385763, 0.0685747553, 0.0875626433, 0.1160015945, 0.1568711255, 0.2138948132, 0.2922643949, 0.4018139649", \
                        "0.0474070878, 0.0704548533, 0.0930264108, 0.1268700364, 0.1754993398, 0.2432584150, 0.3360232816, 0.4622659486", \
                        "0.0413180974, 0.0686816557, 0.0955205464, 0.1357990868, 0.1937157015, 0.2743270441, 0.3843593606, 0.5334500031", \
                        "0.0286615999, 0.0611229162, 0.0930186033, 0.1409630598, 0.2099558869, 0.3059500301, 0.4367075261, 0.6132022075", \
                        "0.0063025912, 0.0447641421, 0.0826314287, 0.1396623165, 0.2218439077, 0.3362051325, 0.4917963030, 0.7011458573");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0328583979, 0.0585331592, 0.0893560159, 0.1463529303, 0.2519042760, 0.4476092561, 0.8106867901, 1.4844308860", \
                        "0.0329505069, 0.0585484636, 0.0893577869, 0.1463534145, 0.2519053600, 0.4476105197, 0.8106883519, 1.4844289145", \
                        "0.0340164734, 0.0587473459, 0.0893842811, 0.1463539434, 0.2519054354, 0.4476112789, 0.8106889264, 1.4844349401", \
                        "0.0408797686, 0.0628871372, 0.0912668555, 0.1464624744, 0.2519050792, 0.4476114548, 0.8106865528, 1.4844322036", \
                        "0.0536745575, 0.0764729180, 0.1018450779, 0.1525390958, 0.2529083510, 0.4476106584, 0.8106896711, 1.4844331159", \
                        "0.0766455295, 0.1012149855, 0.1283609496, 0.1757226485, 0.2665964986, 0.4507328692, 0.8106866199, 1.4844317622", \
                        "0.0934386442, 0.1199116102, 0.1484168870, 0.1972798685, 0.2840095411, 0.4598569683, 0.8111256471, 1.4844373492", \
                        "0.1142618568, 0.1435333093, 0.1743745489, 0.2256168918, 0.3135735173, 0.4788482651, 0.8178326820, 1.4844318914", \
                        "0.1393143235, 0.1723088793, 0.2067385650, 0.2621618927, 0.3536689745, 0.5134558873, 0.8361675724, 1.4858028928", \
                        "0.1689074699, 0.2064679421, 0.2457863429, 0.3077572660, 0.4057834860, 0.5694848810, 0.8734327284, 1.4993271652");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0092507401, 0.0146770485, 0.0209399839, 0.0324211244, 0.0537294417, 0.0934042083, 0.1672082253, 0.3042821892", \
                        "0.0123766855, 0.0163730493, 0.0217172086, 0.0324397275, 0.0536772452, 0.0933957208, 0.1672040263, 0.3042827201", \
                        "0.0173381204, 0.0224271881, 0.0273251040, 0.0361096297, 0.0548435461, 0.0933692730, 0.1672091070, 0.3042838619", \
                        "0.0250484726, 0.0319845402, 0.0385691964, 0.0484487606, 0.0639542035, 0.0971487318, 0.1672246728, 0.3042791610", \
                        "0.0369136678, 0.0466857431, 0.0557578051, 0.0690866176, 0.0883231313, 0.1167491467, 0.1763195508, 0.3046200912", \
                        "0.0551558578, 0.0692258254, 0.0820523060, 0.1005187939, 0.1265788144, 0.1631829968, 0.2157647837, 0.3237954027", \
                        "0.0677165657, 0.0846856461, 0.1000481196, 0.1219671553, 0.1525743170, 0.1950905053, 0.2546479616, 0.3518508701", \
                        "0.0833393723, 0.1038789869, 0.1223442563, 0.1484814314, 0.1846277870, 0.2343436826, 0.3031780347, 0.4007270210", \
                        "0.1028041820, 0.1277204543, 0.1499932735, 0.1812917907, 0.2241812501, 0.2826055280, 0.3626508964, 0.4738611184", \
                        "0.1270613799, 0.1573855178, 0.1843051422, 0.2219363931, 0.2730670284, 0.3420258631, 0.4356724846, 0.5643670098");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0005850899, 0.0009003229, 0.0013088974, 0.0020299225, 0.0033555108, 0.0058036440, 0.0105220787, 0.0190833679", \
                        "0.0007013323, 0.0009975923, 0.0013913526, 0.0021225570, 0.0034140618, 0.0059726806, 0.0105947550, 0.0191610587", \
                        "0.0008954650, 0.0011769031, 0.0015401751, 0.0022707229, 0.0036384334, 0.0059621923, 0.0105051064, 0.0192598428", \
                        "0.0014880009, 0.0015675009, 0.0018487808, 0.0025535632, 0.0038388084, 0.0063561412, 0.0108529391, 0.0190794034", \
                        "0.0024887985, 0.0026347070, 0.0027991768, 0.0030988694, 0.0043712593, 0.0067336526, 0.0113797721, 0.0200723319", \
                        "0.0043397248, 0.0043657905, 0.0045743046, 0.0049484785, 0.0054416013, 0.0077334407, 0.0120951891, 0.0206921869", \
                        "0.0058961081, 0.0058858699, 0.0059039213, 0.0062731477, 0.0068456640, 0.0083540457, 0.0127363905, 0.0212326954", \
                        "0.0079627093, 0.0078804710, 0.0081405663, 0.0080694666, 0.0087394033, 0.0099238836, 0.0136940212, 0.0220340098", \
                        "0.0109098170, 0.0108676266, 0.0111946437, 0.0111304416, 0.0113741328, 0.0124211324, 0.0151198396, 0.0232286826", \
                        "0.0166067637, 0.0147519152, 0.0146201803, 0.0153128216, 0.0153375746, 0.0159568365, 0.0181232430, 0.0250124322");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0007673260, 0.0012408716, 0.0017320469, 0.0026807770, 0.0044188473, 0.0076229683, 0.0132424199, 0.0239874555", \
                        "0.0007949900, 0.0012396821, 0.0017373512, 0.0026600362, 0.0044662462, 0.0075048841, 0.0133099740, 0.0240632935", \
                        "0.0009565959, 0.0013247286, 0.0018187742, 0.0027014993, 0.0043541824, 0.0077686272, 0.0137139227, 0.0241558253", \
                        "0.0015935017, 0.0016683664, 0.0020650868, 0.0028756848, 0.0045441094, 0.0075817068, 0.0135467969, 0.0248737755", \
                        "0.0028291271, 0.0028451408, 0.0029968584, 0.0034555273, 0.0049068448, 0.0079514745, 0.0135533838, 0.0240388783", \
                        "0.0049758385, 0.0051988328, 0.0051971455, 0.0053364817, 0.0060631588, 0.0086748980, 0.0142688590, 0.0246273993", \
                        "0.0064686847, 0.0067392705, 0.0070287149, 0.0071125620, 0.0076616118, 0.0097303695, 0.0149449254, 0.0251638738", \
                        "0.0090878200, 0.0090002983, 0.0089453237, 0.0095909421, 0.0098694795, 0.0110705182, 0.0160004807, 0.0259888705", \
                        "0.0141671279, 0.0124328042, 0.0118101820, 0.0122270394, 0.0129484068, 0.0139614885, 0.0176422236, 0.0272655081", \
                        "0.0206349985, 0.0191326513, 0.0174524833, 0.0161716304, 0.0168354704, 0.0180853178, 0.0202890758, 0.0292545775");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0006032194, 0.0007899000, 0.0009942183, 0.0013612716, 0.0020335250, 0.0032754165, 0.0055759222, 0.0098419831", \
                        "0.0011499953, 0.0011656083, 0.0012922767, 0.0016879292, 0.0023696460, 0.0036151066, 0.0059178014, 0.0101851730", \
                        "0.0020650827, 0.0020919808, 0.0021182208, 0.0021599808, 0.0027746907, 0.0040299710, 0.0063366851, 0.0106065567", \
                        "0.0037344238, 0.0037825488, 0.0038253476, 0.0038860780, 0.0039710835, 0.0047950840, 0.0071158199, 0.0113929923", \
                        "0.0068791572, 0.0068548380, 0.0069397165, 0.0070464664, 0.0071814334, 0.0073564304, 0.0085531068, 0.0128526241", \
                        "0.0123343721, 0.0125855453, 0.0127871589, 0.0127841886, 0.0130437588, 0.0133325295, 0.0136828334, 0.0155449618", \
                        "0.0164556480, 0.0168300418, 0.0171410153, 0.0175118960, 0.0175720611, 0.0179734946, 0.0184191938, 0.0189817683", \
                        "0.0219051649, 0.0224521539, 0.0229178969, 0.0234871365, 0.0236446946, 0.0242277744, 0.0248249320, 0.0255061758", \
                        "0.0291066694, 0.0298870299, 0.0305653179, 0.0314233490, 0.0323540913, 0.0326336886, 0.0334712733, 0.0343496732", \
                        "0.0386361172, 0.0397145672, 0.0406799003, 0.0419311937, 0.0433399771, 0.0438863214, 0.0451214942, 0.0463067698");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0006913228, 0.0009004659, 0.0011324716, 0.0015510716, 0.0023191119, 0.0037387729, 0.0063689816, 0.0112463986", \
                        "0.0012453465, 0.0012571040, 0.0014548461, 0.0019016045, 0.0026789781, 0.0041022897, 0.0067347699, 0.0116134672", \
                        "0.0022333435, 0.0022606772, 0.0022878942, 0.0023519916, 0.0031139116, 0.0045469529, 0.0071836440, 0.0120647271", \
                        "0.0040369705, 0.0040850372, 0.0041290317, 0.0041926374, 0.0042838887, 0.0053679917, 0.0080187445, 0.0129074707", \
                        "0.0071542277, 0.0074094482, 0.0074930036, 0.0076024663, 0.0077444404, 0.0079318382, 0.0095604713, 0.0144724134", \
                        "0.0128682555, 0.0131050493, 0.0132942723, 0.0138115353, 0.0140726843, 0.0143745309, 0.0147482949, 0.0173602575", \
                        "0.0171931342, 0.0175547543, 0.0178500095, 0.0181990822, 0.0189746218, 0.0193829364, 0.0198532627, 0.0205126135", \
                        "0.0229151704, 0.0234571383, 0.0239085962, 0.0244489129, 0.0255592094, 0.0261437683, 0.0267617777, 0.0274886093", \
                        "0.0304735362, 0.0312631472, 0.0319385617, 0.0327684964, 0.0336511827, 0.0352465188, 0.0360990476, 0.0370207709", \
                        "0.0404520340, 0.0415777092, 0.0425615506, 0.0438001749, 0.0451581269, 0.0474662258, 0.0486965426, 0.0499182269");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0003987050, 0.0007919329, 0.0012603237, 0.0021613504, 0.0037715780, 0.0069542321, 0.0127389586, 0.0234756394", \
                        "0.0003915120, 0.0007903333, 0.0012600935, 0.0021613227, 0.0037716982, 0.0069544636, 0.0127395364, 0.0234757736", \
                        "0.0002510149, 0.0007648056, 0.0012557868, 0.0021612092, 0.0037715301, 0.0069543577, 0.0127393173, 0.0234758156", \
                        "0.0001556293, 0.0005551494, 0.0010739842, 0.0020967115, 0.0037716286, 0.0069541918, 0.0127392245, 0.0234756190", \
                        "0.0001509330, 0.0003759459, 0.0008013351, 0.0017909839, 0.0036612676, 0.0069544683, 0.0127397049, 0.0234756643", \
                        "0.0003642987, 0.0001834140, 0.0005494150, 0.0012573226, 0.0030919065, 0.0065919925, 0.0127388771, 0.0234757053", \
                        "0.0009268525, 0.0007094830, 0.0006131795, 0.0011638223, 0.0026549844, 0.0060742807, 0.0125479962, 0.0234756217", \
                        "0.0020507625, 0.0017872933, 0.0015035056, 0.0012809276, 0.0022732533, 0.0054936851, 0.0120099587, 0.0234757156", \
                        "0.0036445247, 0.0035581485, 0.0032234202, 0.0023688240, 0.0023860830, 0.0047939456, 0.0110300873, 0.0230711899", \
                        "0.0053747645, 0.0058821233, 0.0057249135, 0.0048430154, 0.0035601378, 0.0044295370, 0.0099540089, 0.0220475715");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004578961, 0.0009499899, 0.0015784860, 0.0027118877, 0.0049333045, 0.0087347496, 0.0160012435, 0.0294878963", \
                        "0.0004512527, 0.0009486167, 0.0015783498, 0.0027118989, 0.0049332874, 0.0087345237, 0.0160013329, 0.0294881561", \
                        "0.0003420419, 0.0009231677, 0.0015741022, 0.0027117914, 0.0049333940, 0.0087344498, 0.0160010501, 0.0294879770", \
                        "0.0001821562, 0.0007473999, 0.0014216969, 0.0027477729, 0.0049334552, 0.0087347111, 0.0160016140, 0.0294881698", \
                        "0.0001415750, 0.0005181867, 0.0010991135, 0.0023842171, 0.0046209712, 0.0087350235, 0.0160019148, 0.0294882137", \
                        "0.0003105215, 0.0001615664, 0.0006952303, 0.0016683287, 0.0041247589, 0.0083272253, 0.0160007479, 0.0294874566", \
                        "0.0007136493, 0.0003653938, 0.0005215920, 0.0014505633, 0.0035895269, 0.0080379464, 0.0158002576, 0.0294880722", \
                        "0.0015699589, 0.0012174788, 0.0008790013, 0.0012609889, 0.0030671270, 0.0073262145, 0.0151751286, 0.0294870337", \
                        "0.0030501462, 0.0027591651, 0.0021588172, 0.0017197096, 0.0026325659, 0.0061878667, 0.0145968219, 0.0290527542", \
                        "0.0050406836, 0.0049468149, 0.0043597544, 0.0033145576, 0.0028655669, 0.0053402878, 0.0132511377, 0.0278608793");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004327516, 0.0006177364, 0.0008444686, 0.0013054681, 0.0021786433, 0.0038123012, 0.0068487680, 0.0124828921", \
                        "0.0000739747, 0.0002163794, 0.0005567431, 0.0011660051, 0.0021904344, 0.0038142851, 0.0068503344, 0.0124860701", \
                        "0.0000971213, 0.0001148020, 0.0001250119, 0.0006347683, 0.0017569990, 0.0037978217, 0.0068488636, 0.0124851212", \
                        "0.0001512847, 0.0001623444, 0.0001795527, 0.0002212731, 0.0007797619, 0.0028552220, 0.0066764912, 0.0124841453", \
                        "0.0002875247, 0.0002752629, 0.0002719741, 0.0003044547, 0.0003899788, 0.0010804201, 0.0048843232, 0.0119700212", \
                        "0.0005409108, 0.0005250028, 0.0005406254, 0.0005646071, 0.0005848691, 0.0007328532, 0.0016542822, 0.0086350034", \
                        "0.0007324875, 0.0007585206, 0.0008230286, 0.0008106063, 0.0008118951, 0.0009026117, 0.0011855363, 0.0060322101", \
                        "0.0009940491, 0.0011163965, 0.0012162172, 0.0012301016, 0.0011916570, 0.0011845498, 0.0014094278, 0.0027274136", \
                        "0.0013332486, 0.0015944430, 0.0017140745, 0.0018135940, 0.0017868785, 0.0017109853, 0.0017670074, 0.0021999434", \
                        "0.0016882750, 0.0021420477, 0.0023778311, 0.0026047601, 0.0026269009, 0.0024615704, 0.0023926006, 0.0026915128");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004741914, 0.0006785291, 0.0009669179, 0.0014956260, 0.0024969308, 0.0043689370, 0.0078468321, 0.0142981835", \
                        "0.0000630452, 0.0002944525, 0.0006825282, 0.0013808504, 0.0025078804, 0.0043707512, 0.0078473769, 0.0142980442", \
                        "0.0001031556, 0.0000996905, 0.0001299443, 0.0008067096, 0.0020922458, 0.0043691703, 0.0078465562, 0.0142984404", \
                        "0.0001519094, 0.0001385374, 0.0001552369, 0.0002084858, 0.0010742471, 0.0034147620, 0.0077540375, 0.0142986389", \
                        "0.0002421715, 0.0002327181, 0.0002502830, 0.0002947285, 0.0003958193, 0.0015437787, 0.0058598482, 0.0139546169", \
                        "0.0005086890, 0.0005196123, 0.0005052151, 0.0005066335, 0.0006022968, 0.0007688597, 0.0024151467, 0.0103743234", \
                        "0.0007647203, 0.0007908410, 0.0007403713, 0.0007460052, 0.0007865084, 0.0009326262, 0.0012442903, 0.0075655362", \
                        "0.0011130738, 0.0011454415, 0.0011092032, 0.0010889612, 0.0010883617, 0.0012008884, 0.0014667660, 0.0040135402", \
                        "0.0015489888, 0.0016213128, 0.0016721644, 0.0016285204, 0.0015629586, 0.0015702188, 0.0018101009, 0.0023992688", \
                        "0.0021274156, 0.0022667680, 0.0024012194, 0.0023994092, 0.0023192692, 0.0022319353, 0.0023098946, 0.0027853271");
                }
            }
        }
    }
