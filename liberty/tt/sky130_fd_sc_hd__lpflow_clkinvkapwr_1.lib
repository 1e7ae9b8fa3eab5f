    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:e49e52d1ca8c03b2cf6f204e6f658f01d8895700a99394ad5fe548bdc5850cc7 */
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
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0132470651, 0.0161255098, 0.0218668105, 0.0335235508, 0.0578834160, 0.1095759534, 0.2198183523, 0.4552376267, 0.9580800383", \
                        "0.0233707370, 0.0271024532, 0.0330284000, 0.0447061658, 0.0692141300, 0.1210499674, 0.2313861289, 0.4668492532, 0.9697472838", \
                        "0.0318094837, 0.0371319586, 0.0456999056, 0.0587407249, 0.0832117300, 0.1351004151, 0.2455031683, 0.4810301946, 0.9839551431", \
                        "0.0435499586, 0.0512883222, 0.0636615925, 0.0822846157, 0.1097020117, 0.1615431942, 0.2719799106, 0.5075562209, 1.0105217456", \
                        "0.0597735926, 0.0709621036, 0.0889550186, 0.1159111247, 0.1547395587, 0.2113263236, 0.3216755450, 0.5572268950, 1.0602414894", \
                        "0.0827103306, 0.0984675747, 0.1242490515, 0.1633392420, 0.2194668676, 0.2984022359, 0.4150322891, 0.6504116229, 1.1533520021", \
                        "0.1164813738, 0.1380342723, 0.1739758105, 0.2297178572, 0.3109690289, 0.4248348340, 0.5832152178, 0.8252537951, 1.3278996614", \
                        "0.1395042604, 0.1645024544, 0.2065159904, 0.2724359282, 0.3697098321, 0.5067816160, 0.6964311045, 0.9636904902, 1.4659671265", \
                        "0.1683102964, 0.1971538172, 0.2460057724, 0.3234546642, 0.4392633761, 0.6040269097, 0.8319066845, 1.1477974538, 1.6550615872");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0151995603, 0.0187639112, 0.0258216934, 0.0398559276, 0.0687397153, 0.1297099803, 0.2595704053, 0.5368120239, 1.1289949961", \
                        "0.0224559833, 0.0266801196, 0.0338536507, 0.0481068567, 0.0774195872, 0.1387497322, 0.2688267794, 0.5461736353, 1.1384164766", \
                        "0.0279547660, 0.0337473104, 0.0435226420, 0.0590123863, 0.0883598660, 0.1498850832, 0.2801442265, 0.5576081670, 1.1499048209", \
                        "0.0340679108, 0.0421134331, 0.0556316516, 0.0769923303, 0.1094946467, 0.1710130435, 0.3014178362, 0.5790237493, 1.1714136023", \
                        "0.0396051313, 0.0508363181, 0.0696793562, 0.0993597230, 0.1441842136, 0.2112635489, 0.3415537696, 0.6192153273, 1.2116969196", \
                        "0.0422139211, 0.0577621221, 0.0839407719, 0.1252867350, 0.1876338784, 0.2793933641, 0.4175061999, 0.6948248930, 1.2872235574", \
                        "0.0375571560, 0.0587421483, 0.0946182257, 0.1517632266, 0.2384992113, 0.3660897230, 0.5514055226, 0.8374567160, 1.4291529862", \
                        "0.0301536331, 0.0547324032, 0.0964746727, 0.1632999057, 0.2653072032, 0.4158090686, 0.6341774529, 0.9510817776, 1.5417191132", \
                        "0.0173264415, 0.0457210724, 0.0941206242, 0.1719614458, 0.2915443901, 0.4689056725, 0.7264176972, 1.0982500283, 1.6962990445");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0075404868, 0.0110801049, 0.0186368270, 0.0347654321, 0.0692042719, 0.1427554778, 0.2998720064, 0.6355479619, 1.3525358903", \
                        "0.0119284619, 0.0139393404, 0.0197935639, 0.0347675638, 0.0692044108, 0.1427508505, 0.2998715806, 0.6355641052, 1.3525709248", \
                        "0.0168265745, 0.0202204242, 0.0257259369, 0.0377414325, 0.0693156442, 0.1427521184, 0.2998841950, 0.6355396654, 1.3526194688", \
                        "0.0250062572, 0.0295011735, 0.0369817613, 0.0490883457, 0.0748691014, 0.1428907409, 0.2998650745, 0.6355377491, 1.3526187790", \
                        "0.0375693574, 0.0440739950, 0.0544526415, 0.0704398015, 0.0954661573, 0.1520547191, 0.2998974473, 0.6355750675, 1.3525939261", \
                        "0.0561068722, 0.0657079363, 0.0809946445, 0.1035935641, 0.1367079081, 0.1884029682, 0.3136527508, 0.6355800861, 1.3526166229", \
                        "0.0840690203, 0.0976758012, 0.1200559293, 0.1534714194, 0.2004793663, 0.2677830208, 0.3762166571, 0.6539378701, 1.3526191530", \
                        "0.1035665936, 0.1194518101, 0.1460830812, 0.1866013099, 0.2436524912, 0.3231238258, 0.4409809049, 0.6905842245, 1.3537822487", \
                        "0.1284462071, 0.1467392467, 0.1780302647, 0.2267206953, 0.2962595616, 0.3914975347, 0.5272387807, 0.7591963894, 1.3741496012");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0075855741, 0.0114225096, 0.0196295445, 0.0371743126, 0.0746586347, 0.1547487253, 0.3258200573, 0.6913319798, 1.4721246255", \
                        "0.0108278796, 0.0136373364, 0.0204058135, 0.0371731074, 0.0746609352, 0.1547482037, 0.3258393284, 0.6913814208, 1.4721618427", \
                        "0.0157218149, 0.0196578426, 0.0262733259, 0.0398356568, 0.0747030206, 0.1547485335, 0.3258167873, 0.6913789551, 1.4721314419", \
                        "0.0233461889, 0.0287519201, 0.0376592781, 0.0518985854, 0.0804748659, 0.1548498487, 0.3258464172, 0.6913327502, 1.4721366608", \
                        "0.0348110815, 0.0424586262, 0.0548040284, 0.0739124346, 0.1033931772, 0.1651191981, 0.3258532124, 0.6913433890, 1.4721691672", \
                        "0.0520393517, 0.0628269140, 0.0802397527, 0.1067547639, 0.1463380338, 0.2065470240, 0.3420631086, 0.6913155731, 1.4721638743", \
                        "0.0787309057, 0.0935155643, 0.1178200546, 0.1551294691, 0.2100034673, 0.2904925162, 0.4144528484, 0.7140501705, 1.4721350192", \
                        "0.0975657438, 0.1146781116, 0.1431183370, 0.1872435129, 0.2522925609, 0.3466582503, 0.4866629277, 0.7572481965, 1.4741730368", \
                        "0.1216889620, 0.1413382806, 0.1743843326, 0.2263131433, 0.3034724875, 0.4148160469, 0.5771881371, 0.8371488826, 1.5000031897");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0001711169, 0.0002189357, 0.0003341441, 0.0005775685, 0.0010468006, 0.0020603322, 0.0042157003, 0.0088165983, 0.0190429162", \
                        "0.0003510269, 0.0003630009, 0.0003949013, 0.0006447916, 0.0011388377, 0.0021805063, 0.0042952335, 0.0090893523, 0.0191266412", \
                        "0.0006674694, 0.0006736363, 0.0006942597, 0.0007590990, 0.0012621520, 0.0022772249, 0.0044876466, 0.0091927135, 0.0192326022", \
                        "0.0012391838, 0.0012645991, 0.0012288900, 0.0012889463, 0.0014588906, 0.0024663935, 0.0046788372, 0.0093876942, 0.0194288864", \
                        "0.0026520280, 0.0025186500, 0.0022744059, 0.0023149030, 0.0023680459, 0.0028364789, 0.0050425498, 0.0097519295, 0.0197962377", \
                        "0.0056939347, 0.0052661380, 0.0048381243, 0.0045089300, 0.0043557618, 0.0044649834, 0.0057446843, 0.0104439829, 0.0204906262", \
                        "0.0135925480, 0.0118211460, 0.0102263192, 0.0094241911, 0.0084680885, 0.0080013403, 0.0082595347, 0.0117653396, 0.0217964328", \
                        "0.0205024429, 0.0183130123, 0.0152640728, 0.0134189987, 0.0120965346, 0.0108146355, 0.0110589172, 0.0125654680, 0.0228364481", \
                        "0.0311075777, 0.0275867978, 0.0231997375, 0.0190769878, 0.0175818951, 0.0157786931, 0.0153244307, 0.0156421260, 0.0242709872");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0001932855, 0.0002447330, 0.0003353965, 0.0005468827, 0.0010281430, 0.0020228444, 0.0041410847, 0.0086636316, 0.0179855189", \
                        "0.0003638586, 0.0003769322, 0.0004126280, 0.0006144617, 0.0010765519, 0.0020570444, 0.0042184237, 0.0085807025, 0.0180628234", \
                        "0.0005806803, 0.0005944166, 0.0006194452, 0.0006886152, 0.0011441077, 0.0021473477, 0.0042329638, 0.0086752563, 0.0181610302", \
                        "0.0011402871, 0.0010772333, 0.0011067801, 0.0011323822, 0.0013122058, 0.0023200356, 0.0044079440, 0.0088535777, 0.0183414121", \
                        "0.0025814485, 0.0022746221, 0.0021879965, 0.0020741626, 0.0021563350, 0.0026499413, 0.0047390047, 0.0091894063, 0.0186782466", \
                        "0.0069686519, 0.0057660151, 0.0046400498, 0.0040181557, 0.0039025329, 0.0040628896, 0.0053661560, 0.0098157282, 0.0193103081", \
                        "0.0161452666, 0.0145889269, 0.0118118737, 0.0087435791, 0.0075562815, 0.0074730623, 0.0078296563, 0.0109983569, 0.0204925341", \
                        "0.0241873649, 0.0217276295, 0.0187065707, 0.0139372488, 0.0109246911, 0.0104609398, 0.0104196347, 0.0121733512, 0.0214286476", \
                        "0.0349241668, 0.0325512820, 0.0286227902, 0.0229778638, 0.0162763547, 0.0140779047, 0.0137762354, 0.0148534652, 0.0227116594");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0011538925, 0.0014797887, 0.0021053201, 0.0032554827, 0.0056879423, 0.0108148892, 0.0217327283, 0.0450392969, 0.0948253129", \
                        "0.0023140048, 0.0023897094, 0.0026849390, 0.0038967982, 0.0064368330, 0.0114797295, 0.0224192291, 0.0457376017, 0.0955282005", \
                        "0.0040827790, 0.0042125757, 0.0043929530, 0.0047934096, 0.0073680667, 0.0125303588, 0.0232539189, 0.0465865131, 0.0963848079", \
                        "0.0072578379, 0.0074860878, 0.0077909343, 0.0081584072, 0.0089791083, 0.0143546256, 0.0248082670, 0.0481713446, 0.0979850391", \
                        "0.0127468022, 0.0132258699, 0.0138418492, 0.0145269290, 0.0152587399, 0.0173328560, 0.0288233489, 0.0511188144, 0.1009698261", \
                        "0.0214992959, 0.0229307164, 0.0242724309, 0.0257658144, 0.0272155372, 0.0286509136, 0.0343725156, 0.0588999074, 0.1065271189", \
                        "0.0374140244, 0.0384260490, 0.0410019538, 0.0450602675, 0.0482821609, 0.0511681054, 0.0539363108, 0.0693931739, 0.1191544786", \
                        "0.0489159873, 0.0512542755, 0.0536427533, 0.0592355412, 0.0639992181, 0.0682821207, 0.0721115510, 0.0789913585, 0.1300113489", \
                        "0.0641241605, 0.0670933903, 0.0716121988, 0.0760881147, 0.0845008820, 0.0909036998, 0.0964065627, 0.1017705646, 0.1414001687");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0012533279, 0.0016159444, 0.0023121275, 0.0037419790, 0.0065678579, 0.0125262322, 0.0252151341, 0.0523030086, 0.1101651070", \
                        "0.0022339496, 0.0022880300, 0.0027616552, 0.0042244986, 0.0070544156, 0.0132022177, 0.0259154060, 0.0530157088, 0.1108839138", \
                        "0.0039499517, 0.0040677448, 0.0042302063, 0.0048687384, 0.0076691384, 0.0137425420, 0.0267673223, 0.0538828097, 0.1117593182", \
                        "0.0070406285, 0.0072417958, 0.0075132848, 0.0078428834, 0.0091165596, 0.0149550272, 0.0283560828, 0.0555029694, 0.1133947734", \
                        "0.0124956579, 0.0128977796, 0.0134146273, 0.0140022712, 0.0146521728, 0.0177255677, 0.0300844413, 0.0585204028, 0.1164482114", \
                        "0.0222360414, 0.0226641785, 0.0237835968, 0.0250050656, 0.0262215836, 0.0274934861, 0.0353435028, 0.0616125149, 0.1221383781", \
                        "0.0374461514, 0.0399408849, 0.0423538342, 0.0442343665, 0.0468527925, 0.0492646551, 0.0517318111, 0.0715693868, 0.1300335749", \
                        "0.0489579188, 0.0512862438, 0.0556679421, 0.0585180291, 0.0624296118, 0.0659316342, 0.0692433693, 0.0797423406, 0.1354730067", \
                        "0.0640609749, 0.0671250734, 0.0715892125, 0.0786683700, 0.0829228655, 0.0881212558, 0.0927414487, 0.0977916465, 0.1462819530");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0001091085, 0.0001775932, 0.0003195337, 0.0006222532, 0.0012693632, 0.0026525689, 0.0056056956, 0.0119175406, 0.0253947619", \
                        "0.0001314079, 0.0000971450, 0.0002137744, 0.0006179925, 0.0012695084, 0.0026518934, 0.0056055762, 0.0119157386, 0.0254025364", \
                        "0.0001218314, 0.0001210830, 0.0001101691, 0.0003907225, 0.0011811513, 0.0026517876, 0.0056055132, 0.0119167699, 0.0254055589", \
                        "0.0002987376, 0.0001728087, 0.0000917304, 0.0001032451, 0.0008533295, 0.0025609744, 0.0056053971, 0.0119179847, 0.0254080513", \
                        "0.0010917118, 0.0009923330, 0.0007130853, 0.0003134689, 0.0002385229, 0.0018979148, 0.0055560732, 0.0119175406, 0.0254121503", \
                        "0.0023690406, 0.0025186725, 0.0022681338, 0.0016019012, 0.0008139116, 0.0007719066, 0.0043820439, 0.0119162241, 0.0253951565", \
                        "0.0035441652, 0.0042741158, 0.0051434336, 0.0046909890, 0.0032383529, 0.0015867808, 0.0021236953, 0.0099202461, 0.0254033163", \
                        "0.0039464711, 0.0053172222, 0.0064893293, 0.0071194707, 0.0055594788, 0.0033558948, 0.0014611775, 0.0081661356, 0.0247066886", \
                        "0.0044124657, 0.0059568319, 0.0081113616, 0.0100652078, 0.0090296504, 0.0059801442, 0.0027974877, 0.0057995754, 0.0223555906");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0001075441, 0.0001682599, 0.0003026156, 0.0005889352, 0.0012011803, 0.0025086046, 0.0052992469, 0.0112668014, 0.0240188391", \
                        "0.0001078990, 0.0000905728, 0.0002211532, 0.0005873472, 0.0012010002, 0.0025064856, 0.0052995600, 0.0112725037, 0.0240223416", \
                        "0.0000622986, 0.0000876131, 0.0000906739, 0.0004257612, 0.0011750078, 0.0025069182, 0.0053021684, 0.0112654371, 0.0240204196", \
                        "0.0001148933, 0.0000741612, 0.0000793979, 0.0001147401, 0.0008604840, 0.0024448769, 0.0052996057, 0.0112626959, 0.0240204414", \
                        "0.0007315860, 0.0005555824, 0.0003242068, 0.0001785633, 0.0003350779, 0.0019102509, 0.0052855537, 0.0112738301, 0.0240203713", \
                        "0.0020585279, 0.0019152933, 0.0015360946, 0.0009253950, 0.0004535954, 0.0008993615, 0.0042276231, 0.0112700636, 0.0240178889", \
                        "0.0042996829, 0.0045541920, 0.0041397171, 0.0033031843, 0.0019449101, 0.0009721079, 0.0023958032, 0.0095366586, 0.0240199250", \
                        "0.0058350724, 0.0061203905, 0.0063861574, 0.0054055212, 0.0037005366, 0.0018085272, 0.0014608012, 0.0079565521, 0.0235412253", \
                        "0.0070418233, 0.0083152123, 0.0089530070, 0.0082384248, 0.0064095108, 0.0036346559, 0.0018977335, 0.0058751142, 0.0213989270");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0006020173, 0.0009257100, 0.0016188903, 0.0030984536, 0.0062585157, 0.0130110123, 0.0274348204, 0.0582519278, 0.1240968962", \
                        "0.0001298626, 0.0001903935, 0.0010518887, 0.0030272341, 0.0062591067, 0.0130107187, 0.0274358487, 0.0582552745, 0.1241071261", \
                        "0.0001998550, 0.0002385998, 0.0002816043, 0.0018406263, 0.0058477358, 0.0130106314, 0.0274351102, 0.0582542358, 0.1240983494", \
                        "0.0004258145, 0.0004446415, 0.0005112033, 0.0006805676, 0.0037905466, 0.0124608703, 0.0274355145, 0.0582511261, 0.1241079686", \
                        "0.0009867635, 0.0010323422, 0.0010376702, 0.0011043372, 0.0013579496, 0.0084207147, 0.0267564810, 0.0582500644, 0.1240959710", \
                        "0.0016921275, 0.0021263316, 0.0023145494, 0.0022814691, 0.0023172610, 0.0031852650, 0.0191834787, 0.0577355059, 0.1241084570", \
                        "0.0023159620, 0.0032537154, 0.0044329979, 0.0048617444, 0.0046820147, 0.0046719505, 0.0083847347, 0.0445716307, 0.1239481334", \
                        "0.0025206921, 0.0037684323, 0.0052424948, 0.0067546497, 0.0068026993, 0.0064170049, 0.0069415776, 0.0347117766, 0.1183023599", \
                        "0.0025376800, 0.0041712768, 0.0064702271, 0.0087870513, 0.0097049561, 0.0091492270, 0.0091803799, 0.0225901288, 0.1012846047");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0007020670, 0.0010797386, 0.0018866613, 0.0036097159, 0.0072915664, 0.0151562006, 0.0319612796, 0.0678615397, 0.1445640657", \
                        "0.0000771683, 0.0004575090, 0.0015536417, 0.0035873435, 0.0072909854, 0.0151565679, 0.0319615305, 0.0678580069, 0.1445686988", \
                        "0.0001627213, 0.0002154023, 0.0004703884, 0.0027282926, 0.0073174527, 0.0151564210, 0.0319612538, 0.0678576729, 0.1445658764", \
                        "0.0003169368, 0.0003414595, 0.0004145784, 0.0007891811, 0.0055508377, 0.0149117595, 0.0319592613, 0.0678609003, 0.1445696195", \
                        "0.0007623834, 0.0007701167, 0.0007780761, 0.0008799395, 0.0020678196, 0.0121229294, 0.0317029514, 0.0678605149, 0.1445654001", \
                        "0.0016911622, 0.0017356459, 0.0017599354, 0.0017077481, 0.0018406841, 0.0054646670, 0.0271946963, 0.0676995492, 0.1445654808", \
                        "0.0032196475, 0.0036081358, 0.0037447603, 0.0037468497, 0.0035230039, 0.0037326608, 0.0144097114, 0.0598980427, 0.1445243244", \
                        "0.0041871426, 0.0049085841, 0.0055736241, 0.0054499501, 0.0051361279, 0.0049637887, 0.0071776780, 0.0505370783, 0.1416800692", \
                        "0.0053555802, 0.0064244948, 0.0074021968, 0.0078276513, 0.0075101652, 0.0069291348, 0.0074031584, 0.0372039215, 0.1346939131");
                }
            }
        }
    }
