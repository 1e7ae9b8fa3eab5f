    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_isobufsrc_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:ec5a32999f1658a44fbcccb702dfa541738ded80986d444d15a0c4c1846fedc9 */
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0034797039;
        cell_footprint : "sky130_fd_sc_hd__isobufsrc";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0007697253;
        }
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0012778285;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0017431626;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 0.0101280991;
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
            capacitance : 0.0009522893;
            rise_capacitance : 0.0010128365;
            fall_capacitance : 0.0008917420;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0018485044;
            rise_capacitance : 0.0019516960;
            fall_capacitance : 0.0017453128;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.0491254000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0823106579, 0.1088900339, 0.1869611829, 0.2726328490, 0.4231110731, 0.6891381365, 1.1606459713", \
                        "0.0928467511, 0.1191895857, 0.1971983557, 0.2830602378, 0.4337207012, 0.6998310596, 1.1714348154", \
                        "0.1053711161, 0.1313943279, 0.2092618946, 0.2953321530, 0.4463057762, 0.7127022839, 1.1843981711", \
                        "0.1266013630, 0.1523432669, 0.2300063905, 0.3161915656, 0.4674652481, 0.7341963886, 1.2061277410", \
                        "0.1568632657, 0.1825356017, 0.2599292159, 0.3460454433, 0.4974531460, 0.7644811437, 1.2367531539", \
                        "0.1981379465, 0.2235865500, 0.3007157647, 0.3868829497, 0.5381899369, 0.8053445623, 1.2778801794", \
                        "0.2515701744, 0.2773248472, 0.3537314253, 0.4395203707, 0.5909559681, 0.8581835592, 1.3308108323", \
                        "0.3128881343, 0.3412439390, 0.4173741092, 0.5024673474, 0.6533066503, 0.9204242107, 1.3933073554");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.1192633740, 0.1307790128, 0.1561247928, 0.1788809704, 0.2149535974, 0.2753513196, 0.3805234495", \
                        "0.1297396142, 0.1412398260, 0.1666047400, 0.1893720817, 0.2254553226, 0.2858594863, 0.3910303355", \
                        "0.1443473559, 0.1557979019, 0.1811300663, 0.2038952373, 0.2399688216, 0.3003696325, 0.4055414231", \
                        "0.1729420997, 0.1843403281, 0.2096482634, 0.2324368500, 0.2685378212, 0.3289458526, 0.4341081055", \
                        "0.2273830041, 0.2387065682, 0.2640407009, 0.2869284495, 0.3231240381, 0.3836064216, 0.4888270708", \
                        "0.3217938102, 0.3341380633, 0.3608351466, 0.3843184728, 0.4208959348, 0.4815334774, 0.5868117441", \
                        "0.4621870120, 0.4772800662, 0.5078811352, 0.5334654914, 0.5720276570, 0.6340938057, 0.7399549856", \
                        "0.6669484893, 0.6862380761, 0.7241038332, 0.7534996984, 0.7952025161, 0.8593238689, 0.9660226532");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0471605139, 0.0794797315, 0.1802712967, 0.2941548452, 0.4959625073, 0.8538423781, 1.4887148006", \
                        "0.0471608888, 0.0794798098, 0.1802695489, 0.2941550027, 0.4959609415, 0.8538401988, 1.4887144862", \
                        "0.0471611174, 0.0794760666, 0.1802706261, 0.2941552615, 0.4959605969, 0.8538392666, 1.4887152367", \
                        "0.0472612615, 0.0794760254, 0.1802700475, 0.2941560312, 0.4959606910, 0.8538403182, 1.4887152910", \
                        "0.0481669606, 0.0801816574, 0.1804612402, 0.2941553668, 0.4959599616, 0.8538390248, 1.4887172455", \
                        "0.0498827935, 0.0810128208, 0.1812685739, 0.2947901965, 0.4962117806, 0.8538387340, 1.4887142579", \
                        "0.0548055229, 0.0836722541, 0.1819404150, 0.2955399677, 0.4970535928, 0.8544219857, 1.4887654857", \
                        "0.0668551974, 0.0921968722, 0.1842749212, 0.2965411527, 0.4978506631, 0.8553945140, 1.4896253970");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0235475087, 0.0310052712, 0.0524261077, 0.0758174247, 0.1174932572, 0.1933593543, 0.3311372283", \
                        "0.0235493847, 0.0310059185, 0.0524162600, 0.0758116738, 0.1174877071, 0.1933603245, 0.3311732087", \
                        "0.0235523221, 0.0310200387, 0.0524239056, 0.0758153373, 0.1174994741, 0.1933522892, 0.3311652686", \
                        "0.0235848359, 0.0310798613, 0.0524803180, 0.0758442644, 0.1174943960, 0.1933568254, 0.3311732793", \
                        "0.0237774698, 0.0313158873, 0.0526499055, 0.0759422003, 0.1175495330, 0.1933729344, 0.3311405539", \
                        "0.0286268678, 0.0356310837, 0.0557227827, 0.0780768160, 0.1187051675, 0.1938318845, 0.3312773729", \
                        "0.0389305999, 0.0461140489, 0.0650522498, 0.0863551444, 0.1255446566, 0.1985615065, 0.3335392696", \
                        "0.0549240858, 0.0632983471, 0.0821969984, 0.1015327128, 0.1375485793, 0.2068212868, 0.3389087857");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0035677551, 0.0036916638, 0.0047021464, 0.0057704101, 0.0080450977, 0.0127245439, 0.0222028735", \
                        "0.0043988540, 0.0044644432, 0.0055612554, 0.0065129693, 0.0083955528, 0.0129158763, 0.0222881052", \
                        "0.0055706537, 0.0055524508, 0.0063846862, 0.0072871525, 0.0088067314, 0.0132535039, 0.0217378658", \
                        "0.0090256215, 0.0089997657, 0.0092023011, 0.0101700277, 0.0119330550, 0.0145147461, 0.0225760714", \
                        "0.0158936269, 0.0163160324, 0.0163143896, 0.0162868364, 0.0178843887, 0.0212611007, 0.0253195340", \
                        "0.0286513482, 0.0287503539, 0.0296519348, 0.0300289506, 0.0298040868, 0.0319597996, 0.0377636202", \
                        "0.0518843209, 0.0520054268, 0.0522653077, 0.0536569274, 0.0555435139, 0.0538275676, 0.0574772333", \
                        "0.0937511667, 0.0939906933, 0.0942424367, 0.0944930262, 0.0969473384, 0.1002617223, 0.0989702200");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0041808827, 0.0044527885, 0.0057309930, 0.0079568127, 0.0120131376, 0.0190647769, 0.0302505257", \
                        "0.0048136013, 0.0052476570, 0.0061058581, 0.0080758257, 0.0124136728, 0.0193709774, 0.0304599163", \
                        "0.0059180015, 0.0063715145, 0.0071155649, 0.0087706665, 0.0133310287, 0.0198225851, 0.0324163509", \
                        "0.0088119637, 0.0091145914, 0.0101531631, 0.0110309062, 0.0137098745, 0.0220944047, 0.0337480612", \
                        "0.0161208405, 0.0158357078, 0.0163896852, 0.0178099919, 0.0192091106, 0.0232520191, 0.0383951012", \
                        "0.0291337428, 0.0291827994, 0.0287373756, 0.0289487985, 0.0312137591, 0.0341607707, 0.0410145134", \
                        "0.0529938026, 0.0530713792, 0.0531337752, 0.0521913773, 0.0516347373, 0.0564212716, 0.0613391052", \
                        "0.0964310692, 0.0966191260, 0.0966920359, 0.0967029020, 0.0949128866, 0.0937617900, 0.1000667514");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0057475547, 0.0062618693, 0.0070567140, 0.0080084126, 0.0095205605, 0.0122626241, 0.0186210364", \
                        "0.0057552471, 0.0062650509, 0.0072143917, 0.0080061719, 0.0095167862, 0.0124990817, 0.0186074281", \
                        "0.0058942937, 0.0062603476, 0.0073365988, 0.0082975846, 0.0098170609, 0.0125725197, 0.0186620562", \
                        "0.0062338059, 0.0065925078, 0.0076477642, 0.0083930355, 0.0100625783, 0.0127641728, 0.0188067890", \
                        "0.0070437192, 0.0073803399, 0.0083835857, 0.0092592306, 0.0106498465, 0.0132318443, 0.0195681123", \
                        "0.0110309454, 0.0111305651, 0.0115271660, 0.0120426309, 0.0135902525, 0.0160667364, 0.0209353646", \
                        "0.0196253457, 0.0196580924, 0.0194121981, 0.0201709739, 0.0209925656, 0.0235308052, 0.0275796329", \
                        "0.0367502230, 0.0367634055, 0.0367650292, 0.0360709426, 0.0365170912, 0.0377769306, 0.0411337057");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0055638375, 0.0058123080, 0.0067912617, 0.0076779493, 0.0094941316, 0.0133261871, 0.0196594037", \
                        "0.0056156179, 0.0058593739, 0.0067059289, 0.0077061934, 0.0095078792, 0.0130523785, 0.0196398544", \
                        "0.0057534677, 0.0061012450, 0.0068262831, 0.0076762250, 0.0094215643, 0.0131214972, 0.0196837474", \
                        "0.0060671967, 0.0064110883, 0.0071090721, 0.0080820684, 0.0096466977, 0.0133007818, 0.0198058084", \
                        "0.0067699295, 0.0071016302, 0.0077407357, 0.0085236194, 0.0101675208, 0.0137297033, 0.0197219734", \
                        "0.0102027435, 0.0103158673, 0.0107212316, 0.0112638326, 0.0122632688, 0.0151620786, 0.0216875334", \
                        "0.0178357045, 0.0178758422, 0.0184420175, 0.0184937035, 0.0193727030, 0.0209978438, 0.0258328673", \
                        "0.0312860126, 0.0313210357, 0.0313848327, 0.0321485766, 0.0327333989, 0.0341734470, 0.0376417654");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0006066477, 0.0011672826, 0.0029431086, 0.0049666094, 0.0085625544, 0.0149460467, 0.0267401397", \
                        "0.0006066157, 0.0011672342, 0.0029432072, 0.0049668077, 0.0085622337, 0.0149461415, 0.0267403415", \
                        "0.0006066704, 0.0011671786, 0.0029432112, 0.0049665350, 0.0085625333, 0.0149457469, 0.0267400971", \
                        "0.0006114147, 0.0011620669, 0.0029433028, 0.0049666168, 0.0085623303, 0.0149456597, 0.0267405997", \
                        "0.0005894606, 0.0012083835, 0.0029911543, 0.0049639396, 0.0085622856, 0.0149462879, 0.0267396908", \
                        "0.0005272034, 0.0011231562, 0.0030032097, 0.0050570123, 0.0087104666, 0.0149457211, 0.0267403147", \
                        "0.0005171199, 0.0009932569, 0.0029241844, 0.0049768741, 0.0087187700, 0.0152088552, 0.0267341380", \
                        "0.0009967571, 0.0009653851, 0.0027434746, 0.0049398494, 0.0087212903, 0.0152180011, 0.0267387969");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0008108944, 0.0015424485, 0.0038840662, 0.0065513367, 0.0112876154, 0.0196934469, 0.0338145599", \
                        "0.0008110608, 0.0015426467, 0.0038843546, 0.0065515410, 0.0112878149, 0.0196941750, 0.0338147478", \
                        "0.0008118149, 0.0015430567, 0.0038843100, 0.0065515233, 0.0112880376, 0.0196929914, 0.0338134306", \
                        "0.0007343290, 0.0015375990, 0.0038845659, 0.0065516237, 0.0112877100, 0.0196934906, 0.0338146762", \
                        "0.0007983482, 0.0014312595, 0.0037546436, 0.0065493568, 0.0112875500, 0.0196937473, 0.0338139469", \
                        "0.0007135347, 0.0014949675, 0.0037639602, 0.0063644221, 0.0109868242, 0.0196929633, 0.0338141803", \
                        "0.0005411041, 0.0014025643, 0.0038607046, 0.0065581572, 0.0109966058, 0.0192031749, 0.0337848982", \
                        "0.0005951895, 0.0010768573, 0.0038219788, 0.0065195037, 0.0110272296, 0.0192157391, 0.0337783683");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0007722455, 0.0010442454, 0.0022202958, 0.0035903614, 0.0065128459, 0.0115917324, 0.0205791746", \
                        "0.0007725379, 0.0010444104, 0.0022205942, 0.0035887466, 0.0065120127, 0.0115923376, 0.0205722113", \
                        "0.0007714686, 0.0010432905, 0.0022198382, 0.0035906181, 0.0065143039, 0.0115931792, 0.0205786004", \
                        "0.0007659377, 0.0010368603, 0.0022182575, 0.0035885725, 0.0065135295, 0.0115936661, 0.0205742511", \
                        "0.0006728678, 0.0009624817, 0.0021928556, 0.0035761917, 0.0065039706, 0.0115879382, 0.0205782528", \
                        "0.0001402348, 0.0002792977, 0.0016112084, 0.0032472504, 0.0061067163, 0.0114630900, 0.0205357235", \
                        "0.0004917009, 0.0003357468, 0.0008711413, 0.0025004084, 0.0056356957, 0.0109989436, 0.0202203548", \
                        "0.0013079547, 0.0013541376, 0.0010172273, 0.0012572381, 0.0042103057, 0.0099630294, 0.0198615363");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0008314490, 0.0011625271, 0.0023806361, 0.0040143633, 0.0067248318, 0.0119779393, 0.0212555215", \
                        "0.0008315279, 0.0011626294, 0.0023814962, 0.0040138815, 0.0067237875, 0.0119779939, 0.0212531898", \
                        "0.0008303768, 0.0011608923, 0.0023810625, 0.0040143819, 0.0067248921, 0.0119790668, 0.0212564917", \
                        "0.0008250536, 0.0011545360, 0.0023794749, 0.0040129921, 0.0067247147, 0.0119758070, 0.0212543009", \
                        "0.0007820990, 0.0011343001, 0.0023605702, 0.0040020101, 0.0067176428, 0.0119726258, 0.0212548344", \
                        "0.0001515436, 0.0005354397, 0.0019933151, 0.0035707007, 0.0066289928, 0.0118778323, 0.0212253063", \
                        "0.0004780858, 0.0004144263, 0.0014337448, 0.0032697364, 0.0062261807, 0.0114774213, 0.0209589502", \
                        "0.0007933093, 0.0009112618, 0.0005156978, 0.0020260273, 0.0053284181, 0.0110003245, 0.0206874343");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0673264580, 0.0932082877, 0.1700024182, 0.2552927631, 0.4056742770, 0.6717720687, 1.1433924989", \
                        "0.0772251793, 0.1028533037, 0.1803295391, 0.2662503551, 0.4172195503, 0.6837670140, 1.1557002695", \
                        "0.0902608878, 0.1155758027, 0.1928237833, 0.2789495479, 0.4302864998, 0.6972225946, 1.1694700448", \
                        "0.1135036165, 0.1388153094, 0.2156044257, 0.3016286934, 0.4531346908, 0.7204307427, 1.1930716735", \
                        "0.1490504545, 0.1797348845, 0.2581305588, 0.3439153601, 0.4952913873, 0.7627260029, 1.2357083243", \
                        "0.2026820803, 0.2419535582, 0.3358329752, 0.4234558409, 0.5747322269, 0.8420905645, 1.3152275625", \
                        "0.2792844053, 0.3354828916, 0.4576827143, 0.5641374202, 0.7237339633, 0.9913526357, 1.4645795758", \
                        "0.3855736201, 0.4688798516, 0.6422986979, 0.7817606551, 0.9796957863, 1.2704423452, 1.7446503392");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0200574715, 0.0263541922, 0.0442389897, 0.0635952990, 0.0973450826, 0.1567284753, 0.2617103878", \
                        "0.0306757670, 0.0367530468, 0.0546451875, 0.0740322955, 0.1078105234, 0.1672139942, 0.2722076460", \
                        "0.0423566095, 0.0497276925, 0.0676306003, 0.0870139576, 0.1208058747, 0.1802217194, 0.2852282427", \
                        "0.0578262305, 0.0681699873, 0.0915990644, 0.1115368697, 0.1452807250, 0.2046863062, 0.3096791909", \
                        "0.0776813984, 0.0923443347, 0.1256611378, 0.1533762234, 0.1914095182, 0.2506720574, 0.3555971976", \
                        "0.1015702505, 0.1225455659, 0.1703713087, 0.2100327542, 0.2640362272, 0.3364310610, 0.4418378177", \
                        "0.1264813130, 0.1568700273, 0.2261978274, 0.2834796270, 0.3610245097, 0.4640546062, 0.5998848153", \
                        "0.1436117199, 0.1880253197, 0.2894722005, 0.3729668528, 0.4854060685, 0.6336473252, 0.8272225726");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0472504134, 0.0795075518, 0.1802700857, 0.2941551791, 0.4959622336, 0.8538413186, 1.4887158409", \
                        "0.0472978378, 0.0795156528, 0.1802699201, 0.2941544136, 0.4959617997, 0.8538357321, 1.4887175656", \
                        "0.0474514778, 0.0795488266, 0.1802703285, 0.2941546198, 0.4959622763, 0.8538408253, 1.4887158008", \
                        "0.0505229009, 0.0803824725, 0.1802783933, 0.2941547653, 0.4959607393, 0.8538369799, 1.4887175649", \
                        "0.0633879539, 0.0903334464, 0.1824784126, 0.2941861742, 0.4959600426, 0.8538404808, 1.4887176044", \
                        "0.0854103147, 0.1154160240, 0.2001468395, 0.3028021181, 0.4965717416, 0.8538383662, 1.4887184734", \
                        "0.1277034501, 0.1606893762, 0.2501804154, 0.3427958572, 0.5188731228, 0.8575295715, 1.4887198739", \
                        "0.2006869085, 0.2407092066, 0.3413843801, 0.4402296425, 0.6036553742, 0.9069715462, 1.5000037374");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0145102877, 0.0216535531, 0.0435781031, 0.0684067326, 0.1125952282, 0.1911766159, 0.3308213763", \
                        "0.0149488070, 0.0215330032, 0.0434430200, 0.0683637203, 0.1125742187, 0.1911731380, 0.3308209066", \
                        "0.0199587300, 0.0253431476, 0.0442885648, 0.0682420463, 0.1125539056, 0.1911925384, 0.3307921587", \
                        "0.0284721808, 0.0357340970, 0.0526429859, 0.0728384997, 0.1132934210, 0.1911750995, 0.3308192028", \
                        "0.0419519980, 0.0519989106, 0.0742481139, 0.0930387148, 0.1260181959, 0.1947541126, 0.3308054419", \
                        "0.0633631985, 0.0776824212, 0.1083124518, 0.1334232349, 0.1683242093, 0.2237349292, 0.3413065484", \
                        "0.0975339712, 0.1184809538, 0.1617565650, 0.1960785058, 0.2427806094, 0.3067490753, 0.4024157235", \
                        "0.1517599385, 0.1832808209, 0.2462361234, 0.2943699255, 0.3582640325, 0.4439621693, 0.5604328236");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0009973664, 0.0014492102, 0.0029920420, 0.0046682192, 0.0076343034, 0.0128893095, 0.0222102042", \
                        "0.0010531288, 0.0015015974, 0.0029693707, 0.0047049229, 0.0076806179, 0.0129446011, 0.0222722029", \
                        "0.0012627060, 0.0016492408, 0.0031237339, 0.0047242635, 0.0077824594, 0.0130507715, 0.0223830837", \
                        "0.0016992001, 0.0020520840, 0.0034126901, 0.0051917360, 0.0079709426, 0.0134697362, 0.0229688962", \
                        "0.0029853578, 0.0030829531, 0.0040754457, 0.0055305012, 0.0086341195, 0.0135507269, 0.0232676990", \
                        "0.0051007374, 0.0053679589, 0.0057442991, 0.0066611808, 0.0094833621, 0.0147452810, 0.0238550487", \
                        "0.0091443958, 0.0092336558, 0.0097243604, 0.0104668277, 0.0114917283, 0.0167083890, 0.0256466716", \
                        "0.0164920264, 0.0172051420, 0.0169328701, 0.0173483320, 0.0189783430, 0.0207339019, 0.0293641340");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0013993694, 0.0021280361, 0.0040110631, 0.0062270357, 0.0101400972, 0.0170638708, 0.0293401730", \
                        "0.0013897702, 0.0020801906, 0.0041176177, 0.0062473774, 0.0101744723, 0.0171127178, 0.0293996145", \
                        "0.0014439549, 0.0021541005, 0.0041121688, 0.0064921673, 0.0102649945, 0.0172098211, 0.0295040337", \
                        "0.0018193033, 0.0023152776, 0.0042407281, 0.0062375696, 0.0104374539, 0.0169767331, 0.0289905414", \
                        "0.0032157856, 0.0034279293, 0.0045807046, 0.0068076929, 0.0103068572, 0.0176710531, 0.0292511246", \
                        "0.0060635434, 0.0058334919, 0.0063835687, 0.0077559743, 0.0111514616, 0.0175375165, 0.0297956917", \
                        "0.0109508701, 0.0110341202, 0.0109938567, 0.0112215284, 0.0133643019, 0.0188185781, 0.0304324852", \
                        "0.0196097511, 0.0189428448, 0.0202210625, 0.0205549924, 0.0204492763, 0.0231122169, 0.0330240347");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0011076124, 0.0014148752, 0.0023272390, 0.0033402635, 0.0051271470, 0.0082897267, 0.0138945179", \
                        "0.0013444007, 0.0017105394, 0.0026695342, 0.0036890516, 0.0054792265, 0.0086437001, 0.0142497646", \
                        "0.0024054934, 0.0024354192, 0.0030778068, 0.0041196804, 0.0059168131, 0.0090848634, 0.0146926150", \
                        "0.0043323742, 0.0043805281, 0.0044931467, 0.0049027755, 0.0067313778, 0.0099093413, 0.0155227392", \
                        "0.0078494687, 0.0079349307, 0.0081130654, 0.0082564075, 0.0085226091, 0.0114407679, 0.0170702047", \
                        "0.0145044735, 0.0144094489, 0.0147379747, 0.0149683912, 0.0152640386, 0.0156687372, 0.0199404534", \
                        "0.0261453851, 0.0265654986, 0.0267873339, 0.0272327571, 0.0277347492, 0.0283249930, 0.0290738462", \
                        "0.0466545042, 0.0476423089, 0.0493763152, 0.0494606855, 0.0504829479, 0.0515273742, 0.0526896690");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0012894937, 0.0016426921, 0.0026993233, 0.0038753171, 0.0059510360, 0.0096255272, 0.0161372990", \
                        "0.0015275558, 0.0019640035, 0.0030647089, 0.0042471916, 0.0063263856, 0.0100028628, 0.0165161136", \
                        "0.0026037891, 0.0026304955, 0.0035043964, 0.0047078340, 0.0067939724, 0.0104742190, 0.0169896534", \
                        "0.0046844178, 0.0047330641, 0.0048510415, 0.0055482641, 0.0076655355, 0.0113558554, 0.0178769699", \
                        "0.0084848161, 0.0085700618, 0.0087539137, 0.0089072311, 0.0093916733, 0.0129946479, 0.0195322970", \
                        "0.0150774127, 0.0155734685, 0.0159043046, 0.0161443097, 0.0164597635, 0.0169580744, 0.0226037471", \
                        "0.0272522579, 0.0276430891, 0.0289424590, 0.0293891193, 0.0299070801, 0.0305344404, 0.0313487832", \
                        "0.0487964559, 0.0497428071, 0.0513819201, 0.0534745773, 0.0544912871, 0.0555657819, 0.0567955904");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0006220719, 0.0011677392, 0.0029431880, 0.0049665392, 0.0085625709, 0.0149456210, 0.0267398065", \
                        "0.0006199040, 0.0011667967, 0.0029432040, 0.0049667966, 0.0085623647, 0.0149462083, 0.0267396152", \
                        "0.0005944720, 0.0011626448, 0.0029430439, 0.0049665836, 0.0085623759, 0.0149456072, 0.0267406338", \
                        "0.0003766260, 0.0010189967, 0.0029407858, 0.0049668121, 0.0085620512, 0.0149460492, 0.0267397299", \
                        "0.0002957828, 0.0007159495, 0.0026618030, 0.0049537764, 0.0085621480, 0.0149457730, 0.0267401444", \
                        "0.0003045497, 0.0005419673, 0.0021290174, 0.0043397742, 0.0083239878, 0.0149453615, 0.0267403940", \
                        "0.0008046441, 0.0001982211, 0.0015868114, 0.0032985365, 0.0072338095, 0.0143116740, 0.0267396016", \
                        "0.0033364003, 0.0028252389, 0.0016815161, 0.0026535188, 0.0055413812, 0.0122500471, 0.0248224212");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0007903053, 0.0015418844, 0.0038842852, 0.0065512877, 0.0112883798, 0.0196929950, 0.0338133374", \
                        "0.0007888570, 0.0015413441, 0.0038842892, 0.0065513856, 0.0112878406, 0.0196938472, 0.0338133883", \
                        "0.0007908858, 0.0015374421, 0.0038842380, 0.0065513204, 0.0112879166, 0.0196932365, 0.0338143351", \
                        "0.0005218360, 0.0014310690, 0.0038823078, 0.0065516289, 0.0112876093, 0.0196937737, 0.0338135948", \
                        "0.0003650694, 0.0010945495, 0.0035558522, 0.0065395257, 0.0112874820, 0.0196936582, 0.0338137147", \
                        "0.0003301914, 0.0006728529, 0.0029389706, 0.0058213227, 0.0110268393, 0.0196928031, 0.0338142721", \
                        "0.0006087535, 0.0001854302, 0.0021313223, 0.0045910979, 0.0097329343, 0.0189655467, 0.0338133378", \
                        "0.0025511721, 0.0018692971, 0.0014044456, 0.0033450829, 0.0070653054, 0.0165174935, 0.0329242241");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0007948357, 0.0011212198, 0.0022456074, 0.0035490610, 0.0058759439, 0.0100177654, 0.0173556821", \
                        "0.0003978402, 0.0009022450, 0.0022735572, 0.0035585920, 0.0058789300, 0.0100173671, 0.0173543478", \
                        "0.0001527014, 0.0002463727, 0.0017595750, 0.0034376478, 0.0058856355, 0.0100157452, 0.0173601530", \
                        "0.0002062263, 0.0002323191, 0.0006116228, 0.0022823670, 0.0052440458, 0.0100205837, 0.0173566237", \
                        "0.0003134235, 0.0003298373, 0.0004068103, 0.0005559092, 0.0031308139, 0.0083495725, 0.0173112178", \
                        "0.0005860814, 0.0005494376, 0.0005910870, 0.0007309027, 0.0009842671, 0.0043857908, 0.0136681970", \
                        "0.0012004199, 0.0011321493, 0.0011102280, 0.0011492969, 0.0013319489, 0.0017312292, 0.0064120895", \
                        "0.0028380398, 0.0028835450, 0.0026682629, 0.0024806640, 0.0023898037, 0.0025545114, 0.0031914381");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015741800, 0.0049560800, 0.0087938700, 0.0156035000, 0.0276862000, 0.0491254000");
                    values ("0.0008870321, 0.0013035049, 0.0026123340, 0.0041294812, 0.0068374020, 0.0116546899, 0.0201916851", \
                        "0.0005401609, 0.0011205095, 0.0026399442, 0.0041392550, 0.0068408929, 0.0116555689, 0.0201908312", \
                        "0.0001400047, 0.0004314889, 0.0021669747, 0.0040939157, 0.0068478083, 0.0116533776, 0.0201950139", \
                        "0.0002045361, 0.0002012712, 0.0009503361, 0.0028735689, 0.0063191294, 0.0116585724, 0.0201877573", \
                        "0.0003035248, 0.0002825886, 0.0003975973, 0.0008322552, 0.0040365336, 0.0101138234, 0.0201758958", \
                        "0.0004944031, 0.0004802950, 0.0005678637, 0.0007141373, 0.0010359872, 0.0060409614, 0.0166327628", \
                        "0.0011346322, 0.0010911335, 0.0010242920, 0.0011243743, 0.0013922108, 0.0019066380, 0.0090806001", \
                        "0.0028101278, 0.0026617191, 0.0022948856, 0.0021441891, 0.0022039355, 0.0026359674, 0.0034939962");
                }
            }
        }
    }
