    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:820b379b3e4702a2c52ab3213425ee1f2dfa7648d2f293321b3f3957833c54a1 */
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0027907988;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0027908176;
        }
        leakage_power () {
            when : "!A";
            value : 0.0027907801;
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
            capacitance : 0.0015714131;
            rise_capacitance : 0.0016344868;
            fall_capacitance : 0.0015083393;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.1130640000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0348471555, 0.0501107351, 0.1032419283, 0.3038937756, 1.0811236693", \
                        "0.0435371750, 0.0584656951, 0.1117708943, 0.3127758359, 1.0896664834", \
                        "0.0619582752, 0.0769632976, 0.1304840795, 0.3319686702, 1.1091638114", \
                        "0.0731777477, 0.0884868613, 0.1418920758, 0.3437482206, 1.1211915327", \
                        "0.0826596634, 0.0991422061, 0.1523813681, 0.3545456501, 1.1321753407", \
                        "0.0837124891, 0.1032633956, 0.1570679451, 0.3588244992, 1.1369648252", \
                        "0.0773306196, 0.0993002146, 0.1542692698, 0.3558129349, 1.1341083533", \
                        "0.0630957906, 0.0880339234, 0.1453638496, 0.3467983993, 1.1251294622");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0446100329, 0.0539486759, 0.0798267076, 0.1700683330, 0.5180725065", \
                        "0.0551640044, 0.0644220415, 0.0903190366, 0.1805929255, 0.5289025335", \
                        "0.0922663784, 0.1020521674, 0.1285828141, 0.2190572873, 0.5670479076", \
                        "0.1256169021, 0.1366158965, 0.1645863589, 0.2559262522, 0.6039324494", \
                        "0.1728918624, 0.1862541893, 0.2164098457, 0.3087747607, 0.6572232611", \
                        "0.2410850700, 0.2576489540, 0.2922070673, 0.3857555683, 0.7350774206", \
                        "0.2869665067, 0.3053887446, 0.3431845227, 0.4380222845, 0.7871530639", \
                        "0.3440825205, 0.3645597150, 0.4062998442, 0.5033338509, 0.8520768176");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0135821608, 0.0322986738, 0.1059427969, 0.3916349867, 1.4994240407", \
                        "0.0136354020, 0.0323144736, 0.1059424583, 0.3916315131, 1.4994158798", \
                        "0.0150770172, 0.0331259716, 0.1062286386, 0.3916360477, 1.4994345863", \
                        "0.0169604894, 0.0339669456, 0.1067297186, 0.3917760266, 1.4994251826", \
                        "0.0208314103, 0.0361609850, 0.1069711511, 0.3923039695, 1.4994375484", \
                        "0.0272169577, 0.0414515393, 0.1080422052, 0.3927284489, 1.4997626872", \
                        "0.0314776044, 0.0459551863, 0.1093931097, 0.3929075471, 1.5000492512", \
                        "0.0366355319, 0.0520079235, 0.1119099784, 0.3933302532, 1.5003468029");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0093402204, 0.0172148000, 0.0463425800, 0.1636296605, 0.6236210581", \
                        "0.0093607151, 0.0172531505, 0.0463499406, 0.1636200653, 0.6235701271", \
                        "0.0110182371, 0.0186448107, 0.0468476966, 0.1636482141, 0.6235644686", \
                        "0.0140653648, 0.0212563458, 0.0490650710, 0.1642014499, 0.6235933565", \
                        "0.0187786807, 0.0262320413, 0.0520095401, 0.1658829968, 0.6236499005", \
                        "0.0251571360, 0.0338910637, 0.0579798460, 0.1672636533, 0.6250868917", \
                        "0.0290686608, 0.0386868661, 0.0626470713, 0.1685614984, 0.6258466672", \
                        "0.0336222351, 0.0442679766, 0.0687767479, 0.1706951521, 0.6263541873");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0010757352, 0.0012868682, 0.0023258796, 0.0072277249, 0.0257901996", \
                        "0.0016798151, 0.0018375913, 0.0026305228, 0.0071853990, 0.0257946043", \
                        "0.0054306083, 0.0053851693, 0.0056832856, 0.0088203628, 0.0272752762", \
                        "0.0097010828, 0.0097558486, 0.0099899501, 0.0119194510, 0.0285380226", \
                        "0.0165292562, 0.0166109299, 0.0167620449, 0.0183774237, 0.0310433921", \
                        "0.0289432500, 0.0291189868, 0.0297827880, 0.0306223720, 0.0387917433", \
                        "0.0382468421, 0.0384655999, 0.0385742493, 0.0399099299, 0.0475854912", \
                        "0.0515226490, 0.0517700135, 0.0519206188, 0.0522043818, 0.0601317089");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0013667352, 0.0014418844, 0.0023111776, 0.0066830794, 0.0255471338", \
                        "0.0019480590, 0.0020096711, 0.0026990977, 0.0069416692, 0.0256258035", \
                        "0.0057376305, 0.0058836662, 0.0060574486, 0.0087034568, 0.0253125272", \
                        "0.0103165896, 0.0103412342, 0.0104069812, 0.0121316345, 0.0264744049", \
                        "0.0192140843, 0.0192881589, 0.0192653340, 0.0196989388, 0.0309165395", \
                        "0.0339015492, 0.0341224613, 0.0333814951, 0.0335733043, 0.0415686188", \
                        "0.0448786815, 0.0451860001, 0.0452325427, 0.0441840363, 0.0490753189", \
                        "0.0580842218, 0.0584668906, 0.0586501739, 0.0582396723, 0.0599170235");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0010580695, 0.0012928425, 0.0021401606, 0.0060152543, 0.0221173908", \
                        "0.0011267866, 0.0013543808, 0.0021612139, 0.0061239311, 0.0221308977", \
                        "0.0018003303, 0.0019313122, 0.0025684649, 0.0062111307, 0.0222513953", \
                        "0.0030361773, 0.0031062063, 0.0034787698, 0.0066810895, 0.0216828713", \
                        "0.0055175475, 0.0054057954, 0.0056139957, 0.0080029789, 0.0218241685", \
                        "0.0103884148, 0.0102831940, 0.0106545556, 0.0119131424, 0.0233920502", \
                        "0.0154134537, 0.0152192861, 0.0141449221, 0.0161082264, 0.0262794522", \
                        "0.0237173893, 0.0234228163, 0.0228662742, 0.0221728824, 0.0291432822");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0013392972, 0.0017445552, 0.0030796259, 0.0082184419, 0.0274481961", \
                        "0.0013514423, 0.0017389170, 0.0031056955, 0.0080433574, 0.0274574053", \
                        "0.0020319206, 0.0023448135, 0.0034805135, 0.0086002095, 0.0277898028", \
                        "0.0032515322, 0.0033609559, 0.0045380105, 0.0093409304, 0.0297205015", \
                        "0.0058286511, 0.0059206523, 0.0065775607, 0.0111992788, 0.0318211547", \
                        "0.0123937508, 0.0122103301, 0.0116966721, 0.0152782873, 0.0352496904", \
                        "0.0178239390, 0.0175647062, 0.0184437922, 0.0196427218, 0.0373552507", \
                        "0.0252733394, 0.0249618549, 0.0244081120, 0.0277889675, 0.0457365614");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0002653001, 0.0006861477, 0.0023368348, 0.0087702356, 0.0337241554", \
                        "0.0002629523, 0.0006849653, 0.0023367141, 0.0087711197, 0.0337224207", \
                        "0.0002117360, 0.0006693281, 0.0023348342, 0.0087701701, 0.0337209063", \
                        "0.0001791389, 0.0006245684, 0.0023444243, 0.0087616551, 0.0337224149", \
                        "0.0002820249, 0.0005485255, 0.0023223186, 0.0087696044, 0.0337235938", \
                        "0.0004206948, 0.0005230558, 0.0022485372, 0.0087824631, 0.0337113948", \
                        "0.0004828752, 0.0005451582, 0.0021627092, 0.0087763152, 0.0337170363", \
                        "0.0006026408, 0.0006662464, 0.0020593874, 0.0087729492, 0.0337174616");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0002447919, 0.0006820190, 0.0023966400, 0.0089802588, 0.0345180491", \
                        "0.0002327055, 0.0006807128, 0.0023966632, 0.0089810401, 0.0345143826", \
                        "0.0002079103, 0.0006683478, 0.0023850237, 0.0089809180, 0.0345160029", \
                        "0.0001636561, 0.0006287705, 0.0023994616, 0.0089635031, 0.0345160105", \
                        "0.0001766323, 0.0005354353, 0.0023845677, 0.0089719258, 0.0345175177", \
                        "0.0003817177, 0.0004799397, 0.0023128617, 0.0089913329, 0.0344994550", \
                        "0.0005518991, 0.0006435816, 0.0022275669, 0.0089784999, 0.0345058016", \
                        "0.0007160194, 0.0008301425, 0.0020407873, 0.0089555724, 0.0345048623");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0002044082, 0.0005223674, 0.0019134409, 0.0074582491, 0.0286057311", \
                        "0.0002026550, 0.0005215036, 0.0019129761, 0.0074577516, 0.0285931276", \
                        "0.0000665042, 0.0004380359, 0.0018444267, 0.0074546489, 0.0285936547", \
                        "0.0001282622, 0.0002403292, 0.0018068740, 0.0073927079, 0.0286004916", \
                        "0.0004374947, 0.0003388882, 0.0015348908, 0.0073804889, 0.0285471820", \
                        "0.0008426571, 0.0010123692, 0.0012056960, 0.0072621700, 0.0285792508", \
                        "0.0010723892, 0.0013082577, 0.0011528968, 0.0071019787, 0.0286061689", \
                        "0.0013160089, 0.0015848468, 0.0013726842, 0.0068665529, 0.0287076325");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0019389100, 0.0075187800, 0.0291565000, 0.1130640000");
                    values ("0.0003211704, 0.0007275941, 0.0023875788, 0.0092002998, 0.0352431710", \
                        "0.0003192625, 0.0007265985, 0.0023872218, 0.0092006691, 0.0352469259", \
                        "0.0001235271, 0.0005645427, 0.0022976689, 0.0091944861, 0.0352475747", \
                        "0.0001228301, 0.0003792184, 0.0022625790, 0.0091028200, 0.0352432280", \
                        "0.0002487004, 0.0002308300, 0.0019478107, 0.0090892441, 0.0351982077", \
                        "0.0005975754, 0.0006702467, 0.0013806651, 0.0089798977, 0.0351876657", \
                        "0.0008644198, 0.0010014917, 0.0013590152, 0.0087924028, 0.0352186314", \
                        "0.0011510178, 0.0013551023, 0.0016029505, 0.0085382514, 0.0353615275");
                }
            }
        }
    }
