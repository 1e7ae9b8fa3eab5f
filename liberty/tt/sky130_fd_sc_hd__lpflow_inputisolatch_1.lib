    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputisolatch_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:12e7d09ebc69c67a63582a462ece7d0c08edf50c880db85ed9f8c103550800f3 */
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000000;
        cell_leakage_power : 0.0078213902;
        cell_footprint : "sky130_fd_sc_hd__inputisolatch";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "D&SLEEP_B&Q";
            value : 0.0073357289;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            value : 0.0082688169;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            value : 0.0082555025;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            value : 0.0073751942;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            value : 0.0083176918;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            value : 0.0073754065;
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
            capacitance : 0.0011968128;
            rise_capacitance : 0.0012384829;
            fall_capacitance : 0.0011551427;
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
                    values ("0.0052840696, 0.1108225783, 0.1724286826", \
                        "-0.1527401655, -0.0626587501, 0.0000000000", \
                        "-0.3243886962, -0.2513655730, -0.1951892342");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1726022803, 0.3338974230, 0.5734419382", \
                        "0.0797322901, 0.2307390999, 0.4604815535", \
                        "0.0386608100, 0.1396168582, 0.3403860251");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.0041716339, -0.0917563283, -0.1388197021", \
                        "0.1629586976, 0.0795666667, 0.0334804148", \
                        "0.3392565114, 0.2676410418, 0.2246013106");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.1331252658, -0.2897977634, -0.5108247151", \
                        "-0.0420294243, -0.1922825832, -0.4052237671", \
                        "0.0501158648, -0.0803275075, -0.2831782898");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1421960000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0893441771, 0.1072595660, 0.1617208168, 0.3568334096, 1.1493196248", \
                        "0.0962180995, 0.1141348411, 0.1685960281, 0.3637175990, 1.1561984688", \
                        "0.1203408407, 0.1382485241, 0.1926134215, 0.3877609193, 1.1803746704", \
                        "0.1794009887, 0.1997377726, 0.2564054182, 0.4521062370, 1.2450351133", \
                        "0.2174084872, 0.2411612565, 0.3011647434, 0.4973289367, 1.2905547418", \
                        "0.2488406986, 0.2786227589, 0.3461407510, 0.5435704615, 1.3369669472");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.2081096725, 0.2322360253, 0.2844815103, 0.3964420416, 0.7503736199", \
                        "0.2178630923, 0.2419766934, 0.2942413788, 0.4062409181, 0.7602177805", \
                        "0.2473951211, 0.2714898289, 0.3237084929, 0.4357380034, 0.7898217578", \
                        "0.3464213901, 0.3710165326, 0.4234896124, 0.5356570754, 0.8899329993", \
                        "0.4478085009, 0.4747496126, 0.5314397162, 0.6473220779, 1.0028038490", \
                        "0.6047601465, 0.6355668338, 0.6994343581, 0.8226239645, 1.1819653544");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0207061701, 0.0376596555, 0.1007556136, 0.3712077968, 1.4992976714", \
                        "0.0207064730, 0.0376605792, 0.1007581789, 0.3712061590, 1.4993087469", \
                        "0.0208703373, 0.0377799084, 0.1008273094, 0.3712152486, 1.4993093628", \
                        "0.0259077652, 0.0426515419, 0.1035795302, 0.3716402178, 1.4993195772", \
                        "0.0324334400, 0.0492934931, 0.1073991399, 0.3723491946, 1.4994660295", \
                        "0.0423919508, 0.0617265804, 0.1157463737, 0.3733655253, 1.4999942014");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0350244073, 0.0501591614, 0.0789703899, 0.1765789885, 0.6116348202", \
                        "0.0350285727, 0.0501605274, 0.0789837849, 0.1765615422, 0.6116936494", \
                        "0.0350396003, 0.0501651673, 0.0790051060, 0.1765784089, 0.6116252035", \
                        "0.0368167649, 0.0517406289, 0.0798499971, 0.1768222296, 0.6117371420", \
                        "0.0418149525, 0.0579753589, 0.0862895991, 0.1809763665, 0.6124212482", \
                        "0.0506302066, 0.0686779639, 0.0975707181, 0.1896642699, 0.6157791430");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0029456604, 0.0032613198, 0.0039978064, 0.0080300663, 0.0275837027", \
                        "0.0039462704, 0.0043304401, 0.0051660768, 0.0085459922, 0.0277294263", \
                        "0.0078311518, 0.0080401860, 0.0085119165, 0.0117279671, 0.0286426709", \
                        "0.0247677207, 0.0248788542, 0.0250682471, 0.0262849295, 0.0385785749", \
                        "0.0444027706, 0.0445632263, 0.0448073871, 0.0443405643, 0.0526827505", \
                        "0.0789047405, 0.0791948021, 0.0796837463, 0.0798695971, 0.0850544059");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0027982030, 0.0030760702, 0.0038189538, 0.0070958839, 0.0250137418", \
                        "0.0037729985, 0.0039719665, 0.0045013860, 0.0075778616, 0.0251170052", \
                        "0.0078562884, 0.0081024705, 0.0086009379, 0.0098230496, 0.0259175360", \
                        "0.0248781314, 0.0249850969, 0.0252095675, 0.0253758671, 0.0333325471", \
                        "0.0448841464, 0.0450228789, 0.0452944284, 0.0467411490, 0.0504784027", \
                        "0.0804542447, 0.0806776911, 0.0811528436, 0.0814774402, 0.0829900338");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0087989036, 0.0097471809, 0.0102380360, 0.0132337156, 0.0265105473", \
                        "0.0087548815, 0.0097001916, 0.0101893808, 0.0131774695, 0.0264410239", \
                        "0.0083531200, 0.0092489387, 0.0098902792, 0.0127704483, 0.0262149062", \
                        "0.0103010480, 0.0108008622, 0.0110360694, 0.0131090884, 0.0268882874", \
                        "0.0151419368, 0.0157419912, 0.0154003629, 0.0165262510, 0.0287811756", \
                        "0.0272288637, 0.0270358365, 0.0261705392, 0.0266299200, 0.0357054417");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0098872892, 0.0108193175, 0.0107498838, 0.0134583726, 0.0302331977", \
                        "0.0098424637, 0.0107733850, 0.0107037916, 0.0134129473, 0.0301948959", \
                        "0.0102173303, 0.0111887830, 0.0108670796, 0.0136256115, 0.0301446880", \
                        "0.0101798074, 0.0110983939, 0.0108331684, 0.0138813721, 0.0290063936", \
                        "0.0131639888, 0.0138067293, 0.0134527323, 0.0158358012, 0.0297343173", \
                        "0.0225543081, 0.0234012708, 0.0225750643, 0.0236609529, 0.0350830937");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0004836108, 0.0008113560, 0.0021566636, 0.0089335083, 0.0363658953", \
                        "0.0004830114, 0.0008111386, 0.0021566916, 0.0089327264, 0.0363650259", \
                        "0.0003784353, 0.0007696694, 0.0021512005, 0.0089323920, 0.0363664246", \
                        "0.0002630569, 0.0006204807, 0.0020381263, 0.0089141967, 0.0363628381", \
                        "0.0003367702, 0.0005903001, 0.0018927283, 0.0088953574, 0.0363519733", \
                        "0.0007117374, 0.0009363081, 0.0016584530, 0.0088184242, 0.0363580652");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0004695945, 0.0007535390, 0.0019589875, 0.0081319905, 0.0331006667", \
                        "0.0004688415, 0.0007532621, 0.0019591665, 0.0081315684, 0.0331011207", \
                        "0.0003964001, 0.0007121998, 0.0019541849, 0.0081313276, 0.0331034266", \
                        "0.0002422552, 0.0005624466, 0.0018586113, 0.0081181374, 0.0331008341", \
                        "0.0003351848, 0.0005144066, 0.0017310975, 0.0081008028, 0.0330896579", \
                        "0.0006758085, 0.0007361800, 0.0014736388, 0.0080349828, 0.0330999776");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0012848315, 0.0015000138, 0.0009458136, 0.0058065957, 0.0276801207", \
                        "0.0012842251, 0.0014991654, 0.0009453176, 0.0058109542, 0.0276779654", \
                        "0.0012826811, 0.0014964032, 0.0009447354, 0.0058113655, 0.0276785261", \
                        "0.0011355661, 0.0012392862, 0.0009443853, 0.0057380135, 0.0276783610", \
                        "0.0011366276, 0.0012698888, 0.0010962770, 0.0053531403, 0.0275680275", \
                        "0.0013262223, 0.0014112662, 0.0021885215, 0.0046293830, 0.0273164625");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0016576661, 0.0011926208, 0.0012580641, 0.0065094163, 0.0289815225", \
                        "0.0016561054, 0.0011919582, 0.0012572121, 0.0065144587, 0.0289742545", \
                        "0.0016521742, 0.0011900787, 0.0012569919, 0.0065131743, 0.0289752568", \
                        "0.0013947026, 0.0009023875, 0.0010156040, 0.0064482694, 0.0289775803", \
                        "0.0015496336, 0.0008364058, 0.0010903697, 0.0060482755, 0.0288702585", \
                        "0.0015224084, 0.0009477452, 0.0019294801, 0.0054563151, 0.0286528240");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.1348264652, 0.1518350874, 0.2068981948, 0.4019631278, 1.1953726711", \
                        "0.1440590806, 0.1612840833, 0.2157394470, 0.4108436883, 1.2037889537", \
                        "0.1657691303, 0.1836333537, 0.2380103439, 0.4331334025, 1.2257507548", \
                        "0.1961431663, 0.2140260835, 0.2685197577, 0.4636571922, 1.2566511323", \
                        "0.2071376875, 0.2250399899, 0.2794888910, 0.4745910669, 1.2673620613", \
                        "0.2008995680, 0.2188041395, 0.2732326833, 0.4683348959, 1.2610311922");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.2045282084, 0.2286011039, 0.2807231095, 0.3917441202, 0.7458085727", \
                        "0.2123032107, 0.2363547709, 0.2884706547, 0.3999834220, 0.7535927313", \
                        "0.2337093395, 0.2577000835, 0.3097476881, 0.4213832262, 0.7749447618", \
                        "0.2656903835, 0.2897411206, 0.3418476766, 0.4535950955, 0.8073568420", \
                        "0.2800956495, 0.3041448214, 0.3562214467, 0.4679091709, 0.8216359201", \
                        "0.2830173751, 0.3070736436, 0.3591224407, 0.4708173867, 0.8245338000");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0207225179, 0.0376318024, 0.1008082961, 0.3712081405, 1.4992983707", \
                        "0.0207276025, 0.0376340513, 0.1008038537, 0.3712123671, 1.4993087918", \
                        "0.0207274148, 0.0376281567, 0.1008083946, 0.3712073876, 1.4993081231", \
                        "0.0207311588, 0.0376311238, 0.1008102535, 0.3712026376, 1.4993080768", \
                        "0.0207417452, 0.0376350441, 0.1008132935, 0.3712006691, 1.4992910880", \
                        "0.0207797970, 0.0376618390, 0.1008278437, 0.3712016179, 1.4993105000");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0351839486, 0.0501340653, 0.0789585909, 0.1765705939, 0.6116787654", \
                        "0.0351842206, 0.0501320929, 0.0789676276, 0.1765850154, 0.6116461564", \
                        "0.0351835373, 0.0501331237, 0.0789696219, 0.1765832646, 0.6116125665", \
                        "0.0352758098, 0.0502424833, 0.0790830195, 0.1766221684, 0.6116821878", \
                        "0.0352792637, 0.0502438614, 0.0790937627, 0.1766473113, 0.6116918422", \
                        "0.0353326594, 0.0503114708, 0.0791886991, 0.1767271532, 0.6116911022");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0028983314, 0.0029611400, 0.0035945553, 0.0079562867, 0.0273753823", \
                        "0.0026344152, 0.0030016207, 0.0037106297, 0.0078664558, 0.0274480975", \
                        "0.0066270988, 0.0065931640, 0.0070654997, 0.0093492057, 0.0288215211", \
                        "0.0201911350, 0.0197221789, 0.0189403425, 0.0199485140, 0.0324519308", \
                        "0.0349341551, 0.0348782415, 0.0340663936, 0.0338792628, 0.0406609874", \
                        "0.0613582260, 0.0612907291, 0.0611043130, 0.0584666571, 0.0628783746");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0033835477, 0.0035279370, 0.0040455827, 0.0069981898, 0.0249918430", \
                        "0.0031497714, 0.0035462301, 0.0043666873, 0.0072180446, 0.0250082471", \
                        "0.0062850074, 0.0063569622, 0.0065104129, 0.0089325790, 0.0244053497", \
                        "0.0191608320, 0.0195781269, 0.0205891995, 0.0207972443, 0.0307539239", \
                        "0.0347958921, 0.0348009890, 0.0355930593, 0.0363028192, 0.0434582025", \
                        "0.0612839007, 0.0612820177, 0.0613023083, 0.0644833482, 0.0669979660");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0087433299, 0.0096289336, 0.0100988153, 0.0131183864, 0.0270456280", \
                        "0.0088910859, 0.0097642067, 0.0100282710, 0.0132037856, 0.0271492113", \
                        "0.0109074017, 0.0119267888, 0.0121497926, 0.0148187020, 0.0286325608", \
                        "0.0209478612, 0.0212831967, 0.0217166756, 0.0234459139, 0.0354302218", \
                        "0.0368522374, 0.0369995951, 0.0369113625, 0.0371751066, 0.0473614079", \
                        "0.0641917036, 0.0642122438, 0.0640499680, 0.0646662689, 0.0682024967");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0095482787, 0.0104116161, 0.0102932028, 0.0130666749, 0.0293749432", \
                        "0.0095996306, 0.0104453322, 0.0104999704, 0.0130529359, 0.0294065670", \
                        "0.0102848752, 0.0107916568, 0.0107171205, 0.0134164822, 0.0292168912", \
                        "0.0216923411, 0.0220558295, 0.0213641592, 0.0228469349, 0.0344915620", \
                        "0.0350789457, 0.0353061507, 0.0350498118, 0.0367814075, 0.0446024187", \
                        "0.0608005282, 0.0609411439, 0.0606687678, 0.0613632242, 0.0706084075");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0004720046, 0.0008088841, 0.0021583967, 0.0089327538, 0.0363658239", \
                        "0.0004813180, 0.0008090025, 0.0021576894, 0.0089332678, 0.0363654850", \
                        "0.0004816567, 0.0008092583, 0.0021578578, 0.0089331718, 0.0363664495", \
                        "0.0004808875, 0.0008089004, 0.0021580514, 0.0089332295, 0.0363662712", \
                        "0.0004796592, 0.0008075976, 0.0021575709, 0.0089322210, 0.0363642006", \
                        "0.0004767303, 0.0008054277, 0.0021565200, 0.0089331198, 0.0363658272");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0004771013, 0.0007509684, 0.0019595875, 0.0081314391, 0.0331013526", \
                        "0.0004673546, 0.0007516915, 0.0019593908, 0.0081318921, 0.0331006545", \
                        "0.0004676412, 0.0007516310, 0.0019600276, 0.0081319993, 0.0331001365", \
                        "0.0004666373, 0.0007506465, 0.0019597771, 0.0081316869, 0.0331032755", \
                        "0.0004653602, 0.0007497139, 0.0019598332, 0.0081315238, 0.0331019882", \
                        "0.0004619362, 0.0007478085, 0.0019585826, 0.0081318393, 0.0331003548");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0012531559, 0.0014126025, 0.0009615700, 0.0058056399, 0.0276758590", \
                        "0.0012531424, 0.0014126863, 0.0009444875, 0.0058076528, 0.0276745552", \
                        "0.0012532218, 0.0014127785, 0.0009439113, 0.0058074141, 0.0276805668", \
                        "0.0012566196, 0.0014140484, 0.0009449649, 0.0057968516, 0.0276724841", \
                        "0.0012553976, 0.0014099390, 0.0009428786, 0.0058012893, 0.0276739554", \
                        "0.0012547121, 0.0014044047, 0.0009418343, 0.0057971390, 0.0276766977");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0084319600, 0.0346265000, 0.1421960000");
                    values ("0.0015762876, 0.0011827770, 0.0012308475, 0.0065100701, 0.0289751849", \
                        "0.0015763258, 0.0011830630, 0.0012583027, 0.0065125262, 0.0289779942", \
                        "0.0015763274, 0.0011830484, 0.0012585474, 0.0065102151, 0.0289814092", \
                        "0.0015799991, 0.0011841219, 0.0012568470, 0.0065009099, 0.0289726315", \
                        "0.0015780106, 0.0011809637, 0.0012549848, 0.0065043167, 0.0289794054", \
                        "0.0015783763, 0.0011820980, 0.0012575969, 0.0065036990, 0.0289761903");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0011647463;
            rise_capacitance : 0.0012294136;
            fall_capacitance : 0.0011000790;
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
                    values ("0.1671687515, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
