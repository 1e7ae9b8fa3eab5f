    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:ef4748312b474aac68445d2136d7e3c8891b81138f39e0bdd00ee5a260fd66e6 */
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
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0521129451, 0.0714537947, 0.0932532684, 0.1329909206, 0.3465617248, 1.1077167022", \
                        "0.0620532526, 0.0811117751, 0.1029123777, 0.1428150098, 0.3566957901, 1.1176488360", \
                        "0.0926021928, 0.1117444913, 0.1334928281, 0.1735501055, 0.3880860300, 1.1492216233", \
                        "0.1172753898, 0.1366547621, 0.1586163522, 0.1990484020, 0.4137543423, 1.1752001365", \
                        "0.1491990422, 0.1693896775, 0.1913926823, 0.2316475010, 0.4471455968, 1.2088073955", \
                        "0.1868715645, 0.2093370041, 0.2318549809, 0.2720306534, 0.4874775839, 1.2497554039", \
                        "0.2235001897, 0.2514761185, 0.2759648529, 0.3166772775, 0.5316171223, 1.2945883214");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0654547363, 0.0781958334, 0.0905903282, 0.1113636433, 0.2177083681, 0.5942293973", \
                        "0.0762944215, 0.0889659861, 0.1013621418, 0.1221500915, 0.2285152680, 0.6054404595", \
                        "0.1183540429, 0.1309158536, 0.1433903925, 0.1643384616, 0.2709311606, 0.6477130951", \
                        "0.1625213294, 0.1761057851, 0.1893110336, 0.2109031689, 0.3178138327, 0.6946308749", \
                        "0.2259756643, 0.2413688798, 0.2555357248, 0.2782058315, 0.3872023418, 0.7640006997", \
                        "0.3154977473, 0.3345195870, 0.3506287151, 0.3748926752, 0.4852367366, 0.8635337336", \
                        "0.4411039872, 0.4654294342, 0.4853702554, 0.5130725685, 0.6264825454, 1.0051413616");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0196133697, 0.0427458784, 0.0717570807, 0.1267537744, 0.4270034049, 1.4983763259", \
                        "0.0196310174, 0.0427570174, 0.0717612655, 0.1267507527, 0.4270083966, 1.4983870874", \
                        "0.0208375492, 0.0434129105, 0.0720263407, 0.1267719090, 0.4270007424, 1.4984039644", \
                        "0.0223495059, 0.0444908482, 0.0730995858, 0.1275447968, 0.4270085301, 1.4983863851", \
                        "0.0255883364, 0.0464149677, 0.0740507943, 0.1282938825, 0.4277215329, 1.4983929427", \
                        "0.0323542727, 0.0510141166, 0.0767734975, 0.1294399041, 0.4287120869, 1.4986693839", \
                        "0.0440454962, 0.0615515704, 0.0840491912, 0.1330300816, 0.4292993584, 1.4997563167");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0139111359, 0.0248657585, 0.0378499118, 0.0624592643, 0.2012188077, 0.7026705037", \
                        "0.0139214458, 0.0248843382, 0.0378681673, 0.0624647788, 0.2012235268, 0.7026287188", \
                        "0.0142209526, 0.0251568821, 0.0380542631, 0.0625548734, 0.2012374337, 0.7026691239", \
                        "0.0168631389, 0.0276310597, 0.0402656471, 0.0640227452, 0.2013262610, 0.7026561183", \
                        "0.0217322787, 0.0318710439, 0.0440554248, 0.0675146648, 0.2031148168, 0.7026519348", \
                        "0.0297624963, 0.0400490557, 0.0512169888, 0.0730565613, 0.2057372172, 0.7040241528", \
                        "0.0414595526, 0.0533843071, 0.0644185612, 0.0841209819, 0.2094489457, 0.7065148410");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0022286817, 0.0026246557, 0.0031003738, 0.0039944026, 0.0098735404, 0.0304373028", \
                        "0.0026989075, 0.0031644173, 0.0036722719, 0.0044109658, 0.0100374465, 0.0310706810", \
                        "0.0063859521, 0.0067034340, 0.0069450240, 0.0077746109, 0.0124426293, 0.0331532257", \
                        "0.0110750371, 0.0114811080, 0.0117263489, 0.0124787810, 0.0160383089, 0.0357834500", \
                        "0.0197931330, 0.0199729283, 0.0201752063, 0.0209875625, 0.0245618912, 0.0409485213", \
                        "0.0359575051, 0.0355115715, 0.0357083200, 0.0360581985, 0.0401142966, 0.0521204026", \
                        "0.0623068284, 0.0627268703, 0.0641956100, 0.0645172951, 0.0652930916, 0.0795752317");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0026916928, 0.0029649859, 0.0035339523, 0.0048918046, 0.0129545686, 0.0462362866", \
                        "0.0032010333, 0.0033796114, 0.0037734915, 0.0050747980, 0.0130780651, 0.0452245326", \
                        "0.0069460053, 0.0068532101, 0.0070373579, 0.0075250823, 0.0139623431, 0.0439115714", \
                        "0.0126856848, 0.0125081020, 0.0126299484, 0.0126448326, 0.0174539905, 0.0443861699", \
                        "0.0228869741, 0.0229715188, 0.0230425772, 0.0227379674, 0.0247876187, 0.0481697640", \
                        "0.0403587137, 0.0413806302, 0.0414495921, 0.0415351687, 0.0412008062, 0.0595791013", \
                        "0.0736445957, 0.0740377601, 0.0726513232, 0.0727127192, 0.0748479167, 0.0811351158");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0020777185, 0.0026345767, 0.0033102664, 0.0045189032, 0.0116890679, 0.0386039941", \
                        "0.0021534853, 0.0027121081, 0.0033363350, 0.0046230376, 0.0119117142, 0.0386313025", \
                        "0.0024261762, 0.0028970945, 0.0034604774, 0.0046711009, 0.0119663267, 0.0379759395", \
                        "0.0040114539, 0.0041738857, 0.0047113864, 0.0053361437, 0.0123408788, 0.0381725097", \
                        "0.0068722111, 0.0069984891, 0.0072657191, 0.0076441501, 0.0131591196, 0.0385806694", \
                        "0.0123739137, 0.0121368360, 0.0122034383, 0.0127355776, 0.0161086812, 0.0395141534", \
                        "0.0260452291, 0.0258492780, 0.0251833550, 0.0251356680, 0.0253128575, 0.0438821112");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0027443314, 0.0034691736, 0.0041794216, 0.0056940628, 0.0146591924, 0.0462935839", \
                        "0.0027335123, 0.0034263801, 0.0042063923, 0.0055850715, 0.0143375653, 0.0463021888", \
                        "0.0032254853, 0.0038449923, 0.0045847044, 0.0059225557, 0.0144370768, 0.0474630488", \
                        "0.0044897262, 0.0051057663, 0.0055499522, 0.0071022157, 0.0150020196, 0.0478453091", \
                        "0.0075170201, 0.0077172491, 0.0080972368, 0.0093679481, 0.0169112801, 0.0486680219", \
                        "0.0134397443, 0.0137897126, 0.0139770273, 0.0142721361, 0.0208184552, 0.0505959894", \
                        "0.0228856093, 0.0228506144, 0.0232982248, 0.0235222617, 0.0290241781, 0.0548357135");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0004630649, 0.0010464453, 0.0017788961, 0.0032517743, 0.0111140099, 0.0391784625", \
                        "0.0004675846, 0.0010454322, 0.0017785811, 0.0032516720, 0.0111147381, 0.0391784533", \
                        "0.0004093074, 0.0010198224, 0.0017770206, 0.0032422586, 0.0111150035, 0.0391799489", \
                        "0.0003763695, 0.0009811799, 0.0017948643, 0.0032258231, 0.0111136605, 0.0391770637", \
                        "0.0002971218, 0.0009343206, 0.0017093776, 0.0032434889, 0.0110890718, 0.0391779987", \
                        "0.0004227088, 0.0007870033, 0.0016041237, 0.0031668869, 0.0111134387, 0.0391366681", \
                        "0.0009177394, 0.0009866774, 0.0014378487, 0.0029069632, 0.0111165458, 0.0391529205");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0006195649, 0.0015264897, 0.0027182032, 0.0047691162, 0.0162992986, 0.0574512616", \
                        "0.0006025593, 0.0015252090, 0.0027176406, 0.0047693935, 0.0163005403, 0.0574520210", \
                        "0.0005699110, 0.0014358369, 0.0026047768, 0.0047577696, 0.0163008856, 0.0574524213", \
                        "0.0004761100, 0.0015005352, 0.0026352459, 0.0047331989, 0.0162985542, 0.0574525428", \
                        "0.0003665810, 0.0013147724, 0.0026222314, 0.0047634489, 0.0162615668, 0.0574506562", \
                        "0.0003564806, 0.0010688912, 0.0023622682, 0.0046604963, 0.0162940796, 0.0573903826", \
                        "0.0007892221, 0.0009106970, 0.0018439332, 0.0044714379, 0.0163062526, 0.0574146544");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0005464341, 0.0012154181, 0.0020939716, 0.0039302557, 0.0139556234, 0.0491253172", \
                        "0.0005457255, 0.0012152066, 0.0020932505, 0.0039300681, 0.0139560404, 0.0491264151", \
                        "0.0004873745, 0.0011798178, 0.0020684406, 0.0039135231, 0.0139547990, 0.0491256591", \
                        "0.0002439081, 0.0010554855, 0.0019683964, 0.0037523903, 0.0139177278, 0.0491224592", \
                        "0.0001306228, 0.0006392505, 0.0016694471, 0.0036277992, 0.0137856189, 0.0491185019", \
                        "0.0005011839, 0.0005217349, 0.0009943724, 0.0029604690, 0.0137563391, 0.0490214788", \
                        "0.0013420352, 0.0014261866, 0.0014403523, 0.0020467255, 0.0131195823, 0.0491756338");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0033706200, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0007075549, 0.0015419212, 0.0026450828, 0.0047456052, 0.0167151980, 0.0587718667", \
                        "0.0007067941, 0.0015416177, 0.0026440804, 0.0047453885, 0.0167146826, 0.0587832885", \
                        "0.0006279347, 0.0015060719, 0.0026187098, 0.0047301453, 0.0167134221, 0.0587692398", \
                        "0.0004296239, 0.0013827111, 0.0023905625, 0.0045348014, 0.0166794952, 0.0587778223", \
                        "0.0001565597, 0.0009774377, 0.0022255664, 0.0044501852, 0.0165223148, 0.0587694480", \
                        "0.0005152123, 0.0003830078, 0.0015257328, 0.0039321169, 0.0165662153, 0.0586326411", \
                        "0.0011336435, 0.0011790327, 0.0010910478, 0.0028530968, 0.0159334834, 0.0587801168");
                }
            }
        }
    }
