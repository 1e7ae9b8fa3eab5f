    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:8029e2648111aff78d02fa54ba2d9571c667777d2d26d1decd9c2a29b5b56897 */
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0012643983;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0023581276;
        }
        leakage_power () {
            when : "!A";
            value : 0.0001706690;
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
            capacitance : 0.0023590714;
            rise_capacitance : 0.0023842140;
            fall_capacitance : 0.0023339287;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1298610000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0175744397, 0.0277188823, 0.0403185163, 0.0651163788, 0.1145236758, 0.2133548777, 0.4113039229, 0.8078267344", \
                        "0.0295962274, 0.0395686492, 0.0523225441, 0.0772966786, 0.1268410170, 0.2257561533, 0.4237552483, 0.8203310802", \
                        "0.0411537073, 0.0545161271, 0.0672325488, 0.0922702825, 0.1418944984, 0.2408876031, 0.4389239515, 0.8355184711", \
                        "0.0573725092, 0.0772897332, 0.0947151850, 0.1204801748, 0.1701673891, 0.2692231939, 0.4673343418, 0.8639719000", \
                        "0.0796143352, 0.1097531439, 0.1357511508, 0.1716295175, 0.2232541899, 0.3223596509, 0.5204989862, 0.9172062563", \
                        "0.1090711855, 0.1549232387, 0.1942088501, 0.2477324992, 0.3193956217, 0.4219924834, 0.6201509398, 1.0168449586", \
                        "0.1467242491, 0.2159207721, 0.2755003234, 0.3562495561, 0.4629823887, 0.6035403057, 0.8068173768, 1.2035196323", \
                        "0.1937242642, 0.2956577918, 0.3852485812, 0.5073718246, 0.6681148679, 0.8770537894, 1.1499640845, 1.5530023025");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0239130900, 0.0388912113, 0.0570478773, 0.0921168968, 0.1614836554, 0.2999595897, 0.5771564854, 1.1323828231", \
                        "0.0327185135, 0.0475687627, 0.0662208737, 0.1019326620, 0.1718112290, 0.3105980663, 0.5879547623, 1.1432818787", \
                        "0.0436843767, 0.0598530562, 0.0783794225, 0.1143172331, 0.1845364457, 0.3236136356, 0.6011506316, 1.1565679031", \
                        "0.0585298575, 0.0812765030, 0.1025000599, 0.1382469365, 0.2086824754, 0.3480682817, 0.6258638120, 1.1814454240", \
                        "0.0783845973, 0.1107824708, 0.1407920999, 0.1842829583, 0.2546547659, 0.3941923061, 0.6722340952, 1.2280401198", \
                        "0.1039037747, 0.1505421354, 0.1934082339, 0.2550585103, 0.3418846515, 0.4813858263, 0.7594287985, 1.3153763644", \
                        "0.1348115733, 0.2023529102, 0.2640933443, 0.3523195888, 0.4754854538, 0.6461434655, 0.9236766159, 1.4793662556", \
                        "0.1696120341, 0.2668698150, 0.3559812928, 0.4830128914, 0.6592666840, 0.9012559360, 1.2337865751, 1.7876706033");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0106534652, 0.0236142392, 0.0409237512, 0.0755800887, 0.1450107549, 0.2841304876, 0.5628315522, 1.1210908583", \
                        "0.0123141807, 0.0236186928, 0.0409200635, 0.0755846992, 0.1450079169, 0.2841296990, 0.5628109287, 1.1211738482", \
                        "0.0186207065, 0.0273039119, 0.0418942515, 0.0755821738, 0.1450184202, 0.2841245796, 0.5628343881, 1.1212027646", \
                        "0.0277334190, 0.0392766174, 0.0505192532, 0.0785548670, 0.1450156104, 0.2841259538, 0.5627982375, 1.1212019461", \
                        "0.0431816307, 0.0586915744, 0.0732417841, 0.0958890167, 0.1512694093, 0.2841327219, 0.5628412901, 1.1211576680", \
                        "0.0680541706, 0.0903117242, 0.1100617066, 0.1389571021, 0.1840079584, 0.2953713088, 0.5628448250, 1.1211679368", \
                        "0.1065493247, 0.1404417608, 0.1689907727, 0.2087740226, 0.2653951521, 0.3552347269, 0.5814912790, 1.1211959173", \
                        "0.1645412770, 0.2176709316, 0.2614241725, 0.3195779258, 0.3980132822, 0.5084755717, 0.6887071571, 1.1500896271");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0130174070, 0.0301711778, 0.0531124977, 0.0990799215, 0.1911861271, 0.3757414311, 0.7455033528, 1.4862755272", \
                        "0.0134903358, 0.0301721566, 0.0531139644, 0.0990856577, 0.1911923653, 0.3757470132, 0.7455131988, 1.4863336385", \
                        "0.0187593844, 0.0319061401, 0.0531638909, 0.0990855319, 0.1911856150, 0.3757280897, 0.7454866923, 1.4863117104", \
                        "0.0279157341, 0.0426484606, 0.0592872176, 0.1000158102, 0.1911934906, 0.3757371908, 0.7455191073, 1.4863067883", \
                        "0.0424279589, 0.0626178813, 0.0814589840, 0.1138932027, 0.1938786505, 0.3757463215, 0.7455194266, 1.4863134616", \
                        "0.0651119010, 0.0936431754, 0.1192922232, 0.1570576651, 0.2212912743, 0.3810336226, 0.7455160506, 1.4863400380", \
                        "0.1004211390, 0.1416450571, 0.1776252323, 0.2290335393, 0.3033461019, 0.4318380170, 0.7541521026, 1.4863100152", \
                        "0.1550957002, 0.2154290063, 0.2673004686, 0.3394773885, 0.4406031623, 0.5856108377, 0.8450255216, 1.4986543640");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0002780968, 0.0004803896, 0.0007711549, 0.0013194627, 0.0024060313, 0.0045761683, 0.0089210700, 0.0176251244", \
                        "0.0003715132, 0.0005558530, 0.0008251880, 0.0013652115, 0.0024873090, 0.0046624155, 0.0090102133, 0.0177156575", \
                        "0.0007336068, 0.0007108019, 0.0009241905, 0.0014629198, 0.0025899263, 0.0047686339, 0.0091195348, 0.0178271294", \
                        "0.0012999435, 0.0013031749, 0.0013233760, 0.0016566981, 0.0027285300, 0.0049686514, 0.0093226802, 0.0180349990", \
                        "0.0024910346, 0.0024584995, 0.0024101703, 0.0024522594, 0.0031025392, 0.0053500844, 0.0097056904, 0.0184185527", \
                        "0.0049302281, 0.0046659740, 0.0046014728, 0.0045953511, 0.0046788965, 0.0060761382, 0.0104295676, 0.0191451146", \
                        "0.0099147015, 0.0092294966, 0.0086374666, 0.0086303489, 0.0085986524, 0.0087635591, 0.0118032347, 0.0205097363", \
                        "0.0229311276, 0.0182873410, 0.0176454181, 0.0162669950, 0.0161666498, 0.0160976352, 0.0164386774, 0.0230892349");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0002601539, 0.0004246660, 0.0006471642, 0.0011046180, 0.0020149081, 0.0038359470, 0.0074832394, 0.0147926913", \
                        "0.0003212904, 0.0004989294, 0.0007287239, 0.0011946059, 0.0020855124, 0.0039090188, 0.0075580994, 0.0148680246", \
                        "0.0006264496, 0.0006146378, 0.0008165644, 0.0012826832, 0.0021726593, 0.0039977367, 0.0076481655, 0.0149587155", \
                        "0.0011149955, 0.0011296529, 0.0011473193, 0.0014493996, 0.0023829647, 0.0041653416, 0.0078171124, 0.0151299398", \
                        "0.0019633254, 0.0019967256, 0.0020588332, 0.0021056000, 0.0027006480, 0.0044789032, 0.0081336573, 0.0154464900", \
                        "0.0037988376, 0.0036718193, 0.0036935063, 0.0037420569, 0.0038402724, 0.0050702655, 0.0087265846, 0.0160419064", \
                        "0.0091873982, 0.0071665163, 0.0070411222, 0.0068943850, 0.0069785114, 0.0071769845, 0.0098383386, 0.0171557963", \
                        "0.0225435168, 0.0168613714, 0.0138349752, 0.0132581811, 0.0129009611, 0.0130536457, 0.0134524746, 0.0192441995");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0019643068, 0.0034146708, 0.0051411912, 0.0084644256, 0.0150333669, 0.0281450919, 0.0543932036, 0.1069612433", \
                        "0.0023043017, 0.0037786519, 0.0055728660, 0.0089680021, 0.0155895347, 0.0287321011, 0.0549925096, 0.1075722666", \
                        "0.0041229618, 0.0043890394, 0.0061646712, 0.0096052481, 0.0162718940, 0.0294477936, 0.0557282809, 0.1083176808", \
                        "0.0073233707, 0.0077147342, 0.0081140894, 0.0108307766, 0.0175592286, 0.0307862118, 0.0571022105, 0.1097122669", \
                        "0.0130757508, 0.0137734896, 0.0142456348, 0.0149427277, 0.0199786402, 0.0332895634, 0.0596668265, 0.1123171265", \
                        "0.0232946578, 0.0246649074, 0.0255386035, 0.0264927354, 0.0278442746, 0.0379495679, 0.0644443862, 0.1171730785", \
                        "0.0409648054, 0.0438928268, 0.0457236339, 0.0475784975, 0.0494731927, 0.0522314092, 0.0733004094, 0.1262094131", \
                        "0.0709091315, 0.0771069341, 0.0811412984, 0.0851667268, 0.0889328445, 0.0926242328, 0.0985324318, 0.1429249658");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0026997251, 0.0047230602, 0.0071359739, 0.0117859665, 0.0209809803, 0.0393367949, 0.0760811662, 0.1496739974", \
                        "0.0030797320, 0.0051384184, 0.0076407117, 0.0123856655, 0.0216503480, 0.0400462287, 0.0768083091, 0.1504160811", \
                        "0.0047384223, 0.0058378214, 0.0083487030, 0.0131509800, 0.0224738529, 0.0409132797, 0.0777013657, 0.1513228060", \
                        "0.0084316311, 0.0088552725, 0.0096293300, 0.0146346992, 0.0240332970, 0.0425369199, 0.0793705997, 0.1530177378", \
                        "0.0150771990, 0.0158228719, 0.0163343881, 0.0175295285, 0.0269774567, 0.0455816552, 0.0824891156, 0.1561851796", \
                        "0.0269707623, 0.0284051587, 0.0293262752, 0.0303571217, 0.0326337264, 0.0512656499, 0.0883093926, 0.1620964194", \
                        "0.0478229751, 0.0508384215, 0.0527061708, 0.0546306829, 0.0566691250, 0.0615087687, 0.0991240964, 0.1731154686", \
                        "0.0834998441, 0.0900568943, 0.0941629157, 0.0982248504, 0.1021014300, 0.1060752360, 0.1170712179, 0.1935388573");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0001689740, 0.0004335529, 0.0007822424, 0.0014790396, 0.0028775584, 0.0056876367, 0.0112971205, 0.0225599870", \
                        "0.0001134664, 0.0004188722, 0.0007813558, 0.0014811957, 0.0028782506, 0.0056878865, 0.0113006426, 0.0225612610", \
                        "0.0002024463, 0.0001987397, 0.0006093381, 0.0014788889, 0.0028774281, 0.0056808640, 0.0112986229, 0.0225621169", \
                        "0.0002776130, 0.0002204260, 0.0002583440, 0.0011054996, 0.0028810574, 0.0056878045, 0.0112959755, 0.0225616563", \
                        "0.0002063960, 0.0002727781, 0.0002134995, 0.0004026660, 0.0021466998, 0.0056837658, 0.0113120705, 0.0225625620", \
                        "0.0012699279, 0.0006717880, 0.0002645459, 0.0001212041, 0.0008394299, 0.0043253122, 0.0113085677, 0.0225610621", \
                        "0.0039783250, 0.0029246954, 0.0018455521, 0.0009568422, 0.0003578914, 0.0018735020, 0.0090516951, 0.0225574421", \
                        "0.0084350440, 0.0081883584, 0.0065816723, 0.0042391121, 0.0021542236, 0.0008469283, 0.0043336971, 0.0186449257");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0001477137, 0.0003643652, 0.0006574153, 0.0012429560, 0.0024180208, 0.0047788737, 0.0094942797, 0.0189505567", \
                        "0.0000935232, 0.0003586130, 0.0006567991, 0.0012440686, 0.0024181259, 0.0047787433, 0.0094930736, 0.0189527667", \
                        "0.0001589807, 0.0001775050, 0.0005362563, 0.0012430604, 0.0024193359, 0.0047754184, 0.0094962905, 0.0189585714", \
                        "0.0001775510, 0.0001694020, 0.0002449777, 0.0009778094, 0.0024193368, 0.0047770189, 0.0094899274, 0.0189588379", \
                        "0.0001097185, 0.0000997282, 0.0001350341, 0.0004123490, 0.0019020846, 0.0047775864, 0.0095009386, 0.0189530924", \
                        "0.0009764234, 0.0003567314, 0.0001614048, 0.0001297620, 0.0008239731, 0.0038310295, 0.0094989469, 0.0189529101", \
                        "0.0039877877, 0.0024041556, 0.0014168899, 0.0006162126, 0.0002958059, 0.0018274258, 0.0076990127, 0.0189547854", \
                        "0.0104978753, 0.0083104680, 0.0059491709, 0.0034482230, 0.0016091099, 0.0007751864, 0.0040372652, 0.0158569144");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0011736550, 0.0027892423, 0.0049481249, 0.0092728327, 0.0179405452, 0.0353049799, 0.0700936259, 0.1397979180", \
                        "0.0006661629, 0.0027891317, 0.0049480682, 0.0092728535, 0.0179396390, 0.0353049273, 0.0700968729, 0.1398103768", \
                        "0.0001639874, 0.0016349585, 0.0045008324, 0.0092735133, 0.0179393867, 0.0353053542, 0.0700947985, 0.1398061429", \
                        "0.0002801396, 0.0004592502, 0.0023831721, 0.0079534343, 0.0179399665, 0.0353031695, 0.0700937847, 0.1398060551", \
                        "0.0006383900, 0.0007056861, 0.0009197893, 0.0041717589, 0.0151282351, 0.0353023216, 0.0700933420, 0.1398067334", \
                        "0.0015439474, 0.0014818936, 0.0015187062, 0.0018668251, 0.0081973578, 0.0299550005, 0.0700970344, 0.1398085319", \
                        "0.0033876883, 0.0034396566, 0.0031724485, 0.0031700349, 0.0037823841, 0.0170471134, 0.0604944934, 0.1398123654", \
                        "0.0065160282, 0.0075408986, 0.0073599029, 0.0065718131, 0.0063809321, 0.0076213135, 0.0362288772, 0.1232526230");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0016492155, 0.0039162577, 0.0069454974, 0.0130143567, 0.0251754196, 0.0495397049, 0.0983593342, 0.1961676006", \
                        "0.0013742331, 0.0039161033, 0.0069452145, 0.0130146854, 0.0251753981, 0.0495397621, 0.0983582228, 0.1961805730", \
                        "0.0001961172, 0.0031509858, 0.0068730288, 0.0130149706, 0.0251747206, 0.0495407306, 0.0983571144, 0.1961770372", \
                        "0.0002957715, 0.0008102037, 0.0047359751, 0.0123243735, 0.0251758103, 0.0495390034, 0.0983597894, 0.1961776835", \
                        "0.0006152618, 0.0007640153, 0.0013058658, 0.0083362492, 0.0234478109, 0.0495400791, 0.0983583745, 0.1961780124", \
                        "0.0015117651, 0.0014603876, 0.0016339979, 0.0025554245, 0.0161975060, 0.0462580112, 0.0983603037, 0.1961777749", \
                        "0.0036148808, 0.0033579203, 0.0032493139, 0.0034051710, 0.0052513625, 0.0330964809, 0.0929620855, 0.1961812794", \
                        "0.0080639863, 0.0079544218, 0.0072338979, 0.0067459998, 0.0068687886, 0.0110690613, 0.0690869988, 0.1883644663");
                }
            }
        }
    }
