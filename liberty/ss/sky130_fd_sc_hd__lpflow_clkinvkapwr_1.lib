    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:d30508e04bf7be515955a78d1c9ac3045441181b5d811c88e51780a55de80eab */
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
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0175744408, 0.0277188816, 0.0329798895, 0.0403185143, 0.0506147989, 0.0651163736, 0.0855876378, 0.0988054991, 0.1145236717, 0.1554488012, 0.2133548756, 0.2953162425, 0.4113039223, 0.8078267344", \
                        "0.0295956379, 0.0395685907, 0.0448958521, 0.0523226157, 0.0627114728, 0.0772966763, 0.0978446531, 0.1110926345, 0.1268415303, 0.1678149036, 0.2257561518, 0.3077377079, 0.4237552477, 0.8203310802", \
                        "0.0411529225, 0.0545154052, 0.0598161021, 0.0672325753, 0.0776420450, 0.0922703036, 0.1128576983, 0.1261251809, 0.1418944967, 0.1829111761, 0.2408876019, 0.3228924285, 0.4389239510, 0.8355184711", \
                        "0.0573711506, 0.0772880637, 0.0852373420, 0.0947135846, 0.1058615081, 0.1204801599, 0.1410924789, 0.1543816788, 0.1701673886, 0.2112109572, 0.2692231932, 0.3512610925, 0.4673343415, 0.8639719000", \
                        "0.0676602974, 0.0921266250, 0.1018387338, 0.1133672134, 0.1269596747, 0.1428826328, 0.1634841436, 0.1767736560, 0.1925600373, 0.2336253042, 0.2916473490, 0.3736979075, 0.4897713948, 0.8864428284", \
                        "0.0796139507, 0.1097513727, 0.1216641994, 0.1357519246, 0.1522889954, 0.1716283493, 0.1941847687, 0.2074706014, 0.2232541682, 0.2643240231, 0.3223596506, 0.4044161345, 0.5204989860, 0.9172062563", \
                        "0.0933751421, 0.1305506082, 0.1451969190, 0.1624747357, 0.1826855140, 0.2062136893, 0.2335479965, 0.2488312962, 0.2653068091, 0.3063697163, 0.3644118377, 0.4464807309, 0.5625516224, 0.9592691945", \
                        "0.1090702834, 0.1549210163, 0.1729644983, 0.1942092385, 0.2189870446, 0.2477256773, 0.2809624208, 0.2994786939, 0.3193944654, 0.3639476820, 0.4219936606, 0.5040606821, 0.6201509397, 1.0168449586", \
                        "0.1268080131, 0.1832580159, 0.2054921641, 0.2316441730, 0.2621005272, 0.2973300121, 0.3379134157, 0.3604457016, 0.3846191776, 0.4384462773, 0.5007975919, 0.5828809024, 0.6989692090, 1.0956690594", \
                        "0.1467224643, 0.2159187893, 0.2432920402, 0.2755050401, 0.3129809998, 0.3562489122, 0.4059710411, 0.4335036153, 0.4629915986, 0.5283702032, 0.6035385607, 0.6907409636, 0.8068174482, 1.2035196323", \
                        "0.1689665921, 0.2532685825, 0.2868687198, 0.3264734413, 0.3726007121, 0.4258250125, 0.4868685238, 0.5206168543, 0.5566781564, 0.6364536838, 0.7277257869, 0.8324787696, 0.9544100718, 1.3510819846", \
                        "0.1937278265, 0.2956594469, 0.3367093365, 0.3852487466, 0.4419171686, 0.5073682936, 0.5824260950, 0.6238649912, 0.6681227768, 0.7657499640, 0.8770421208, 1.0041695082, 1.1499657178, 1.5530023025");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0239130900, 0.0388912113, 0.0465307997, 0.0570478773, 0.0716614654, 0.0921168968, 0.1208893189, 0.1394399966, 0.1614836554, 0.2188420660, 0.2999595897, 0.4147302936, 0.5771564854, 1.1323828231", \
                        "0.0327180975, 0.0475687627, 0.0554099088, 0.0662208737, 0.0811597340, 0.1019326620, 0.1309952521, 0.1496605636, 0.1718112290, 0.2293490609, 0.3105980663, 0.4254690864, 0.5879547623, 1.1432818787", \
                        "0.0436838416, 0.0598525164, 0.0675892874, 0.0783794225, 0.0933981318, 0.1143172331, 0.1435440851, 0.1623001163, 0.1845364457, 0.2422297882, 0.3236136356, 0.4385840658, 0.6011506316, 1.1565679031", \
                        "0.0585290213, 0.0812761170, 0.0908514913, 0.1024994829, 0.1173624388, 0.1382469365, 0.1675483041, 0.1863709431, 0.2086824754, 0.2665318545, 0.3480682817, 0.4631821870, 0.6258638120, 1.1814454240", \
                        "0.0677739699, 0.0948807429, 0.1062583855, 0.1200914949, 0.1367681052, 0.1576170364, 0.1868509908, 0.2056682069, 0.2279904251, 0.2858950467, 0.3674970159, 0.4826798083, 0.6454327366, 1.2011222488", \
                        "0.0783849995, 0.1107824391, 0.1243374468, 0.1407935820, 0.1605962283, 0.1842817575, 0.2136033111, 0.2323652724, 0.2546547659, 0.3125485242, 0.3941923061, 0.5094318184, 0.6722340952, 1.2280401198", \
                        "0.0904246033, 0.1292523711, 0.1454479751, 0.1650757533, 0.1886465325, 0.2167883714, 0.2502473206, 0.2693088734, 0.2914998579, 0.3492770914, 0.4308924516, 0.5461512154, 0.7089964375, 1.2648909918", \
                        "0.1039045248, 0.1505445977, 0.1699437561, 0.1934103946, 0.2215454114, 0.2550606917, 0.2948204147, 0.3173619923, 0.3418858075, 0.3999293847, 0.4813858263, 0.5965850183, 0.7594287985, 1.3153763644", \
                        "0.1187478558, 0.1748654419, 0.1981468196, 0.2262714826, 0.2599278492, 0.2999433448, 0.3473023515, 0.3741076019, 0.4032287392, 0.4692088506, 0.5509110683, 0.6658953362, 0.8286408928, 1.3845678116", \
                        "0.1348114937, 0.2023537728, 0.2303303215, 0.2640930030, 0.3044383549, 0.3523170669, 0.4088759658, 0.4408214371, 0.4754833693, 0.5538803272, 0.6461432011, 0.7612287880, 0.9236766159, 1.4793662556", \
                        "0.1518683046, 0.2330449124, 0.2666806607, 0.3072497389, 0.3556808875, 0.4130687240, 0.4807273323, 0.5189048990, 0.5602734405, 0.6536331110, 0.7632347841, 0.8920521175, 1.0543080824, 1.6093451338", \
                        "0.1696131974, 0.2668711517, 0.3072567419, 0.3559810999, 0.4141472542, 0.4830231543, 0.5641079702, 0.6097976748, 0.6592692808, 0.7707292282, 0.9012565378, 1.0542062817, 1.2337978490, 1.7876706033");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0106534652, 0.0236142392, 0.0307802496, 0.0409237512, 0.0552740640, 0.0755800886, 0.1043223748, 0.1229030399, 0.1450107549, 0.2026090241, 0.2841304876, 0.3994921215, 0.5628315522, 1.1210908583", \
                        "0.0123155296, 0.0236185061, 0.0307790388, 0.0409200634, 0.0552756841, 0.0755846992, 0.1043256309, 0.1229142804, 0.1450079093, 0.2026055719, 0.2841296990, 0.3995062219, 0.5628109287, 1.1211738482", \
                        "0.0186210923, 0.0273044209, 0.0330240459, 0.0418930969, 0.0553738842, 0.0755821727, 0.1043328904, 0.1229137652, 0.1450184202, 0.2026019730, 0.2841245796, 0.3995109378, 0.5628343881, 1.1212027646", \
                        "0.0277383148, 0.0392760263, 0.0439614328, 0.0505218731, 0.0613600587, 0.0785535549, 0.1050365444, 0.1229897211, 0.1450156104, 0.2026125628, 0.2841259538, 0.3995174506, 0.5627982375, 1.1212019461", \
                        "0.0344948623, 0.0477741118, 0.0534519141, 0.0604060207, 0.0694755007, 0.0845981690, 0.1087426307, 0.1254589605, 0.1461226362, 0.2026137403, 0.2841287054, 0.3995150262, 0.5628448154, 1.1212032674", \
                        "0.0431805106, 0.0586940081, 0.0652026102, 0.0732320583, 0.0831409620, 0.0958857125, 0.1171518032, 0.1322792536, 0.1512656601, 0.2041182695, 0.2841327219, 0.3995122642, 0.5628412901, 1.1211576680", \
                        "0.0542073640, 0.0726333510, 0.0802003458, 0.0894616513, 0.1007631825, 0.1146016406, 0.1327175179, 0.1458974263, 0.1627967940, 0.2111195718, 0.2860846448, 0.3995202692, 0.5628400562, 1.1211763508", \
                        "0.0680570455, 0.0903114995, 0.0992409189, 0.1100616804, 0.1231264301, 0.1389493202, 0.1583265072, 0.1695532735, 0.1840132402, 0.2267373824, 0.2953791084, 0.4019373710, 0.5628448250, 1.1211679368", \
                        "0.0852981093, 0.1125779919, 0.1233193047, 0.1361435229, 0.1514322226, 0.1697992655, 0.1919646550, 0.2047908184, 0.2189620686, 0.2555150164, 0.3163915967, 0.4141163576, 0.5656543068, 1.1211924205", \
                        "0.1065504607, 0.1404652458, 0.1535634408, 0.1689897594, 0.1871870517, 0.2087755334, 0.2344537710, 0.2492341935, 0.2654566769, 0.3030469430, 0.3552315337, 0.4421273494, 0.5814859869, 1.1211959173", \
                        "0.1326095355, 0.1750405954, 0.1912468471, 0.2101693586, 0.2321546797, 0.2578632834, 0.2881372642, 0.3052718413, 0.3241008069, 0.3672906953, 0.4197409597, 0.4943713541, 0.6187138645, 1.1243254392", \
                        "0.1645401597, 0.2176749863, 0.2379614004, 0.2614170774, 0.2884045452, 0.3195659888, 0.3556501093, 0.3759671910, 0.3979733299, 0.4482432530, 0.5084032511, 0.5816139838, 0.6886569188, 1.1500896271");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0130174070, 0.0301711778, 0.0396702571, 0.0531124977, 0.0721433844, 0.0990799215, 0.1372162688, 0.1618580957, 0.1911861271, 0.2675945259, 0.3757414311, 0.5288062094, 0.7455033528, 1.4862755272", \
                        "0.0134904800, 0.0301721566, 0.0396701428, 0.0531139644, 0.0721453524, 0.0990856577, 0.1372173728, 0.1618622091, 0.1911923653, 0.2675869167, 0.3757470132, 0.5288122533, 0.7455131988, 1.4863336385", \
                        "0.0187574225, 0.0319061662, 0.0403851650, 0.0531638909, 0.0721454416, 0.0990855319, 0.1372088631, 0.1618580928, 0.1911856150, 0.2675987812, 0.3757280897, 0.5288032305, 0.7454866923, 1.4863117104", \
                        "0.0279177484, 0.0426474767, 0.0490729313, 0.0592901793, 0.0753519429, 0.1000158102, 0.1372178204, 0.1618654804, 0.1911934906, 0.2675987069, 0.3757371908, 0.5288210796, 0.7455191073, 1.4863067883", \
                        "0.0343562612, 0.0515285398, 0.0588267313, 0.0679031770, 0.0819905224, 0.1043576595, 0.1389112754, 0.1624077909, 0.1911879084, 0.2675911096, 0.3757322432, 0.5288294204, 0.7455151765, 1.4863151631", \
                        "0.0424302078, 0.0626179564, 0.0710565776, 0.0814564868, 0.0943065814, 0.1138912141, 0.1452415956, 0.1669703420, 0.1938786505, 0.2676509310, 0.3757463215, 0.5288091125, 0.7455194266, 1.4863134616", \
                        "0.0525117964, 0.0764303394, 0.0862892045, 0.0983360485, 0.1130548603, 0.1311643395, 0.1586276328, 0.1781951449, 0.2027888058, 0.2714915587, 0.3758375352, 0.5288308402, 0.7454937908, 1.4863017626", \
                        "0.0651120747, 0.0936448722, 0.1052359308, 0.1192971186, 0.1363338188, 0.1570597076, 0.1825317012, 0.1995191769, 0.2212934761, 0.2837360244, 0.3810336226, 0.5289107704, 0.7455160506, 1.4863400380", \
                        "0.0808295624, 0.1150510078, 0.1287814644, 0.1453280614, 0.1652226715, 0.1892066440, 0.2182680057, 0.2350867551, 0.2540749980, 0.3090046486, 0.3976554742, 0.5357178285, 0.7455475586, 1.4863382492", \
                        "0.1004201567, 0.1416434740, 0.1580255691, 0.1776324687, 0.2010269065, 0.2290443368, 0.2626908118, 0.2820265142, 0.3033516100, 0.3536689862, 0.4318389880, 0.5579122035, 0.7541521026, 1.4863100152", \
                        "0.1248081122, 0.1746198291, 0.1943020665, 0.2176944798, 0.2454275853, 0.2783837805, 0.3176523746, 0.3400825280, 0.3647214012, 0.4215247393, 0.4923926653, 0.6039109590, 0.7835416509, 1.4863363798", \
                        "0.1550966520, 0.2154316580, 0.2391891582, 0.2672994397, 0.3004287642, 0.3394890658, 0.3856730810, 0.4119356521, 0.4405985213, 0.5063138078, 0.5856238149, 0.6856615598, 0.8450423880, 1.4986543640");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0002726993, 0.0005258915, 0.0006261852, 0.0007962664, 0.0010328332, 0.0013636957, 0.0018288165, 0.0021285923, 0.0024849149, 0.0034113407, 0.0047222783, 0.0065767039, 0.0091993271, 0.0181719201", \
                        "0.0003564864, 0.0005619418, 0.0006929166, 0.0009008752, 0.0011250180, 0.0014670399, 0.0019057613, 0.0022077524, 0.0025659716, 0.0034961657, 0.0048098224, 0.0066654663, 0.0092919535, 0.0182659917", \
                        "0.0007206154, 0.0007339423, 0.0007946510, 0.0009836559, 0.0012541236, 0.0015686863, 0.0020498064, 0.0023591156, 0.0027263681, 0.0036789932, 0.0049170578, 0.0067751363, 0.0094021126, 0.0183780820", \
                        "0.0014132816, 0.0013844171, 0.0013936158, 0.0014420554, 0.0014672561, 0.0018136901, 0.0022539632, 0.0025633439, 0.0029309619, 0.0038853304, 0.0052316995, 0.0071323442, 0.0098193390, 0.0185911062", \
                        "0.0019432282, 0.0019274035, 0.0019317380, 0.0019437753, 0.0019673818, 0.0019961462, 0.0024217524, 0.0027305756, 0.0030977470, 0.0040518519, 0.0053988591, 0.0073007963, 0.0099875303, 0.0191612284", \
                        "0.0026377060, 0.0026419237, 0.0026377614, 0.0026413567, 0.0026571118, 0.0026888606, 0.0026779129, 0.0029658596, 0.0033310185, 0.0042834981, 0.0056300020, 0.0075322837, 0.0102205808, 0.0193968916", \
                        "0.0036256539, 0.0035664214, 0.0035462062, 0.0035345258, 0.0035371340, 0.0035553288, 0.0035980043, 0.0036308061, 0.0036831017, 0.0046062493, 0.0059506594, 0.0078517035, 0.0105399803, 0.0197169730", \
                        "0.0052801409, 0.0049597733, 0.0049051337, 0.0048657243, 0.0048452458, 0.0048429470, 0.0048679804, 0.0048913496, 0.0049254026, 0.0050797165, 0.0063955651, 0.0082931150, 0.0109805463, 0.0201596508", \
                        "0.0075041098, 0.0066788835, 0.0066944624, 0.0067427578, 0.0066759909, 0.0066377086, 0.0066315377, 0.0066434109, 0.0066641973, 0.0067447443, 0.0070306349, 0.0089049989, 0.0115887456, 0.0207645851", \
                        "0.0110932683, 0.0099032949, 0.0092374125, 0.0092182128, 0.0092604940, 0.0089613187, 0.0090919248, 0.0090796730, 0.0090816121, 0.0091239656, 0.0092370959, 0.0097675344, 0.0124299497, 0.0215982539", \
                        "0.0157136989, 0.0139914961, 0.0134485196, 0.0130086224, 0.0124168675, 0.0124356448, 0.0122763910, 0.0122216668, 0.0121882426, 0.0124333069, 0.0124921335, 0.0126526928, 0.0136059865, 0.0227421898", \
                        "0.0234273077, 0.0209387212, 0.0194571425, 0.0189877137, 0.0182890522, 0.0170431461, 0.0170411584, 0.0172742580, 0.0171685973, 0.0166829737, 0.0170180730, 0.0171061166, 0.0173346732, 0.0243211999");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0003073586, 0.0004833874, 0.0006198348, 0.0007857794, 0.0010177229, 0.0013432985, 0.0018018646, 0.0020976295, 0.0024493000, 0.0033646593, 0.0046595197, 0.0064906467, 0.0090833907, 0.0179501661", \
                        "0.0003860036, 0.0005916344, 0.0006945381, 0.0008265286, 0.0010696223, 0.0013912337, 0.0018791451, 0.0021767796, 0.0025295175, 0.0034471946, 0.0047442238, 0.0065776484, 0.0091704162, 0.0180381786", \
                        "0.0007466356, 0.0007056638, 0.0007935373, 0.0009396053, 0.0011455035, 0.0014879038, 0.0019417057, 0.0022340133, 0.0025812772, 0.0034830626, 0.0048479558, 0.0066826592, 0.0092775395, 0.0181435190", \
                        "0.0012495011, 0.0012870232, 0.0012954502, 0.0012865785, 0.0013314863, 0.0016466589, 0.0021304005, 0.0024231905, 0.0027705811, 0.0036744893, 0.0049497354, 0.0067525852, 0.0093003844, 0.0183465795", \
                        "0.0016834750, 0.0016999676, 0.0017082920, 0.0017219777, 0.0017448679, 0.0017990905, 0.0022830150, 0.0025755541, 0.0029233511, 0.0038273186, 0.0051037216, 0.0069066515, 0.0094558222, 0.0181592801", \
                        "0.0023399338, 0.0023016758, 0.0023093446, 0.0023218965, 0.0023420659, 0.0023750224, 0.0025014429, 0.0027883356, 0.0031346186, 0.0040385299, 0.0053151028, 0.0071189236, 0.0096682073, 0.0183761965", \
                        "0.0033217775, 0.0031961139, 0.0031984986, 0.0032071006, 0.0032244293, 0.0032531203, 0.0033011249, 0.0033342798, 0.0034363329, 0.0043300565, 0.0056064513, 0.0074103996, 0.0099605768, 0.0186685740", \
                        "0.0046787852, 0.0043995922, 0.0043791902, 0.0043742369, 0.0043820957, 0.0044033591, 0.0044440198, 0.0044733717, 0.0045114640, 0.0047434204, 0.0060080494, 0.0078108403, 0.0103610208, 0.0190718127", \
                        "0.0070874300, 0.0063945317, 0.0061735801, 0.0060073855, 0.0059889467, 0.0059935631, 0.0060213403, 0.0060450442, 0.0060772019, 0.0061716894, 0.0065715990, 0.0083646320, 0.0109118444, 0.0196218807", \
                        "0.0108573186, 0.0087990452, 0.0088554893, 0.0085007721, 0.0082428038, 0.0083587644, 0.0082022971, 0.0082137429, 0.0082383873, 0.0083136302, 0.0084461193, 0.0091358670, 0.0116717728, 0.0203797235", \
                        "0.0179416466, 0.0131856625, 0.0124918934, 0.0119994596, 0.0119219509, 0.0115186909, 0.0114455766, 0.0114344211, 0.0114398733, 0.0112721282, 0.0113779420, 0.0115656225, 0.0127262151, 0.0214156372", \
                        "0.0284912973, 0.0195279413, 0.0184604394, 0.0170019766, 0.0162265298, 0.0163701309, 0.0157858419, 0.0154175454, 0.0153760429, 0.0156533001, 0.0154248515, 0.0155775113, 0.0158433961, 0.0228434017");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0023340746, 0.0039818676, 0.0048305878, 0.0059949116, 0.0076099227, 0.0098689005, 0.0130452162, 0.0150927218, 0.0175256469, 0.0243102842, 0.0334332748, 0.0463421200, 0.0646086924, 0.1270463135", \
                        "0.0028189889, 0.0044891049, 0.0053900573, 0.0066207096, 0.0083112751, 0.0106542697, 0.0139269815, 0.0160273729, 0.0185196425, 0.0249918627, 0.0341299589, 0.0470482568, 0.0653215557, 0.1277721172", \
                        "0.0049130271, 0.0054682113, 0.0060767931, 0.0073239031, 0.0090391087, 0.0114108215, 0.0147110176, 0.0168252833, 0.0193300058, 0.0258242221, 0.0349804008, 0.0479121256, 0.0661951929, 0.1286579996", \
                        "0.0087268159, 0.0091932482, 0.0093580416, 0.0096923982, 0.0104968069, 0.0128674710, 0.0162035013, 0.0183366213, 0.0208593043, 0.0273864844, 0.0365704909, 0.0495259013, 0.0678276996, 0.1303152838", \
                        "0.0116563429, 0.0122729407, 0.0124781948, 0.0127065552, 0.0131207996, 0.0143863476, 0.0173941519, 0.0195385345, 0.0220729274, 0.0286234118, 0.0378273703, 0.0508001209, 0.0691163034, 0.1316231385", \
                        "0.0155800764, 0.0164129647, 0.0166834041, 0.0169763102, 0.0172962444, 0.0178387040, 0.0195235676, 0.0211885128, 0.0237363153, 0.0303142856, 0.0395454644, 0.0525408119, 0.0708750355, 0.1334099509", \
                        "0.0208119004, 0.0219656833, 0.0223317124, 0.0227211936, 0.0231354746, 0.0235837837, 0.0243239870, 0.0252677387, 0.0266829580, 0.0326245566, 0.0418900969, 0.0549169754, 0.0732769775, 0.1358501146", \
                        "0.0277440107, 0.0293823188, 0.0298942956, 0.0304292712, 0.0309867106, 0.0315710753, 0.0321977984, 0.0325929023, 0.0332384338, 0.0366668180, 0.0450860912, 0.0581556585, 0.0765543539, 0.1391804856", \
                        "0.0368625352, 0.0392394353, 0.0399758616, 0.0407364349, 0.0415124959, 0.0423031525, 0.0431249634, 0.0435541370, 0.0440023143, 0.0454994996, 0.0506055818, 0.0625635870, 0.0810167202, 0.1437287952", \
                        "0.0487812305, 0.0522670548, 0.0533499151, 0.0544594920, 0.0555739481, 0.0566853002, 0.0578044205, 0.0583741579, 0.0589556612, 0.0601816539, 0.0623767705, 0.0700891918, 0.0870837139, 0.1499219039", \
                        "0.0642984893, 0.0693944018, 0.0709982943, 0.0726412274, 0.0742810855, 0.0758921192, 0.0774697891, 0.0782543966, 0.0790418460, 0.0806477947, 0.0823624619, 0.0856371976, 0.0954640672, 0.1583495958", \
                        "0.0827916251, 0.0918203617, 0.0941804270, 0.0966170957, 0.0990519689, 0.1014322190, 0.1037287698, 0.1048489268, 0.1059551181, 0.1081460174, 0.1103791651, 0.1127731609, 0.1177385648, 0.1697963037");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0027506478, 0.0049230277, 0.0059846422, 0.0074419600, 0.0094640366, 0.0122929107, 0.0162708267, 0.0188350951, 0.0218819725, 0.0291825050, 0.0401599049, 0.0556920442, 0.0776659037, 0.1527890410", \
                        "0.0030622016, 0.0052193117, 0.0062986664, 0.0077749780, 0.0098053514, 0.0126216125, 0.0165572287, 0.0190833930, 0.0220813742, 0.0298672488, 0.0408616174, 0.0564033487, 0.0783883258, 0.1535257015", \
                        "0.0047329913, 0.0056853556, 0.0069801227, 0.0084722032, 0.0105282045, 0.0133755072, 0.0173411361, 0.0198830214, 0.0228946750, 0.0307058860, 0.0417198475, 0.0572773816, 0.0792740678, 0.1544249328", \
                        "0.0084242563, 0.0088392362, 0.0090074313, 0.0097120413, 0.0119743006, 0.0148435660, 0.0188457344, 0.0214073721, 0.0244382773, 0.0322845942, 0.0433290340, 0.0589124882, 0.0809298065, 0.1561084385", \
                        "0.0112630506, 0.0118057924, 0.0119894302, 0.0122033655, 0.0130144517, 0.0157241999, 0.0200528296, 0.0226254170, 0.0256680110, 0.0335378415, 0.0446028884, 0.0602053812, 0.0822381955, 0.1574372193", \
                        "0.0150721847, 0.0157991128, 0.0160383732, 0.0163008557, 0.0165962596, 0.0176069671, 0.0213072057, 0.0243022383, 0.0273580340, 0.0352551848, 0.0463480738, 0.0619732349, 0.0840245883, 0.1592539996", \
                        "0.0201758494, 0.0211703502, 0.0214892025, 0.0218323307, 0.0222040114, 0.0226158371, 0.0239665249, 0.0258207081, 0.0291159128, 0.0376069955, 0.0487334868, 0.0643904471, 0.0864669249, 0.1617347008", \
                        "0.0269898917, 0.0283792618, 0.0288154275, 0.0292768443, 0.0297657435, 0.0302893821, 0.0308667804, 0.0314218997, 0.0327670846, 0.0400418225, 0.0519911565, 0.0676892759, 0.0898041319, 0.1651236204", \
                        "0.0360359607, 0.0380214877, 0.0386354737, 0.0392755309, 0.0399375516, 0.0406292513, 0.0413646365, 0.0417566301, 0.0421765595, 0.0449568148, 0.0553387406, 0.0721858120, 0.0943526166, 0.1697548928", \
                        "0.0479683340, 0.0508636643, 0.0517516185, 0.0526646325, 0.0535915608, 0.0545344372, 0.0555080874, 0.0560147691, 0.0565388897, 0.0576837790, 0.0618664644, 0.0767672194, 0.1005469201, 0.1760689344", \
                        "0.0636099980, 0.0678825948, 0.0691905305, 0.0705260037, 0.0718630662, 0.0731946804, 0.0745268313, 0.0752023159, 0.0758920703, 0.0773309260, 0.0789577911, 0.0853626276, 0.1090017495, 0.1846682003", \
                        "0.0856941296, 0.0903243816, 0.0922709201, 0.0942537809, 0.0962238468, 0.0981551011, 0.1000456992, 0.1009813701, 0.1019185085, 0.1038215742, 0.1058246814, 0.1081555084, 0.1180746542, 0.1963627333");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0001814387, 0.0004558403, 0.0006078996, 0.0008225566, 0.0011267778, 0.0015580109, 0.0021678975, 0.0025620967, 0.0030309573, 0.0042524908, 0.0059820919, 0.0084319154, 0.0118950253, 0.0237440409", \
                        "0.0001111992, 0.0004326324, 0.0006080614, 0.0008232235, 0.0011263875, 0.0015581573, 0.0021682251, 0.0025610657, 0.0030314895, 0.0042540792, 0.0059829050, 0.0084301570, 0.0118983571, 0.0237528930", \
                        "0.0001902744, 0.0002123551, 0.0003745746, 0.0006442692, 0.0010239178, 0.0015583819, 0.0021668620, 0.0025611319, 0.0030303286, 0.0042542196, 0.0059818821, 0.0084302264, 0.0118960461, 0.0237462022", \
                        "0.0002932319, 0.0002187226, 0.0001943827, 0.0002869826, 0.0006095677, 0.0011656546, 0.0019209192, 0.0024618836, 0.0030307259, 0.0042514381, 0.0059841517, 0.0084285594, 0.0118985889, 0.0237513186", \
                        "0.0003027533, 0.0002698434, 0.0002298476, 0.0001991647, 0.0003503818, 0.0008248158, 0.0016135644, 0.0021011990, 0.0026843513, 0.0042503068, 0.0059812081, 0.0084306688, 0.0118931478, 0.0237451827", \
                        "0.0002863190, 0.0002741584, 0.0002533544, 0.0002214704, 0.0001963679, 0.0004372700, 0.0011877388, 0.0016769732, 0.0022585261, 0.0037763126, 0.0059799509, 0.0084291932, 0.0118966177, 0.0237525265", \
                        "0.0007254555, 0.0002867334, 0.0002321965, 0.0002086939, 0.0002074195, 0.0001901919, 0.0006011392, 0.0010552371, 0.0016766969, 0.0031950746, 0.0053403052, 0.0084270396, 0.0118939814, 0.0237434614", \
                        "0.0016425973, 0.0008638324, 0.0005700987, 0.0003878251, 0.0002418787, 0.0001557189, 0.0001936070, 0.0003511829, 0.0008673750, 0.0023979220, 0.0045509365, 0.0077429259, 0.0118918774, 0.0237572488", \
                        "0.0030404440, 0.0019497621, 0.0015545866, 0.0011206584, 0.0007916557, 0.0004392940, 0.0002220959, 0.0001988086, 0.0002384909, 0.0013398231, 0.0034610463, 0.0065036440, 0.0110210801, 0.0237370421", \
                        "0.0049765394, 0.0037681589, 0.0031193353, 0.0025003291, 0.0018224633, 0.0012758156, 0.0008093104, 0.0005990226, 0.0004459227, 0.0003484081, 0.0019981825, 0.0050068550, 0.0093122738, 0.0237531510", \
                        "0.0076408182, 0.0063290803, 0.0058084756, 0.0048064227, 0.0037549208, 0.0028316537, 0.0019495481, 0.0016225560, 0.0012872277, 0.0007451073, 0.0005320444, 0.0030699200, 0.0072684572, 0.0224579718", \
                        "0.0106800518, 0.0102671932, 0.0093802152, 0.0081794828, 0.0071053586, 0.0055384247, 0.0040612755, 0.0034965729, 0.0028911259, 0.0018752605, 0.0011678322, 0.0008735056, 0.0046268885, 0.0196291969");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0001727781, 0.0004337799, 0.0005776931, 0.0007826962, 0.0010708231, 0.0014803639, 0.0020596153, 0.0024339655, 0.0028797445, 0.0040399562, 0.0056818220, 0.0080081087, 0.0112986187, 0.0225527619", \
                        "0.0001181776, 0.0004375700, 0.0005774616, 0.0007815772, 0.0010718783, 0.0014809492, 0.0020595765, 0.0024337246, 0.0028794123, 0.0040410345, 0.0056837522, 0.0080083320, 0.0112998444, 0.0225588749", \
                        "0.0001993019, 0.0002254158, 0.0003950792, 0.0006473733, 0.0010346760, 0.0014793754, 0.0020599921, 0.0024353583, 0.0028781588, 0.0040403486, 0.0056822644, 0.0080076268, 0.0112999659, 0.0225563776", \
                        "0.0001980431, 0.0002025954, 0.0001859146, 0.0003006113, 0.0006784963, 0.0011792395, 0.0019273972, 0.0023736562, 0.0028791976, 0.0040418787, 0.0056857426, 0.0080077706, 0.0113006461, 0.0225560584", \
                        "0.0001394071, 0.0001779132, 0.0001851832, 0.0001791092, 0.0003747737, 0.0009209333, 0.0016293223, 0.0021183116, 0.0026894734, 0.0040417339, 0.0056818131, 0.0080121673, 0.0112977144, 0.0225552466", \
                        "0.0001232770, 0.0001213355, 0.0001375507, 0.0001575248, 0.0001587360, 0.0005142530, 0.0012275097, 0.0017122901, 0.0022890403, 0.0037873330, 0.0056841496, 0.0080052835, 0.0113052668, 0.0225558050", \
                        "0.0003094859, 0.0001245232, 0.0001011573, 0.0000987263, 0.0001224154, 0.0001559792, 0.0007220665, 0.0012107348, 0.0017354123, 0.0032355057, 0.0053558867, 0.0080105790, 0.0112962704, 0.0225560771", \
                        "0.0008447364, 0.0003333629, 0.0002406539, 0.0001550027, 0.0001056956, 0.0001313727, 0.0001863709, 0.0004960368, 0.0010421746, 0.0024766296, 0.0045941557, 0.0074576180, 0.0113049734, 0.0225561988", \
                        "0.0018701892, 0.0009345727, 0.0006790535, 0.0004663679, 0.0002914392, 0.0001950148, 0.0001900814, 0.0002450577, 0.0002581090, 0.0014723418, 0.0035654103, 0.0065680434, 0.0106064391, 0.0225542426", \
                        "0.0035520275, 0.0021124208, 0.0016674997, 0.0012212792, 0.0008550625, 0.0005477819, 0.0003375192, 0.0002824392, 0.0002807062, 0.0004079279, 0.0021924185, 0.0051576381, 0.0094007372, 0.0225562136", \
                        "0.0059740684, 0.0042314819, 0.0034042720, 0.0026849642, 0.0020044948, 0.0013883414, 0.0009219886, 0.0007190225, 0.0005648773, 0.0004442264, 0.0006665656, 0.0032138239, 0.0074833296, 0.0215806932", \
                        "0.0094260142, 0.0074441307, 0.0064718362, 0.0053663026, 0.0040829105, 0.0030425796, 0.0021517024, 0.0017429138, 0.0014161902, 0.0009039175, 0.0006631164, 0.0011267386, 0.0048003156, 0.0189965824");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0013943537, 0.0033133527, 0.0043747865, 0.0058772212, 0.0080041670, 0.0110158508, 0.0152772339, 0.0180313080, 0.0213088326, 0.0298479612, 0.0419362669, 0.0590489916, 0.0832615816, 0.1660634599", \
                        "0.0008001244, 0.0032366330, 0.0043746144, 0.0058776763, 0.0080043300, 0.0110163621, 0.0152765555, 0.0180328665, 0.0213095270, 0.0298475332, 0.0419354086, 0.0590468448, 0.0832625834, 0.1660738438", \
                        "0.0002129343, 0.0019462497, 0.0033121807, 0.0051499900, 0.0077825567, 0.0110150675, 0.0152762759, 0.0180321616, 0.0213113071, 0.0298500889, 0.0419338511, 0.0590443545, 0.0832629210, 0.1660732212", \
                        "0.0003679469, 0.0005417253, 0.0011202512, 0.0028451369, 0.0054736578, 0.0091190562, 0.0143090978, 0.0175762950, 0.0212999615, 0.0298478275, 0.0419368206, 0.0590434180, 0.0832644024, 0.1660765113", \
                        "0.0005328580, 0.0006623560, 0.0008095226, 0.0013811365, 0.0036959157, 0.0073661562, 0.0124918208, 0.0157506192, 0.0198517776, 0.0298244574, 0.0419387403, 0.0590475779, 0.0832617063, 0.1660711550", \
                        "0.0007989010, 0.0009052199, 0.0009828309, 0.0011420402, 0.0018263173, 0.0049848821, 0.0101276648, 0.0134227782, 0.0173427461, 0.0277496868, 0.0418980119, 0.0590489441, 0.0832670311, 0.1660716855", \
                        "0.0012444065, 0.0012618254, 0.0013281829, 0.0014257492, 0.0016231723, 0.0025231514, 0.0069164871, 0.0100885025, 0.0141468385, 0.0243147612, 0.0390213389, 0.0589984512, 0.0832675025, 0.1660672724", \
                        "0.0019161472, 0.0018577606, 0.0018724050, 0.0019468523, 0.0020606550, 0.0023186236, 0.0035826994, 0.0062226317, 0.0097918335, 0.0199842680, 0.0343329901, 0.0550765726, 0.0832101038, 0.1660711276", \
                        "0.0028896115, 0.0028114831, 0.0027629835, 0.0027517303, 0.0028225076, 0.0030296869, 0.0033056794, 0.0036249221, 0.0051778146, 0.0140490646, 0.0284452094, 0.0487131972, 0.0779566551, 0.1660733392", \
                        "0.0042517850, 0.0042780903, 0.0041675343, 0.0040546332, 0.0039965033, 0.0040611410, 0.0043194903, 0.0043481593, 0.0047099632, 0.0076939240, 0.0203294361, 0.0406917158, 0.0693333121, 0.1660505744", \
                        "0.0060870301, 0.0064352663, 0.0062961203, 0.0060852299, 0.0058693647, 0.0057373867, 0.0057826475, 0.0059108146, 0.0061178273, 0.0066916468, 0.0113790685, 0.0295679567, 0.0584021337, 0.1597502404", \
                        "0.0084491670, 0.0094748990, 0.0093865227, 0.0091314415, 0.0087615245, 0.0083870827, 0.0081400947, 0.0081154171, 0.0081718602, 0.0086007165, 0.0093239728, 0.0169293435, 0.0431368441, 0.1412475160");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.1675130000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020072300, 0.0028412100, 0.0040217100, 0.0056926900, 0.0080579500, 0.0114059000, 0.0135701000, 0.0161450000, 0.0228531000, 0.0323483000, 0.0457887000, 0.0648134000, 0.1298610000");
                    values ("0.0016852692, 0.0039996707, 0.0052803654, 0.0070926238, 0.0096585187, 0.0132912071, 0.0184319373, 0.0217552680, 0.0257089963, 0.0360102138, 0.0505930348, 0.0712343167, 0.1004432064, 0.2003281026", \
                        "0.0014506969, 0.0040817175, 0.0052801864, 0.0070932561, 0.0096587529, 0.0132913901, 0.0184314433, 0.0217561205, 0.0257091462, 0.0360099364, 0.0505916170, 0.0712302524, 0.1004459050, 0.2003391044", \
                        "0.0001737091, 0.0032756253, 0.0050289198, 0.0073881326, 0.0098457314, 0.0132910780, 0.0184312779, 0.0217549845, 0.0257105185, 0.0360105695, 0.0505907151, 0.0712297356, 0.1004454386, 0.2003412658", \
                        "0.0002705762, 0.0008884890, 0.0026319433, 0.0049457560, 0.0083681691, 0.0133053424, 0.0190947215, 0.0221877175, 0.0257063796, 0.0360100415, 0.0505918067, 0.0712298436, 0.1004443159, 0.2003428822", \
                        "0.0003734076, 0.0005794566, 0.0009622378, 0.0032334322, 0.0064612570, 0.0112641305, 0.0182397244, 0.0224957195, 0.0265762136, 0.0360034250, 0.0505916438, 0.0712314563, 0.1004452314, 0.2003397019", \
                        "0.0005724951, 0.0007146005, 0.0008311321, 0.0012596896, 0.0042057369, 0.0087102574, 0.0154616338, 0.0199686200, 0.0252981783, 0.0371900246, 0.0505826946, 0.0712329678, 0.1004466754, 0.2003359521", \
                        "0.0008953075, 0.0009579499, 0.0010440803, 0.0012088234, 0.0017345261, 0.0057139373, 0.0120307221, 0.0166028250, 0.0215302373, 0.0354023294, 0.0522561243, 0.0712212560, 0.1004478741, 0.2003358891", \
                        "0.0014033898, 0.0013704986, 0.0014170995, 0.0015239648, 0.0017429573, 0.0024535179, 0.0080079855, 0.0115830376, 0.0169058348, 0.0302986116, 0.0498693009, 0.0736421404, 0.1004341103, 0.2003383810", \
                        "0.0021731067, 0.0020458284, 0.0020347323, 0.0020775946, 0.0022070734, 0.0024576823, 0.0035083563, 0.0063222917, 0.0114602726, 0.0240397347, 0.0429420881, 0.0705649088, 0.1039841108, 0.2003383930", \
                        "0.0033046121, 0.0031232432, 0.0030365158, 0.0029864129, 0.0030174755, 0.0031738028, 0.0035049047, 0.0039234071, 0.0050743222, 0.0161687220, 0.0344674070, 0.0611606549, 0.1001636215, 0.2003317353", \
                        "0.0049193070, 0.0047825911, 0.0046168040, 0.0044437272, 0.0043282339, 0.0043339107, 0.0045235349, 0.0047105024, 0.0049673307, 0.0073864934, 0.0236982932, 0.0496619759, 0.0873870926, 0.2034800591", \
                        "0.0071445190, 0.0072603849, 0.0070291493, 0.0067270974, 0.0064182012, 0.0061962956, 0.0061609788, 0.0062432008, 0.0063970050, 0.0069910484, 0.0110370391, 0.0349187322, 0.0717766088, 0.2028162243");
                }
            }
        }
    }
