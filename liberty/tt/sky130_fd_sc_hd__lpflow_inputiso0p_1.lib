    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso0p_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:ecaf07b6f2a090d3050ddc3d3029a127e23282b9ea975f6d9a5d5f67a84ea315 */
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000000;
        cell_leakage_power : 0.0062682465;
        cell_footprint : "sky130_fd_sc_hd__inputiso0p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!SLEEP&A";
            value : 0.0084465247;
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
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0609122681, 0.0759401387, 0.1260942135, 0.3201032855, 1.1122814926", \
                        "0.0676030986, 0.0826180872, 0.1327405118, 0.3268018504, 1.1189697179", \
                        "0.0878828329, 0.1031948922, 0.1533402710, 0.3476174487, 1.1397070218", \
                        "0.1054084089, 0.1213707871, 0.1720964984, 0.3666093962, 1.1589012226", \
                        "0.1253907852, 0.1427585504, 0.1943140842, 0.3892165926, 1.1816435164", \
                        "0.1409778801, 0.1615520687, 0.2152796239, 0.4100070474, 1.2028933695", \
                        "0.1381635809, 0.1641895566, 0.2237974816, 0.4186705893, 1.2117369024");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0872689402, 0.0988247985, 0.1277431412, 0.2159983442, 0.5620240941", \
                        "0.0978615988, 0.1093972661, 0.1383187106, 0.2265808186, 0.5726254584", \
                        "0.1383881180, 0.1498472147, 0.1787107443, 0.2670685720, 0.6132915217", \
                        "0.1875256519, 0.1993116476, 0.2283844949, 0.3169321458, 0.6630151289", \
                        "0.2620401745, 0.2761972630, 0.3080209322, 0.3982219155, 0.7443844386", \
                        "0.3693690668, 0.3871216873, 0.4242256106, 0.5174777012, 0.8643322101", \
                        "0.5252855244, 0.5476552970, 0.5932333521, 0.6925873149, 1.0397921332");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0164454200, 0.0319994946, 0.0968734554, 0.3709403282, 1.4991495633", \
                        "0.0164403073, 0.0319991360, 0.0968748590, 0.3709468398, 1.4991574429", \
                        "0.0174074697, 0.0328142859, 0.0970434917, 0.3709435895, 1.4991708793", \
                        "0.0191355381, 0.0343040525, 0.0979426746, 0.3709813028, 1.4991794613", \
                        "0.0227769416, 0.0372727571, 0.0990831250, 0.3715044618, 1.4991813575", \
                        "0.0294631483, 0.0435520654, 0.1016871317, 0.3720231713, 1.4994102114", \
                        "0.0393993303, 0.0552332493, 0.1082955959, 0.3726695447, 1.5000010098");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0155478049, 0.0228006471, 0.0482239365, 0.1536772284, 0.6065316371", \
                        "0.0155474455, 0.0228024911, 0.0482220880, 0.1536639817, 0.6065453779", \
                        "0.0155417754, 0.0228561724, 0.0482780447, 0.1536804073, 0.6065335893", \
                        "0.0170034509, 0.0238867073, 0.0487120332, 0.1537564328, 0.6065573247", \
                        "0.0225185655, 0.0295475779, 0.0528571527, 0.1551692385, 0.6066135253", \
                        "0.0307353159, 0.0388667200, 0.0608128585, 0.1587895771, 0.6074120695", \
                        "0.0420170832, 0.0521191059, 0.0746429594, 0.1652852931, 0.6091015725");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0019377946, 0.0020867201, 0.0023900227, 0.0068845880, 0.0273221806", \
                        "0.0027120986, 0.0027563885, 0.0030915907, 0.0067210916, 0.0265719384", \
                        "0.0062823059, 0.0063110451, 0.0063085735, 0.0078824640, 0.0256698749", \
                        "0.0110608751, 0.0110928460, 0.0110819613, 0.0120299242, 0.0265496662", \
                        "0.0199756368, 0.0200281356, 0.0200023650, 0.0209824400, 0.0290137266", \
                        "0.0357098052, 0.0358460674, 0.0358896285, 0.0364251767, 0.0400358657", \
                        "0.0629502155, 0.0632381037, 0.0635363646, 0.0630708335, 0.0672117913");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0018819364, 0.0019591786, 0.0025821019, 0.0059275743, 0.0236834363", \
                        "0.0024119168, 0.0025640622, 0.0029005368, 0.0062792049, 0.0241591040", \
                        "0.0058096469, 0.0058337692, 0.0058642885, 0.0082379811, 0.0250939352", \
                        "0.0106108568, 0.0106347697, 0.0105881110, 0.0113322912, 0.0257246794", \
                        "0.0191955115, 0.0192376894, 0.0191522822, 0.0184654017, 0.0300142589", \
                        "0.0344513246, 0.0345739860, 0.0345516314, 0.0334228255, 0.0395401717", \
                        "0.0609137453, 0.0612030334, 0.0614515752, 0.0606546015, 0.0594702673");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0034106067, 0.0036430649, 0.0043186045, 0.0067709344, 0.0193597585", \
                        "0.0035201096, 0.0037525315, 0.0045121050, 0.0068539873, 0.0194115533", \
                        "0.0040564667, 0.0042157819, 0.0049619053, 0.0071956964, 0.0195898822", \
                        "0.0053744807, 0.0054409283, 0.0059396377, 0.0084581353, 0.0201006556", \
                        "0.0088643070, 0.0090415207, 0.0091323957, 0.0113920621, 0.0219668195", \
                        "0.0161454289, 0.0161133625, 0.0161834662, 0.0169351242, 0.0268933864", \
                        "0.0299297843, 0.0292456374, 0.0290832523, 0.0305908165, 0.0370055726");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0034128231, 0.0036466764, 0.0042959690, 0.0071137982, 0.0203734831", \
                        "0.0035354117, 0.0037693999, 0.0043251990, 0.0072111929, 0.0204347719", \
                        "0.0039012622, 0.0042219792, 0.0047393875, 0.0075173167, 0.0205628980", \
                        "0.0050226036, 0.0050991163, 0.0055719491, 0.0076895568, 0.0209497561", \
                        "0.0085283535, 0.0083784580, 0.0088018982, 0.0100675936, 0.0223660413", \
                        "0.0140749231, 0.0140913760, 0.0142119115, 0.0159432470, 0.0251456578", \
                        "0.0246201469, 0.0250790730, 0.0250912597, 0.0251595806, 0.0327887316");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0002505797, 0.0005949923, 0.0022118951, 0.0089360085, 0.0363498052", \
                        "0.0002513474, 0.0005951659, 0.0022118151, 0.0089356641, 0.0363548950", \
                        "0.0002184736, 0.0005727422, 0.0022132029, 0.0089349459, 0.0363510191", \
                        "0.0001658630, 0.0005433383, 0.0021979516, 0.0089345926, 0.0363531798", \
                        "0.0001826797, 0.0004364680, 0.0021386414, 0.0089401890, 0.0363525871", \
                        "0.0004434524, 0.0004131868, 0.0019979602, 0.0089402452, 0.0363501766", \
                        "0.0008004530, 0.0008738883, 0.0016828264, 0.0089109204, 0.0363570315");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0002650665, 0.0005068554, 0.0020138748, 0.0081308749, 0.0330835885", \
                        "0.0002652222, 0.0005064286, 0.0020138587, 0.0081300310, 0.0330874632", \
                        "0.0001934585, 0.0004880457, 0.0020082654, 0.0081294770, 0.0330826645", \
                        "0.0001693728, 0.0004585792, 0.0019933594, 0.0081247071, 0.0330878465", \
                        "0.0001698306, 0.0004249624, 0.0019500040, 0.0081274017, 0.0330848966", \
                        "0.0002861770, 0.0004091931, 0.0018468625, 0.0081312807, 0.0330780743", \
                        "0.0006762606, 0.0006853242, 0.0016390587, 0.0080889569, 0.0330802763");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0004415638, 0.0005601613, 0.0013610916, 0.0058544248, 0.0239851574", \
                        "0.0004512907, 0.0005594307, 0.0013602085, 0.0058560943, 0.0239801183", \
                        "0.0004387615, 0.0005407804, 0.0013592933, 0.0058557710, 0.0239810035", \
                        "0.0002643383, 0.0002018120, 0.0012387556, 0.0058364423, 0.0239858575", \
                        "0.0004765593, 0.0003646682, 0.0009047949, 0.0056847605, 0.0239716327", \
                        "0.0007503036, 0.0008208494, 0.0005995431, 0.0053691384, 0.0239355935", \
                        "0.0016296245, 0.0019060944, 0.0014594768, 0.0046729465, 0.0239385038");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0004669161, 0.0005146268, 0.0014867401, 0.0057788722, 0.0236417781", \
                        "0.0004581097, 0.0005144274, 0.0014859579, 0.0057822278, 0.0236474105", \
                        "0.0004647870, 0.0005180975, 0.0014849332, 0.0057791697, 0.0236467208", \
                        "0.0003747732, 0.0002612167, 0.0013831131, 0.0057645800, 0.0236487764", \
                        "0.0005479550, 0.0004830872, 0.0011198023, 0.0056370975, 0.0236433488", \
                        "0.0007353295, 0.0009732955, 0.0006959587, 0.0055922513, 0.0235968471", \
                        "0.0010577944, 0.0014616229, 0.0013674393, 0.0054153156, 0.0236134628");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0980684621, 0.1127894040, 0.1631315929, 0.3572613811, 1.1494877312", \
                        "0.1082246547, 0.1232917006, 0.1734230584, 0.3675429102, 1.1601992835", \
                        "0.1478411013, 0.1628644551, 0.2129495427, 0.4071118413, 1.1994817895", \
                        "0.1869775579, 0.2020126665, 0.2521403406, 0.4463972359, 1.2385609429", \
                        "0.2440061050, 0.2590637262, 0.3092035919, 0.5036270116, 1.2959552242", \
                        "0.3282524225, 0.3434222378, 0.3936739478, 0.5881729763, 1.3805986332", \
                        "0.4559619820, 0.4714218429, 0.5219269097, 0.7166035959, 1.5091163784");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0899403840, 0.1011653493, 0.1295179200, 0.2173536299, 0.5633169061", \
                        "0.0976256365, 0.1088310701, 0.1373206364, 0.2251130090, 0.5708466187", \
                        "0.1129462953, 0.1241241925, 0.1526015378, 0.2404305269, 0.5863105385", \
                        "0.1216897690, 0.1328683468, 0.1613541861, 0.2492181507, 0.5951440909", \
                        "0.1286202810, 0.1397816385, 0.1682435037, 0.2561169065, 0.6022550299", \
                        "0.1275098715, 0.1386693688, 0.1671511938, 0.2550900061, 0.6011374978", \
                        "0.1050745947, 0.1163408963, 0.1449673925, 0.2330569559, 0.5790563753");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0165378081, 0.0320816999, 0.0968959514, 0.3709401611, 1.4991743116", \
                        "0.0165350745, 0.0320783691, 0.0968968501, 0.3709462378, 1.4991649616", \
                        "0.0165609499, 0.0321008025, 0.0969066856, 0.3709454444, 1.4991647678", \
                        "0.0167381055, 0.0322978862, 0.0970009043, 0.3709467227, 1.4991779340", \
                        "0.0170148788, 0.0325191963, 0.0971479170, 0.3709909652, 1.4991690936", \
                        "0.0175921444, 0.0329875674, 0.0974729215, 0.3710135501, 1.4991739444", \
                        "0.0187936835, 0.0338533250, 0.0980285826, 0.3711123202, 1.4991860663");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0143435042, 0.0217619067, 0.0474686527, 0.1532150822, 0.6062733651", \
                        "0.0143418750, 0.0217614000, 0.0474703634, 0.1532163263, 0.6062819632", \
                        "0.0144309150, 0.0218236767, 0.0474898834, 0.1532265057, 0.6062326391", \
                        "0.0144381090, 0.0218699669, 0.0475555801, 0.1532584837, 0.6062481438", \
                        "0.0144687921, 0.0219125817, 0.0476076896, 0.1532779133, 0.6062331853", \
                        "0.0145882556, 0.0220406742, 0.0477052590, 0.1533119188, 0.6062943904", \
                        "0.0150747029, 0.0224839731, 0.0480014262, 0.1534068380, 0.6062642415");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0023440194, 0.0024351734, 0.0027329627, 0.0070976906, 0.0270418619", \
                        "0.0022982668, 0.0024315873, 0.0028178881, 0.0071162173, 0.0270619485", \
                        "0.0030607161, 0.0031311393, 0.0034034479, 0.0073379828, 0.0271352835", \
                        "0.0048760388, 0.0048240877, 0.0052143391, 0.0078964000, 0.0268692637", \
                        "0.0085193459, 0.0082308357, 0.0085682964, 0.0102418350, 0.0282033214", \
                        "0.0153823573, 0.0156684845, 0.0160615394, 0.0177124981, 0.0292311146", \
                        "0.0302491999, 0.0302347574, 0.0307594848, 0.0316441184, 0.0395413979");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0027612293, 0.0030306338, 0.0035784767, 0.0065959750, 0.0244809931", \
                        "0.0028494978, 0.0030326079, 0.0035499030, 0.0066433483, 0.0245216051", \
                        "0.0034803810, 0.0035771061, 0.0041482437, 0.0071602221, 0.0247928267", \
                        "0.0053797632, 0.0055771036, 0.0057838608, 0.0089736636, 0.0261068535", \
                        "0.0097158968, 0.0102146382, 0.0102938519, 0.0129181905, 0.0276547706", \
                        "0.0205421304, 0.0201127819, 0.0198890859, 0.0206676675, 0.0358140696", \
                        "0.0442118398, 0.0442182679, 0.0433062503, 0.0434610149, 0.0522081901");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0032966599, 0.0035365589, 0.0041483205, 0.0069456657, 0.0205607426", \
                        "0.0034337846, 0.0036274427, 0.0043463666, 0.0069789192, 0.0206177195", \
                        "0.0070807614, 0.0072745674, 0.0079335496, 0.0094988851, 0.0214673052", \
                        "0.0129829229, 0.0127408248, 0.0127717281, 0.0135746161, 0.0235387114", \
                        "0.0235819333, 0.0235686048, 0.0235021381, 0.0229819023, 0.0308698498", \
                        "0.0430538435, 0.0430231932, 0.0429029158, 0.0425438362, 0.0434230640", \
                        "0.0736716895, 0.0736349105, 0.0750652412, 0.0761899954, 0.0740112330");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0026629535, 0.0028513711, 0.0034647952, 0.0057189351, 0.0180275851", \
                        "0.0032459403, 0.0034277671, 0.0037513398, 0.0057909831, 0.0177971968", \
                        "0.0068425501, 0.0067559841, 0.0065336612, 0.0074437492, 0.0174093011", \
                        "0.0110693144, 0.0113175402, 0.0113701625, 0.0116058328, 0.0183389424", \
                        "0.0192384875, 0.0192429676, 0.0192262505, 0.0196602669, 0.0222845132", \
                        "0.0336473817, 0.0336408258, 0.0335868543, 0.0334161057, 0.0357042687", \
                        "0.0620781431, 0.0620720545, 0.0608383013, 0.0594361290, 0.0605993322");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0002437586, 0.0005918798, 0.0022107219, 0.0089355643, 0.0363518246", \
                        "0.0002439511, 0.0005922438, 0.0022107590, 0.0089354956, 0.0363524965", \
                        "0.0002431467, 0.0005913081, 0.0022105499, 0.0089355542, 0.0363509861", \
                        "0.0002404369, 0.0005892652, 0.0022070158, 0.0089347990, 0.0363522818", \
                        "0.0002403562, 0.0005853157, 0.0022074443, 0.0089346321, 0.0363529895", \
                        "0.0002342329, 0.0005702696, 0.0022063136, 0.0089318273, 0.0363536633", \
                        "0.0003021506, 0.0005671890, 0.0022142279, 0.0089256766, 0.0363518170");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0002592699, 0.0005061664, 0.0020140680, 0.0081300552, 0.0330841784", \
                        "0.0002590761, 0.0005064560, 0.0020142320, 0.0081303920, 0.0330852317", \
                        "0.0002572371, 0.0005052538, 0.0020141136, 0.0081297938, 0.0330849463", \
                        "0.0002547932, 0.0005035461, 0.0020107303, 0.0081298583, 0.0330866988", \
                        "0.0002315348, 0.0005011961, 0.0020149801, 0.0081301388, 0.0330851592", \
                        "0.0002165632, 0.0005141425, 0.0020202905, 0.0081278055, 0.0330849584", \
                        "0.0002870433, 0.0005369784, 0.0020383184, 0.0081259825, 0.0330863482");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0004061527, 0.0005668241, 0.0014763448, 0.0058483691, 0.0239726344", \
                        "0.0004062567, 0.0005792748, 0.0014762273, 0.0058468729, 0.0239700398", \
                        "0.0003926876, 0.0005560891, 0.0014404199, 0.0058479727, 0.0239793833", \
                        "0.0004070180, 0.0005648691, 0.0014739403, 0.0058468360, 0.0239756023", \
                        "0.0004036259, 0.0005611861, 0.0014722548, 0.0058448414, 0.0239716374", \
                        "0.0003888221, 0.0005463337, 0.0014661869, 0.0058438644, 0.0239732531", \
                        "0.0003297919, 0.0004979450, 0.0014069787, 0.0058327410, 0.0239706325");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0003876206, 0.0005083886, 0.0013769309, 0.0057642788, 0.0236296211", \
                        "0.0003876387, 0.0004990652, 0.0013765690, 0.0057626042, 0.0236247047", \
                        "0.0003930163, 0.0005057054, 0.0014031447, 0.0057641722, 0.0236360592", \
                        "0.0003891590, 0.0005066237, 0.0013744094, 0.0057617818, 0.0236301709", \
                        "0.0003861969, 0.0005035727, 0.0013733444, 0.0057607364, 0.0236313235", \
                        "0.0003742432, 0.0004945982, 0.0013713814, 0.0057602977, 0.0236309516", \
                        "0.0003153442, 0.0004377503, 0.0013813612, 0.0057556052, 0.0236280499");
                }
            }
        }
    }
