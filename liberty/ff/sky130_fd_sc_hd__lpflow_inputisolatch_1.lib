    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputisolatch_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:db01a6a847cd3e6ff6be34198cad90e29d1fe19b8bf2646b655825a7f89522b8 */
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000000;
        cell_leakage_power : 0.0196706554;
        cell_footprint : "sky130_fd_sc_hd__inputisolatch";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "D&SLEEP_B&Q";
            value : 0.0145142986;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            value : 0.0247964370;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            value : 0.0247738828;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            value : 0.0145631111;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            value : 0.0248130292;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            value : 0.0145631737;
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
            capacitance : 0.0012450188;
            rise_capacitance : 0.0012978812;
            fall_capacitance : 0.0011921564;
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
                    values ("0.0000000000, 0.0560506930, 0.0316019870", \
                        "-0.1311189781, -0.0886959951, -0.1116840348", \
                        "-0.2859539845, -0.2562907568, -0.2819355349");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1240471174, 0.2639407444, 0.4737626859", \
                        "0.0424373180, 0.1746279939, 0.3777926470", \
                        "-0.0138727935, 0.0632222756, 0.2568432132");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.0059901248, -0.0399569297, -0.0027479989", \
                        "0.1373135755, 0.1030018008, 0.1382754716", \
                        "0.2965941328, 0.2704309365, 0.3078011803");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0917249812, -0.2251259290, -0.4169111636", \
                        "-0.0137634545, -0.1401206657, -0.3263653757", \
                        "0.0887858787, -0.0241732230, -0.2065912802");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1543090000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0595706053, 0.0740281451, 0.0910835083, 0.1232177717, 0.3152163310, 1.1142602443", \
                        "0.0655128525, 0.0799692435, 0.0970180269, 0.1291290150, 0.3211315658, 1.1202969173", \
                        "0.0845691089, 0.0993180150, 0.1164128686, 0.1484341676, 0.3404230904, 1.1396057346", \
                        "0.0987337777, 0.1144084661, 0.1318802406, 0.1640895622, 0.3560756714, 1.1554559878", \
                        "0.1105078603, 0.1283065839, 0.1467135703, 0.1793152372, 0.3712648864, 1.1707126666", \
                        "0.1114480792, 0.1326980650, 0.1534228723, 0.1872655668, 0.3789029627, 1.1784785219", \
                        "0.0856398953, 0.1111290556, 0.1360572351, 0.1736288593, 0.3657280188, 1.1650771744");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.1446895056, 0.1618223095, 0.1784694374, 0.2017980225, 0.2876336911, 0.5613972052", \
                        "0.1529050353, 0.1700277738, 0.1866727625, 0.2100085570, 0.2958786338, 0.5696744991", \
                        "0.1793671327, 0.1964688554, 0.2130877398, 0.2363905427, 0.3222645717, 0.5961209703", \
                        "0.2116014065, 0.2286530631, 0.2452489068, 0.2685441811, 0.3544392597, 0.6283631536", \
                        "0.2653045144, 0.2833650746, 0.3008018753, 0.3250953952, 0.4124611231, 0.6866434084", \
                        "0.3515303358, 0.3712350616, 0.3902202339, 0.4166774688, 0.5082703830, 0.7845455118", \
                        "0.4883624696, 0.5106563719, 0.5321263404, 0.5621621079, 0.6612682409, 0.9406030234");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0158819971, 0.0308306322, 0.0510032256, 0.0927623529, 0.3623769978, 1.4995131212", \
                        "0.0158841264, 0.0308310097, 0.0510027595, 0.0927675442, 0.3623798132, 1.4995153493", \
                        "0.0168577121, 0.0316209543, 0.0515055695, 0.0929730721, 0.3623825321, 1.4995184734", \
                        "0.0192048631, 0.0335658189, 0.0529581534, 0.0938331071, 0.3624405178, 1.4995216809", \
                        "0.0234729963, 0.0377236316, 0.0560329541, 0.0953909705, 0.3627272369, 1.4995361180", \
                        "0.0293558795, 0.0452467889, 0.0626499696, 0.0992275104, 0.3630116872, 1.4997018712", \
                        "0.0372198399, 0.0565783125, 0.0749450990, 0.1084328170, 0.3636872185, 1.5000030011");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0262147512, 0.0377250865, 0.0475676929, 0.0611907438, 0.1343713272, 0.4691319780", \
                        "0.0262154586, 0.0377258027, 0.0475690734, 0.0611943135, 0.1343816341, 0.4691565572", \
                        "0.0262173280, 0.0377298838, 0.0475873388, 0.0612264617, 0.1343894844, 0.4691634249", \
                        "0.0265119486, 0.0379316464, 0.0477717111, 0.0613939267, 0.1344304552, 0.4690963086", \
                        "0.0294065374, 0.0410922664, 0.0510662711, 0.0645288726, 0.1359053533, 0.4693182366", \
                        "0.0344443933, 0.0466866915, 0.0572252564, 0.0710821851, 0.1409073336, 0.4709010292", \
                        "0.0430350841, 0.0561621179, 0.0676023771, 0.0823339493, 0.1496032888, 0.4736169639");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0015870443, 0.0017599792, 0.0019657076, 0.0024400262, 0.0058165376, 0.0222482532", \
                        "0.0024936724, 0.0026883233, 0.0029028692, 0.0033457235, 0.0063308638, 0.0223341125", \
                        "0.0067522087, 0.0068103600, 0.0068624934, 0.0069705391, 0.0094088865, 0.0236881507", \
                        "0.0121175269, 0.0121740947, 0.0122278097, 0.0120614099, 0.0135025616, 0.0258665458", \
                        "0.0216486480, 0.0217170760, 0.0217784187, 0.0218238754, 0.0227527140, 0.0310580366", \
                        "0.0382734732, 0.0383569869, 0.0384720075, 0.0385485016, 0.0380134697, 0.0446214444", \
                        "0.0688711316, 0.0675428440, 0.0676792861, 0.0678343264, 0.0677484005, 0.0718512260");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0014861287, 0.0016278893, 0.0017855054, 0.0020658784, 0.0052524824, 0.0201092730", \
                        "0.0025459817, 0.0026293978, 0.0027096067, 0.0028432727, 0.0055007589, 0.0201613398", \
                        "0.0067637441, 0.0068178640, 0.0068699301, 0.0069874686, 0.0078584807, 0.0205316601", \
                        "0.0121970069, 0.0122489882, 0.0123020215, 0.0126422079, 0.0129621511, 0.0226147477", \
                        "0.0219439790, 0.0219925082, 0.0220505311, 0.0221131266, 0.0221216859, 0.0292032209", \
                        "0.0390655226, 0.0391155092, 0.0392221953, 0.0393188640, 0.0404239469, 0.0430697891", \
                        "0.0677633706, 0.0691234569, 0.0692646597, 0.0694632634, 0.0695398473, 0.0705613201");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0056297636, 0.0062420135, 0.0065577130, 0.0066014165, 0.0080416018, 0.0160894146", \
                        "0.0055922993, 0.0062004762, 0.0065150412, 0.0065588175, 0.0079946383, 0.0160240082", \
                        "0.0054610111, 0.0059303519, 0.0063404482, 0.0065123513, 0.0076157076, 0.0158440427", \
                        "0.0058977651, 0.0063036579, 0.0066998381, 0.0067473239, 0.0080635798, 0.0160789586", \
                        "0.0081175949, 0.0085465870, 0.0087300118, 0.0087005718, 0.0093875639, 0.0173756484", \
                        "0.0144214482, 0.0147140693, 0.0151019169, 0.0147318549, 0.0143977082, 0.0213658919", \
                        "0.0299651022, 0.0300403194, 0.0299115333, 0.0286445569, 0.0284865662, 0.0334101892");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0062847265, 0.0069160473, 0.0070696037, 0.0068582419, 0.0084492196, 0.0181542407", \
                        "0.0062498657, 0.0068811851, 0.0070353290, 0.0068233368, 0.0084153193, 0.0181203093", \
                        "0.0063557911, 0.0071580539, 0.0071626237, 0.0068004670, 0.0087482417, 0.0180852503", \
                        "0.0064260994, 0.0071762558, 0.0071801083, 0.0069580686, 0.0085134443, 0.0177655264", \
                        "0.0079599647, 0.0084645565, 0.0085567308, 0.0082015949, 0.0095671926, 0.0176939062", \
                        "0.0132123177, 0.0135238308, 0.0132697854, 0.0129711285, 0.0140224590, 0.0202347718", \
                        "0.0289441977, 0.0289231960, 0.0286541038, 0.0285665125, 0.0272804806, 0.0310082933");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0002799698, 0.0005760497, 0.0009641462, 0.0018767086, 0.0077975160, 0.0324137082", \
                        "0.0002793229, 0.0005759409, 0.0009632161, 0.0018770504, 0.0077980736, 0.0324143081", \
                        "0.0001740089, 0.0005005208, 0.0009280088, 0.0018633446, 0.0077972052, 0.0324149686", \
                        "0.0001614598, 0.0004654330, 0.0008944496, 0.0018367889, 0.0077924750, 0.0324150483", \
                        "0.0002714926, 0.0004244398, 0.0008116202, 0.0017732517, 0.0077923537, 0.0324147727", \
                        "0.0005065665, 0.0004877750, 0.0007636285, 0.0016213271, 0.0077883808, 0.0324096468", \
                        "0.0007735497, 0.0007387225, 0.0007339590, 0.0014156010, 0.0077403396, 0.0324104088");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0002553833, 0.0004994523, 0.0008706203, 0.0016999604, 0.0070724896, 0.0294010590", \
                        "0.0002547632, 0.0004994822, 0.0008702258, 0.0016997592, 0.0070728572, 0.0294013751", \
                        "0.0001831649, 0.0004548403, 0.0008416384, 0.0016894212, 0.0070725733, 0.0294022315", \
                        "0.0001466261, 0.0004217785, 0.0008112377, 0.0016662493, 0.0070692665, 0.0294014578", \
                        "0.0002491873, 0.0003730240, 0.0007348858, 0.0016076321, 0.0070692487, 0.0294019783", \
                        "0.0005113038, 0.0005024327, 0.0006524215, 0.0014663090, 0.0070667786, 0.0293963655", \
                        "0.0008293146, 0.0008423988, 0.0008921356, 0.0012434294, 0.0070322699, 0.0294001821");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0007231709, 0.0009633741, 0.0006021833, 0.0006381256, 0.0032324134, 0.0167576510", \
                        "0.0007226035, 0.0009415227, 0.0005905101, 0.0006383479, 0.0032332140, 0.0167553816", \
                        "0.0007215631, 0.0009402497, 0.0006008712, 0.0006372881, 0.0032336533, 0.0167553121", \
                        "0.0005579487, 0.0007820716, 0.0005631555, 0.0006304511, 0.0032148866, 0.0167556801", \
                        "0.0005755947, 0.0006942803, 0.0005886923, 0.0007527447, 0.0030574443, 0.0167186799", \
                        "0.0005912782, 0.0006446244, 0.0009568854, 0.0013211714, 0.0026238140, 0.0165970680", \
                        "0.0013570040, 0.0016846867, 0.0021127774, 0.0027813717, 0.0019653072, 0.0163475425");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0008254291, 0.0007714020, 0.0006466012, 0.0006867321, 0.0037562716, 0.0172674537", \
                        "0.0008247783, 0.0007853765, 0.0006598716, 0.0006864130, 0.0037576221, 0.0172602648", \
                        "0.0008232086, 0.0007841250, 0.0006454255, 0.0006854685, 0.0037565708, 0.0172627725", \
                        "0.0007170127, 0.0007498290, 0.0006061574, 0.0006690791, 0.0037408626, 0.0172692067", \
                        "0.0006366078, 0.0005734508, 0.0005102189, 0.0006800963, 0.0034415944, 0.0172303018", \
                        "0.0007231807, 0.0005464377, 0.0006845677, 0.0010744888, 0.0030802425, 0.0171205741", \
                        "0.0016191885, 0.0013348817, 0.0018530408, 0.0025257529, 0.0024301665, 0.0169548252");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0916610076, 0.1045634878, 0.1218418725, 0.1538437520, 0.3457976350, 1.1455975239", \
                        "0.0979807268, 0.1117918987, 0.1289497252, 0.1610557271, 0.3529991865, 1.1526791064", \
                        "0.1089656020, 0.1232836664, 0.1403732974, 0.1724841019, 0.3644552452, 1.1635873798", \
                        "0.1130457008, 0.1274741642, 0.1444662929, 0.1766117352, 0.3685889182, 1.1680584067", \
                        "0.1114145447, 0.1258417852, 0.1429069875, 0.1750635538, 0.3670354043, 1.1662878677", \
                        "0.0953723694, 0.1098152666, 0.1268509743, 0.1589569947, 0.3509206917, 1.1501130294", \
                        "0.0466567958, 0.0611198276, 0.0781578906, 0.1102580606, 0.3022277099, 1.1013764369");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.1372048573, 0.1543231187, 0.1709310433, 0.1942405446, 0.2798220393, 0.5534494646", \
                        "0.1433792373, 0.1604600248, 0.1770499627, 0.2003507585, 0.2860128838, 0.5595885319", \
                        "0.1545046985, 0.1715179569, 0.1880932362, 0.2114377105, 0.2971161163, 0.5707707708", \
                        "0.1590732199, 0.1761488864, 0.1927350439, 0.2160430532, 0.3017329909, 0.5755715239", \
                        "0.1590200147, 0.1760779010, 0.1926480329, 0.2159372054, 0.3017286463, 0.5754927066", \
                        "0.1477866780, 0.1648582093, 0.1814200490, 0.2047039441, 0.2904397875, 0.5641562382", \
                        "0.1106163884, 0.1277257191, 0.1443130445, 0.1676434196, 0.2534873862, 0.5272405954");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0159147345, 0.0308255188, 0.0510128429, 0.0927959399, 0.3623760872, 1.4995177398", \
                        "0.0159140213, 0.0308230215, 0.0510125763, 0.0927972444, 0.3623797256, 1.4995178716", \
                        "0.0159142961, 0.0308229589, 0.0510129346, 0.0927969460, 0.3623776514, 1.4995179796", \
                        "0.0159196113, 0.0308212858, 0.0510124161, 0.0927948166, 0.3623798781, 1.4995178040", \
                        "0.0159335528, 0.0308280865, 0.0510170268, 0.0927973286, 0.3623761191, 1.4995084358", \
                        "0.0159570178, 0.0308485234, 0.0510288872, 0.0928012655, 0.3623787512, 1.4995137611", \
                        "0.0160091186, 0.0308898957, 0.0510673997, 0.0928255844, 0.3623808667, 1.4995193766");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0262330510, 0.0376330127, 0.0474822502, 0.0611519515, 0.1343857603, 0.4691782941", \
                        "0.0262328170, 0.0376337521, 0.0474836192, 0.0611479214, 0.1343850573, 0.4691799052", \
                        "0.0262304823, 0.0376330514, 0.0474887195, 0.0611570576, 0.1343746601, 0.4691796392", \
                        "0.0263008562, 0.0377101558, 0.0475772728, 0.0612343606, 0.1343924145, 0.4691569680", \
                        "0.0262935469, 0.0377044061, 0.0475723035, 0.0612461782, 0.1344345725, 0.4691672220", \
                        "0.0263237022, 0.0377408624, 0.0476225433, 0.0613024912, 0.1344470176, 0.4691431161", \
                        "0.0265362500, 0.0379834362, 0.0478895706, 0.0615621132, 0.1345922969, 0.4692039414");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0016882043, 0.0016628500, 0.0016310674, 0.0022099418, 0.0058115613, 0.0221479923", \
                        "0.0020594916, 0.0020259272, 0.0021245294, 0.0024549481, 0.0060336089, 0.0221436509", \
                        "0.0055555710, 0.0054540049, 0.0053358161, 0.0055903117, 0.0076394706, 0.0233364585", \
                        "0.0098301439, 0.0095705190, 0.0093159597, 0.0091408324, 0.0106837852, 0.0242865875", \
                        "0.0167536628, 0.0167203133, 0.0167193966, 0.0163460336, 0.0164984186, 0.0272081763", \
                        "0.0296483027, 0.0296111957, 0.0295619689, 0.0294799137, 0.0282225670, 0.0338637873", \
                        "0.0526921185, 0.0526509322, 0.0525997402, 0.0525183890, 0.0531903688, 0.0547426332");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0018183128, 0.0018888254, 0.0019385638, 0.0021445097, 0.0051610055, 0.0200990470", \
                        "0.0019398024, 0.0022189865, 0.0023436499, 0.0025712915, 0.0051779877, 0.0200949981", \
                        "0.0052040950, 0.0054342546, 0.0055860517, 0.0055087360, 0.0070394524, 0.0197490303", \
                        "0.0092943798, 0.0094710636, 0.0097118676, 0.0100356183, 0.0104463232, 0.0211071167", \
                        "0.0166424032, 0.0166628599, 0.0167049179, 0.0171059013, 0.0179509774, 0.0249935267", \
                        "0.0293757733, 0.0293830679, 0.0293917104, 0.0294190305, 0.0312893918, 0.0363318991", \
                        "0.0520451871, 0.0520504050, 0.0520584606, 0.0520790902, 0.0513554976, 0.0554664205");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0055878919, 0.0061756843, 0.0064924496, 0.0065312953, 0.0081226128, 0.0164255099", \
                        "0.0056309196, 0.0061938452, 0.0066203403, 0.0065268480, 0.0082472284, 0.0168708973", \
                        "0.0080959314, 0.0085976455, 0.0090510282, 0.0089618712, 0.0102826688, 0.0183495380", \
                        "0.0108727812, 0.0111624833, 0.0111099614, 0.0114312868, 0.0130045805, 0.0209104260", \
                        "0.0177295938, 0.0179087202, 0.0176406725, 0.0175283701, 0.0178496571, 0.0258980056", \
                        "0.0310489010, 0.0311324013, 0.0311609986, 0.0310371581, 0.0307543278, 0.0351364078", \
                        "0.0546849239, 0.0546820474, 0.0546566077, 0.0545001995, 0.0546368930, 0.0553451238");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0061008130, 0.0066975572, 0.0068457782, 0.0066113283, 0.0080346983, 0.0176435016", \
                        "0.0062958350, 0.0068912763, 0.0068809461, 0.0067647288, 0.0080542472, 0.0172957644", \
                        "0.0073007847, 0.0077426872, 0.0076625676, 0.0075020194, 0.0087220952, 0.0175493008", \
                        "0.0111895596, 0.0114801086, 0.0117354503, 0.0110788400, 0.0115117862, 0.0187596963", \
                        "0.0176210702, 0.0178450800, 0.0182025549, 0.0180473904, 0.0190850142, 0.0231110504", \
                        "0.0293527108, 0.0294891618, 0.0294470078, 0.0293080951, 0.0303034761, 0.0346714841", \
                        "0.0511532169, 0.0512268887, 0.0511503437, 0.0509982416, 0.0512498511, 0.0567250676");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0002769589, 0.0005739985, 0.0009645002, 0.0018775438, 0.0077972588, 0.0324157920", \
                        "0.0002762692, 0.0005867599, 0.0009636916, 0.0018774862, 0.0077980462, 0.0324154729", \
                        "0.0002764392, 0.0005745148, 0.0009643996, 0.0018774489, 0.0077978011, 0.0324160199", \
                        "0.0002765407, 0.0005742154, 0.0009645542, 0.0018773632, 0.0077975876, 0.0324144110", \
                        "0.0002750629, 0.0005736857, 0.0009640674, 0.0018767139, 0.0077981081, 0.0324145177", \
                        "0.0002722616, 0.0005726514, 0.0009626761, 0.0018767631, 0.0077973272, 0.0324152895", \
                        "0.0002634824, 0.0005707863, 0.0009622770, 0.0018755726, 0.0077977937, 0.0324173757");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0002519568, 0.0004978233, 0.0008710463, 0.0017000845, 0.0070724644, 0.0294019839", \
                        "0.0002520237, 0.0004888992, 0.0008705979, 0.0016998809, 0.0070729041, 0.0294017417", \
                        "0.0002518106, 0.0004977865, 0.0008708816, 0.0017002295, 0.0070731270, 0.0294027133", \
                        "0.0002518061, 0.0004981341, 0.0008712078, 0.0017000094, 0.0070727261, 0.0294021685", \
                        "0.0002500942, 0.0004975159, 0.0008709011, 0.0016995686, 0.0070728659, 0.0294014604", \
                        "0.0002478306, 0.0004968561, 0.0008697654, 0.0016995366, 0.0070723532, 0.0294013267", \
                        "0.0002504507, 0.0004956675, 0.0008694559, 0.0016978310, 0.0070725856, 0.0294030204");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0007010953, 0.0008996956, 0.0005903265, 0.0006200077, 0.0032312701, 0.0167553173", \
                        "0.0007014292, 0.0008997857, 0.0005900422, 0.0006200354, 0.0032311101, 0.0167620622", \
                        "0.0007018890, 0.0008996732, 0.0005903031, 0.0006199902, 0.0032309644, 0.0167562735", \
                        "0.0007035450, 0.0009011756, 0.0005926865, 0.0006219991, 0.0032276894, 0.0167516728", \
                        "0.0007027969, 0.0008989152, 0.0005906338, 0.0006212638, 0.0032305966, 0.0167563299", \
                        "0.0007053041, 0.0008975872, 0.0005942251, 0.0006247513, 0.0032254104, 0.0167504226", \
                        "0.0006711660, 0.0008775023, 0.0006074317, 0.0006269036, 0.0032113733, 0.0167498825");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020956800, 0.0042904500, 0.0087837600, 0.0368159000, 0.1543090000");
                    values ("0.0007869879, 0.0007920339, 0.0006613007, 0.0006969036, 0.0037552240, 0.0172597674", \
                        "0.0007872760, 0.0007919909, 0.0006607237, 0.0006970590, 0.0037563384, 0.0172649273", \
                        "0.0007875918, 0.0007921374, 0.0006609384, 0.0006965628, 0.0037559839, 0.0172740708", \
                        "0.0007890566, 0.0007930619, 0.0006627859, 0.0007002340, 0.0037519311, 0.0172667325", \
                        "0.0007880731, 0.0007912724, 0.0006611945, 0.0006979294, 0.0037541573, 0.0172633882", \
                        "0.0007916321, 0.0007929572, 0.0006686559, 0.0007068375, 0.0037512894, 0.0172602469", \
                        "0.0008589847, 0.0008290641, 0.0007316778, 0.0007929828, 0.0037426045, 0.0172614146");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0012198768;
            rise_capacitance : 0.0012757668;
            fall_capacitance : 0.0011639867;
            clock : "true";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "min_pulse_width";
                rise_constraint ("igrav_pulse") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1158656379, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
