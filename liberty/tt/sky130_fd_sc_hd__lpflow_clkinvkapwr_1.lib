    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:ea0cdc32c3c4e43ca01b465dc1ce4c4babfd74411e057e99ccd1a8d97f657c67 */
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
                    values ("0.0132470655, 0.0161255097, 0.0218668120, 0.0335235515, 0.0578834194, 0.1095759570, 0.2198183535, 0.4552345106, 0.9580800383", \
                        "0.0233707729, 0.0271025488, 0.0330282270, 0.0447055719, 0.0692141306, 0.1210499694, 0.2313861303, 0.4668492535, 0.9697472838", \
                        "0.0318099074, 0.0371319576, 0.0456994917, 0.0587406133, 0.0832116760, 0.1351004157, 0.2455031695, 0.4810301897, 0.9839551431", \
                        "0.0435504498, 0.0512878217, 0.0636617364, 0.0822853228, 0.1097020553, 0.1615431944, 0.2719799110, 0.5075562212, 1.0105217456", \
                        "0.0597729329, 0.0709617748, 0.0889551220, 0.1159115501, 0.1547377996, 0.2113263601, 0.3216755452, 0.5572268952, 1.0602414894", \
                        "0.0827105336, 0.0984686121, 0.1242507618, 0.1633365996, 0.2194646290, 0.2984023414, 0.4150322381, 0.6504116229, 1.1533520021", \
                        "0.1164806952, 0.1380349654, 0.1739773605, 0.2297135278, 0.3109666791, 0.4248357918, 0.5832152178, 0.8252535845, 1.3278996614", \
                        "0.1395044847, 0.1645029109, 0.2065202480, 0.2724369096, 0.3697091720, 0.5067700573, 0.6964311045, 0.9636904902, 1.4659671265", \
                        "0.1683103343, 0.1971537236, 0.2460057642, 0.3234612064, 0.4392687489, 0.6040229851, 0.8319107271, 1.1477968934, 1.6550615872");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0151995603, 0.0187639112, 0.0258216934, 0.0398559276, 0.0687397153, 0.1297099803, 0.2595704053, 0.5368120239, 1.1289949961", \
                        "0.0224560148, 0.0266803133, 0.0338540991, 0.0481068567, 0.0774195872, 0.1387497322, 0.2688267794, 0.5461736353, 1.1384164766", \
                        "0.0279547406, 0.0337473416, 0.0435224118, 0.0590128305, 0.0883598660, 0.1498850832, 0.2801442265, 0.5576081670, 1.1499048209", \
                        "0.0340671626, 0.0421136034, 0.0556318898, 0.0769921027, 0.1094950944, 0.1710130435, 0.3014178362, 0.5790237493, 1.1714136023", \
                        "0.0396049578, 0.0508362307, 0.0696793656, 0.0993595988, 0.1441837238, 0.2112642716, 0.3415537696, 0.6192153273, 1.2116969196", \
                        "0.0422147587, 0.0577624559, 0.0839422906, 0.1252877392, 0.1876327076, 0.2793924362, 0.4175062005, 0.6948248930, 1.2872235574", \
                        "0.0375560475, 0.0587407372, 0.0946193535, 0.1517668456, 0.2384941498, 0.3660860006, 0.5514108114, 0.8374567160, 1.4291529862", \
                        "0.0301536079, 0.0547299867, 0.0964753068, 0.1632971380, 0.2653069652, 0.4158094774, 0.6341695023, 0.9510817684, 1.5417191132", \
                        "0.0173261251, 0.0457216874, 0.0941229276, 0.1719656178, 0.2915444042, 0.4689102758, 0.7264304560, 1.0982348492, 1.6962990445");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0075404868, 0.0110801049, 0.0186368270, 0.0347654322, 0.0692042719, 0.1427554778, 0.2998720064, 0.6355246741, 1.3525358903", \
                        "0.0119284845, 0.0139381065, 0.0197942185, 0.0347675626, 0.0692044108, 0.1427508505, 0.2998715806, 0.6355641052, 1.3525709248", \
                        "0.0168230350, 0.0202204198, 0.0257252314, 0.0377409025, 0.0693131389, 0.1427521184, 0.2998841950, 0.6355396647, 1.3526194688", \
                        "0.0250099802, 0.0294995026, 0.0369838386, 0.0490876840, 0.0748644329, 0.1428907409, 0.2998650746, 0.6355377491, 1.3526187790", \
                        "0.0375680324, 0.0440716243, 0.0544525699, 0.0704365936, 0.0954646780, 0.1520567524, 0.2998974473, 0.6355750675, 1.3525939261", \
                        "0.0561065250, 0.0657133666, 0.0810001213, 0.1035915855, 0.1367025153, 0.1884028676, 0.3136591798, 0.6355800861, 1.3526166229", \
                        "0.0840708629, 0.0976807770, 0.1200544604, 0.1534527644, 0.2004539482, 0.2678202195, 0.3762166571, 0.6538857062, 1.3526191530", \
                        "0.1035678555, 0.1194522755, 0.1460704694, 0.1866160430, 0.2436627774, 0.3230670921, 0.4409809049, 0.6905842245, 1.3537822487", \
                        "0.1284458277, 0.1467392811, 0.1780307465, 0.2267367485, 0.2962575684, 0.3914475180, 0.5273030271, 0.7591950240, 1.3741496012");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0075855741, 0.0114225096, 0.0196295445, 0.0371743126, 0.0746586347, 0.1547487253, 0.3258200573, 0.6913319798, 1.4721246255", \
                        "0.0108277637, 0.0136376193, 0.0204053069, 0.0371731074, 0.0746609352, 0.1547482037, 0.3258393284, 0.6913814208, 1.4721618427", \
                        "0.0157217600, 0.0196570423, 0.0262728506, 0.0398358048, 0.0747030206, 0.1547485335, 0.3258167873, 0.6913789551, 1.4721314419", \
                        "0.0233464863, 0.0287525934, 0.0376589256, 0.0518995864, 0.0804745614, 0.1548498487, 0.3258464172, 0.6913327502, 1.4721366608", \
                        "0.0348079513, 0.0424618846, 0.0548041533, 0.0739123180, 0.1033928755, 0.1651198658, 0.3258532124, 0.6913433890, 1.4721691672", \
                        "0.0520379346, 0.0628256570, 0.0802466210, 0.1067558187, 0.1463336938, 0.2065457133, 0.3420584827, 0.6913155731, 1.4721638743", \
                        "0.0787330023, 0.0935101607, 0.1178209986, 0.1551225132, 0.2099916087, 0.2904965607, 0.4144527981, 0.7140501705, 1.4721350192", \
                        "0.0975617687, 0.1146753714, 0.1431194264, 0.1872357949, 0.2522964370, 0.3466263994, 0.4866063347, 0.7572279483, 1.4741730368", \
                        "0.1216917560, 0.1413346418, 0.1743945574, 0.2263216379, 0.3034725677, 0.4148086613, 0.5771593587, 0.8372028074, 1.5000031897");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0001711644, 0.0002279316, 0.0003218143, 0.0005377653, 0.0010144133, 0.0019961555, 0.0040866938, 0.0085470407, 0.0180849802", \
                        "0.0003571260, 0.0003691562, 0.0003907602, 0.0006054244, 0.0010611253, 0.0020708211, 0.0041651204, 0.0086305674, 0.0181635763", \
                        "0.0006095921, 0.0006179851, 0.0006383987, 0.0006961862, 0.0011520644, 0.0021643942, 0.0042616222, 0.0087280175, 0.0182641648", \
                        "0.0011877361, 0.0011652985, 0.0011398749, 0.0011996437, 0.0013297323, 0.0022956185, 0.0044443771, 0.0089152751, 0.0184507745", \
                        "0.0024216804, 0.0022992774, 0.0022212333, 0.0021824846, 0.0022443744, 0.0026940481, 0.0047903915, 0.0092614263, 0.0188007076", \
                        "0.0055793065, 0.0049270654, 0.0044085003, 0.0042104127, 0.0040108251, 0.0042247451, 0.0054511290, 0.0099178139, 0.0194606308", \
                        "0.0130017346, 0.0116544487, 0.0097827623, 0.0084005627, 0.0078977248, 0.0075229786, 0.0079808075, 0.0111599190, 0.0206957165", \
                        "0.0196904613, 0.0174977402, 0.0149850236, 0.0122731834, 0.0107825071, 0.0101279514, 0.0106602033, 0.0121625564, 0.0216725100", \
                        "0.0311810789, 0.0264699923, 0.0229244786, 0.0185936720, 0.0156614366, 0.0147150507, 0.0141094084, 0.0151172181, 0.0230245076");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0001693885, 0.0002018945, 0.0002869317, 0.0004706695, 0.0008482511, 0.0016685576, 0.0034178755, 0.0071520811, 0.0151396865", \
                        "0.0003046729, 0.0003154954, 0.0003484083, 0.0005341257, 0.0009276285, 0.0017329672, 0.0034841341, 0.0072223785, 0.0152049917", \
                        "0.0005130447, 0.0005285782, 0.0005523501, 0.0006091711, 0.0010063405, 0.0018119204, 0.0035652509, 0.0073032066, 0.0152884247", \
                        "0.0009148539, 0.0009125133, 0.0009524060, 0.0009816312, 0.0011534069, 0.0019971743, 0.0037157985, 0.0074565270, 0.0154424086", \
                        "0.0021281718, 0.0018733524, 0.0017269295, 0.0017363376, 0.0018249036, 0.0022364168, 0.0039967510, 0.0077418801, 0.0157295768", \
                        "0.0054952928, 0.0047062060, 0.0038340784, 0.0032861971, 0.0033195285, 0.0034309164, 0.0045217725, 0.0082725385, 0.0162675534", \
                        "0.0135010848, 0.0115954182, 0.0094867747, 0.0073787822, 0.0061857284, 0.0062398744, 0.0064865250, 0.0092627907, 0.0172668204", \
                        "0.0203178928, 0.0181551622, 0.0148102931, 0.0116058502, 0.0092362776, 0.0086597910, 0.0085953964, 0.0100500211, 0.0180511382", \
                        "0.0282747059, 0.0273251577, 0.0228211414, 0.0180752529, 0.0137470274, 0.0115495527, 0.0117364689, 0.0123059240, 0.0191253598");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0009704330, 0.0012446074, 0.0017708341, 0.0027928163, 0.0047891690, 0.0091075664, 0.0183042089, 0.0379367901, 0.0798723326", \
                        "0.0019418085, 0.0020070722, 0.0022101510, 0.0032780211, 0.0053143159, 0.0096668121, 0.0188813697, 0.0385223541, 0.0804632071", \
                        "0.0034255333, 0.0035347343, 0.0036863077, 0.0039286266, 0.0060730328, 0.0103459034, 0.0195836243, 0.0392363852, 0.0811836988", \
                        "0.0060915483, 0.0062825011, 0.0065379710, 0.0068459557, 0.0073645317, 0.0118323689, 0.0208902041, 0.0405699244, 0.0825291619", \
                        "0.0107036197, 0.0111056909, 0.0116208650, 0.0121925927, 0.0128039622, 0.0142389886, 0.0233160055, 0.0430483698, 0.0850393216", \
                        "0.0184143798, 0.0192520803, 0.0203845071, 0.0216341458, 0.0228434053, 0.0240423506, 0.0283221531, 0.0476472280, 0.0897119932", \
                        "0.0313560787, 0.0328905461, 0.0351246801, 0.0378410285, 0.0405411834, 0.0429451014, 0.0452588387, 0.0571910360, 0.0983826267", \
                        "0.0409684936, 0.0429561494, 0.0459272777, 0.0497357910, 0.0537475374, 0.0573215935, 0.0605146502, 0.0648095522, 0.1051678100", \
                        "0.0536727772, 0.0561954800, 0.0600353893, 0.0651756438, 0.0709631205, 0.0763268294, 0.0809131392, 0.0854027980, 0.1165429592");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0012375493, 0.0015940867, 0.0022783413, 0.0036097805, 0.0064700527, 0.0123387900, 0.0248382553, 0.0515224552, 0.1085237994", \
                        "0.0022352706, 0.0022979927, 0.0027888939, 0.0041756911, 0.0071097387, 0.0130214358, 0.0255436910, 0.0522408993, 0.1092461666", \
                        "0.0039498088, 0.0040702048, 0.0042359885, 0.0049172642, 0.0077327578, 0.0138518290, 0.0264027182, 0.0531134662, 0.1101279359", \
                        "0.0070368915, 0.0072432148, 0.0075207380, 0.0078565221, 0.0092115669, 0.0150786254, 0.0280027404, 0.0547446316, 0.1117735638", \
                        "0.0124644696, 0.0128820304, 0.0134166756, 0.0140199549, 0.0146816678, 0.0179067763, 0.0309787048, 0.0577803336, 0.1148464016", \
                        "0.0216723684, 0.0225664399, 0.0237350453, 0.0250054070, 0.0262592621, 0.0275527287, 0.0357146018, 0.0634234678, 0.1205713451", \
                        "0.0370959947, 0.0388582221, 0.0413062968, 0.0441277544, 0.0468575100, 0.0493414028, 0.0518485165, 0.0722897170, 0.1312100212", \
                        "0.0484445426, 0.0508112513, 0.0541990606, 0.0582825457, 0.0623713254, 0.0660014518, 0.0693860458, 0.0806447835, 0.1395460540", \
                        "0.0633364524, 0.0664314968, 0.0709752062, 0.0767011309, 0.0827333096, 0.0881491466, 0.0929023023, 0.0980470680, 0.1476819656");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0001060394, 0.0001687868, 0.0003035368, 0.0005910019, 0.0012056228, 0.0025206838, 0.0053274549, 0.0113222575, 0.0241349785", \
                        "0.0001359966, 0.0000936214, 0.0001949737, 0.0005876115, 0.0012062469, 0.0025190421, 0.0053268098, 0.0113200221, 0.0241335362", \
                        "0.0001057557, 0.0001170601, 0.0001036451, 0.0003740551, 0.0011439023, 0.0025188620, 0.0053253581, 0.0113244301, 0.0241332604", \
                        "0.0002336415, 0.0001415169, 0.0000693706, 0.0000860321, 0.0008266472, 0.0024318951, 0.0053249262, 0.0113207398, 0.0241324246", \
                        "0.0008902360, 0.0007597640, 0.0005166311, 0.0002421531, 0.0002483975, 0.0018397168, 0.0052839614, 0.0113215073, 0.0241322442", \
                        "0.0018752118, 0.0020205145, 0.0018417682, 0.0012733991, 0.0006061234, 0.0007633579, 0.0040847679, 0.0113244099, 0.0241347744", \
                        "0.0029818987, 0.0036001624, 0.0039703311, 0.0038104282, 0.0025806346, 0.0011971213, 0.0020938540, 0.0094306942, 0.0241305924", \
                        "0.0034330873, 0.0043877511, 0.0053561106, 0.0056924081, 0.0044798159, 0.0024728102, 0.0013757716, 0.0076276426, 0.0234831022", \
                        "0.0037570998, 0.0050956524, 0.0068227202, 0.0077647458, 0.0071819281, 0.0047686853, 0.0022272182, 0.0054566489, 0.0212459745");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0000887873, 0.0001418092, 0.0002546653, 0.0004955119, 0.0010108326, 0.0021117579, 0.0044626642, 0.0094833406, 0.0202260170", \
                        "0.0000957323, 0.0000744058, 0.0001855918, 0.0004945467, 0.0010112664, 0.0021106987, 0.0044622584, 0.0094882067, 0.0202217955", \
                        "0.0000545225, 0.0000725027, 0.0000757816, 0.0003441449, 0.0009636021, 0.0021107585, 0.0044637972, 0.0094861321, 0.0202218063", \
                        "0.0001284749, 0.0000725082, 0.0000741938, 0.0000973402, 0.0007026439, 0.0020484923, 0.0044611553, 0.0094843522, 0.0202207573", \
                        "0.0008149822, 0.0006470849, 0.0003880313, 0.0001944097, 0.0002536749, 0.0015655057, 0.0044478424, 0.0094899002, 0.0202204658", \
                        "0.0023029331, 0.0021251137, 0.0017002773, 0.0010379327, 0.0005314355, 0.0007389806, 0.0036112731, 0.0094896636, 0.0202244044", \
                        "0.0044147319, 0.0047383080, 0.0047343707, 0.0036256768, 0.0021634135, 0.0011363729, 0.0019717203, 0.0079947711, 0.0202215810", \
                        "0.0056666445, 0.0064225462, 0.0068192714, 0.0059821163, 0.0040906536, 0.0021297435, 0.0013774198, 0.0068008203, 0.0197699454", \
                        "0.0069361493, 0.0082834048, 0.0092504137, 0.0093900534, 0.0071597100, 0.0040325628, 0.0021045663, 0.0050218457, 0.0179512894");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0005067913, 0.0007800202, 0.0013634838, 0.0026095136, 0.0052719128, 0.0109595614, 0.0231081880, 0.0490663014, 0.1045322534", \
                        "0.0001059708, 0.0001535351, 0.0008875093, 0.0025584265, 0.0052719163, 0.0109589971, 0.0231107766, 0.0490676476, 0.1045328965", \
                        "0.0001533701, 0.0001923973, 0.0002541419, 0.0015524092, 0.0050253496, 0.0109595284, 0.0231097437, 0.0490701872, 0.1045324770", \
                        "0.0003337348, 0.0003469019, 0.0004002514, 0.0005425188, 0.0033108516, 0.0105102673, 0.0231088524, 0.0490651327, 0.1045314283", \
                        "0.0007865731, 0.0008162770, 0.0008127236, 0.0008627409, 0.0011843115, 0.0073571790, 0.0225733091, 0.0490700008, 0.1045368426", \
                        "0.0013998162, 0.0016391690, 0.0018767513, 0.0017906531, 0.0018098398, 0.0026048562, 0.0167591915, 0.0487288908, 0.1045306742", \
                        "0.0019878531, 0.0027417603, 0.0034208059, 0.0038662120, 0.0036785632, 0.0036541018, 0.0069249282, 0.0389692131, 0.1045145141", \
                        "0.0021876388, 0.0031765192, 0.0044156683, 0.0052939152, 0.0053752486, 0.0050221696, 0.0055792909, 0.0303035535, 0.0997175751", \
                        "0.0022123980, 0.0035642886, 0.0053441909, 0.0069350499, 0.0077163063, 0.0071871931, 0.0071745047, 0.0189552950, 0.0885466732");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010681900, 0.0022820800, 0.0048754200, 0.0104158000, 0.0222522000, 0.0475395000, 0.1015630000, 0.2169780000");
                    values ("0.0006913189, 0.0010632453, 0.0018575201, 0.0035547664, 0.0071800818, 0.0149251055, 0.0314712839, 0.0668256993, 0.1423568581", \
                        "0.0000948397, 0.0004161210, 0.0015105768, 0.0035307900, 0.0071799810, 0.0149249398, 0.0314747365, 0.0668219317, 0.1423579616", \
                        "0.0001777273, 0.0002259303, 0.0003959338, 0.0026494147, 0.0070232246, 0.0149248461, 0.0314728681, 0.0668273917, 0.1423589222", \
                        "0.0003451694, 0.0003686989, 0.0004425651, 0.0007982946, 0.0051465568, 0.0146308232, 0.0314711390, 0.0668228027, 0.1423555032", \
                        "0.0008347943, 0.0008426354, 0.0008448561, 0.0009417071, 0.0018499643, 0.0112710309, 0.0311668863, 0.0668262871, 0.1423590205", \
                        "0.0017975105, 0.0019691456, 0.0018883775, 0.0018564748, 0.0019705754, 0.0051918553, 0.0253267202, 0.0666693274, 0.1423598373", \
                        "0.0032081566, 0.0037181478, 0.0042261998, 0.0040949021, 0.0038293254, 0.0039921282, 0.0137471431, 0.0559472193, 0.1423526351", \
                        "0.0040203499, 0.0050149524, 0.0057781576, 0.0060526129, 0.0056045626, 0.0053473772, 0.0074328187, 0.0468901285, 0.1389298938", \
                        "0.0049294018, 0.0063432409, 0.0077567222, 0.0086576245, 0.0081966483, 0.0075236456, 0.0079056743, 0.0358317911, 0.1259963403");
                }
            }
        }
    }
