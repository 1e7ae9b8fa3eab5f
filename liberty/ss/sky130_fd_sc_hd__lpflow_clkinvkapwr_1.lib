    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:66505965d1c54a7aee0837c459d2dc3a03fb6d0c6337be88768e7bb49339a84a */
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
                    values ("0.0175744408, 0.0277188816, 0.0403185143, 0.0651163736, 0.1145236717, 0.2133548756, 0.4113039223, 0.8078267344", \
                        "0.0295956379, 0.0395685907, 0.0523226157, 0.0772966763, 0.1268415303, 0.2257561518, 0.4237552477, 0.8203310802", \
                        "0.0411529225, 0.0545154052, 0.0672325753, 0.0922703036, 0.1418944967, 0.2408876019, 0.4389239510, 0.8355184711", \
                        "0.0573711506, 0.0772880637, 0.0947135846, 0.1204801599, 0.1701673886, 0.2692231932, 0.4673343415, 0.8639719000", \
                        "0.0796139507, 0.1097513727, 0.1357519246, 0.1716283493, 0.2232541682, 0.3223596506, 0.5204989860, 0.9172062563", \
                        "0.1090702834, 0.1549210163, 0.1942092385, 0.2477256773, 0.3193944654, 0.4219936606, 0.6201509397, 1.0168449586", \
                        "0.1467224643, 0.2159187893, 0.2755050401, 0.3562489122, 0.4629915986, 0.6035385607, 0.8068174482, 1.2035196323", \
                        "0.1937278265, 0.2956594469, 0.3852487466, 0.5073682936, 0.6681227768, 0.8770421208, 1.1499657178, 1.5530023025");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0239130900, 0.0388912113, 0.0570478773, 0.0921168968, 0.1614836554, 0.2999595897, 0.5771564854, 1.1323828231", \
                        "0.0327180975, 0.0475687627, 0.0662208737, 0.1019326620, 0.1718112290, 0.3105980663, 0.5879547623, 1.1432818787", \
                        "0.0436838416, 0.0598525164, 0.0783794225, 0.1143172331, 0.1845364457, 0.3236136356, 0.6011506316, 1.1565679031", \
                        "0.0585290213, 0.0812761170, 0.1024994829, 0.1382469365, 0.2086824754, 0.3480682817, 0.6258638120, 1.1814454240", \
                        "0.0783849995, 0.1107824391, 0.1407935820, 0.1842817575, 0.2546547659, 0.3941923061, 0.6722340952, 1.2280401198", \
                        "0.1039045248, 0.1505445977, 0.1934103946, 0.2550606917, 0.3418858075, 0.4813858263, 0.7594287985, 1.3153763644", \
                        "0.1348114937, 0.2023537728, 0.2640930030, 0.3523170669, 0.4754833693, 0.6461432011, 0.9236766159, 1.4793662556", \
                        "0.1696131974, 0.2668711517, 0.3559810999, 0.4830231543, 0.6592692808, 0.9012565378, 1.2337978490, 1.7876706033");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0106534652, 0.0236142392, 0.0409237512, 0.0755800886, 0.1450107549, 0.2841304876, 0.5628315522, 1.1210908583", \
                        "0.0123155296, 0.0236185061, 0.0409200634, 0.0755846992, 0.1450079093, 0.2841296990, 0.5628109287, 1.1211738482", \
                        "0.0186210923, 0.0273044209, 0.0418930969, 0.0755821727, 0.1450184202, 0.2841245796, 0.5628343881, 1.1212027646", \
                        "0.0277383148, 0.0392760263, 0.0505218731, 0.0785535549, 0.1450156104, 0.2841259538, 0.5627982375, 1.1212019461", \
                        "0.0431805106, 0.0586940081, 0.0732320583, 0.0958857125, 0.1512656601, 0.2841327219, 0.5628412901, 1.1211576680", \
                        "0.0680570455, 0.0903114995, 0.1100616804, 0.1389493202, 0.1840132402, 0.2953791084, 0.5628448250, 1.1211679368", \
                        "0.1065504607, 0.1404652458, 0.1689897594, 0.2087755334, 0.2654566769, 0.3552315337, 0.5814859869, 1.1211959173", \
                        "0.1645401597, 0.2176749863, 0.2614170774, 0.3195659888, 0.3979733299, 0.5084032511, 0.6886569188, 1.1500896271");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0130174070, 0.0301711778, 0.0531124977, 0.0990799215, 0.1911861271, 0.3757414311, 0.7455033528, 1.4862755272", \
                        "0.0134904800, 0.0301721566, 0.0531139644, 0.0990856577, 0.1911923653, 0.3757470132, 0.7455131988, 1.4863336385", \
                        "0.0187574225, 0.0319061662, 0.0531638909, 0.0990855319, 0.1911856150, 0.3757280897, 0.7454866923, 1.4863117104", \
                        "0.0279177484, 0.0426474767, 0.0592901793, 0.1000158102, 0.1911934906, 0.3757371908, 0.7455191073, 1.4863067883", \
                        "0.0424302078, 0.0626179564, 0.0814564868, 0.1138912141, 0.1938786505, 0.3757463215, 0.7455194266, 1.4863134616", \
                        "0.0651120747, 0.0936448722, 0.1192971186, 0.1570597076, 0.2212934761, 0.3810336226, 0.7455160506, 1.4863400380", \
                        "0.1004201567, 0.1416434740, 0.1776324687, 0.2290443368, 0.3033516100, 0.4318389880, 0.7541521026, 1.4863100152", \
                        "0.1550966520, 0.2154316580, 0.2672994397, 0.3394890658, 0.4405985213, 0.5856238149, 0.8450423880, 1.4986543640");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0002726993, 0.0005258915, 0.0007962664, 0.0013636957, 0.0024849149, 0.0047222783, 0.0091993271, 0.0181719201", \
                        "0.0003564864, 0.0005619418, 0.0009008752, 0.0014670399, 0.0025659716, 0.0048098224, 0.0092919535, 0.0182659917", \
                        "0.0007206154, 0.0007339423, 0.0009836559, 0.0015686863, 0.0027263681, 0.0049170578, 0.0094021126, 0.0183780820", \
                        "0.0014132816, 0.0013844171, 0.0014420554, 0.0018136901, 0.0029309619, 0.0052316995, 0.0098193390, 0.0185911062", \
                        "0.0026377060, 0.0026419237, 0.0026413567, 0.0026888606, 0.0033310185, 0.0056300020, 0.0102205808, 0.0193968916", \
                        "0.0052801409, 0.0049597733, 0.0048657243, 0.0048429470, 0.0049254026, 0.0063955651, 0.0109805463, 0.0201596508", \
                        "0.0110932683, 0.0099032949, 0.0092182128, 0.0089613187, 0.0090816121, 0.0092370959, 0.0124299497, 0.0215982539", \
                        "0.0234273077, 0.0209387212, 0.0189877137, 0.0170431461, 0.0171685973, 0.0170180730, 0.0173346732, 0.0243211999");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0003073586, 0.0004833874, 0.0007857794, 0.0013432985, 0.0024493000, 0.0046595197, 0.0090833907, 0.0179501661", \
                        "0.0003860036, 0.0005916344, 0.0008265286, 0.0013912337, 0.0025295175, 0.0047442238, 0.0091704162, 0.0180381786", \
                        "0.0007466356, 0.0007056638, 0.0009396053, 0.0014879038, 0.0025812772, 0.0048479558, 0.0092775395, 0.0181435190", \
                        "0.0012495011, 0.0012870232, 0.0012865785, 0.0016466589, 0.0027705811, 0.0049497354, 0.0093003844, 0.0183465795", \
                        "0.0023399338, 0.0023016758, 0.0023218965, 0.0023750224, 0.0031346186, 0.0053151028, 0.0096682073, 0.0183761965", \
                        "0.0046787852, 0.0043995922, 0.0043742369, 0.0044033591, 0.0045114640, 0.0060080494, 0.0103610208, 0.0190718127", \
                        "0.0108573186, 0.0087990452, 0.0085007721, 0.0083587644, 0.0082383873, 0.0084461193, 0.0116717728, 0.0203797235", \
                        "0.0284912973, 0.0195279413, 0.0170019766, 0.0163701309, 0.0153760429, 0.0154248515, 0.0158433961, 0.0228434017");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0023340746, 0.0039818676, 0.0059949116, 0.0098689005, 0.0175256469, 0.0334332748, 0.0646086924, 0.1270463135", \
                        "0.0028189889, 0.0044891049, 0.0066207096, 0.0106542697, 0.0185196425, 0.0341299589, 0.0653215557, 0.1277721172", \
                        "0.0049130271, 0.0054682113, 0.0073239031, 0.0114108215, 0.0193300058, 0.0349804008, 0.0661951929, 0.1286579996", \
                        "0.0087268159, 0.0091932482, 0.0096923982, 0.0128674710, 0.0208593043, 0.0365704909, 0.0678276996, 0.1303152838", \
                        "0.0155800764, 0.0164129647, 0.0169763102, 0.0178387040, 0.0237363153, 0.0395454644, 0.0708750355, 0.1334099509", \
                        "0.0277440107, 0.0293823188, 0.0304292712, 0.0315710753, 0.0332384338, 0.0450860912, 0.0765543539, 0.1391804856", \
                        "0.0487812305, 0.0522670548, 0.0544594920, 0.0566853002, 0.0589556612, 0.0623767705, 0.0870837139, 0.1499219039", \
                        "0.0827916251, 0.0918203617, 0.0966170957, 0.1014322190, 0.1059551181, 0.1103791651, 0.1177385648, 0.1697963037");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0027506478, 0.0049230277, 0.0074419600, 0.0122929107, 0.0218819725, 0.0401599049, 0.0776659037, 0.1527890410", \
                        "0.0030622016, 0.0052193117, 0.0077749780, 0.0126216125, 0.0220813742, 0.0408616174, 0.0783883258, 0.1535257015", \
                        "0.0047329913, 0.0056853556, 0.0084722032, 0.0133755072, 0.0228946750, 0.0417198475, 0.0792740678, 0.1544249328", \
                        "0.0084242563, 0.0088392362, 0.0097120413, 0.0148435660, 0.0244382773, 0.0433290340, 0.0809298065, 0.1561084385", \
                        "0.0150721847, 0.0157991128, 0.0163008557, 0.0176069671, 0.0273580340, 0.0463480738, 0.0840245883, 0.1592539996", \
                        "0.0269898917, 0.0283792618, 0.0292768443, 0.0302893821, 0.0327670846, 0.0519911565, 0.0898041319, 0.1651236204", \
                        "0.0479683340, 0.0508636643, 0.0526646325, 0.0545344372, 0.0565388897, 0.0618664644, 0.1005469201, 0.1760689344", \
                        "0.0856941296, 0.0903243816, 0.0942537809, 0.0981551011, 0.1019185085, 0.1058246814, 0.1180746542, 0.1963627333");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0001814387, 0.0004558403, 0.0008225566, 0.0015580109, 0.0030309573, 0.0059820919, 0.0118950253, 0.0237440409", \
                        "0.0001111992, 0.0004326324, 0.0008232235, 0.0015581573, 0.0030314895, 0.0059829050, 0.0118983571, 0.0237528930", \
                        "0.0001902744, 0.0002123551, 0.0006442692, 0.0015583819, 0.0030303286, 0.0059818821, 0.0118960461, 0.0237462022", \
                        "0.0002932319, 0.0002187226, 0.0002869826, 0.0011656546, 0.0030307259, 0.0059841517, 0.0118985889, 0.0237513186", \
                        "0.0002863190, 0.0002741584, 0.0002214704, 0.0004372700, 0.0022585261, 0.0059799509, 0.0118966177, 0.0237525265", \
                        "0.0016425973, 0.0008638324, 0.0003878251, 0.0001557189, 0.0008673750, 0.0045509365, 0.0118918774, 0.0237572488", \
                        "0.0049765394, 0.0037681589, 0.0025003291, 0.0012758156, 0.0004459227, 0.0019981825, 0.0093122738, 0.0237531510", \
                        "0.0106800518, 0.0102671932, 0.0081794828, 0.0055384247, 0.0028911259, 0.0011678322, 0.0046268885, 0.0196291969");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0001727781, 0.0004337799, 0.0007826962, 0.0014803639, 0.0028797445, 0.0056818220, 0.0112986187, 0.0225527619", \
                        "0.0001181776, 0.0004375700, 0.0007815772, 0.0014809492, 0.0028794123, 0.0056837522, 0.0112998444, 0.0225588749", \
                        "0.0001993019, 0.0002254158, 0.0006473733, 0.0014793754, 0.0028781588, 0.0056822644, 0.0112999659, 0.0225563776", \
                        "0.0001980431, 0.0002025954, 0.0003006113, 0.0011792395, 0.0028791976, 0.0056857426, 0.0113006461, 0.0225560584", \
                        "0.0001232770, 0.0001213355, 0.0001575248, 0.0005142530, 0.0022890403, 0.0056841496, 0.0113052668, 0.0225558050", \
                        "0.0008447364, 0.0003333629, 0.0001550027, 0.0001313727, 0.0010421746, 0.0045941557, 0.0113049734, 0.0225561988", \
                        "0.0035520275, 0.0021124208, 0.0012212792, 0.0005477819, 0.0002807062, 0.0021924185, 0.0094007372, 0.0225562136", \
                        "0.0094260142, 0.0074441307, 0.0053663026, 0.0030425796, 0.0014161902, 0.0006631164, 0.0048003156, 0.0189965824");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0013943537, 0.0033133527, 0.0058772212, 0.0110158508, 0.0213088326, 0.0419362669, 0.0832615816, 0.1660634599", \
                        "0.0008001244, 0.0032366330, 0.0058776763, 0.0110163621, 0.0213095270, 0.0419354086, 0.0832625834, 0.1660738438", \
                        "0.0002129343, 0.0019462497, 0.0051499900, 0.0110150675, 0.0213113071, 0.0419338511, 0.0832629210, 0.1660732212", \
                        "0.0003679469, 0.0005417253, 0.0028451369, 0.0091190562, 0.0212999615, 0.0419368206, 0.0832644024, 0.1660765113", \
                        "0.0007989010, 0.0009052199, 0.0011420402, 0.0049848821, 0.0173427461, 0.0418980119, 0.0832670311, 0.1660716855", \
                        "0.0019161472, 0.0018577606, 0.0019468523, 0.0023186236, 0.0097918335, 0.0343329901, 0.0832101038, 0.1660711276", \
                        "0.0042517850, 0.0042780903, 0.0040546332, 0.0040611410, 0.0047099632, 0.0203294361, 0.0693333121, 0.1660505744", \
                        "0.0084491670, 0.0094748990, 0.0091314415, 0.0083870827, 0.0081718602, 0.0093239728, 0.0431368441, 0.1412475160");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0040217100, 0.0080579500, 0.0161450000, 0.0323483000, 0.0648134000, 0.1298610000");
                    values ("0.0016852692, 0.0039996707, 0.0070926238, 0.0132912071, 0.0257089963, 0.0505930348, 0.1004432064, 0.2003281026", \
                        "0.0014506969, 0.0040817175, 0.0070932561, 0.0132913901, 0.0257091462, 0.0505916170, 0.1004459050, 0.2003391044", \
                        "0.0001737091, 0.0032756253, 0.0073881326, 0.0132910780, 0.0257105185, 0.0505907151, 0.1004454386, 0.2003412658", \
                        "0.0002705762, 0.0008884890, 0.0049457560, 0.0133053424, 0.0257063796, 0.0505918067, 0.1004443159, 0.2003428822", \
                        "0.0005724951, 0.0007146005, 0.0012596896, 0.0087102574, 0.0252981783, 0.0505826946, 0.1004466754, 0.2003359521", \
                        "0.0014033898, 0.0013704986, 0.0015239648, 0.0024535179, 0.0169058348, 0.0498693009, 0.1004341103, 0.2003383810", \
                        "0.0033046121, 0.0031232432, 0.0029864129, 0.0031738028, 0.0050743222, 0.0344674070, 0.1001636215, 0.2003317353", \
                        "0.0071445190, 0.0072603849, 0.0067270974, 0.0061962956, 0.0063970050, 0.0110370391, 0.0717766088, 0.2028162243");
                }
            }
        }
    }
