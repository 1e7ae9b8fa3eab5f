    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:4325cfb50d4d371ea1df97b8504f3a126713c1812267560b3bee82a3f97b18f8 */
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0027074538;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0053392759;
        }
        leakage_power () {
            when : "!A";
            value : 0.0000756317;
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
            capacitance : 0.0024363877;
            rise_capacitance : 0.0024488585;
            fall_capacitance : 0.0024239168;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.2169780000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0132470651, 0.0161255098, 0.0218668105, 0.0335235508, 0.0434563552, 0.0578834160, 0.0789028472, 0.1095759534, 0.1543647592, 0.2198183523, 0.2631130622, 0.3154466500, 0.4552376267, 0.9580800383", \
                        "0.0233707370, 0.0271024532, 0.0330284000, 0.0447061658, 0.0547078273, 0.0692141300, 0.0903121070, 0.1210499674, 0.1658979948, 0.2313861289, 0.2746909511, 0.3270549794, 0.4668492532, 0.9697472838", \
                        "0.0318094837, 0.0371319586, 0.0456999056, 0.0587407249, 0.0687045894, 0.0832117300, 0.1043329392, 0.1351004151, 0.1799870597, 0.2455031683, 0.2888333441, 0.3412065889, 0.4810301946, 0.9839551431", \
                        "0.0435499586, 0.0512883222, 0.0636615925, 0.0822846157, 0.0946533742, 0.1097020117, 0.1307780158, 0.1615431942, 0.2064377340, 0.2719799106, 0.3153235430, 0.3677078077, 0.5075562209, 1.0105217456", \
                        "0.0509960634, 0.0603219093, 0.0752507634, 0.0976248082, 0.1123728153, 0.1301077567, 0.1517995465, 0.1825304307, 0.2274118032, 0.2929365870, 0.3362825656, 0.3886706724, 0.5285243438, 1.0315150682", \
                        "0.0597735926, 0.0709621036, 0.0889550186, 0.1159111247, 0.1335986923, 0.1547395587, 0.1800466303, 0.2113263236, 0.2561613061, 0.3216755450, 0.3650119041, 0.4173832255, 0.5572268950, 1.0602414894", \
                        "0.0701998774, 0.0835300083, 0.1051340063, 0.1376261593, 0.1589106421, 0.1842496144, 0.2143927692, 0.2503817881, 0.2955959202, 0.3610614378, 0.4043780302, 0.4567337835, 0.5965512441, 1.0995457171", \
                        "0.0827103306, 0.0984675747, 0.1242490515, 0.1633392420, 0.1889848076, 0.2194668676, 0.2555781941, 0.2984022359, 0.3494486504, 0.4150322891, 0.4583182576, 0.5106530547, 0.6504116229, 1.1533520021", \
                        "0.0978836381, 0.1163733508, 0.1469193734, 0.1937368796, 0.2246157320, 0.2613389468, 0.3047447847, 0.3560064802, 0.4166767370, 0.4889883549, 0.5322206460, 0.5845014189, 0.7242030164, 1.2270434992", \
                        "0.1164813738, 0.1380342723, 0.1739758105, 0.2297178572, 0.2667763237, 0.3109690289, 0.3632435178, 0.4248348340, 0.4973908197, 0.5832152178, 0.6320535308, 0.6856940092, 0.8252537951, 1.3278996614", \
                        "0.1273634104, 0.1505896940, 0.1894764513, 0.2501463741, 0.2906618547, 0.3391071211, 0.3964697146, 0.4640340132, 0.5435120495, 0.6372555790, 0.6904439866, 0.7485213249, 0.8890336211, 1.3915097502", \
                        "0.1395042604, 0.1645024544, 0.2065159904, 0.2724359282, 0.3166708264, 0.3697098321, 0.4326367408, 0.5067816160, 0.5939049308, 0.6964311045, 0.7544556281, 0.8176901933, 0.9636904902, 1.4659671265", \
                        "0.1530861117, 0.1799491227, 0.2252885670, 0.2967943750, 0.3450122600, 0.4030105487, 0.4719784643, 0.5533401444, 0.6488992098, 0.7611737717, 0.8245720343, 0.8935274317, 1.0507446324, 1.5531008408", \
                        "0.1683102964, 0.1971538172, 0.2460057724, 0.3234546642, 0.3759270317, 0.4392633761, 0.5147881983, 0.6040269097, 0.7088884624, 0.8319066845, 0.9012939455, 0.9766019588, 1.1477974538, 1.6550615872");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0151995603, 0.0187639112, 0.0258216934, 0.0398559276, 0.0516660950, 0.0687397153, 0.0935507076, 0.1297099803, 0.1824860481, 0.2595704053, 0.3105594462, 0.3722040916, 0.5368120239, 1.1289949961", \
                        "0.0224559833, 0.0266801196, 0.0338536507, 0.0481068567, 0.0601279125, 0.0774195872, 0.1024295888, 0.1387497322, 0.1916496344, 0.2688267794, 0.3198503034, 0.3815253584, 0.5461736353, 1.1384164766", \
                        "0.0279547660, 0.0337473104, 0.0435226420, 0.0590123863, 0.0710128004, 0.0883598660, 0.1134627950, 0.1498850832, 0.2028841528, 0.2801442265, 0.3312072066, 0.3929057137, 0.5576081670, 1.1499048209", \
                        "0.0340679108, 0.0421134331, 0.0556316516, 0.0769923303, 0.0915596828, 0.1094946467, 0.1345531036, 0.1710130435, 0.2240778097, 0.3014178362, 0.3525208969, 0.4142583490, 0.5790237493, 1.1714136023", \
                        "0.0370219850, 0.0465313211, 0.0624837531, 0.0876424518, 0.1047782242, 0.1257160177, 0.1515190088, 0.1879119862, 0.2409682672, 0.3183215881, 0.3694286328, 0.4311891146, 0.5959798391, 1.1884175085", \
                        "0.0396051313, 0.0508363181, 0.0696793562, 0.0993597230, 0.1195420454, 0.1441842136, 0.1741346245, 0.2112635489, 0.2642289767, 0.3415537696, 0.3926598317, 0.4544089433, 0.6192153273, 1.2116969196", \
                        "0.0414855859, 0.0547223264, 0.0769589345, 0.1119972793, 0.1358065150, 0.1648412043, 0.2000837853, 0.2427756316, 0.2963037748, 0.3735059670, 0.4245816849, 0.4863083337, 0.6510704384, 1.2435630629", \
                        "0.0422139211, 0.0577621221, 0.0839407719, 0.1252867350, 0.1533872343, 0.1876338784, 0.2291617211, 0.2793933641, 0.3400792941, 0.4175061999, 0.4684858955, 0.5301426755, 0.6948248930, 1.2872235574", \
                        "0.0411847026, 0.0593733581, 0.0900823992, 0.1387702733, 0.1719239775, 0.2123413547, 0.2613263133, 0.3205031002, 0.3918861803, 0.4779969658, 0.5289462369, 0.5904408558, 0.7548956298, 1.3470947028", \
                        "0.0375571560, 0.0587421483, 0.0946182257, 0.1517632266, 0.1908194425, 0.2384992113, 0.2963035415, 0.3660897230, 0.4501587453, 0.5514055226, 0.6095759500, 0.6734765379, 0.8374567160, 1.4291529862", \
                        "0.0344172022, 0.0572463247, 0.0959640335, 0.1577927247, 0.2001333465, 0.2518793983, 0.3146622277, 0.3904657143, 0.4817536055, 0.5916061718, 0.6546549218, 0.7238848128, 0.8897300506, 1.4809925572", \
                        "0.0301536331, 0.0547324032, 0.0964746727, 0.1632999057, 0.2091730311, 0.2653072032, 0.3334707787, 0.4158090686, 0.5149577683, 0.6341774529, 0.7025563046, 0.7775959272, 0.9510817776, 1.5417191132", \
                        "0.0245464221, 0.0509729883, 0.0959417444, 0.1681016894, 0.2177463973, 0.2785899939, 0.3525846067, 0.4420172951, 0.5496834231, 0.6791191831, 0.7533365682, 0.8346949314, 1.0219448619, 1.6128882165", \
                        "0.0173264415, 0.0457210724, 0.0941206242, 0.1719614458, 0.2256391326, 0.2915443901, 0.3718056749, 0.4689056725, 0.5858629354, 0.7264176972, 0.8069687613, 0.8952590369, 1.0982500283, 1.6962990445");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0075404868, 0.0110801049, 0.0186368270, 0.0347654321, 0.0487581579, 0.0692042719, 0.0990788277, 0.1427554778, 0.2065887252, 0.2998720064, 0.3616196717, 0.4362555092, 0.6355479619, 1.3525358903", \
                        "0.0119284619, 0.0139393404, 0.0197935639, 0.0347675638, 0.0487577042, 0.0692044108, 0.0990846758, 0.1427508505, 0.2065749212, 0.2998715806, 0.3616221623, 0.4362318132, 0.6355641052, 1.3525709248", \
                        "0.0168265745, 0.0202204242, 0.0257259369, 0.0377414325, 0.0499947945, 0.0693156442, 0.0990842872, 0.1427521184, 0.2065742915, 0.2998841950, 0.3616203497, 0.4362193530, 0.6355396654, 1.3526194688", \
                        "0.0250062572, 0.0295011735, 0.0369817613, 0.0490883457, 0.0586464701, 0.0748691014, 0.1012414640, 0.1428907409, 0.2065889112, 0.2998650745, 0.3616069380, 0.4362413344, 0.6355377491, 1.3526187790", \
                        "0.0306688573, 0.0360281593, 0.0447489317, 0.0586126510, 0.0683181448, 0.0824852725, 0.1064482444, 0.1453565752, 0.2066576269, 0.2998891810, 0.3615939360, 0.4362474518, 0.6355737309, 1.3526161642", \
                        "0.0375693574, 0.0440739950, 0.0544526415, 0.0704398015, 0.0815431979, 0.0954661573, 0.1165591198, 0.1520547191, 0.2095380388, 0.2998974473, 0.3616189607, 0.4362365191, 0.6355750675, 1.3525939261", \
                        "0.0459354717, 0.0538582834, 0.0664105533, 0.0852451526, 0.0979574979, 0.1138265809, 0.1338748119, 0.1653538567, 0.2180308699, 0.3030000142, 0.3623364672, 0.4362644826, 0.6355539622, 1.3525844380", \
                        "0.0561068722, 0.0657079363, 0.0809946445, 0.1035935641, 0.1184776623, 0.1367079081, 0.1593226435, 0.1884029682, 0.2353599574, 0.3136527508, 0.3693448733, 0.4393303388, 0.6355800861, 1.3526166229", \
                        "0.0685795939, 0.0800937251, 0.0986718900, 0.1260896959, 0.1438677631, 0.1652291873, 0.1911822493, 0.2234174802, 0.2658618384, 0.3360697757, 0.3871523110, 0.4523971649, 0.6383922202, 1.3526195065", \
                        "0.0840690203, 0.0976758012, 0.1200559293, 0.1534714194, 0.1750151230, 0.2004793663, 0.2308384442, 0.2677830208, 0.3137268461, 0.3762166571, 0.4218805824, 0.4811594949, 0.6539378701, 1.3526191530", \
                        "0.0932448641, 0.1079696660, 0.1324239276, 0.1692478120, 0.1930188962, 0.2210102352, 0.2541278344, 0.2939788383, 0.3429415383, 0.4052044774, 0.4479769830, 0.5038854031, 0.6690510080, 1.3525893443", \
                        "0.1035665936, 0.1194518101, 0.1460830812, 0.1866013099, 0.2128484931, 0.2436524912, 0.2799307951, 0.3231238258, 0.3756208159, 0.4409809049, 0.4813508324, 0.5337182179, 0.6905842245, 1.3537822487", \
                        "0.1152345672, 0.1323000220, 0.1612029562, 0.2056984856, 0.2346973321, 0.2686711962, 0.3084715024, 0.3555295370, 0.4120232078, 0.4816705828, 0.5230391981, 0.5722196882, 0.7200273585, 1.3603751531", \
                        "0.1284462071, 0.1467392467, 0.1780302647, 0.2267206953, 0.2586920835, 0.2962595616, 0.3400878106, 0.3914975347, 0.4527264608, 0.5272387807, 0.5710892513, 0.6204392560, 0.7591963894, 1.3741496012");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0075855741, 0.0114225096, 0.0196295445, 0.0371743126, 0.0524017140, 0.0746586347, 0.1071935147, 0.1547487253, 0.2242497986, 0.3258200573, 0.3930607156, 0.4743412863, 0.6913319798, 1.4721246255", \
                        "0.0108278796, 0.0136373364, 0.0204058135, 0.0371731074, 0.0523989982, 0.0746609352, 0.1071932193, 0.1547482037, 0.2242525500, 0.3258393284, 0.3930526525, 0.4743409891, 0.6913814208, 1.4721618427", \
                        "0.0157218149, 0.0196578426, 0.0262733259, 0.0398356568, 0.0534039936, 0.0747030206, 0.1071947452, 0.1547485335, 0.2242317681, 0.3258167873, 0.3930605399, 0.4743387617, 0.6913789551, 1.4721314419", \
                        "0.0233461889, 0.0287519201, 0.0376592781, 0.0518985854, 0.0626360362, 0.0804748659, 0.1093394433, 0.1548498487, 0.2242528639, 0.3258464172, 0.3930377213, 0.4743135804, 0.6913327502, 1.4721366608", \
                        "0.0285057986, 0.0349252778, 0.0453695265, 0.0617840475, 0.0732139146, 0.0889235036, 0.1151142819, 0.1575227265, 0.2243456942, 0.3258473594, 0.3930619960, 0.4743163364, 0.6913770964, 1.4721699896", \
                        "0.0348110815, 0.0424586262, 0.0548040284, 0.0739124346, 0.0870309963, 0.1033931772, 0.1264899227, 0.1651191981, 0.2275784414, 0.3258532124, 0.3930373255, 0.4743054290, 0.6913433890, 1.4721691672", \
                        "0.0425264374, 0.0516352469, 0.0662897911, 0.0887239028, 0.1039368477, 0.1227143690, 0.1460745469, 0.1802665005, 0.2373974073, 0.3295695720, 0.3939809783, 0.4743402448, 0.6913743424, 1.4721592750", \
                        "0.0520393517, 0.0628269140, 0.0802397527, 0.1067547639, 0.1245508768, 0.1463380338, 0.1731413496, 0.2065470240, 0.2573565125, 0.3420631086, 0.4023209882, 0.4782129061, 0.6913155731, 1.4721638743", \
                        "0.0638719616, 0.0765524314, 0.0971845026, 0.1286296258, 0.1496116621, 0.1750877127, 0.2061259596, 0.2443311178, 0.2923772718, 0.3680966628, 0.4233516940, 0.4937655196, 0.6950714337, 1.4721530329", \
                        "0.0787309057, 0.0935155643, 0.1178200546, 0.1551294691, 0.1799897658, 0.2100034673, 0.2463052416, 0.2904925162, 0.3447666685, 0.4144528484, 0.4636096931, 0.5274693745, 0.7140501705, 1.4721350192", \
                        "0.0875734268, 0.1035008838, 0.1298129827, 0.1704067007, 0.1974985303, 0.2301351450, 0.2695043975, 0.3171853136, 0.3755428948, 0.4476334000, 0.4937221770, 0.5538958307, 0.7318990627, 1.4721494054", \
                        "0.0975657438, 0.1146781116, 0.1431183370, 0.1872435129, 0.2167408153, 0.2522925609, 0.2950548758, 0.3466582503, 0.4094166308, 0.4866629277, 0.5321810190, 0.5884870797, 0.7572481965, 1.4741730368", \
                        "0.1088682988, 0.1272135863, 0.1579065606, 0.2058150918, 0.2379326169, 0.2766482927, 0.3231633536, 0.3791002835, 0.4468248064, 0.5297016378, 0.5781505795, 0.6328159457, 0.7916940368, 1.4827810154", \
                        "0.1216889620, 0.1413382806, 0.1743843326, 0.2263131433, 0.2612864604, 0.3034724875, 0.3540646771, 0.4148160469, 0.4880155554, 0.5771881371, 0.6290237507, 0.6869145358, 0.8371488826, 1.5000031897");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0001711169, 0.0002189357, 0.0003341441, 0.0005775685, 0.0007624919, 0.0010468006, 0.0014597144, 0.0020603322, 0.0029362795, 0.0042157003, 0.0050606701, 0.0060841542, 0.0088165983, 0.0190429162", \
                        "0.0003510269, 0.0003630009, 0.0003949013, 0.0006447916, 0.0008652388, 0.0011388377, 0.0015635352, 0.0021805063, 0.0030785178, 0.0042952335, 0.0051419572, 0.0062992672, 0.0090893523, 0.0191266412", \
                        "0.0006674694, 0.0006736363, 0.0006942597, 0.0007590990, 0.0009638761, 0.0012621520, 0.0016593843, 0.0022772249, 0.0031771259, 0.0044876466, 0.0053528634, 0.0064008203, 0.0091927135, 0.0192326022", \
                        "0.0012391838, 0.0012645991, 0.0012288900, 0.0012889463, 0.0013300932, 0.0014588906, 0.0018491520, 0.0024663935, 0.0033660669, 0.0046788372, 0.0055456267, 0.0065925784, 0.0093876942, 0.0194288864", \
                        "0.0017897529, 0.0017079647, 0.0016926449, 0.0016961672, 0.0017264496, 0.0017834479, 0.0020056000, 0.0026202314, 0.0035194941, 0.0048309039, 0.0056985638, 0.0067454069, 0.0095388645, 0.0195849327", \
                        "0.0026520280, 0.0025186500, 0.0022744059, 0.0023149030, 0.0023256958, 0.0023680459, 0.0024498100, 0.0028364789, 0.0037320189, 0.0050425498, 0.0059093693, 0.0069572786, 0.0097519295, 0.0197962377", \
                        "0.0038554911, 0.0036412531, 0.0033173692, 0.0031370176, 0.0031761097, 0.0031226640, 0.0032503597, 0.0033697247, 0.0040295391, 0.0053366443, 0.0062021302, 0.0072483340, 0.0100434736, 0.0200880550", \
                        "0.0056939347, 0.0052661380, 0.0048381243, 0.0045089300, 0.0042186675, 0.0043557618, 0.0042837095, 0.0044649834, 0.0046397432, 0.0057446843, 0.0066075923, 0.0076526094, 0.0104439829, 0.0204906262", \
                        "0.0087470292, 0.0077325297, 0.0069080818, 0.0064593474, 0.0061876299, 0.0057808120, 0.0058426275, 0.0058757626, 0.0060067963, 0.0064037734, 0.0071728465, 0.0082119097, 0.0109986584, 0.0210409587", \
                        "0.0135925480, 0.0118211460, 0.0102263192, 0.0094241911, 0.0088545389, 0.0084680885, 0.0079097724, 0.0080013403, 0.0080593719, 0.0082595347, 0.0084214942, 0.0088146373, 0.0117653396, 0.0217964328", \
                        "0.0167203267, 0.0145948283, 0.0123751166, 0.0112174959, 0.0104394092, 0.0098863195, 0.0093500177, 0.0091925284, 0.0095839985, 0.0095410611, 0.0096875353, 0.0098855796, 0.0122543507, 0.0222746844", \
                        "0.0205024429, 0.0183130123, 0.0152640728, 0.0134189987, 0.0128993484, 0.0120965346, 0.0115663348, 0.0108146355, 0.0109557021, 0.0110589172, 0.0111828727, 0.0113620725, 0.0125654680, 0.0228364481", \
                        "0.0255350580, 0.0225082809, 0.0188269982, 0.0158181778, 0.0153390036, 0.0142454307, 0.0134893315, 0.0127688563, 0.0125743422, 0.0128610006, 0.0129551404, 0.0131097833, 0.0136329041, 0.0234962189", \
                        "0.0311075777, 0.0275867978, 0.0231997375, 0.0190769878, 0.0183330092, 0.0175818951, 0.0164843376, 0.0157786931, 0.0147770767, 0.0153244307, 0.0150577805, 0.0151778363, 0.0156421260, 0.0242709872");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0001932855, 0.0002447330, 0.0003353965, 0.0005468827, 0.0007493873, 0.0010281430, 0.0014328185, 0.0020228444, 0.0028843052, 0.0041410847, 0.0049740369, 0.0059803403, 0.0086636316, 0.0179855189", \
                        "0.0003638586, 0.0003769322, 0.0004126280, 0.0006144617, 0.0007877379, 0.0010765519, 0.0014758506, 0.0020570444, 0.0029037784, 0.0042184237, 0.0050525037, 0.0059439267, 0.0085807025, 0.0180628234", \
                        "0.0005806803, 0.0005944166, 0.0006194452, 0.0006886152, 0.0008742928, 0.0011441077, 0.0015651141, 0.0021473477, 0.0029956772, 0.0042329638, 0.0050514950, 0.0060379744, 0.0086752563, 0.0181610302", \
                        "0.0011402871, 0.0010772333, 0.0011067801, 0.0011323822, 0.0011748911, 0.0013122058, 0.0017367068, 0.0023200356, 0.0031699656, 0.0044079440, 0.0052267982, 0.0062157122, 0.0088535777, 0.0183414121", \
                        "0.0016777009, 0.0015768127, 0.0015070253, 0.0015353585, 0.0015743698, 0.0016359189, 0.0018752925, 0.0024579120, 0.0033080746, 0.0045477615, 0.0053660945, 0.0063562553, 0.0089968683, 0.0184836846", \
                        "0.0025814485, 0.0022746221, 0.0021879965, 0.0020741626, 0.0021015430, 0.0021563350, 0.0022441423, 0.0026499413, 0.0034993263, 0.0047390047, 0.0055592178, 0.0065479012, 0.0091894063, 0.0186782466", \
                        "0.0042342833, 0.0035444304, 0.0030982374, 0.0029074398, 0.0028453291, 0.0029362080, 0.0029575520, 0.0030847981, 0.0037636981, 0.0050029648, 0.0058216708, 0.0068119823, 0.0094531780, 0.0189440691", \
                        "0.0069686519, 0.0057660151, 0.0046400498, 0.0040181557, 0.0040728056, 0.0039025329, 0.0040275794, 0.0040628896, 0.0042466024, 0.0053661560, 0.0061839433, 0.0071736710, 0.0098157282, 0.0193103081", \
                        "0.0108247796, 0.0094273930, 0.0074348435, 0.0058332780, 0.0055185543, 0.0055840392, 0.0054530055, 0.0055269999, 0.0056910785, 0.0059007080, 0.0066866477, 0.0076734683, 0.0103133473, 0.0198097160", \
                        "0.0161452666, 0.0145889269, 0.0118118737, 0.0087435791, 0.0080019277, 0.0075562815, 0.0076468172, 0.0074730623, 0.0075870638, 0.0078296563, 0.0080088510, 0.0085297355, 0.0109983569, 0.0204925341", \
                        "0.0198031783, 0.0180407974, 0.0150493683, 0.0110140301, 0.0099348942, 0.0092235880, 0.0090311064, 0.0089106997, 0.0086360104, 0.0090176735, 0.0091861466, 0.0094030901, 0.0114327585, 0.0209237936", \
                        "0.0241873649, 0.0217276295, 0.0187065707, 0.0139372488, 0.0119646145, 0.0109246911, 0.0103213640, 0.0104609398, 0.0102427044, 0.0104196347, 0.0105738706, 0.0107798153, 0.0121733512, 0.0214286476", \
                        "0.0288077649, 0.0266468414, 0.0231810668, 0.0180662571, 0.0150490179, 0.0135404818, 0.0125765858, 0.0123367942, 0.0122008484, 0.0120758202, 0.0122115952, 0.0124038109, 0.0129986676, 0.0220195281", \
                        "0.0349241668, 0.0325512820, 0.0286227902, 0.0229778638, 0.0190158575, 0.0162763547, 0.0148669204, 0.0140779047, 0.0143047303, 0.0137762354, 0.0141472715, 0.0143134898, 0.0148534652, 0.0227116594");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0011538925, 0.0014797887, 0.0021053201, 0.0032554827, 0.0042510009, 0.0056879423, 0.0077747233, 0.0108148892, 0.0152518762, 0.0217327283, 0.0260193946, 0.0312017153, 0.0450392969, 0.0948253129", \
                        "0.0023140048, 0.0023897094, 0.0026849390, 0.0038967982, 0.0049434047, 0.0064368330, 0.0084218201, 0.0114797295, 0.0159292790, 0.0224192291, 0.0267100276, 0.0318948126, 0.0457376017, 0.0955282005", \
                        "0.0040827790, 0.0042125757, 0.0043929530, 0.0047934096, 0.0058197359, 0.0073680667, 0.0093927943, 0.0125303588, 0.0167521268, 0.0232539189, 0.0275486028, 0.0327381663, 0.0465865131, 0.0963848079", \
                        "0.0072578379, 0.0074860878, 0.0077909343, 0.0081584072, 0.0083683138, 0.0089791083, 0.0111193587, 0.0143546256, 0.0186458392, 0.0248082670, 0.0291115588, 0.0343092897, 0.0481713446, 0.0979850391", \
                        "0.0096431594, 0.0099697129, 0.0103930812, 0.0108833551, 0.0111504844, 0.0114465668, 0.0124304718, 0.0155853217, 0.0202833934, 0.0265451290, 0.0309417513, 0.0355451630, 0.0494195063, 0.0992466202", \
                        "0.0127468022, 0.0132258699, 0.0138418492, 0.0145269290, 0.0148853512, 0.0152587399, 0.0156841997, 0.0173328560, 0.0219878060, 0.0288233489, 0.0326504660, 0.0379670565, 0.0511188144, 0.1009698261", \
                        "0.0167599744, 0.0174567543, 0.0183712113, 0.0193711382, 0.0198735984, 0.0203795934, 0.0208998556, 0.0215273414, 0.0243370072, 0.0311763798, 0.0356922515, 0.0411353190, 0.0544922852, 0.1033210044", \
                        "0.0214992959, 0.0229307164, 0.0242724309, 0.0257658144, 0.0265003456, 0.0272155372, 0.0279245562, 0.0286509136, 0.0296105223, 0.0343725156, 0.0389090910, 0.0443762446, 0.0588999074, 0.1065271189", \
                        "0.0280786436, 0.0294076992, 0.0319261653, 0.0341459135, 0.0352448906, 0.0362964925, 0.0373038700, 0.0382917146, 0.0393008202, 0.0408493652, 0.0435765142, 0.0487683663, 0.0633530159, 0.1108976301", \
                        "0.0374140244, 0.0384260490, 0.0410019538, 0.0450602675, 0.0467059379, 0.0482821609, 0.0497647466, 0.0511681054, 0.0525366732, 0.0539363108, 0.0548000240, 0.0566139411, 0.0693931739, 0.1191544786", \
                        "0.0427685079, 0.0448292612, 0.0469042823, 0.0516854647, 0.0536835340, 0.0556161007, 0.0574267788, 0.0591222002, 0.0607430708, 0.0623627992, 0.0631982029, 0.0642925398, 0.0732470368, 0.1254918903", \
                        "0.0489159873, 0.0512542755, 0.0536427533, 0.0592355412, 0.0616427928, 0.0639992181, 0.0662211641, 0.0682821207, 0.0702182809, 0.0721115510, 0.0730681548, 0.0740620938, 0.0789913585, 0.1300113489", \
                        "0.0559849468, 0.0586261364, 0.0613459864, 0.0678416379, 0.0707159572, 0.0735765060, 0.0762952763, 0.0788130793, 0.0811512424, 0.0833807473, 0.0844946175, 0.0856212257, 0.0886504732, 0.1352753584", \
                        "0.0641241605, 0.0670933903, 0.0716121988, 0.0760881147, 0.0810580735, 0.0845008820, 0.0878192960, 0.0909036998, 0.0937428428, 0.0964065627, 0.0977070563, 0.0990118332, 0.1017705646, 0.1414001687");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0012533279, 0.0016159444, 0.0023121275, 0.0037419790, 0.0048982770, 0.0065678579, 0.0089928633, 0.0125262322, 0.0176830771, 0.0252151341, 0.0301972689, 0.0362200248, 0.0523030086, 0.1101651070", \
                        "0.0022339496, 0.0022880300, 0.0027616552, 0.0042244986, 0.0053895780, 0.0070544156, 0.0096498201, 0.0132022177, 0.0183731002, 0.0259154060, 0.0309018001, 0.0369273698, 0.0530157088, 0.1108839138", \
                        "0.0039499517, 0.0040677448, 0.0042302063, 0.0048687384, 0.0060143610, 0.0076691384, 0.0102429384, 0.0137425420, 0.0192129003, 0.0267673223, 0.0317584040, 0.0377887395, 0.0538828097, 0.1117593182", \
                        "0.0070406285, 0.0072417958, 0.0075132848, 0.0078428834, 0.0080487535, 0.0091165596, 0.0114930980, 0.0149550272, 0.0203595187, 0.0283560828, 0.0333563352, 0.0393951508, 0.0555029694, 0.1133947734", \
                        "0.0093944896, 0.0096735681, 0.0100402001, 0.0104725598, 0.0107123559, 0.0110177264, 0.0126633082, 0.0161201141, 0.0211496038, 0.0290092414, 0.0339152756, 0.0406603667, 0.0567794837, 0.1146857239", \
                        "0.0124956579, 0.0128977796, 0.0134146273, 0.0140022712, 0.0143175702, 0.0146521728, 0.0151286628, 0.0177255677, 0.0227642269, 0.0300844413, 0.0355973635, 0.0415292682, 0.0585204028, 0.1164482114", \
                        "0.0165458829, 0.0171349652, 0.0178905620, 0.0187230016, 0.0191526038, 0.0195951382, 0.0200623664, 0.0208519896, 0.0249677243, 0.0323140174, 0.0371505971, 0.0429814002, 0.0596622507, 0.1188548562", \
                        "0.0222360414, 0.0226641785, 0.0237835968, 0.0250050656, 0.0256140581, 0.0262215836, 0.0268416628, 0.0274934861, 0.0288824621, 0.0353435028, 0.0402016265, 0.0460530651, 0.0616125149, 0.1221383781", \
                        "0.0291805381, 0.0304372303, 0.0314920659, 0.0333132987, 0.0342076845, 0.0350766855, 0.0359295603, 0.0367935799, 0.0377031691, 0.0402539631, 0.0444187107, 0.0502229825, 0.0658366337, 0.1266172594", \
                        "0.0374461514, 0.0399408849, 0.0423538342, 0.0442343665, 0.0455724052, 0.0468527925, 0.0480749092, 0.0492646551, 0.0504635893, 0.0517318111, 0.0529161143, 0.0564894024, 0.0715693868, 0.1300335749", \
                        "0.0428170804, 0.0448254722, 0.0485741722, 0.0509010516, 0.0525377523, 0.0541033564, 0.0555816226, 0.0569985368, 0.0583971183, 0.0598427806, 0.0606130869, 0.0622860985, 0.0751773383, 0.1311861721", \
                        "0.0489579188, 0.0512862438, 0.0556679421, 0.0585180291, 0.0605146871, 0.0624296118, 0.0642316625, 0.0659316342, 0.0675790921, 0.0692433693, 0.0701088040, 0.0710482063, 0.0797423406, 0.1354730067", \
                        "0.0559916405, 0.0586710390, 0.0637626125, 0.0672147607, 0.0696387566, 0.0719822474, 0.0741837735, 0.0762403483, 0.0781997021, 0.0801328442, 0.0811214738, 0.0821429607, 0.0866851631, 0.1404666533", \
                        "0.0640609749, 0.0671250734, 0.0715892125, 0.0786683700, 0.0800679460, 0.0829228655, 0.0856176707, 0.0881212558, 0.0904677408, 0.0927414487, 0.0938808870, 0.0950450653, 0.0977916465, 0.1462819530");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0001091085, 0.0001775932, 0.0003195337, 0.0006222532, 0.0008851600, 0.0012693632, 0.0018309772, 0.0026525689, 0.0038518342, 0.0056056956, 0.0067674211, 0.0081710797, 0.0119175406, 0.0253947619", \
                        "0.0001314079, 0.0000971450, 0.0002137744, 0.0006179925, 0.0008850107, 0.0012695084, 0.0018314441, 0.0026518934, 0.0038513953, 0.0056055762, 0.0067672634, 0.0081705978, 0.0119157386, 0.0254025364", \
                        "0.0001218314, 0.0001210830, 0.0001101691, 0.0003907225, 0.0007198850, 0.0011811513, 0.0018310669, 0.0026517876, 0.0038520896, 0.0056055132, 0.0067677051, 0.0081699859, 0.0119167699, 0.0254055589", \
                        "0.0002987376, 0.0001728087, 0.0000917304, 0.0001032451, 0.0003765460, 0.0008533295, 0.0015295223, 0.0025609744, 0.0038524081, 0.0056053971, 0.0067670681, 0.0081710274, 0.0119179847, 0.0254080513", \
                        "0.0006345512, 0.0005076151, 0.0002753025, 0.0001258789, 0.0001356798, 0.0005788211, 0.0012678984, 0.0022527868, 0.0037646572, 0.0056058331, 0.0067670867, 0.0081715064, 0.0119185514, 0.0253961348", \
                        "0.0010917118, 0.0009923330, 0.0007130853, 0.0003134689, 0.0002075222, 0.0002385229, 0.0009070477, 0.0018979148, 0.0034119552, 0.0055560732, 0.0067672538, 0.0081697623, 0.0119175406, 0.0254121503", \
                        "0.0017103860, 0.0016365967, 0.0013660106, 0.0008188073, 0.0005374572, 0.0003393127, 0.0004399095, 0.0014043575, 0.0028521791, 0.0050684681, 0.0064830552, 0.0081620083, 0.0119187924, 0.0254124274", \
                        "0.0023690406, 0.0025186725, 0.0022681338, 0.0016019012, 0.0012385574, 0.0008139116, 0.0005274079, 0.0007719066, 0.0022239695, 0.0043820439, 0.0058133046, 0.0075216399, 0.0119162241, 0.0253951565", \
                        "0.0029192007, 0.0034651837, 0.0035626818, 0.0029165697, 0.0023177442, 0.0017796165, 0.0011727934, 0.0007514809, 0.0012912750, 0.0034447471, 0.0048726348, 0.0065997752, 0.0111957394, 0.0254004750", \
                        "0.0035441652, 0.0042741158, 0.0051434336, 0.0046909890, 0.0040197685, 0.0032383529, 0.0024754676, 0.0015867808, 0.0010887857, 0.0021236953, 0.0035935742, 0.0053143108, 0.0099202461, 0.0254033163", \
                        "0.0037939040, 0.0047966679, 0.0058802258, 0.0058336109, 0.0051840556, 0.0043411478, 0.0033438865, 0.0023187495, 0.0014689267, 0.0015236127, 0.0027119609, 0.0046086095, 0.0091127036, 0.0253988586", \
                        "0.0039464711, 0.0053172222, 0.0064893293, 0.0071194707, 0.0065521812, 0.0055594788, 0.0044439437, 0.0033558948, 0.0021455792, 0.0014611775, 0.0019664667, 0.0034581231, 0.0081661356, 0.0247066886", \
                        "0.0042011086, 0.0056033430, 0.0072260883, 0.0085349600, 0.0081218071, 0.0071559229, 0.0059358926, 0.0045212904, 0.0031147286, 0.0019977974, 0.0017271699, 0.0025374661, 0.0072187258, 0.0236320886", \
                        "0.0044124657, 0.0059568319, 0.0081113616, 0.0100652078, 0.0098872056, 0.0090296504, 0.0075913710, 0.0059801442, 0.0044779898, 0.0027974877, 0.0023220765, 0.0019986855, 0.0057995754, 0.0223555906");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0001075441, 0.0001682599, 0.0003026156, 0.0005889352, 0.0008376007, 0.0012011803, 0.0017305991, 0.0025086046, 0.0036443980, 0.0052992469, 0.0064013109, 0.0077302272, 0.0112668014, 0.0240188391", \
                        "0.0001078990, 0.0000905728, 0.0002211532, 0.0005873472, 0.0008374421, 0.0012010002, 0.0017323861, 0.0025064856, 0.0036408199, 0.0052995600, 0.0064024366, 0.0077221372, 0.0112725037, 0.0240223416", \
                        "0.0000622986, 0.0000876131, 0.0000906739, 0.0004257612, 0.0007177588, 0.0011750078, 0.0017321408, 0.0025069182, 0.0036409652, 0.0053021684, 0.0064015421, 0.0077203745, 0.0112654371, 0.0240204196", \
                        "0.0001148933, 0.0000741612, 0.0000793979, 0.0001147401, 0.0004253437, 0.0008604840, 0.0015251702, 0.0024448769, 0.0036437019, 0.0052996057, 0.0063995154, 0.0077271182, 0.0112626959, 0.0240204414", \
                        "0.0003364698, 0.0002212283, 0.0001153949, 0.0001554625, 0.0001966613, 0.0006284378, 0.0012784683, 0.0022462964, 0.0035943205, 0.0053029080, 0.0063963246, 0.0077282117, 0.0112736709, 0.0240181767", \
                        "0.0007315860, 0.0005555824, 0.0003242068, 0.0001785633, 0.0002147492, 0.0003350779, 0.0009436361, 0.0019102509, 0.0032611543, 0.0052855537, 0.0064005152, 0.0077225904, 0.0112738301, 0.0240203713", \
                        "0.0012891230, 0.0011235630, 0.0007694405, 0.0003987413, 0.0002904156, 0.0003146402, 0.0005467768, 0.0014516016, 0.0028685540, 0.0048468468, 0.0061860998, 0.0077238262, 0.0112720749, 0.0240221499", \
                        "0.0020585279, 0.0019152933, 0.0015360946, 0.0009253950, 0.0006257143, 0.0004535954, 0.0004636826, 0.0008993615, 0.0021993572, 0.0042276231, 0.0055632128, 0.0071922162, 0.0112700636, 0.0240178889", \
                        "0.0031347429, 0.0030092848, 0.0026376532, 0.0018262443, 0.0013699608, 0.0009297085, 0.0006706679, 0.0006940408, 0.0014769818, 0.0033862234, 0.0047311160, 0.0063487661, 0.0106701571, 0.0240179136", \
                        "0.0042996829, 0.0045541920, 0.0041397171, 0.0033031843, 0.0026569697, 0.0019449101, 0.0013112261, 0.0009721079, 0.0009825070, 0.0023958032, 0.0035916852, 0.0051977437, 0.0095366586, 0.0240199250", \
                        "0.0049796955, 0.0053174665, 0.0051350033, 0.0042659071, 0.0035475890, 0.0026879684, 0.0018927777, 0.0013090713, 0.0011191843, 0.0018302416, 0.0030371589, 0.0044049898, 0.0088099159, 0.0240193765", \
                        "0.0058350724, 0.0061203905, 0.0063861574, 0.0054055212, 0.0046448010, 0.0037005366, 0.0026880723, 0.0018085272, 0.0013572268, 0.0014608012, 0.0023635705, 0.0038468503, 0.0079565521, 0.0235412253", \
                        "0.0064486807, 0.0072484581, 0.0076897811, 0.0067286419, 0.0059668110, 0.0049139715, 0.0036865810, 0.0025754870, 0.0017860058, 0.0015729725, 0.0017704800, 0.0030342372, 0.0068535296, 0.0225605807", \
                        "0.0070418233, 0.0083152123, 0.0089530070, 0.0082384248, 0.0075282623, 0.0064095108, 0.0050565555, 0.0036346559, 0.0024373897, 0.0018977335, 0.0018632535, 0.0023175959, 0.0058751142, 0.0213989270");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0006020173, 0.0009257100, 0.0016188903, 0.0030984536, 0.0043823344, 0.0062585157, 0.0090012426, 0.0130110123, 0.0188710281, 0.0274348204, 0.0331024105, 0.0399554046, 0.0582519278, 0.1240968962", \
                        "0.0001298626, 0.0001903935, 0.0010518887, 0.0030272341, 0.0043818882, 0.0062591067, 0.0090012674, 0.0130107187, 0.0188723142, 0.0274358487, 0.0331018283, 0.0399557027, 0.0582552745, 0.1241071261", \
                        "0.0001998550, 0.0002385998, 0.0002816043, 0.0018406263, 0.0033956943, 0.0058477358, 0.0089984968, 0.0130106314, 0.0188705105, 0.0274351102, 0.0331033780, 0.0399558297, 0.0582542358, 0.1240983494", \
                        "0.0004258145, 0.0004446415, 0.0005112033, 0.0006805676, 0.0015589228, 0.0037905466, 0.0071860379, 0.0124608703, 0.0188698365, 0.0274355145, 0.0331034500, 0.0399523542, 0.0582511261, 0.1241079686", \
                        "0.0006627452, 0.0006750231, 0.0007028857, 0.0008070751, 0.0009633374, 0.0023711830, 0.0056191536, 0.0105633387, 0.0182306117, 0.0274349640, 0.0331035976, 0.0399566725, 0.0582519482, 0.1240981821", \
                        "0.0009867635, 0.0010323422, 0.0010376702, 0.0011043372, 0.0011691292, 0.0013579496, 0.0036763173, 0.0084207147, 0.0156341401, 0.0267564810, 0.0330119834, 0.0399525870, 0.0582500644, 0.1240959710", \
                        "0.0013776142, 0.0015219978, 0.0015669264, 0.0015535396, 0.0016095866, 0.0016844034, 0.0020348124, 0.0058530305, 0.0126929026, 0.0236584142, 0.0311526678, 0.0393221611, 0.0582536366, 0.1241099505", \
                        "0.0016921275, 0.0021263316, 0.0023145494, 0.0022814691, 0.0022580853, 0.0023172610, 0.0024147828, 0.0031852650, 0.0091729478, 0.0191834787, 0.0263297556, 0.0352084774, 0.0577355059, 0.1241084570", \
                        "0.0020651400, 0.0026335509, 0.0032811567, 0.0033683388, 0.0032916295, 0.0032351882, 0.0033046055, 0.0034479632, 0.0051242692, 0.0143511792, 0.0209523848, 0.0289985433, 0.0524452759, 0.1241034572", \
                        "0.0023159620, 0.0032537154, 0.0044329979, 0.0048617444, 0.0048177819, 0.0046820147, 0.0045792000, 0.0046719505, 0.0049257693, 0.0083847347, 0.0145147733, 0.0223693867, 0.0445716307, 0.1239481334", \
                        "0.0024329405, 0.0035911163, 0.0048393216, 0.0057583527, 0.0057900494, 0.0056497798, 0.0054745304, 0.0054397557, 0.0057354058, 0.0064722231, 0.0107465235, 0.0183539625, 0.0395807163, 0.1224141945", \
                        "0.0025206921, 0.0037684323, 0.0052424948, 0.0067546497, 0.0069021832, 0.0068026993, 0.0065746649, 0.0064170049, 0.0065585364, 0.0069415776, 0.0081175297, 0.0137876984, 0.0347117766, 0.1183023599", \
                        "0.0025727624, 0.0039197532, 0.0058554394, 0.0078358679, 0.0081610392, 0.0081549619, 0.0079120650, 0.0076438734, 0.0076063808, 0.0078896971, 0.0083588533, 0.0102657784, 0.0291506230, 0.1102524958", \
                        "0.0025376800, 0.0041712768, 0.0064702271, 0.0087870513, 0.0095517694, 0.0097049561, 0.0095080712, 0.0091492270, 0.0089328346, 0.0091803799, 0.0091487107, 0.0099166930, 0.0225901288, 0.1012846047");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0071261100, 0.0104158000, 0.0152241000, 0.0222522000, 0.0325247000, 0.0475395000, 0.0574744000, 0.0694856000, 0.1015630000, 0.2169780000");
                    values ("0.0007020670, 0.0010797386, 0.0018866613, 0.0036097159, 0.0051056462, 0.0072915664, 0.0104862448, 0.0151562006, 0.0219834227, 0.0319612796, 0.0385616089, 0.0465422060, 0.0678615397, 0.1445640657", \
                        "0.0000771683, 0.0004575090, 0.0015536417, 0.0035873435, 0.0051050005, 0.0072909854, 0.0104864362, 0.0151565679, 0.0219833607, 0.0319615305, 0.0385622335, 0.0465418444, 0.0678580069, 0.1445686988", \
                        "0.0001627213, 0.0002154023, 0.0004703884, 0.0027282926, 0.0047853076, 0.0073174527, 0.0104849385, 0.0151564210, 0.0219839360, 0.0319612538, 0.0385630572, 0.0465417669, 0.0678576729, 0.1445658764", \
                        "0.0003169368, 0.0003414595, 0.0004145784, 0.0007891811, 0.0026734581, 0.0055508377, 0.0096441287, 0.0149117595, 0.0219832380, 0.0319592613, 0.0385644162, 0.0465446381, 0.0678609003, 0.1445696195", \
                        "0.0004936543, 0.0005026512, 0.0005459901, 0.0007222851, 0.0012412363, 0.0039813646, 0.0081583408, 0.0141127041, 0.0217145371, 0.0319592069, 0.0385610047, 0.0465464794, 0.0678563797, 0.1445650650", \
                        "0.0007623834, 0.0007701167, 0.0007780761, 0.0008799395, 0.0010433983, 0.0020678196, 0.0060458086, 0.0121229294, 0.0207983305, 0.0317029514, 0.0385388853, 0.0465442851, 0.0678605149, 0.1445654001", \
                        "0.0011316142, 0.0011743806, 0.0011650159, 0.0011910100, 0.0012776465, 0.0015000403, 0.0033832042, 0.0090502082, 0.0181309857, 0.0300993155, 0.0375005935, 0.0463211944, 0.0678571072, 0.1445685923", \
                        "0.0016911622, 0.0017356459, 0.0017599354, 0.0017077481, 0.0017293455, 0.0018406841, 0.0021606013, 0.0054646670, 0.0139315126, 0.0271946963, 0.0351932940, 0.0446101404, 0.0676995492, 0.1445654808", \
                        "0.0023323845, 0.0026002835, 0.0026098283, 0.0025274373, 0.0024691886, 0.0024828716, 0.0026289349, 0.0031269527, 0.0088792797, 0.0214484368, 0.0302006828, 0.0408305756, 0.0661469027, 0.1445680751", \
                        "0.0032196475, 0.0036081358, 0.0037447603, 0.0037468497, 0.0036279092, 0.0035230039, 0.0035266832, 0.0037326608, 0.0046227794, 0.0144097114, 0.0224736446, 0.0329666523, 0.0598980427, 0.1445243244", \
                        "0.0036905359, 0.0041436546, 0.0045845192, 0.0045325531, 0.0044069899, 0.0042470286, 0.0041657377, 0.0042733779, 0.0046777221, 0.0105974159, 0.0183104227, 0.0281307086, 0.0563086651, 0.1439966560", \
                        "0.0041871426, 0.0049085841, 0.0055736241, 0.0054499501, 0.0053366683, 0.0051361279, 0.0049670040, 0.0049637887, 0.0052632850, 0.0071776780, 0.0136143618, 0.0232382127, 0.0505370783, 0.1416800692", \
                        "0.0046973426, 0.0057772627, 0.0064552876, 0.0065006894, 0.0064384127, 0.0062175212, 0.0059611955, 0.0058372909, 0.0060030208, 0.0067541404, 0.0089922536, 0.0175047739, 0.0438752157, 0.1393835078", \
                        "0.0053555802, 0.0064244948, 0.0074021968, 0.0078276513, 0.0077186960, 0.0075101652, 0.0071855854, 0.0069291348, 0.0069409210, 0.0074031584, 0.0082421195, 0.0115876024, 0.0372039215, 0.1346939131");
                }
            }
        }
    }
