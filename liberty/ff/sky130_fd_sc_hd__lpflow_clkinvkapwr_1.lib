    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:35a150ba374167877a8adbadf6433fb22cd7da08081ab9f261b34753b769f091 */
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0087917093;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0175575933;
        }
        leakage_power () {
            when : "!A";
            value : 0.0000258253;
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
            capacitance : 0.0024803430;
            rise_capacitance : 0.0024900168;
            fall_capacitance : 0.0024706693;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.2755520000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0111624680, 0.0136953731, 0.0190213784, 0.0235822608, 0.0302247642, 0.0399562682, 0.0542856779, 0.0754627714, 0.1068110611, 0.1532812913, 0.2221826668, 0.3243921421, 0.4759967935, 1.0346222348", \
                        "0.0187998810, 0.0226122881, 0.0290634698, 0.0335287780, 0.0401180004, 0.0498622252, 0.0642434214, 0.0854878419, 0.1169067018, 0.1634330751, 0.2323826036, 0.3346221337, 0.4862692833, 1.0449405842", \
                        "0.0247800933, 0.0299900566, 0.0387057847, 0.0448652891, 0.0526038952, 0.0623849769, 0.0766932753, 0.0979090427, 0.1293297961, 0.1758773862, 0.2448505967, 0.3471234657, 0.4987761612, 1.0574785414", \
                        "0.0332382903, 0.0403254824, 0.0523018491, 0.0607392483, 0.0712370377, 0.0842444846, 0.1003944417, 0.1215175078, 0.1528410689, 0.1993327026, 0.2682953613, 0.3705657331, 0.5222488373, 1.0809576069", \
                        "0.0458804405, 0.0552170017, 0.0713774901, 0.0829486366, 0.0974001447, 0.1152440971, 0.1371584251, 0.1640945641, 0.1974169622, 0.2436692839, 0.3124725641, 0.4146348861, 0.5662646033, 1.1249478120", \
                        "0.0546619650, 0.0652865868, 0.0838449043, 0.0972703829, 0.1141608694, 0.1351035143, 0.1608125360, 0.1922741255, 0.2308848605, 0.2789884775, 0.3475962266, 0.4496363567, 0.6011546555, 1.1597571501", \
                        "0.0657898332, 0.0778445669, 0.0990388309, 0.1144944437, 0.1340981174, 0.1585824636, 0.1887639404, 0.2256615269, 0.2707182456, 0.3259863832, 0.3959030647, 0.4976888198, 0.6490484794, 1.2074261017", \
                        "0.0800301237, 0.0936618262, 0.1177791706, 0.1354665223, 0.1580459314, 0.1864829066, 0.2217946478, 0.2651188019, 0.3179370572, 0.3823645980, 0.4614152582, 0.5637336779, 0.7147774559, 1.2728006289", \
                        "0.0984440177, 0.1137863688, 0.1411502700, 0.1613148386, 0.1871673157, 0.2199499733, 0.2610026059, 0.3117307858, 0.3737478409, 0.4492234162, 0.5412449004, 0.6542928671, 0.8050485088, 1.3623895578", \
                        "0.1096591872, 0.1258907292, 0.1550061586, 0.1765132311, 0.2041352692, 0.2392499483, 0.2833923992, 0.3381655293, 0.4053317064, 0.4871068652, 0.5866168664, 0.7083655596, 0.8621738553, 1.4189856117", \
                        "0.1225200669, 0.1396508116, 0.1705898890, 0.1935130543, 0.2230010380, 0.2605662899, 0.3079450418, 0.3669983307, 0.4396801907, 0.5282820222, 0.6360080792, 0.7673710727, 0.9291224134, 1.4852656666", \
                        "0.1373088619, 0.1553367991, 0.1881684432, 0.2125865660, 0.2440450902, 0.2841965761, 0.3349726080, 0.3985057917, 0.4770358440, 0.5730304758, 0.6897136444, 0.8316953968, 1.0056274127, 1.5629368117", \
                        "0.1543572964, 0.1732704603, 0.2080504369, 0.2340315255, 0.2675739542, 0.3104468772, 0.3647909440, 0.4330332786, 0.5177548748, 0.6216628527, 0.7481006205, 0.9017211014, 1.0892426516, 1.6539464457");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0108757365, 0.0134169362, 0.0186629313, 0.0230878251, 0.0294725199, 0.0387672000, 0.0524054554, 0.0725196007, 0.1022751735, 0.1463560914, 0.2117169540, 0.3086510050, 0.4524550120, 0.9822740786", \
                        "0.0151539533, 0.0189827879, 0.0256226259, 0.0303486915, 0.0367667712, 0.0461648672, 0.0599342794, 0.0801790181, 0.1100506480, 0.1542196923, 0.2196421953, 0.3166239276, 0.4604546310, 0.9903150851", \
                        "0.0169184167, 0.0220971242, 0.0310632346, 0.0375231678, 0.0456603952, 0.0557870047, 0.0695067099, 0.0897617468, 0.1196658559, 0.1638845988, 0.2293582008, 0.3263822553, 0.4702354293, 1.0001372197", \
                        "0.0171022546, 0.0241066111, 0.0362666360, 0.0450269787, 0.0560789592, 0.0698871088, 0.0870122386, 0.1082243882, 0.1380213065, 0.1822021883, 0.2476688460, 0.3447118166, 0.4885922415, 1.0185227602", \
                        "0.0139245392, 0.0231431821, 0.0393643825, 0.0511827157, 0.0661589064, 0.0849156075, 0.1082165821, 0.1369946231, 0.1724084932, 0.2171349790, 0.2823836175, 0.3793012663, 0.5231177253, 1.0530070425", \
                        "0.0101250509, 0.0206444753, 0.0391949771, 0.0528001775, 0.0701397532, 0.0919457349, 0.1190965134, 0.1526626006, 0.1939795480, 0.2447139456, 0.3101793843, 0.4068814804, 0.5505579036, 1.0803175442", \
                        "0.0040074820, 0.0159953688, 0.0371368472, 0.0526929592, 0.0726306652, 0.0978712573, 0.1294347807, 0.1685518426, 0.2167480231, 0.2759404782, 0.3485152849, 0.4449281412, 0.5883326105, 1.1177853662", \
                        "-0.0053591068, 0.0082669650, 0.0323280805, 0.0500443531, 0.0728284029, 0.1018463698, 0.1383824433, 0.1838661416, 0.2400425400, 0.3090931916, 0.3937431685, 0.4975342293, 0.6403882586, 1.1692398214", \
                        "-0.0192446247, -0.0038260236, 0.0235178257, 0.0436700072, 0.0696129876, 0.1027675910, 0.1447856742, 0.1974636087, 0.2628102770, 0.3432995625, 0.4420461375, 0.5629994381, 0.7122749120, 1.2399273572", \
                        "-0.0283951231, -0.0120362524, 0.0170883455, 0.0385796789, 0.0662409918, 0.1016279690, 0.1465844798, 0.2031366226, 0.2735231519, 0.3603744884, 0.4670252367, 0.5976538939, 0.7575897197, 1.2846872177", \
                        "-0.0393570335, -0.0220402338, 0.0089551520, 0.0318602721, 0.0613590161, 0.0991091463, 0.1471344474, 0.2077567251, 0.2834743941, 0.3771410851, 0.4922881428, 0.6333976529, 0.8060933963, 1.3372105302", \
                        "-0.0524392702, -0.0341535206, -0.0012075102, 0.0231978981, 0.0546541380, 0.0949016736, 0.1461697473, 0.2110520299, 0.2923811916, 0.3933224996, 0.5175992708, 0.6699680046, 0.8564824568, 1.3988757803", \
                        "-0.0679892369, -0.0487389207, -0.0137809970, 0.0122144844, 0.0457374232, 0.0886578254, 0.1433405522, 0.2126857791, 0.2999161757, 0.4085394667, 0.5426012001, 0.7071566203, 0.9085689862, 1.4713327208");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0062515311, 0.0094579730, 0.0165164297, 0.0227673240, 0.0320363405, 0.0457806694, 0.0661713970, 0.0964189703, 0.1412842018, 0.2078664837, 0.3066130815, 0.4531704392, 0.6705191335, 1.4715386647", \
                        "0.0115730958, 0.0143432788, 0.0191056773, 0.0242309569, 0.0325418102, 0.0457820911, 0.0661714803, 0.0964178372, 0.1412894823, 0.2078661333, 0.3066340849, 0.4531692081, 0.6705766593, 1.4715638050", \
                        "0.0161167861, 0.0196636721, 0.0259735151, 0.0303117217, 0.0370889993, 0.0485108094, 0.0670378143, 0.0964179656, 0.1412876183, 0.2078652361, 0.3066256545, 0.4531714196, 0.6705622638, 1.4715950433", \
                        "0.0231955414, 0.0280271879, 0.0361572634, 0.0420069214, 0.0495839346, 0.0592504991, 0.0747414843, 0.1005826761, 0.1422529207, 0.2078576119, 0.3066349252, 0.4531525096, 0.6705662808, 1.4715941833", \
                        "0.0338593201, 0.0403954454, 0.0516486342, 0.0595650459, 0.0694139384, 0.0817738985, 0.0975981162, 0.1189433053, 0.1545778853, 0.2133045773, 0.3072223253, 0.4531396340, 0.6705710000, 1.4715894136", \
                        "0.0413954546, 0.0487864086, 0.0618980056, 0.0712512342, 0.0828326019, 0.0971273777, 0.1149612698, 0.1378072426, 0.1698733541, 0.2239274887, 0.3124806113, 0.4534231527, 0.6705763109, 1.4715738913", \
                        "0.0511788209, 0.0593874782, 0.0743842128, 0.0853425621, 0.0990410793, 0.1158509361, 0.1364630041, 0.1621541582, 0.1950656046, 0.2437441849, 0.3256680029, 0.4590584775, 0.6705624900, 1.4715939699", \
                        "0.0640528251, 0.0730278800, 0.0898914362, 0.1025231260, 0.1185761428, 0.1384377719, 0.1626864505, 0.1923043891, 0.2292344450, 0.2769408382, 0.3511043091, 0.4752074247, 0.6761210524, 1.4715686286", \
                        "0.0812186505, 0.0908689464, 0.1095390502, 0.1238226797, 0.1423506616, 0.1656734743, 0.1943318579, 0.2291137770, 0.2715934036, 0.3247691154, 0.3946791510, 0.5076862661, 0.6953755271, 1.4715862594", \
                        "0.0919141803, 0.1018326219, 0.1213713101, 0.1364859331, 0.1562412703, 0.1813874756, 0.2125186995, 0.2503238891, 0.2962369402, 0.3529353696, 0.4252527145, 0.5324163574, 0.7126261843, 1.4716217965", \
                        "0.1043606784, 0.1145012900, 0.1348640006, 0.1507984037, 0.1717890434, 0.1987523013, 0.2324468282, 0.2735883277, 0.3233395456, 0.3842252585, 0.4607079610, 0.5644713530, 0.7364221589, 1.4746891118", \
                        "0.1188961169, 0.1291689607, 0.1503042175, 0.1670395194, 0.1892573355, 0.2180511070, 0.2544204366, 0.2990999883, 0.3532040655, 0.4188479120, 0.5001743762, 0.6051101447, 0.7683998347, 1.4835897289", \
                        "0.1358853954, 0.1462020219, 0.1680088331, 0.1855414981, 0.2089782693, 0.2396055037, 0.2786699764, 0.3270976554, 0.3859506509, 0.4570523214, 0.5441948474, 0.6542508553, 0.8101330475, 1.4999216215");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0051132502, 0.0079010960, 0.0140444060, 0.0194902977, 0.0275730852, 0.0395701025, 0.0573603564, 0.0837682641, 0.1229318175, 0.1810563688, 0.2672642531, 0.3952042235, 0.5849443965, 1.2842107881", \
                        "0.0095343435, 0.0122695288, 0.0169512363, 0.0212806536, 0.0283604737, 0.0396711605, 0.0573653395, 0.0837682569, 0.1229313503, 0.1810504791, 0.2672709583, 0.3951998138, 0.5849895298, 1.2842100967", \
                        "0.0139417939, 0.0176120876, 0.0238480045, 0.0283550787, 0.0341605001, 0.0435584967, 0.0590864212, 0.0839915123, 0.1229290102, 0.1810561478, 0.2672537266, 0.3951861104, 0.5849927813, 1.2842248549", \
                        "0.0203982429, 0.0255321132, 0.0340635412, 0.0400820665, 0.0476438351, 0.0571876847, 0.0698379591, 0.0908985786, 0.1256100045, 0.1812000935, 0.2672723329, 0.3951659318, 0.5849972984, 1.2842008735", \
                        "0.0301611238, 0.0370134165, 0.0487707204, 0.0570882449, 0.0674266602, 0.0802119143, 0.0960736481, 0.1159260860, 0.1442170852, 0.1920837840, 0.2703953622, 0.3951773903, 0.5849611580, 1.2842223170", \
                        "0.0372313071, 0.0449097454, 0.0584062436, 0.0681327404, 0.0802929015, 0.0953030688, 0.1137721638, 0.1366018190, 0.1651253312, 0.2080125367, 0.2803648560, 0.3981784029, 0.5849949524, 1.2841773883", \
                        "0.0465350982, 0.0550304944, 0.0702480259, 0.0814518765, 0.0956555452, 0.1132959143, 0.1349534993, 0.1615381712, 0.1943327631, 0.2356511084, 0.3008809351, 0.4102404005, 0.5874779785, 1.2842042594", \
                        "0.0588927058, 0.0681964487, 0.0851377452, 0.0978203973, 0.1141650436, 0.1347554453, 0.1602092084, 0.1913474655, 0.2294665813, 0.2764980235, 0.3370442097, 0.4362916920, 0.6016112384, 1.2842035867", \
                        "0.0754578126, 0.0855068108, 0.1042155368, 0.1183918550, 0.1368758005, 0.1605916511, 0.1903114762, 0.2268874160, 0.2715220438, 0.3260804205, 0.3934667987, 0.4834081998, 0.6343464033, 1.2848152205", \
                        "0.0858192412, 0.0961801290, 0.1157765437, 0.1307049588, 0.1502914827, 0.1755721970, 0.2075377979, 0.2471295329, 0.2955014397, 0.3544476328, 0.4268457107, 0.5176780372, 0.6605603990, 1.2898357987", \
                        "0.0979163623, 0.1085140637, 0.1289757791, 0.1446878753, 0.1653645449, 0.1922284996, 0.2264953456, 0.2692445869, 0.3216294915, 0.3854738468, 0.4634948873, 0.5600387156, 0.6953515862, 1.3014574570", \
                        "0.1120711018, 0.1228224509, 0.1440920865, 0.1606080197, 0.1823996866, 0.2108546952, 0.2474304333, 0.2934533130, 0.3501968474, 0.4193678119, 0.5036423975, 0.6072681414, 0.7402471599, 1.3212441148", \
                        "0.1286706429, 0.1394631989, 0.1614748447, 0.1787629400, 0.2017134836, 0.2317889472, 0.2706841938, 0.3200596662, 0.3813879079, 0.4563354812, 0.5474711021, 0.6590358423, 0.7971864585, 1.3510451504");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0001213222, 0.0001607429, 0.0002453194, 0.0003257014, 0.0004573572, 0.0006156882, 0.0008444910, 0.0012003277, 0.0017254703, 0.0025026536, 0.0036542681, 0.0054759427, 0.0080651697, 0.0175967197", \
                        "0.0003354812, 0.0003468814, 0.0003711240, 0.0004114991, 0.0005274562, 0.0006986565, 0.0009515364, 0.0012958589, 0.0018345953, 0.0026314402, 0.0038092220, 0.0055548252, 0.0081427928, 0.0176759040", \
                        "0.0006481366, 0.0006090501, 0.0006257346, 0.0006446475, 0.0006949364, 0.0007972321, 0.0010486864, 0.0013898713, 0.0019288144, 0.0027258596, 0.0039058293, 0.0056530865, 0.0082420120, 0.0177767239", \
                        "0.0013553732, 0.0012827187, 0.0011802036, 0.0011533086, 0.0011555917, 0.0011883757, 0.0012834863, 0.0015780404, 0.0021142532, 0.0029099974, 0.0040898959, 0.0058379214, 0.0084281229, 0.0179643222", \
                        "0.0034317983, 0.0028854077, 0.0025523437, 0.0023905698, 0.0022987203, 0.0022296599, 0.0021409277, 0.0023052841, 0.0024312059, 0.0032008808, 0.0044447650, 0.0061898939, 0.0087797005, 0.0183158305", \
                        "0.0054947505, 0.0045915707, 0.0037266099, 0.0035332783, 0.0032855974, 0.0031507358, 0.0030580824, 0.0029434499, 0.0031826322, 0.0034901359, 0.0046325600, 0.0064740056, 0.0090598789, 0.0185947136", \
                        "0.0083017212, 0.0072017427, 0.0057018842, 0.0051447050, 0.0048415246, 0.0044871110, 0.0043045079, 0.0041886431, 0.0040481716, 0.0043991136, 0.0050290140, 0.0067240449, 0.0092514918, 0.0189799909", \
                        "0.0123090133, 0.0110946427, 0.0089747306, 0.0078456634, 0.0070257982, 0.0065838353, 0.0061005791, 0.0058688470, 0.0057352368, 0.0055706353, 0.0059604181, 0.0072645570, 0.0097811684, 0.0195094903", \
                        "0.0183302713, 0.0164780235, 0.0141924213, 0.0123126000, 0.0106866277, 0.0095187712, 0.0089053141, 0.0084493378, 0.0079932427, 0.0075319464, 0.0076728035, 0.0082630230, 0.0105188671, 0.0198153315", \
                        "0.0220468757, 0.0199658820, 0.0174102146, 0.0154939664, 0.0135130580, 0.0118270405, 0.0107564391, 0.0100317807, 0.0095312640, 0.0092161327, 0.0088720750, 0.0094177033, 0.0109928118, 0.0202699749", \
                        "0.0269922213, 0.0241115051, 0.0212688340, 0.0194324417, 0.0170548080, 0.0144470807, 0.0128239765, 0.0120045982, 0.0111993212, 0.0106555363, 0.0103213207, 0.0105795882, 0.0115794103, 0.0208030816", \
                        "0.0323032572, 0.0296063367, 0.0258820271, 0.0238206726, 0.0210651780, 0.0182597451, 0.0159120758, 0.0144646617, 0.0138306952, 0.0129397785, 0.0125929305, 0.0122012670, 0.0133176905, 0.0214333494", \
                        "0.0385778065, 0.0355519313, 0.0313833329, 0.0290835961, 0.0264164424, 0.0230430244, 0.0194228530, 0.0172109580, 0.0161523650, 0.0151585522, 0.0145163195, 0.0141530337, 0.0146069985, 0.0221770353");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0001370272, 0.0001799937, 0.0002581411, 0.0003243355, 0.0004160392, 0.0005802818, 0.0008271385, 0.0011745303, 0.0016886607, 0.0024491339, 0.0035773107, 0.0051506928, 0.0075849043, 0.0165555958", \
                        "0.0002891582, 0.0003051023, 0.0003213991, 0.0003732179, 0.0004785785, 0.0006329120, 0.0008606566, 0.0012190927, 0.0017255172, 0.0024735109, 0.0035825053, 0.0052252801, 0.0076604419, 0.0166315958", \
                        "0.0005891286, 0.0005648871, 0.0005619647, 0.0005850352, 0.0006113982, 0.0007136747, 0.0009426252, 0.0013036914, 0.0018109594, 0.0025611856, 0.0036713217, 0.0053141293, 0.0077522416, 0.0167219835", \
                        "0.0017271722, 0.0013243476, 0.0011088952, 0.0010740992, 0.0010788468, 0.0011186805, 0.0011659821, 0.0014665746, 0.0019746376, 0.0027257758, 0.0038368261, 0.0054820119, 0.0079190790, 0.0168943155", \
                        "0.0042934899, 0.0037407981, 0.0026890184, 0.0023307331, 0.0020877971, 0.0019998690, 0.0020836134, 0.0020862615, 0.0023355245, 0.0030970047, 0.0041506302, 0.0057977592, 0.0082371147, 0.0172160577", \
                        "0.0062813540, 0.0057350741, 0.0045758006, 0.0037305659, 0.0032057896, 0.0028619044, 0.0027438994, 0.0028682169, 0.0028830636, 0.0033571159, 0.0044858267, 0.0060477543, 0.0084898731, 0.0174704129", \
                        "0.0093702494, 0.0085762792, 0.0073952858, 0.0063170640, 0.0051068376, 0.0043693597, 0.0039047695, 0.0037591743, 0.0039482344, 0.0039902903, 0.0048420167, 0.0065147753, 0.0090005866, 0.0178152342", \
                        "0.0137225708, 0.0125476373, 0.0111676227, 0.0101667811, 0.0086136095, 0.0069217338, 0.0059183776, 0.0053128800, 0.0051478989, 0.0054387743, 0.0056352974, 0.0070019246, 0.0094829240, 0.0182907499", \
                        "0.0194216087, 0.0184164921, 0.0161590982, 0.0153077998, 0.0138324080, 0.0116374367, 0.0093165742, 0.0078358400, 0.0072204237, 0.0073288605, 0.0075012862, 0.0078274677, 0.0101510763, 0.0192996925", \
                        "0.0232480924, 0.0221910125, 0.0197161763, 0.0184361545, 0.0168144996, 0.0145967456, 0.0119133884, 0.0098473545, 0.0086818057, 0.0082795442, 0.0086517659, 0.0088863276, 0.0105770670, 0.0197164883", \
                        "0.0272275817, 0.0266595316, 0.0239513207, 0.0221112893, 0.0203552695, 0.0186747452, 0.0156173556, 0.0124830142, 0.0107529648, 0.0099985005, 0.0100458694, 0.0103577501, 0.0110939338, 0.0202041950", \
                        "0.0324557638, 0.0312991887, 0.0289837338, 0.0269628277, 0.0250643340, 0.0227060001, 0.0195818427, 0.0159268485, 0.0129576986, 0.0117433940, 0.0113089135, 0.0119098215, 0.0120896863, 0.0207772927", \
                        "0.0386200328, 0.0374189819, 0.0349533599, 0.0327407028, 0.0300637672, 0.0275011520, 0.0250628016, 0.0208552444, 0.0166807275, 0.0144750565, 0.0135985976, 0.0137871694, 0.0143208514, 0.0214502130");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0007034847, 0.0008972010, 0.0012524955, 0.0015577775, 0.0019917950, 0.0026187877, 0.0035354558, 0.0048855128, 0.0068812124, 0.0098376609, 0.0142199299, 0.0207197922, 0.0303619007, 0.0658879049", \
                        "0.0019707335, 0.0020485803, 0.0021550888, 0.0022238308, 0.0026258549, 0.0032935172, 0.0042538550, 0.0056516545, 0.0077040182, 0.0107320600, 0.0152126163, 0.0218520413, 0.0316961918, 0.0679575845", \
                        "0.0035109342, 0.0036336065, 0.0038069407, 0.0039096436, 0.0040178370, 0.0041744481, 0.0050285330, 0.0064503784, 0.0085222948, 0.0115660667, 0.0160583242, 0.0227058036, 0.0325565845, 0.0688257017", \
                        "0.0060890280, 0.0063820177, 0.0067439960, 0.0069347746, 0.0071309969, 0.0073317056, 0.0075352893, 0.0080054176, 0.0100273223, 0.0131049635, 0.0176235420, 0.0242912052, 0.0341564321, 0.0704415807", \
                        "0.0103026069, 0.0106462922, 0.0116922724, 0.0121518410, 0.0125967485, 0.0130142119, 0.0134111223, 0.0137969225, 0.0141934631, 0.0159247019, 0.0204991910, 0.0272165566, 0.0371187961, 0.0734525352", \
                        "0.0134098442, 0.0141252655, 0.0149340731, 0.0159216551, 0.0166144393, 0.0172659197, 0.0178606375, 0.0184131377, 0.0189449684, 0.0195328546, 0.0227263426, 0.0294937895, 0.0394339895, 0.0758188347", \
                        "0.0175054695, 0.0183988865, 0.0194246298, 0.0203320177, 0.0217658803, 0.0227760599, 0.0237037862, 0.0245349992, 0.0252962516, 0.0260250083, 0.0269767592, 0.0325648295, 0.0425679009, 0.0790344890", \
                        "0.0229340110, 0.0240450001, 0.0258161279, 0.0264570146, 0.0278025731, 0.0298516178, 0.0312889989, 0.0325826381, 0.0337250260, 0.0347661485, 0.0357657255, 0.0375311535, 0.0467929484, 0.0834053485", \
                        "0.0301607186, 0.0315423501, 0.0337194874, 0.0351889412, 0.0361938753, 0.0381506446, 0.0410416270, 0.0430470664, 0.0448227663, 0.0463791623, 0.0477952819, 0.0491660921, 0.0528634737, 0.0893223040", \
                        "0.0346362168, 0.0361779257, 0.0385906297, 0.0402151017, 0.0421657569, 0.0435360513, 0.0469097343, 0.0493647019, 0.0515851021, 0.0535146067, 0.0552327658, 0.0568471224, 0.0588938215, 0.0930190797", \
                        "0.0390078063, 0.0415316599, 0.0442057750, 0.0460010350, 0.0481621866, 0.0496840324, 0.0535685359, 0.0565241229, 0.0592834595, 0.0616907236, 0.0637946967, 0.0657204174, 0.0676248383, 0.0973122807", \
                        "0.0448774320, 0.0477183394, 0.0506855348, 0.0526671080, 0.0550551029, 0.0567194930, 0.0599096438, 0.0646359835, 0.0680246631, 0.0710365743, 0.0736393483, 0.0759610779, 0.0781654345, 0.1022932696", \
                        "0.0516766026, 0.0548732706, 0.0581661233, 0.0603564338, 0.0629884664, 0.0661280303, 0.0683781763, 0.0738385276, 0.0779378087, 0.0816875696, 0.0849304814, 0.0877674642, 0.0903805481, 0.1080698734");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0007139489, 0.0009161412, 0.0013399266, 0.0016720163, 0.0021447583, 0.0028283114, 0.0038283880, 0.0053014872, 0.0074795721, 0.0107062165, 0.0154894296, 0.0225836681, 0.0331077741, 0.0718831100", \
                        "0.0019076274, 0.0019790777, 0.0020700875, 0.0021974195, 0.0026657146, 0.0033620565, 0.0043657997, 0.0058289661, 0.0079793974, 0.0111532763, 0.0158513756, 0.0228129187, 0.0331355618, 0.0711612641", \
                        "0.0034072740, 0.0035166563, 0.0036732604, 0.0037647202, 0.0038612219, 0.0041191948, 0.0051040131, 0.0065890967, 0.0087571250, 0.0119452909, 0.0166538278, 0.0236224097, 0.0339511907, 0.0719826968", \
                        "0.0060077388, 0.0062475356, 0.0065441384, 0.0067064387, 0.0068760587, 0.0070514632, 0.0072313012, 0.0080116840, 0.0101919265, 0.0134101974, 0.0181413214, 0.0251285330, 0.0354692200, 0.0735162437", \
                        "0.0102842041, 0.0110238925, 0.0115130324, 0.0118830335, 0.0122409467, 0.0125853131, 0.0129213065, 0.0132562376, 0.0136432374, 0.0160977861, 0.0208836993, 0.0279133119, 0.0382858745, 0.0763736749", \
                        "0.0133941993, 0.0141046254, 0.0154246448, 0.0156959138, 0.0162541903, 0.0167766532, 0.0172643027, 0.0177309038, 0.0181932943, 0.0188796574, 0.0230127701, 0.0300859653, 0.0404898889, 0.0786205497", \
                        "0.0174540679, 0.0183783751, 0.0201634882, 0.0210145422, 0.0214622975, 0.0222774902, 0.0230203771, 0.0237006516, 0.0243446179, 0.0249815718, 0.0263639235, 0.0330204061, 0.0434798486, 0.0816789775", \
                        "0.0227936625, 0.0239711301, 0.0257887256, 0.0274688385, 0.0287360985, 0.0294234339, 0.0305809699, 0.0316176377, 0.0325549501, 0.0334378143, 0.0343167436, 0.0372308413, 0.0475175343, 0.0858392495", \
                        "0.0298591696, 0.0313431575, 0.0336474764, 0.0351457374, 0.0375735241, 0.0394131527, 0.0404169458, 0.0420296574, 0.0434530919, 0.0447337220, 0.0459432727, 0.0471563836, 0.0530565737, 0.0914794298", \
                        "0.0342190633, 0.0358818186, 0.0384607094, 0.0401508458, 0.0420969220, 0.0450957382, 0.0463682139, 0.0483725999, 0.0501447655, 0.0517131644, 0.0531554129, 0.0545638078, 0.0574806804, 0.0950080813", \
                        "0.0400275619, 0.0411119126, 0.0439911089, 0.0458870565, 0.0480959586, 0.0515598182, 0.0531276468, 0.0555974925, 0.0578094895, 0.0597452690, 0.0614856950, 0.0631387366, 0.0649155519, 0.0991083395", \
                        "0.0459539042, 0.0471432324, 0.0503539177, 0.0524711077, 0.0549586754, 0.0589258158, 0.0620140732, 0.0638137992, 0.0665663582, 0.0689728218, 0.0710954070, 0.0730572428, 0.0749949764, 0.1038709161", \
                        "0.0528042828, 0.0541034175, 0.0576808841, 0.0600398982, 0.0628247927, 0.0660274816, 0.0709232895, 0.0731514568, 0.0765485070, 0.0795510178, 0.0821651013, 0.0845242739, 0.0867857756, 0.1093963814");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0000783591, 0.0001390640, 0.0002600662, 0.0003678043, 0.0005274356, 0.0007637697, 0.0011155581, 0.0016366023, 0.0024094117, 0.0035580403, 0.0052582368, 0.0077873239, 0.0115272996, 0.0253433485", \
                        "0.0000570362, 0.0000613280, 0.0001459025, 0.0002647683, 0.0004528000, 0.0007631493, 0.0011155770, 0.0016366117, 0.0024100138, 0.0035578776, 0.0052609709, 0.0077870258, 0.0115366593, 0.0253390895", \
                        "0.0002288537, 0.0001451687, 0.0001064285, 0.0001091374, 0.0002975454, 0.0005798143, 0.0009848215, 0.0016356071, 0.0024096547, 0.0035580908, 0.0052594888, 0.0077869959, 0.0115320531, 0.0253475372", \
                        "0.0006695188, 0.0006583036, 0.0004886953, 0.0003392939, 0.0002583519, 0.0002988839, 0.0007180254, 0.0013386079, 0.0022479311, 0.0035566570, 0.0052607674, 0.0077839103, 0.0115351559, 0.0253427682", \
                        "0.0009039790, 0.0012419331, 0.0014099479, 0.0013403664, 0.0010659648, 0.0007707730, 0.0005707189, 0.0007793115, 0.0017516959, 0.0030749479, 0.0050794196, 0.0077839223, 0.0115352532, 0.0253378598", \
                        "0.0008847938, 0.0014175137, 0.0020063450, 0.0020051920, 0.0018517885, 0.0014966173, 0.0010534875, 0.0008037527, 0.0012451367, 0.0027062713, 0.0046669082, 0.0076312454, 0.0115350799, 0.0253375987", \
                        "0.0007668961, 0.0014367703, 0.0023363117, 0.0028143696, 0.0028113394, 0.0025740984, 0.0020528670, 0.0014319421, 0.0010654016, 0.0019880098, 0.0040825496, 0.0070720557, 0.0114557788, 0.0253394532", \
                        "0.0005844976, 0.0013129944, 0.0025870851, 0.0032605656, 0.0039327652, 0.0038964993, 0.0035133682, 0.0027608414, 0.0019182909, 0.0015058417, 0.0031454400, 0.0062780306, 0.0107008183, 0.0253388719", \
                        "0.0004940718, 0.0010495641, 0.0026144290, 0.0036081366, 0.0045684941, 0.0054796283, 0.0053518503, 0.0046262520, 0.0036605934, 0.0025369292, 0.0023543526, 0.0051782594, 0.0096286564, 0.0253463135", \
                        "0.0005501354, 0.0009140100, 0.0025333785, 0.0036080147, 0.0048698869, 0.0059857743, 0.0064517886, 0.0058736805, 0.0048606964, 0.0034026139, 0.0025861548, 0.0043405434, 0.0091334220, 0.0252130975", \
                        "0.0007465213, 0.0008235067, 0.0023116440, 0.0036563922, 0.0051826400, 0.0064147354, 0.0075967693, 0.0072915028, 0.0063318374, 0.0045865889, 0.0033461945, 0.0036939052, 0.0081159502, 0.0244489032", \
                        "0.0010246977, 0.0007833199, 0.0021362678, 0.0035520315, 0.0051080495, 0.0070101139, 0.0083544852, 0.0088403543, 0.0078855392, 0.0064017133, 0.0044413017, 0.0034059314, 0.0069078545, 0.0235381587", \
                        "0.0014818056, 0.0008966596, 0.0018434575, 0.0032529221, 0.0051959420, 0.0073511348, 0.0090096529, 0.0104841328, 0.0098507009, 0.0083709673, 0.0059612946, 0.0043340787, 0.0059863258, 0.0224550372");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0000786357, 0.0001308638, 0.0002452176, 0.0003467970, 0.0004970530, 0.0007199500, 0.0010511855, 0.0015425697, 0.0022697465, 0.0033535153, 0.0049530091, 0.0073384998, 0.0108615678, 0.0238737926", \
                        "0.0000548522, 0.0000292182, 0.0001518886, 0.0002736912, 0.0004472327, 0.0007198694, 0.0010512996, 0.0015418531, 0.0022699179, 0.0033532348, 0.0049571343, 0.0073372147, 0.0108714079, 0.0238790998", \
                        "0.0001227460, 0.0000933982, 0.0001301185, 0.0001391000, 0.0003161856, 0.0005778755, 0.0009738499, 0.0015422182, 0.0022711553, 0.0033521740, 0.0049530724, 0.0073389017, 0.0108603873, 0.0238770713", \
                        "0.0005177059, 0.0004350265, 0.0002839412, 0.0002396836, 0.0002477332, 0.0003379189, 0.0007029765, 0.0012792278, 0.0021346107, 0.0033509486, 0.0049575684, 0.0073366498, 0.0108706710, 0.0238753040", \
                        "0.0011570569, 0.0012180169, 0.0010482142, 0.0008563220, 0.0006766608, 0.0005307716, 0.0005188784, 0.0008632359, 0.0016341388, 0.0029292316, 0.0048155149, 0.0073346649, 0.0108703729, 0.0238756665", \
                        "0.0014666390, 0.0016929248, 0.0016442609, 0.0015139301, 0.0012485510, 0.0009652115, 0.0007683744, 0.0007313463, 0.0013681854, 0.0025132748, 0.0044389461, 0.0072340055, 0.0108673731, 0.0238796387", \
                        "0.0016986479, 0.0021874644, 0.0024933354, 0.0023272983, 0.0021346472, 0.0017444303, 0.0013321895, 0.0010671313, 0.0010852187, 0.0021615943, 0.0039271247, 0.0067251729, 0.0108431961, 0.0238756675", \
                        "0.0017174922, 0.0026059108, 0.0033296538, 0.0034945969, 0.0032538996, 0.0029551211, 0.0023814243, 0.0018035595, 0.0014640045, 0.0017482421, 0.0033826767, 0.0060158050, 0.0101554983, 0.0238800361", \
                        "0.0014535713, 0.0028499400, 0.0040949062, 0.0046438497, 0.0048774095, 0.0045060222, 0.0040348803, 0.0032586000, 0.0024105833, 0.0019974834, 0.0027017196, 0.0050929961, 0.0092097683, 0.0238758678", \
                        "0.0014665138, 0.0027170503, 0.0044097808, 0.0053201444, 0.0056842920, 0.0055794901, 0.0050493824, 0.0042545626, 0.0032171078, 0.0025222685, 0.0023894291, 0.0047259520, 0.0084552476, 0.0238273958", \
                        "0.0016510866, 0.0024179323, 0.0049206375, 0.0057080056, 0.0063625343, 0.0067839519, 0.0061860664, 0.0054486838, 0.0042586477, 0.0033018629, 0.0027243783, 0.0042590227, 0.0079199372, 0.0231639582", \
                        "0.0023914312, 0.0022937245, 0.0049432769, 0.0061532031, 0.0074625457, 0.0077748810, 0.0076948412, 0.0068447201, 0.0056660581, 0.0042263394, 0.0033676049, 0.0039242512, 0.0074404754, 0.0223432810", \
                        "0.0033935285, 0.0022652332, 0.0051424663, 0.0068766752, 0.0080266730, 0.0089142532, 0.0093990201, 0.0084323511, 0.0072915778, 0.0055976775, 0.0043423736, 0.0038077176, 0.0065877739, 0.0213794502");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0002526165, 0.0005250143, 0.0009348966, 0.0013082343, 0.0018613564, 0.0026297623, 0.0038999383, 0.0055938369, 0.0083876487, 0.0121212675, 0.0182616248, 0.0264924976, 0.0399928467, 0.0878576749", \
                        "0.0000964144, 0.0001342045, 0.0002287240, 0.0006699020, 0.0013738149, 0.0024287715, 0.0038197790, 0.0055960074, 0.0083855925, 0.0123624053, 0.0182594976, 0.0270097867, 0.0399946063, 0.0878583920", \
                        "0.0001791254, 0.0001984945, 0.0002459941, 0.0003001236, 0.0004766547, 0.0014178462, 0.0029421639, 0.0052249946, 0.0083822758, 0.0121225045, 0.0182666990, 0.0270194788, 0.0399931363, 0.0878625961", \
                        "0.0003821912, 0.0004692905, 0.0004959744, 0.0005122646, 0.0005526019, 0.0005945126, 0.0012591757, 0.0033397984, 0.0068032049, 0.0116534057, 0.0182593117, 0.0270177882, 0.0392148216, 0.0878578826", \
                        "0.0002886214, 0.0006412464, 0.0010519317, 0.0011239922, 0.0011354135, 0.0011316027, 0.0011733591, 0.0012652688, 0.0035359922, 0.0083685086, 0.0157242216, 0.0261633506, 0.0399956331, 0.0878582810", \
                        "0.0002203087, 0.0005372696, 0.0012159418, 0.0015375577, 0.0016484275, 0.0016543290, 0.0016329209, 0.0016808647, 0.0018550676, 0.0058049460, 0.0130067089, 0.0239230352, 0.0390489619, 0.0878599539", \
                        "0.0002874596, 0.0004048779, 0.0012509928, 0.0017187627, 0.0022268516, 0.0023761692, 0.0023652605, 0.0023214938, 0.0023859938, 0.0031172547, 0.0094336865, 0.0205462453, 0.0363760694, 0.0878539861", \
                        "0.0005706506, 0.0003757957, 0.0010286442, 0.0018037261, 0.0024841246, 0.0031999672, 0.0033811365, 0.0033341689, 0.0032590426, 0.0033761259, 0.0054321992, 0.0151774000, 0.0317470275, 0.0878569679", \
                        "0.0012365478, 0.0006203220, 0.0007866702, 0.0015007824, 0.0026280335, 0.0036618568, 0.0045585378, 0.0047558896, 0.0046469484, 0.0045420864, 0.0045943456, 0.0096327546, 0.0246174526, 0.0835652204", \
                        "0.0017284339, 0.0008552441, 0.0007221519, 0.0013375378, 0.0024592256, 0.0037331844, 0.0050121785, 0.0055804892, 0.0055679494, 0.0053823350, 0.0054153442, 0.0068225893, 0.0205798914, 0.0797877468", \
                        "0.0023881276, 0.0012269990, 0.0007186239, 0.0011441728, 0.0022289908, 0.0038444684, 0.0052668392, 0.0064477152, 0.0066242106, 0.0064274817, 0.0062952773, 0.0065650711, 0.0164633546, 0.0751096546", \
                        "0.0031709919, 0.0017953397, 0.0008531487, 0.0010529424, 0.0020424447, 0.0036997726, 0.0055196329, 0.0071251332, 0.0077975207, 0.0076888085, 0.0074278157, 0.0075696216, 0.0119156303, 0.0696857533", \
                        "0.0041277013, 0.0025702518, 0.0011535950, 0.0010323799, 0.0017302634, 0.0033359697, 0.0056264792, 0.0077039599, 0.0090468146, 0.0091606637, 0.0088374436, 0.0087164426, 0.0091854373, 0.0622305857");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.3133730000, 0.4286160000, 0.5862380000, 0.8018250000, 0.9377380000, 1.0966900000, 1.2825900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0079115100, 0.0117378000, 0.0174146000, 0.0258369000, 0.0383326000, 0.0568716000, 0.0843766000, 0.1251840000, 0.2755520000");
                    values ("0.0003663905, 0.0005527341, 0.0010247855, 0.0014335792, 0.0020396564, 0.0029995211, 0.0042728308, 0.0063805831, 0.0091887589, 0.0138243154, 0.0200081323, 0.0302113053, 0.0438220422, 0.0962584680", \
                        "0.0000924371, 0.0001174363, 0.0004152484, 0.0009768900, 0.0017447043, 0.0028855891, 0.0043596527, 0.0063815959, 0.0091882494, 0.0135452438, 0.0200071680, 0.0295968151, 0.0438249429, 0.0962632729", \
                        "0.0001356679, 0.0001602610, 0.0002228089, 0.0002412576, 0.0008297155, 0.0020377926, 0.0037025964, 0.0061590702, 0.0091870358, 0.0138246745, 0.0200092544, 0.0295990810, 0.0438240715, 0.0962590766", \
                        "0.0003367954, 0.0003580899, 0.0003755037, 0.0004002205, 0.0004472720, 0.0005740975, 0.0020623899, 0.0046942897, 0.0081398854, 0.0135942196, 0.0200083858, 0.0295986135, 0.0447278245, 0.0962625779", \
                        "0.0006008502, 0.0007719361, 0.0008473265, 0.0008595001, 0.0008564305, 0.0008727853, 0.0009406166, 0.0015591409, 0.0052515331, 0.0106408483, 0.0186434381, 0.0300937968, 0.0438251523, 0.0962615320", \
                        "0.0005588764, 0.0010233431, 0.0012347037, 0.0012554830, 0.0012695525, 0.0012520917, 0.0012618981, 0.0013493391, 0.0029514104, 0.0084390822, 0.0164145853, 0.0282580661, 0.0446812254, 0.0962601878", \
                        "0.0006613787, 0.0010677544, 0.0015994691, 0.0018349743, 0.0018289721, 0.0018362419, 0.0017958128, 0.0017977773, 0.0019179588, 0.0051412255, 0.0134810286, 0.0247367370, 0.0427926666, 0.0962563986", \
                        "0.0013347628, 0.0009719927, 0.0020515846, 0.0023123992, 0.0026517808, 0.0026251531, 0.0026133832, 0.0025369228, 0.0025351621, 0.0027511256, 0.0088689392, 0.0213860955, 0.0380028695, 0.0962655436", \
                        "0.0023806598, 0.0013618725, 0.0021226928, 0.0029697784, 0.0033397015, 0.0037268064, 0.0037196934, 0.0036694469, 0.0035450661, 0.0035532738, 0.0042773167, 0.0146905944, 0.0329148668, 0.0970727165", \
                        "0.0031332832, 0.0019945457, 0.0019969746, 0.0030875243, 0.0038295126, 0.0043661959, 0.0044329168, 0.0043924171, 0.0042475625, 0.0041549210, 0.0043378311, 0.0111472748, 0.0293871999, 0.0938676502", \
                        "0.0039439324, 0.0028001421, 0.0019816615, 0.0032114155, 0.0043214082, 0.0048097457, 0.0052945253, 0.0052196541, 0.0050981687, 0.0049149719, 0.0049611773, 0.0070553814, 0.0244439203, 0.0890393033", \
                        "0.0050143658, 0.0036967834, 0.0020755768, 0.0029341749, 0.0043973728, 0.0054146647, 0.0061023308, 0.0062283748, 0.0061032486, 0.0058673270, 0.0057634807, 0.0061443535, 0.0193911901, 0.0833821132", \
                        "0.0062934117, 0.0047654954, 0.0025108177, 0.0027800269, 0.0047479645, 0.0062958709, 0.0068958386, 0.0073292966, 0.0072552724, 0.0070294668, 0.0067866546, 0.0069156898, 0.0135900533, 0.0784869176");
                }
            }
        }
    }
