    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:e7f143f0cecaf609e66b27170ecd3f1b90a747b4520637715fe8ccec92f53b49 */
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0027737201;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0027737188;
        }
        leakage_power () {
            when : "!A";
            value : 0.0027737215;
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
            capacitance : 0.0014973653;
            rise_capacitance : 0.0015755699;
            fall_capacitance : 0.0014191606;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.0810852000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0521129451, 0.0714537947, 0.0807716854, 0.0835550886, 0.0865542461, 0.0932532684, 0.1010393956, 0.1053971930, 0.1101000969, 0.1329909206, 0.3465617248, 1.1077167022", \
                        "0.0620532526, 0.0811117751, 0.0904049485, 0.0931904045, 0.0961912668, 0.1029123777, 0.1107282493, 0.1151053241, 0.1198288808, 0.1428150098, 0.3566957901, 1.1176488360", \
                        "0.0926021928, 0.1117444913, 0.1209996141, 0.1237773748, 0.1267730759, 0.1334928281, 0.1413229844, 0.1457126381, 0.1504545948, 0.1735501055, 0.3880860300, 1.1492216233", \
                        "0.1172753898, 0.1366547621, 0.1460036466, 0.1488087598, 0.1518329464, 0.1586163522, 0.1665197037, 0.1709509753, 0.1757362102, 0.1990484020, 0.4137543423, 1.1752001365", \
                        "0.1491990422, 0.1693896775, 0.1788006471, 0.1816081496, 0.1846298024, 0.1913926823, 0.1992612378, 0.2036711911, 0.2084333870, 0.2316475010, 0.4471455968, 1.2088073955", \
                        "0.1868715645, 0.2093370041, 0.2190888918, 0.2219554372, 0.2250262442, 0.2318549809, 0.2397472201, 0.2441547633, 0.2489081316, 0.2720306534, 0.4874775839, 1.2497554039", \
                        "0.2060152469, 0.2307510210, 0.2409167637, 0.2438661945, 0.2470101316, 0.2539569854, 0.2619292811, 0.2663637979, 0.2711345662, 0.2942574401, 0.5094459021, 1.2721088954", \
                        "0.2235001897, 0.2514761185, 0.2623849990, 0.2654897699, 0.2687757145, 0.2759648529, 0.2841218497, 0.2886265918, 0.2934538460, 0.3166772775, 0.5316171223, 1.2945883214");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0654547363, 0.0781958334, 0.0836505839, 0.0852285833, 0.0869058729, 0.0905903282, 0.0947791623, 0.0970895984, 0.0995618863, 0.1113636433, 0.2177083681, 0.5942293973", \
                        "0.0762944215, 0.0889659861, 0.0944187476, 0.0959970997, 0.0976750930, 0.1013621418, 0.1055542113, 0.1078667943, 0.1103406888, 0.1221500915, 0.2285152680, 0.6054404595", \
                        "0.1183540429, 0.1309158536, 0.1363901418, 0.1379813782, 0.1396716709, 0.1433903925, 0.1476192620, 0.1499507227, 0.1524452726, 0.1643384616, 0.2709311606, 0.6477130951", \
                        "0.1625213294, 0.1761057851, 0.1819257903, 0.1836095410, 0.1853953155, 0.1893110336, 0.1937417438, 0.1961685389, 0.1987524685, 0.2109031689, 0.3178138327, 0.6946308749", \
                        "0.2259756643, 0.2413688798, 0.2476721012, 0.2494750712, 0.2513817477, 0.2555357248, 0.2602011308, 0.2627507135, 0.2654600057, 0.2782058315, 0.3872023418, 0.7640006997", \
                        "0.3154977473, 0.3345195870, 0.3418356168, 0.3438804571, 0.3460213907, 0.3506287151, 0.3557259277, 0.3584852364, 0.3613978534, 0.3748926752, 0.4852367366, 0.8635337336", \
                        "0.3729269029, 0.3944061304, 0.4025630326, 0.4048223769, 0.4071782997, 0.4122020213, 0.4176897396, 0.4206316716, 0.4237208181, 0.4378361851, 0.5493689371, 0.9284338649", \
                        "0.4411039872, 0.4654294342, 0.4746099389, 0.4771416978, 0.4797765799, 0.4853702554, 0.4914278614, 0.4946476133, 0.4980075060, 0.5130725685, 0.6264825454, 1.0051413616");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0196133697, 0.0427458784, 0.0549423266, 0.0586553720, 0.0626783288, 0.0717570807, 0.0824132470, 0.0884134787, 0.0949110437, 0.1267537744, 0.4270034049, 1.4983763259", \
                        "0.0196310174, 0.0427570174, 0.0549480556, 0.0586597134, 0.0626829862, 0.0717612655, 0.0824145410, 0.0884146826, 0.0949111401, 0.1267507527, 0.4270083966, 1.4983870874", \
                        "0.0208375492, 0.0434129105, 0.0554023764, 0.0590672832, 0.0630412267, 0.0720263407, 0.0825729780, 0.0885314972, 0.0949971132, 0.1267719090, 0.4270007424, 1.4984039644", \
                        "0.0223495059, 0.0444908482, 0.0564261789, 0.0600874814, 0.0640630274, 0.0730995858, 0.0836186155, 0.0895403097, 0.0959664284, 0.1275447968, 0.4270085301, 1.4983863851", \
                        "0.0255883364, 0.0464149677, 0.0578784374, 0.0614192820, 0.0652754923, 0.0740507943, 0.0844428514, 0.0903281880, 0.0967258988, 0.1282938825, 0.4277215329, 1.4983929427", \
                        "0.0323542727, 0.0510141166, 0.0615467470, 0.0648507714, 0.0684695902, 0.0767734975, 0.0867170355, 0.0923918114, 0.0985821185, 0.1294399041, 0.4287120869, 1.4986693839", \
                        "0.0375437350, 0.0553009400, 0.0651343766, 0.0682361989, 0.0716522950, 0.0795465575, 0.0890850585, 0.0945618204, 0.1005603687, 0.1307402972, 0.4289601760, 1.4992081659", \
                        "0.0440454962, 0.0615515704, 0.0706516646, 0.0735225280, 0.0766869826, 0.0840491912, 0.0930082345, 0.0981971149, 0.1039131451, 0.1330300816, 0.4292993584, 1.4997563167");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0139111359, 0.0248657585, 0.0303548111, 0.0320148413, 0.0338094473, 0.0378499118, 0.0425990715, 0.0452694611, 0.0481731832, 0.0624592643, 0.2012188077, 0.7026705037", \
                        "0.0139214458, 0.0248843382, 0.0303709597, 0.0320326669, 0.0338221511, 0.0378681673, 0.0426035885, 0.0452795509, 0.0481798535, 0.0624647788, 0.2012235268, 0.7026287188", \
                        "0.0142209526, 0.0251568821, 0.0306054331, 0.0322553015, 0.0340348497, 0.0380542631, 0.0427665458, 0.0454297401, 0.0483096790, 0.0625548734, 0.2012374337, 0.7026691239", \
                        "0.0168631389, 0.0276310597, 0.0330260112, 0.0346336225, 0.0363737051, 0.0402656471, 0.0448330490, 0.0474072816, 0.0501964449, 0.0640227452, 0.2013262610, 0.7026561183", \
                        "0.0217322787, 0.0318710439, 0.0369942806, 0.0385458301, 0.0402401896, 0.0440554248, 0.0485438908, 0.0510883057, 0.0538440304, 0.0675146648, 0.2031148168, 0.7026519348", \
                        "0.0297624963, 0.0400490557, 0.0447607249, 0.0461808545, 0.0477163013, 0.0512169888, 0.0553513488, 0.0576883111, 0.0602550393, 0.0730565613, 0.2057372172, 0.7040241528", \
                        "0.0351048456, 0.0460630054, 0.0507409459, 0.0521206533, 0.0536039394, 0.0569370739, 0.0608509954, 0.0630821736, 0.0655034346, 0.0776570142, 0.2071900376, 0.7052261682", \
                        "0.0414595526, 0.0533843071, 0.0582510644, 0.0596416600, 0.0611360170, 0.0644185612, 0.0682007993, 0.0703229705, 0.0726204329, 0.0841209819, 0.2094489457, 0.7065148410");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0022286817, 0.0026246557, 0.0028782582, 0.0030008927, 0.0029494439, 0.0031003738, 0.0032200677, 0.0033217802, 0.0034331538, 0.0039944026, 0.0098735404, 0.0304373028", \
                        "0.0026989075, 0.0031644173, 0.0033443669, 0.0033997830, 0.0034602861, 0.0036722719, 0.0036894662, 0.0037822983, 0.0038846375, 0.0044109658, 0.0100374465, 0.0310706810", \
                        "0.0063859521, 0.0067034340, 0.0067744768, 0.0068073585, 0.0068469134, 0.0069450240, 0.0073688804, 0.0074429889, 0.0072172569, 0.0077746109, 0.0124426293, 0.0331532257", \
                        "0.0110750371, 0.0114811080, 0.0115809762, 0.0116120427, 0.0116466812, 0.0117263489, 0.0118230003, 0.0121142834, 0.0121774019, 0.0124787810, 0.0160383089, 0.0357834500", \
                        "0.0197931330, 0.0199729283, 0.0200574846, 0.0200828215, 0.0201108115, 0.0201752063, 0.0202513409, 0.0202956772, 0.0203441249, 0.0209875625, 0.0245618912, 0.0409485213", \
                        "0.0359575051, 0.0355115715, 0.0355991528, 0.0356242725, 0.0356504150, 0.0357083200, 0.0357754714, 0.0358127897, 0.0358534215, 0.0360581985, 0.0401142966, 0.0521204026", \
                        "0.0478495167, 0.0481545766, 0.0482562578, 0.0482837830, 0.0483123450, 0.0483729902, 0.0475341610, 0.0475698564, 0.0476079439, 0.0477935381, 0.0500530952, 0.0676039349", \
                        "0.0623068284, 0.0627268703, 0.0628596303, 0.0640913040, 0.0641257564, 0.0641956100, 0.0642675952, 0.0643047891, 0.0643432891, 0.0645172951, 0.0652930916, 0.0795752317");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0026916928, 0.0029649859, 0.0031252164, 0.0031348852, 0.0033445201, 0.0035339523, 0.0038454930, 0.0039812546, 0.0041306046, 0.0048918046, 0.0129545686, 0.0462362866", \
                        "0.0032010333, 0.0033796114, 0.0035624801, 0.0036222859, 0.0036892252, 0.0037734915, 0.0041311220, 0.0042506881, 0.0043835061, 0.0050747980, 0.0130780651, 0.0452245326", \
                        "0.0069460053, 0.0068532101, 0.0069073151, 0.0069322842, 0.0069620565, 0.0070373579, 0.0068679545, 0.0069272931, 0.0072700837, 0.0075250823, 0.0139623431, 0.0439115714", \
                        "0.0126856848, 0.0125081020, 0.0125538499, 0.0125689937, 0.0125865061, 0.0126299484, 0.0126819163, 0.0124557178, 0.0124902882, 0.0126448326, 0.0174539905, 0.0443861699", \
                        "0.0228869741, 0.0229715188, 0.0230015451, 0.0230100847, 0.0230197228, 0.0230425772, 0.0230707748, 0.0230883535, 0.0231083274, 0.0227379674, 0.0247876187, 0.0481697640", \
                        "0.0403587137, 0.0413806302, 0.0414169740, 0.0414256067, 0.0414336527, 0.0414495921, 0.0414660671, 0.0414746956, 0.0414839761, 0.0415351687, 0.0412008062, 0.0595791013", \
                        "0.0540129900, 0.0542554831, 0.0543090701, 0.0543207464, 0.0543316720, 0.0543510659, 0.0555367781, 0.0555442268, 0.0555512425, 0.0555806656, 0.0565427667, 0.0641628254", \
                        "0.0736445957, 0.0740377601, 0.0741385273, 0.0725986547, 0.0726180113, 0.0726513232, 0.0726769567, 0.0726868830, 0.0726949413, 0.0727127192, 0.0748479167, 0.0811351158");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0020777185, 0.0026345767, 0.0029484204, 0.0030285588, 0.0031151305, 0.0033102664, 0.0035399984, 0.0036701141, 0.0038117764, 0.0045189032, 0.0116890679, 0.0386039941", \
                        "0.0021534853, 0.0027121081, 0.0029768785, 0.0030564441, 0.0031424281, 0.0033363350, 0.0035648383, 0.0036943284, 0.0038353519, 0.0046230376, 0.0119117142, 0.0386313025", \
                        "0.0024261762, 0.0028970945, 0.0031328701, 0.0032047537, 0.0032828739, 0.0034604774, 0.0036717288, 0.0037922927, 0.0039936719, 0.0046711009, 0.0119663267, 0.0379759395", \
                        "0.0040114539, 0.0041738857, 0.0042778420, 0.0043342353, 0.0043964374, 0.0047113864, 0.0048870806, 0.0049843921, 0.0049031721, 0.0053361437, 0.0123408788, 0.0381725097", \
                        "0.0068722111, 0.0069984891, 0.0071011183, 0.0071354574, 0.0071739937, 0.0072657191, 0.0073809885, 0.0074494003, 0.0075263491, 0.0076441501, 0.0131591196, 0.0385806694", \
                        "0.0123739137, 0.0121368360, 0.0121551310, 0.0121637117, 0.0121743236, 0.0122034383, 0.0122457008, 0.0122729439, 0.0123050603, 0.0127355776, 0.0161086812, 0.0395141534", \
                        "0.0175856067, 0.0175027450, 0.0174843432, 0.0174815358, 0.0174796090, 0.0174806593, 0.0174899974, 0.0174986991, 0.0175107319, 0.0176053114, 0.0204507769, 0.0407797368", \
                        "0.0260452291, 0.0258492780, 0.0257859332, 0.0257702247, 0.0257546203, 0.0251833550, 0.0251577015, 0.0251475949, 0.0251389812, 0.0251356680, 0.0253128575, 0.0438821112");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0027443314, 0.0034691736, 0.0037249956, 0.0038256633, 0.0039343830, 0.0041794216, 0.0044677326, 0.0046309581, 0.0048085598, 0.0056940628, 0.0146591924, 0.0462935839", \
                        "0.0027335123, 0.0034263801, 0.0037570448, 0.0038564528, 0.0039639417, 0.0042063923, 0.0044921243, 0.0046540487, 0.0048303147, 0.0055850715, 0.0143375653, 0.0463021888", \
                        "0.0032254853, 0.0038449923, 0.0041547151, 0.0042490441, 0.0043515772, 0.0045847044, 0.0048618790, 0.0050198417, 0.0050730885, 0.0059225557, 0.0144370768, 0.0474630488", \
                        "0.0044897262, 0.0051057663, 0.0054611898, 0.0055349704, 0.0056156773, 0.0055499522, 0.0057459189, 0.0058561993, 0.0062443577, 0.0071022157, 0.0150020196, 0.0478453091", \
                        "0.0075170201, 0.0077172491, 0.0078673199, 0.0079160984, 0.0079703218, 0.0080972368, 0.0082536458, 0.0083451845, 0.0084470562, 0.0093679481, 0.0169112801, 0.0486680219", \
                        "0.0134397443, 0.0137897126, 0.0138523172, 0.0138762325, 0.0139046154, 0.0139770273, 0.0140745767, 0.0141345598, 0.0142028473, 0.0142721361, 0.0208184552, 0.0505959894", \
                        "0.0175959250, 0.0176176685, 0.0176448722, 0.0176565265, 0.0176705366, 0.0177098694, 0.0177686222, 0.0178071678, 0.0178529782, 0.0181273754, 0.0228237056, 0.0526518396", \
                        "0.0228856093, 0.0228506144, 0.0228482295, 0.0228495145, 0.0228520806, 0.0232982248, 0.0233199954, 0.0233370167, 0.0233593786, 0.0235222617, 0.0290241781, 0.0548357135");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0004630649, 0.0010464453, 0.0013438253, 0.0014400070, 0.0015440758, 0.0017788961, 0.0020892058, 0.0022464664, 0.0024169983, 0.0032517743, 0.0111140099, 0.0391784625", \
                        "0.0004675846, 0.0010454322, 0.0013434304, 0.0014396499, 0.0015435854, 0.0017785811, 0.0020889877, 0.0022464423, 0.0024171943, 0.0032516720, 0.0111147381, 0.0391784533", \
                        "0.0004093074, 0.0010198224, 0.0013297417, 0.0014288374, 0.0015365564, 0.0017770206, 0.0020590508, 0.0022187084, 0.0023923035, 0.0032422586, 0.0111150035, 0.0391799489", \
                        "0.0003763695, 0.0009811799, 0.0013138764, 0.0014162592, 0.0015250661, 0.0017948643, 0.0020652631, 0.0022178038, 0.0023874018, 0.0032258231, 0.0111136605, 0.0391770637", \
                        "0.0002971218, 0.0009343206, 0.0012434963, 0.0013468820, 0.0014588507, 0.0017093776, 0.0020007620, 0.0022005285, 0.0023790642, 0.0032434889, 0.0110890718, 0.0391779987", \
                        "0.0004227088, 0.0007870033, 0.0011557622, 0.0012678854, 0.0013888363, 0.0016041237, 0.0018809279, 0.0020507664, 0.0022338092, 0.0031668869, 0.0111134387, 0.0391366681", \
                        "0.0006235249, 0.0007778059, 0.0010421558, 0.0011626724, 0.0012767012, 0.0015445544, 0.0018338743, 0.0019774763, 0.0021316427, 0.0030352959, 0.0111341588, 0.0391428236", \
                        "0.0009177394, 0.0009866774, 0.0010760544, 0.0011419918, 0.0012229546, 0.0014378487, 0.0017274204, 0.0019015277, 0.0020959394, 0.0029069632, 0.0111165458, 0.0391529205");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0006195649, 0.0015264897, 0.0020507491, 0.0021984963, 0.0023584736, 0.0027182032, 0.0030638621, 0.0032946876, 0.0035450086, 0.0047691162, 0.0162992986, 0.0574512616", \
                        "0.0006025593, 0.0015252090, 0.0020500776, 0.0021978337, 0.0023576608, 0.0027176406, 0.0030637176, 0.0032947612, 0.0035450584, 0.0047693935, 0.0163005403, 0.0574520210", \
                        "0.0005699110, 0.0014358369, 0.0019493800, 0.0020947738, 0.0022525530, 0.0026047768, 0.0030201853, 0.0032550191, 0.0035100580, 0.0047577696, 0.0163008856, 0.0574524213", \
                        "0.0004761100, 0.0015005352, 0.0020171122, 0.0021732404, 0.0023418599, 0.0026352459, 0.0030298094, 0.0032557410, 0.0035049099, 0.0047331989, 0.0162985542, 0.0574525428", \
                        "0.0003665810, 0.0013147724, 0.0019066975, 0.0020660431, 0.0022379945, 0.0026222314, 0.0030678097, 0.0032367707, 0.0034979776, 0.0047634489, 0.0162615668, 0.0574506562", \
                        "0.0003564806, 0.0010688912, 0.0015539464, 0.0017103039, 0.0018788442, 0.0023622682, 0.0028897372, 0.0031507397, 0.0034311449, 0.0046604963, 0.0162940796, 0.0573903826", \
                        "0.0005262336, 0.0009117990, 0.0014011664, 0.0015243624, 0.0016927986, 0.0020778519, 0.0025875723, 0.0029122824, 0.0032753543, 0.0046625455, 0.0163314844, 0.0574050159", \
                        "0.0007892221, 0.0009106970, 0.0012347926, 0.0013526130, 0.0014926896, 0.0018439332, 0.0022893831, 0.0025456228, 0.0028243373, 0.0044714379, 0.0163062526, 0.0574146544");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0005464341, 0.0012154181, 0.0015780390, 0.0016903546, 0.0018131673, 0.0020939716, 0.0024280661, 0.0026185305, 0.0028778696, 0.0039302557, 0.0139556234, 0.0491253172", \
                        "0.0005457255, 0.0012152066, 0.0015777989, 0.0016902924, 0.0018129261, 0.0020932505, 0.0024279728, 0.0026660854, 0.0028777065, 0.0039300681, 0.0139560404, 0.0491264151", \
                        "0.0004873745, 0.0011798178, 0.0015482048, 0.0016615411, 0.0017853781, 0.0020684406, 0.0024492503, 0.0026442675, 0.0028566742, 0.0039135231, 0.0139547990, 0.0491256591", \
                        "0.0002439081, 0.0010554855, 0.0014627041, 0.0015742017, 0.0016932496, 0.0019683964, 0.0023006734, 0.0024913546, 0.0027007871, 0.0037523903, 0.0139177278, 0.0491224592", \
                        "0.0001306228, 0.0006392505, 0.0010759882, 0.0012082226, 0.0013512696, 0.0016694471, 0.0020393900, 0.0022876538, 0.0025142572, 0.0036277992, 0.0137856189, 0.0491185019", \
                        "0.0005011839, 0.0005217349, 0.0005613270, 0.0006180817, 0.0007280401, 0.0009943724, 0.0013684583, 0.0015778436, 0.0018073804, 0.0029604690, 0.0137563391, 0.0490214788", \
                        "0.0008534359, 0.0009148265, 0.0008969682, 0.0008871077, 0.0008356876, 0.0009130161, 0.0010765113, 0.0012219690, 0.0014280275, 0.0024863259, 0.0134981902, 0.0490774057", \
                        "0.0013420352, 0.0014261866, 0.0015017809, 0.0015023962, 0.0015411910, 0.0014403523, 0.0014149408, 0.0014587262, 0.0014170812, 0.0020467255, 0.0131195823, 0.0491756338");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0024523700, 0.0026553200, 0.0028750700, 0.0033706200, 0.0039515900, 0.0042786100, 0.0046326900, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0007075549, 0.0015419212, 0.0019978512, 0.0021386709, 0.0022928065, 0.0026450828, 0.0030634481, 0.0033022524, 0.0034837300, 0.0047456052, 0.0167151980, 0.0587718667", \
                        "0.0007067941, 0.0015416177, 0.0019973482, 0.0021383767, 0.0022922693, 0.0026440804, 0.0030637246, 0.0032291822, 0.0034835728, 0.0047453885, 0.0167146826, 0.0587832885", \
                        "0.0006279347, 0.0015060719, 0.0019669534, 0.0021090338, 0.0022642940, 0.0026187098, 0.0029731313, 0.0032076527, 0.0034627205, 0.0047301453, 0.0167134221, 0.0587692398", \
                        "0.0004296239, 0.0013827111, 0.0017878316, 0.0019178633, 0.0020603980, 0.0023905625, 0.0027907215, 0.0030198841, 0.0032723993, 0.0045348014, 0.0166794952, 0.0587778223", \
                        "0.0001565597, 0.0009774377, 0.0015085611, 0.0016678859, 0.0018398949, 0.0022255664, 0.0026743247, 0.0028626465, 0.0031292404, 0.0044501852, 0.0165223148, 0.0587694480", \
                        "0.0005152123, 0.0003830078, 0.0007991294, 0.0009907769, 0.0011338689, 0.0015257328, 0.0019577818, 0.0022234288, 0.0025128436, 0.0039321169, 0.0165662153, 0.0586326411", \
                        "0.0007652892, 0.0006540872, 0.0006395173, 0.0006863014, 0.0008092151, 0.0010729878, 0.0015207924, 0.0017674579, 0.0019966714, 0.0034000673, 0.0163082002, 0.0586959720", \
                        "0.0011336435, 0.0011790327, 0.0010835114, 0.0010657889, 0.0010342413, 0.0010910478, 0.0012321663, 0.0013399810, 0.0016241736, 0.0028530968, 0.0159334834, 0.0587801168");
                }
            }
        }
    }
