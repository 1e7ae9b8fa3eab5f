    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso0p_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:df9b7f11e9adcdb4d143141a7db6dc8028d16025cc92bc2f52f59e308132cf37 */
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000000;
        cell_leakage_power : 0.0164577666;
        cell_footprint : "sky130_fd_sc_hd__inputiso0p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!SLEEP&A";
            value : 0.0186685939;
        }
        leakage_power () {
            when : "!SLEEP&!A";
            value : 0.0095632413;
        }
        leakage_power () {
            when : "SLEEP&A";
            value : 0.0187996976;
        }
        leakage_power () {
            when : "SLEEP&!A";
            value : 0.0187995335;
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
            capacitance : 0.0010445832;
            rise_capacitance : 0.0011013555;
            fall_capacitance : 0.0009878109;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010995183;
            rise_capacitance : 0.0011259463;
            fall_capacitance : 0.0010730904;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(!SLEEP&A)";
            max_capacitance : 0.1585920000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0421877261, 0.0467454726, 0.0551354514, 0.0710305962, 0.1022229032, 0.1280972315, 0.1649308011, 0.2175114391, 0.2927108008, 1.0925105884", \
                        "0.0474056310, 0.0519484873, 0.0603033640, 0.0761372132, 0.1072921448, 0.1331800344, 0.1700441267, 0.2226641979, 0.2979061651, 1.0975984578", \
                        "0.0601621325, 0.0648979100, 0.0734057275, 0.0892934804, 0.1204471842, 0.1463176581, 0.1832097868, 0.2358930959, 0.3112076127, 1.1110083467", \
                        "0.0665754325, 0.0716819937, 0.0805178046, 0.0965450158, 0.1276412949, 0.1535395788, 0.1905090159, 0.2432242571, 0.3185595727, 1.1185795379", \
                        "0.0671892669, 0.0731586175, 0.0829119611, 0.0994677125, 0.1305903526, 0.1563860066, 0.1932427224, 0.2459685270, 0.3214085976, 1.1215865638", \
                        "0.0527230643, 0.0599420892, 0.0715481384, 0.0898365446, 0.1214957370, 0.1472141875, 0.1839216951, 0.2365044983, 0.3118299061, 1.1122215324", \
                        "0.0347671594, 0.0426959506, 0.0555042007, 0.0753861821, 0.1079578324, 0.1337459457, 0.1704137245, 0.2229226072, 0.2981713001, 1.0985655575", \
                        "0.0053670010, 0.0140149480, 0.0281659508, 0.0500593768, 0.0843737320, 0.1104354824, 0.1471532632, 0.1996528033, 0.2748661871, 1.0751233427");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0617034903, 0.0652540108, 0.0707980008, 0.0793048999, 0.0929384328, 0.1030062309, 0.1165383037, 0.1351587041, 0.1612932393, 0.4367526519", \
                        "0.0716383051, 0.0751762996, 0.0807019808, 0.0891955180, 0.1028300816, 0.1129030403, 0.1264358732, 0.1450577019, 0.1711947370, 0.4466681157", \
                        "0.1096232282, 0.1131407168, 0.1186364464, 0.1271075581, 0.1407595750, 0.1508568804, 0.1644283932, 0.1830769673, 0.2092325535, 0.4848006458", \
                        "0.1488221471, 0.1529368465, 0.1592920895, 0.1685909361, 0.1829015943, 0.1932766316, 0.2070549092, 0.2258201531, 0.2520129511, 0.5275107176", \
                        "0.2050036684, 0.2098767540, 0.2175767178, 0.2287051846, 0.2446266688, 0.2556373179, 0.2699404041, 0.2891597998, 0.3156463298, 0.5913572420", \
                        "0.2875440975, 0.2932488984, 0.3024333532, 0.3160374745, 0.3349022069, 0.3471518138, 0.3624434200, 0.3823318918, 0.4091902697, 0.6853236706", \
                        "0.3441137166, 0.3502472278, 0.3601839820, 0.3751136120, 0.3958342831, 0.4090365800, 0.4251149166, 0.4455760366, 0.4727931754, 0.7487621636", \
                        "0.4157584291, 0.4223376238, 0.4330518784, 0.4493392191, 0.4721073263, 0.4864517283, 0.5035849322, 0.5248543291, 0.5526042878, 0.8286060893");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0130336044, 0.0177355234, 0.0273635418, 0.0475758867, 0.0900722856, 0.1262708249, 0.1782851616, 0.2529080916, 0.3598895571, 1.4994571205", \
                        "0.0130388469, 0.0177469158, 0.0273765196, 0.0475876565, 0.0900765689, 0.1262736502, 0.1782867002, 0.2529066941, 0.3598886498, 1.4994548505", \
                        "0.0145220898, 0.0190969155, 0.0284643506, 0.0483367404, 0.0904079407, 0.1264574891, 0.1783473085, 0.2529152208, 0.3598900182, 1.4994717379", \
                        "0.0168047829, 0.0211475515, 0.0300420884, 0.0492281035, 0.0908867472, 0.1268512238, 0.1786642337, 0.2531534784, 0.3600201576, 1.4994724005", \
                        "0.0207875314, 0.0251586599, 0.0334777299, 0.0513842778, 0.0917312355, 0.1272791816, 0.1789552582, 0.2534649933, 0.3603077855, 1.4994623973", \
                        "0.0264484285, 0.0315264450, 0.0400866355, 0.0565706903, 0.0942390494, 0.1286744099, 0.1796148344, 0.2537306539, 0.3605381981, 1.4996702721", \
                        "0.0300098640, 0.0356232284, 0.0448256141, 0.0610640029, 0.0970119238, 0.1304117583, 0.1805578367, 0.2541991747, 0.3607676935, 1.4998153934", \
                        "0.0341503029, 0.0403927895, 0.0504979485, 0.0671700950, 0.1014616309, 0.1335438863, 0.1824667339, 0.2552701918, 0.3613821746, 1.4999793668");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0122168361, 0.0142828321, 0.0176768999, 0.0239570368, 0.0364528118, 0.0469923823, 0.0623126749, 0.0847606347, 0.1176334148, 0.4776679407", \
                        "0.0122128412, 0.0142818511, 0.0176826471, 0.0239674554, 0.0364557982, 0.0469943426, 0.0623194656, 0.0847637949, 0.1176475477, 0.4776985523", \
                        "0.0125422605, 0.0145726227, 0.0179466415, 0.0241786273, 0.0365873292, 0.0470784506, 0.0623681151, 0.0847972631, 0.1176484416, 0.4776936805", \
                        "0.0158569429, 0.0180894489, 0.0214332429, 0.0271243308, 0.0387523745, 0.0488184741, 0.0636661000, 0.0856624838, 0.1181442294, 0.4776732593", \
                        "0.0206949923, 0.0233802574, 0.0273692379, 0.0331186713, 0.0437041959, 0.0530645472, 0.0671806106, 0.0884716057, 0.1203447187, 0.4778939918", \
                        "0.0271152309, 0.0302166564, 0.0351523975, 0.0419572923, 0.0522111008, 0.0606766345, 0.0735423299, 0.0933343335, 0.1237189889, 0.4789050996", \
                        "0.0309550545, 0.0342248135, 0.0396154257, 0.0471910343, 0.0578211586, 0.0659823390, 0.0782062537, 0.0971120597, 0.1264448091, 0.4794947688", \
                        "0.0353855647, 0.0387930122, 0.0445855099, 0.0529758658, 0.0643152537, 0.0723630952, 0.0840471604, 0.1020401502, 0.1301647046, 0.4799000874");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0014459748, 0.0014712338, 0.0014768548, 0.0016238601, 0.0018409928, 0.0022039267, 0.0027380492, 0.0035953569, 0.0051705395, 0.0211690746", \
                        "0.0022843817, 0.0023075957, 0.0023811971, 0.0024124172, 0.0024714341, 0.0026604738, 0.0030181401, 0.0037590899, 0.0051312516, 0.0203939658", \
                        "0.0060632897, 0.0060687074, 0.0060661685, 0.0060468917, 0.0062268242, 0.0062405801, 0.0062244960, 0.0065368358, 0.0068791450, 0.0205599806", \
                        "0.0107179450, 0.0107275366, 0.0107295016, 0.0107086261, 0.0106225224, 0.0105770371, 0.0109777849, 0.0108076161, 0.0108859870, 0.0221020660", \
                        "0.0188287033, 0.0188493742, 0.0188714320, 0.0188589313, 0.0187603791, 0.0186669655, 0.0185694240, 0.0188481829, 0.0192380429, 0.0251439593", \
                        "0.0330527809, 0.0330702961, 0.0331017127, 0.0331158194, 0.0329732510, 0.0328223233, 0.0326408030, 0.0324547450, 0.0322859337, 0.0350637448", \
                        "0.0438500221, 0.0438632160, 0.0438919732, 0.0439207653, 0.0437824485, 0.0435872076, 0.0433297121, 0.0430506818, 0.0427864805, 0.0448157828", \
                        "0.0582802620, 0.0582879064, 0.0583113102, 0.0583432760, 0.0582446604, 0.0580221067, 0.0576814739, 0.0572728331, 0.0568541803, 0.0578202705");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0016826563, 0.0017136331, 0.0017916863, 0.0018046846, 0.0022466922, 0.0026511872, 0.0034387803, 0.0046923368, 0.0061670285, 0.0254568101", \
                        "0.0023192585, 0.0023508969, 0.0023448155, 0.0024079525, 0.0027356099, 0.0031050432, 0.0038468442, 0.0049837069, 0.0064951061, 0.0264757943", \
                        "0.0062061528, 0.0062200787, 0.0062373156, 0.0062509108, 0.0060042731, 0.0060859914, 0.0064366740, 0.0069253308, 0.0084423257, 0.0262306000", \
                        "0.0109775028, 0.0109927011, 0.0110139751, 0.0110247141, 0.0110037846, 0.0110154829, 0.0106280789, 0.0110376636, 0.0118223235, 0.0258322310", \
                        "0.0193574486, 0.0193823791, 0.0194228005, 0.0194471062, 0.0194093643, 0.0193729151, 0.0193551562, 0.0189862098, 0.0187846557, 0.0296878323", \
                        "0.0339889967, 0.0340189714, 0.0340681765, 0.0341201900, 0.0340685749, 0.0339886691, 0.0338999244, 0.0338320834, 0.0338237779, 0.0391655087", \
                        "0.0450526553, 0.0450822537, 0.0451333969, 0.0452001975, 0.0451577833, 0.0450435294, 0.0448932039, 0.0447520399, 0.0446612499, 0.0471371273", \
                        "0.0597929760, 0.0598206953, 0.0598734859, 0.0599480479, 0.0599445519, 0.0598085210, 0.0595850483, 0.0593323906, 0.0591158428, 0.0597774340");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0019838653, 0.0020281391, 0.0020181643, 0.0022200843, 0.0025003829, 0.0026914845, 0.0030321121, 0.0033934022, 0.0039614185, 0.0109965850", \
                        "0.0020272367, 0.0020717052, 0.0020996312, 0.0022203822, 0.0025825353, 0.0027164174, 0.0031070190, 0.0035316551, 0.0040194002, 0.0110079305", \
                        "0.0023994566, 0.0024299271, 0.0024850690, 0.0025930655, 0.0028465360, 0.0030721203, 0.0032578185, 0.0037867898, 0.0043228030, 0.0110903128", \
                        "0.0037725998, 0.0037907146, 0.0036580230, 0.0036957992, 0.0038899253, 0.0040838127, 0.0040932872, 0.0044697143, 0.0051845273, 0.0116460581", \
                        "0.0059056791, 0.0059289044, 0.0060605379, 0.0061982780, 0.0062612400, 0.0063319832, 0.0063198091, 0.0062724849, 0.0068623516, 0.0128118338", \
                        "0.0109944776, 0.0109827218, 0.0107641767, 0.0108990817, 0.0108375092, 0.0108223121, 0.0108355793, 0.0108960706, 0.0110418261, 0.0154097462", \
                        "0.0162545584, 0.0165086647, 0.0164279796, 0.0162860753, 0.0160893613, 0.0159897712, 0.0159151324, 0.0158931890, 0.0162500133, 0.0184318043", \
                        "0.0250372706, 0.0249596700, 0.0248222632, 0.0241451739, 0.0237961160, 0.0235928643, 0.0234000841, 0.0228578536, 0.0228101409, 0.0261724834");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0023005589, 0.0023411260, 0.0025225676, 0.0025669309, 0.0027904985, 0.0030146518, 0.0032795535, 0.0038505029, 0.0047394252, 0.0159538801", \
                        "0.0024369205, 0.0024797810, 0.0026146673, 0.0027727985, 0.0028723120, 0.0031564749, 0.0033503665, 0.0038380966, 0.0047939973, 0.0159689415", \
                        "0.0028493034, 0.0028859985, 0.0029576706, 0.0031012261, 0.0032936913, 0.0034326407, 0.0038125923, 0.0041203943, 0.0049378841, 0.0160950986", \
                        "0.0041853381, 0.0041917391, 0.0043686875, 0.0044171169, 0.0044923386, 0.0045488717, 0.0049809572, 0.0052721405, 0.0056968330, 0.0161626055", \
                        "0.0073546606, 0.0073693565, 0.0072024749, 0.0070347562, 0.0070948120, 0.0071917696, 0.0075092279, 0.0081398004, 0.0082899689, 0.0169915550", \
                        "0.0146258613, 0.0146163119, 0.0149080060, 0.0144273450, 0.0142704378, 0.0142372372, 0.0142679288, 0.0143923430, 0.0146702832, 0.0208954691", \
                        "0.0215061434, 0.0209954585, 0.0209021790, 0.0206859897, 0.0203630989, 0.0202201447, 0.0201338886, 0.0201434357, 0.0198569234, 0.0262042997", \
                        "0.0313560226, 0.0312973191, 0.0311689066, 0.0315823225, 0.0310795219, 0.0308107285, 0.0305844795, 0.0311777246, 0.0311950267, 0.0324466839");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0002009465, 0.0002723299, 0.0004503365, 0.0008763281, 0.0017839204, 0.0025408242, 0.0036186421, 0.0051586070, 0.0073629212, 0.0308364408", \
                        "0.0002041253, 0.0002691109, 0.0004499861, 0.0008764550, 0.0017839385, 0.0025409371, 0.0036188136, 0.0051586258, 0.0073630916, 0.0308352078", \
                        "0.0001374304, 0.0002254404, 0.0004407875, 0.0008846140, 0.0018114031, 0.0025839715, 0.0036814500, 0.0051574905, 0.0073624029, 0.0308341907", \
                        "0.0001777678, 0.0002274890, 0.0003945062, 0.0008374781, 0.0017671714, 0.0025778491, 0.0036804676, 0.0052496362, 0.0073613693, 0.0308324995", \
                        "0.0002714527, 0.0003046695, 0.0004248901, 0.0007862580, 0.0017236826, 0.0025090869, 0.0036092188, 0.0052513470, 0.0073641367, 0.0308345431", \
                        "0.0005126355, 0.0004790371, 0.0005081647, 0.0007615566, 0.0015994535, 0.0024079210, 0.0035805213, 0.0052429337, 0.0073675141, 0.0308310871", \
                        "0.0007046948, 0.0006322515, 0.0005923170, 0.0007790198, 0.0015524347, 0.0023980352, 0.0036939988, 0.0053414728, 0.0075039664, 0.0308348276", \
                        "0.0008584884, 0.0008770673, 0.0007886647, 0.0008530768, 0.0015270560, 0.0023652832, 0.0037422731, 0.0053668332, 0.0076740611, 0.0308335394");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0002505459, 0.0003327232, 0.0005630510, 0.0011067015, 0.0022215340, 0.0031559361, 0.0044894810, 0.0063960917, 0.0091264545, 0.0382061962", \
                        "0.0002356865, 0.0003300915, 0.0005626676, 0.0011065239, 0.0022212215, 0.0031561451, 0.0044897154, 0.0063964668, 0.0091269756, 0.0382046938", \
                        "0.0001879892, 0.0002959564, 0.0005220227, 0.0010644388, 0.0021668269, 0.0030829314, 0.0043873174, 0.0063965527, 0.0091267172, 0.0382042749", \
                        "0.0001340881, 0.0002223952, 0.0004884082, 0.0010495607, 0.0022023606, 0.0030753751, 0.0043861923, 0.0062509124, 0.0091271750, 0.0382025355", \
                        "0.0002159837, 0.0002240165, 0.0003542947, 0.0009317383, 0.0021521848, 0.0031247272, 0.0044843808, 0.0062520268, 0.0091314466, 0.0382052037", \
                        "0.0003609728, 0.0003411023, 0.0003672550, 0.0007257414, 0.0021108871, 0.0031701410, 0.0044912666, 0.0062753389, 0.0091520173, 0.0382020482", \
                        "0.0004854161, 0.0004623454, 0.0004568366, 0.0006591415, 0.0019686631, 0.0030622489, 0.0043199090, 0.0061896806, 0.0089894631, 0.0382058945", \
                        "0.0006661613, 0.0006234798, 0.0005759236, 0.0006692678, 0.0017595288, 0.0029164556, 0.0042530798, 0.0062907566, 0.0089045334, 0.0382078970");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0002861777, 0.0003384184, 0.0003520014, 0.0004074403, 0.0007160640, 0.0010398723, 0.0014802498, 0.0021810116, 0.0032433262, 0.0138328400", \
                        "0.0002864523, 0.0003384682, 0.0003512018, 0.0004070246, 0.0007155771, 0.0010395980, 0.0014800525, 0.0021805447, 0.0032433523, 0.0138362693", \
                        "0.0002269875, 0.0002853588, 0.0002979364, 0.0003540083, 0.0006892635, 0.0010226988, 0.0014699910, 0.0021755188, 0.0032397195, 0.0138330686", \
                        "0.0003272041, 0.0004068284, 0.0004022001, 0.0002690821, 0.0005046543, 0.0008591995, 0.0013646776, 0.0021363305, 0.0031923423, 0.0138316445", \
                        "0.0005147324, 0.0005583828, 0.0007043497, 0.0006764899, 0.0005374042, 0.0007096322, 0.0012067693, 0.0020012678, 0.0030472388, 0.0138156845", \
                        "0.0011413641, 0.0011671407, 0.0012884762, 0.0014335857, 0.0013280784, 0.0012447440, 0.0015081626, 0.0017971669, 0.0028890692, 0.0138263563", \
                        "0.0014066461, 0.0014548735, 0.0016312328, 0.0019274642, 0.0020185565, 0.0019266388, 0.0018047784, 0.0021958955, 0.0027874097, 0.0138283687", \
                        "0.0017326929, 0.0017171365, 0.0018922852, 0.0023443390, 0.0026595130, 0.0025593779, 0.0023062988, 0.0025397751, 0.0028541699, 0.0138309225");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0003259915, 0.0003824973, 0.0004295845, 0.0004972770, 0.0009897725, 0.0014535808, 0.0022493413, 0.0032968200, 0.0046747331, 0.0197994245", \
                        "0.0003263950, 0.0003824138, 0.0004288371, 0.0004967759, 0.0009893984, 0.0014533873, 0.0022496445, 0.0032959614, 0.0046739413, 0.0198016506", \
                        "0.0002211551, 0.0003063104, 0.0003646779, 0.0004449148, 0.0009618543, 0.0014350178, 0.0022367387, 0.0032889949, 0.0046709174, 0.0198012285", \
                        "0.0002411699, 0.0003345384, 0.0004717062, 0.0003357338, 0.0007113075, 0.0012703910, 0.0020818801, 0.0030958971, 0.0046010114, 0.0197964875", \
                        "0.0004231404, 0.0004988313, 0.0006646783, 0.0007418881, 0.0004443509, 0.0009003005, 0.0017746420, 0.0029244049, 0.0045921123, 0.0197693564", \
                        "0.0008964405, 0.0009160825, 0.0010745790, 0.0014024599, 0.0012715243, 0.0009943844, 0.0011451727, 0.0025185839, 0.0041846960, 0.0197866826", \
                        "0.0013575461, 0.0013435564, 0.0014507388, 0.0018091819, 0.0018998259, 0.0015905561, 0.0014309294, 0.0019585902, 0.0039519962, 0.0197915756", \
                        "0.0017577236, 0.0018037995, 0.0019009185, 0.0022557534, 0.0025824765, 0.0024486010, 0.0021259109, 0.0019814425, 0.0035075474, 0.0197991725");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0694389131, 0.0739818600, 0.0823868711, 0.0982179673, 0.1293800789, 0.1552709751, 0.1921346206, 0.2447529974, 0.3199894150, 1.1198684477", \
                        "0.0795642692, 0.0841221994, 0.0924799853, 0.1083196903, 0.1394768933, 0.1653659186, 0.2022310735, 0.2548521548, 0.3300941978, 1.1302114981", \
                        "0.1133975032, 0.1179514318, 0.1263054908, 0.1421175547, 0.1732559764, 0.1991441971, 0.2360231963, 0.2886634083, 0.3639221435, 1.1635540752", \
                        "0.1435694684, 0.1481191121, 0.1564590643, 0.1722701417, 0.2034135516, 0.2293164011, 0.2662081618, 0.3188717731, 0.3941613821, 1.1941727096", \
                        "0.1886047121, 0.1931681049, 0.2015131542, 0.2174010063, 0.2485313476, 0.2744224620, 0.3113203861, 0.3640027575, 0.4393309491, 1.2394098679", \
                        "0.2593948055, 0.2640255690, 0.2724103289, 0.2882050415, 0.3193471198, 0.3452544983, 0.3821600935, 0.4348531415, 0.5101880486, 1.3103230574", \
                        "0.3103818073, 0.3150756493, 0.3234941929, 0.3392885693, 0.3704489665, 0.3963727561, 0.4332867526, 0.4859834789, 0.5613250529, 1.3614443778", \
                        "0.3767197035, 0.3815267030, 0.3900165135, 0.4058056205, 0.4369726423, 0.4629204912, 0.4998531034, 0.5525559294, 0.6279033594, 1.4280181796");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0630315375, 0.0662843357, 0.0714897008, 0.0796819601, 0.0929939052, 0.1029409030, 0.1163789164, 0.1349289316, 0.1610285260, 0.4364584126", \
                        "0.0680863992, 0.0713239287, 0.0765429254, 0.0847444643, 0.0981041545, 0.1080555808, 0.1214881476, 0.1400257843, 0.1660975704, 0.4414533592", \
                        "0.0732549000, 0.0764841396, 0.0816706404, 0.0898628829, 0.1032370683, 0.1132088402, 0.1266528874, 0.1451985983, 0.1712852429, 0.4466316722", \
                        "0.0724926773, 0.0757206420, 0.0809027888, 0.0890915034, 0.1024668600, 0.1124277095, 0.1258688719, 0.1444163963, 0.1705022825, 0.4461025517", \
                        "0.0645983324, 0.0678224691, 0.0729938078, 0.0811716627, 0.0945455681, 0.1045103764, 0.1179568322, 0.1365102267, 0.1625984014, 0.4381849875", \
                        "0.0404364404, 0.0436850751, 0.0488849527, 0.0570929957, 0.0705080935, 0.0804973922, 0.0939680974, 0.1125406808, 0.1386405585, 0.4142012062", \
                        "0.0170257632, 0.0203276789, 0.0255922654, 0.0338624341, 0.0473385762, 0.0573571437, 0.0708528787, 0.0894440987, 0.1155524759, 0.3910590922", \
                        "-0.0186978427, -0.0152708355, -0.0098433021, -0.0014170448, 0.0121953937, 0.0222719022, 0.0358138634, 0.0544358107, 0.0805590524, 0.3560374886");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0131384199, 0.0178328844, 0.0274434774, 0.0476276718, 0.0900898841, 0.1262781968, 0.1782868632, 0.2529068888, 0.3598868385, 1.4994748796", \
                        "0.0131349994, 0.0178334146, 0.0274462781, 0.0476286544, 0.0900912531, 0.1262800221, 0.1782894524, 0.2529079754, 0.3598892958, 1.4994582777", \
                        "0.0132843093, 0.0179682801, 0.0275558281, 0.0476966673, 0.0901157087, 0.1262913099, 0.1782915199, 0.2529092732, 0.3598893841, 1.4994686483", \
                        "0.0134325826, 0.0181101990, 0.0276858197, 0.0478054052, 0.0902071074, 0.1263544782, 0.1783338942, 0.2529290519, 0.3598920812, 1.4994590750", \
                        "0.0137940211, 0.0184182683, 0.0279410941, 0.0480181080, 0.0903237845, 0.1264289113, 0.1783771900, 0.2529483426, 0.3599099120, 1.4994649027", \
                        "0.0145120058, 0.0190113440, 0.0283870550, 0.0483487268, 0.0905634758, 0.1266071573, 0.1784793068, 0.2529911069, 0.3599184661, 1.4994781182", \
                        "0.0151067292, 0.0194883355, 0.0287174661, 0.0485722193, 0.0907380593, 0.1267493865, 0.1785803916, 0.2530452913, 0.3599295423, 1.4994810206", \
                        "0.0159591207, 0.0201903398, 0.0291806340, 0.0488396996, 0.0909407940, 0.1269351391, 0.1787300606, 0.2531424440, 0.3599741713, 1.4994692348");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0107741639, 0.0128048442, 0.0163235134, 0.0228680629, 0.0356293622, 0.0462992092, 0.0617486035, 0.0843144897, 0.1172896353, 0.4775167001", \
                        "0.0107740858, 0.0128048078, 0.0163259790, 0.0228700051, 0.0356327840, 0.0462968519, 0.0617447899, 0.0843107052, 0.1172891282, 0.4775190210", \
                        "0.0108341063, 0.0128681599, 0.0163952844, 0.0229364242, 0.0356937320, 0.0463509111, 0.0617861893, 0.0843438130, 0.1173124017, 0.4775512461", \
                        "0.0108419554, 0.0128836968, 0.0164128495, 0.0229545534, 0.0357033322, 0.0463595781, 0.0617940143, 0.0843476499, 0.1173288603, 0.4775374883", \
                        "0.0108983606, 0.0129440679, 0.0164787262, 0.0230200561, 0.0357549391, 0.0463988830, 0.0618245509, 0.0843690414, 0.1173341471, 0.4775577539", \
                        "0.0111636671, 0.0132144021, 0.0167376413, 0.0232363302, 0.0359232410, 0.0465396951, 0.0619421819, 0.0844534160, 0.1173957233, 0.4775155786", \
                        "0.0115563655, 0.0136011586, 0.0170915042, 0.0235255139, 0.0361320280, 0.0467154616, 0.0620822644, 0.0845597548, 0.1174515114, 0.4775465333", \
                        "0.0123290418, 0.0143858942, 0.0178272036, 0.0241285128, 0.0365747483, 0.0470785899, 0.0623584713, 0.0847503048, 0.1175794911, 0.4775609699");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0019757648, 0.0020302648, 0.0020111857, 0.0021111944, 0.0023920987, 0.0027431806, 0.0033345820, 0.0041149639, 0.0052471638, 0.0209306306", \
                        "0.0020797521, 0.0021029191, 0.0021269599, 0.0021835331, 0.0024585556, 0.0028097060, 0.0032683023, 0.0040278674, 0.0053310554, 0.0212682065", \
                        "0.0031144423, 0.0031271446, 0.0030726309, 0.0030292444, 0.0032077626, 0.0033294506, 0.0038749850, 0.0046181573, 0.0058541185, 0.0202412228", \
                        "0.0044062327, 0.0044180774, 0.0044245488, 0.0045148338, 0.0043480310, 0.0044354985, 0.0047638081, 0.0052652289, 0.0065194935, 0.0206691683", \
                        "0.0079295933, 0.0077755942, 0.0076173969, 0.0075797058, 0.0074791797, 0.0073132562, 0.0073457420, 0.0071503852, 0.0082140084, 0.0210078444", \
                        "0.0158525310, 0.0158343188, 0.0158061041, 0.0157435843, 0.0156134394, 0.0155344167, 0.0154609793, 0.0154291666, 0.0155134394, 0.0240761898", \
                        "0.0248107465, 0.0247790519, 0.0247437121, 0.0246821451, 0.0250106248, 0.0249076799, 0.0247915159, 0.0242176943, 0.0237249845, 0.0305060385", \
                        "0.0363245504, 0.0362825274, 0.0362374595, 0.0361784990, 0.0360453641, 0.0353071517, 0.0351736641, 0.0350289919, 0.0355184117, 0.0415222757");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0025004002, 0.0025689096, 0.0026368461, 0.0026168503, 0.0027653180, 0.0030025878, 0.0034991835, 0.0045651802, 0.0064212775, 0.0256491867", \
                        "0.0025005292, 0.0025165073, 0.0025320494, 0.0025674433, 0.0027057562, 0.0029335551, 0.0035482154, 0.0046311172, 0.0062550699, 0.0250800799", \
                        "0.0030703293, 0.0030678839, 0.0031160265, 0.0031677944, 0.0031883464, 0.0034367043, 0.0037020283, 0.0044855109, 0.0058840557, 0.0260593581", \
                        "0.0044985535, 0.0044860796, 0.0044587123, 0.0043194624, 0.0044293606, 0.0044610395, 0.0045542964, 0.0050720594, 0.0059519247, 0.0245005827", \
                        "0.0082713433, 0.0084206694, 0.0085479307, 0.0084220232, 0.0082155670, 0.0082782369, 0.0081907556, 0.0088132456, 0.0083898523, 0.0232220108", \
                        "0.0203756923, 0.0203381099, 0.0202719762, 0.0201364547, 0.0198702993, 0.0196688328, 0.0194114857, 0.0191011138, 0.0187986480, 0.0248079579", \
                        "0.0292099658, 0.0291652508, 0.0291020527, 0.0289844296, 0.0281285292, 0.0279330129, 0.0276761046, 0.0279342654, 0.0281439838, 0.0287264572", \
                        "0.0443102092, 0.0442569577, 0.0441868336, 0.0440762947, 0.0438361548, 0.0446592639, 0.0443786143, 0.0440017592, 0.0424975802, 0.0381835619");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0017197043, 0.0017612325, 0.0018295245, 0.0020303667, 0.0022421883, 0.0024405489, 0.0028949260, 0.0032846785, 0.0038136732, 0.0110372031", \
                        "0.0023744190, 0.0024040508, 0.0024152679, 0.0025050519, 0.0026844293, 0.0028917083, 0.0031913836, 0.0037159862, 0.0044266869, 0.0110931419", \
                        "0.0065188410, 0.0065263115, 0.0065377643, 0.0065696408, 0.0066345976, 0.0065645116, 0.0066584714, 0.0069720231, 0.0076247222, 0.0132912395", \
                        "0.0117261046, 0.0117262209, 0.0117248834, 0.0117237667, 0.0117247646, 0.0117324873, 0.0115170313, 0.0115774133, 0.0117209101, 0.0174361611", \
                        "0.0208449596, 0.0208369481, 0.0208226312, 0.0208011423, 0.0207677508, 0.0207473487, 0.0207264318, 0.0207130841, 0.0207262670, 0.0227826349", \
                        "0.0372492389, 0.0372363466, 0.0372139350, 0.0371796674, 0.0371267223, 0.0370899832, 0.0370436445, 0.0369867316, 0.0369227932, 0.0376083757", \
                        "0.0498488583, 0.0498365657, 0.0498138365, 0.0497769525, 0.0497179752, 0.0496754461, 0.0496203322, 0.0495492485, 0.0494607159, 0.0495430164", \
                        "0.0667308015, 0.0667209820, 0.0667010609, 0.0666655839, 0.0666050935, 0.0665595395, 0.0664988244, 0.0664177381, 0.0663115448, 0.0659433851");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0021176606, 0.0021710891, 0.0022605287, 0.0023245990, 0.0026914082, 0.0029473113, 0.0031262811, 0.0037389927, 0.0047764858, 0.0159944268", \
                        "0.0027456675, 0.0027858737, 0.0029217688, 0.0030429336, 0.0032721556, 0.0033869382, 0.0035970133, 0.0038917383, 0.0045266913, 0.0157750435", \
                        "0.0066590157, 0.0066692430, 0.0066858219, 0.0067141641, 0.0067552147, 0.0069248032, 0.0069771052, 0.0069483912, 0.0069185705, 0.0143360704", \
                        "0.0114611269, 0.0114650293, 0.0114707385, 0.0114724028, 0.0114653831, 0.0114605152, 0.0116870252, 0.0117079277, 0.0117829399, 0.0149018734", \
                        "0.0202259411, 0.0202246234, 0.0202222368, 0.0202112199, 0.0201820678, 0.0201586640, 0.0201284644, 0.0200949754, 0.0200712157, 0.0221661728", \
                        "0.0358908932, 0.0358850410, 0.0358756999, 0.0358546207, 0.0358110338, 0.0357760198, 0.0357277533, 0.0356630600, 0.0355823542, 0.0359236744", \
                        "0.0478722958, 0.0478665187, 0.0478569930, 0.0478343721, 0.0477864230, 0.0477473401, 0.0476930619, 0.0476185162, 0.0475202591, 0.0473770111", \
                        "0.0638831079, 0.0638784345, 0.0638713680, 0.0638511484, 0.0638031809, 0.0637624635, 0.0637047780, 0.0636239048, 0.0635136093, 0.0630101111");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0001988630, 0.0002622863, 0.0004483306, 0.0008754672, 0.0017834368, 0.0025405426, 0.0036186090, 0.0051583200, 0.0073625412, 0.0308342076", \
                        "0.0001983074, 0.0002622677, 0.0004483321, 0.0008755046, 0.0017834313, 0.0025406188, 0.0036186658, 0.0051583443, 0.0073631403, 0.0308346593", \
                        "0.0001959038, 0.0002647855, 0.0004420672, 0.0008774655, 0.0017840695, 0.0025409928, 0.0036186000, 0.0051583279, 0.0073625090, 0.0308363313", \
                        "0.0001907099, 0.0002625760, 0.0004413875, 0.0008633823, 0.0017850448, 0.0025408601, 0.0036187120, 0.0051583713, 0.0073623145, 0.0308339378", \
                        "0.0001942967, 0.0002565091, 0.0004537914, 0.0009004819, 0.0017887611, 0.0025428163, 0.0036187926, 0.0051577816, 0.0073620969, 0.0308343737", \
                        "0.0002631879, 0.0003012500, 0.0004601700, 0.0009222209, 0.0018267679, 0.0025923947, 0.0036201468, 0.0051572131, 0.0073620219, 0.0308354765", \
                        "0.0002959985, 0.0003405357, 0.0004660845, 0.0009176152, 0.0018625652, 0.0025950554, 0.0036216193, 0.0051570348, 0.0073602290, 0.0308355799", \
                        "0.0003044337, 0.0003381524, 0.0004591739, 0.0009058238, 0.0018618757, 0.0026454432, 0.0036883820, 0.0051575130, 0.0073592785, 0.0308352673");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0002380981, 0.0003340584, 0.0005595920, 0.0011046522, 0.0022203853, 0.0031555218, 0.0044894273, 0.0063964896, 0.0091264073, 0.0382048694", \
                        "0.0002383632, 0.0003341091, 0.0005596410, 0.0011045584, 0.0022203950, 0.0031555749, 0.0044894673, 0.0063964011, 0.0091269899, 0.0382027644", \
                        "0.0002314465, 0.0003227876, 0.0005698151, 0.0011027976, 0.0022193892, 0.0031549588, 0.0044892270, 0.0063961470, 0.0091265647, 0.0382043380", \
                        "0.0002274430, 0.0003201244, 0.0005702284, 0.0011307392, 0.0022190311, 0.0031541230, 0.0044887256, 0.0063947824, 0.0091264972, 0.0382047899", \
                        "0.0002192177, 0.0003333709, 0.0005608519, 0.0010836303, 0.0022213096, 0.0031549008, 0.0044878302, 0.0063950570, 0.0091260956, 0.0382053310", \
                        "0.0002465753, 0.0003239328, 0.0005669813, 0.0010677219, 0.0021771277, 0.0030865544, 0.0044889583, 0.0063941817, 0.0091257623, 0.0382040690", \
                        "0.0002879859, 0.0003181492, 0.0005511235, 0.0010660124, 0.0021315043, 0.0030882928, 0.0044893735, 0.0063929697, 0.0091237307, 0.0382052767", \
                        "0.0003259092, 0.0003472742, 0.0005424249, 0.0010578284, 0.0021311779, 0.0030215807, 0.0043862827, 0.0063909491, 0.0091205025, 0.0382047272");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0002182365, 0.0002423042, 0.0002850184, 0.0004304694, 0.0007702639, 0.0010880571, 0.0015632089, 0.0022636356, 0.0032758231, 0.0138402313", \
                        "0.0002181274, 0.0002423122, 0.0002848584, 0.0004302265, 0.0007703098, 0.0010877846, 0.0015635383, 0.0022635077, 0.0032760247, 0.0138381531", \
                        "0.0002183247, 0.0002422730, 0.0002843689, 0.0004222167, 0.0007694787, 0.0010868846, 0.0015889604, 0.0022631396, 0.0032745580, 0.0138412772", \
                        "0.0002167686, 0.0002406765, 0.0002825637, 0.0004276078, 0.0007686023, 0.0010863641, 0.0015889876, 0.0022625686, 0.0032755555, 0.0138402024", \
                        "0.0002116665, 0.0002356487, 0.0002872555, 0.0004165154, 0.0007663419, 0.0010844294, 0.0015606647, 0.0022609140, 0.0032739783, 0.0138395634", \
                        "0.0001856319, 0.0002110561, 0.0002645795, 0.0003990707, 0.0007571471, 0.0010787012, 0.0015561318, 0.0022585994, 0.0032725203, 0.0138411319", \
                        "0.0001449239, 0.0001739254, 0.0002257794, 0.0003694158, 0.0007393728, 0.0010661693, 0.0015471480, 0.0022538543, 0.0032693056, 0.0138451246", \
                        "0.0001097478, 0.0001326281, 0.0001727637, 0.0003180651, 0.0007004442, 0.0010372534, 0.0015272366, 0.0022388951, 0.0032603789, 0.0138399747");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271500, 0.0021100700, 0.0043347200, 0.0089048300, 0.0127631000, 0.0182932000, 0.0262193000, 0.0375797000, 0.1585920000");
                    values ("0.0002674895, 0.0003085061, 0.0004036456, 0.0006116202, 0.0011513238, 0.0016125201, 0.0022926039, 0.0032883953, 0.0047243541, 0.0198088707", \
                        "0.0002673665, 0.0003083335, 0.0004036536, 0.0006115631, 0.0011514028, 0.0016122516, 0.0022927864, 0.0032874472, 0.0047263236, 0.0198072792", \
                        "0.0002675172, 0.0003082165, 0.0004022076, 0.0006248287, 0.0011501229, 0.0016109116, 0.0022366876, 0.0032877851, 0.0047241077, 0.0198101096", \
                        "0.0002660172, 0.0003060608, 0.0003996384, 0.0006077657, 0.0011483490, 0.0016103706, 0.0022354459, 0.0032865161, 0.0047233770, 0.0198121654", \
                        "0.0002615139, 0.0003013456, 0.0003762052, 0.0006188850, 0.0011465341, 0.0016081957, 0.0022892680, 0.0032851044, 0.0047223448, 0.0198079381", \
                        "0.0002340710, 0.0002751384, 0.0003514822, 0.0005997572, 0.0011371841, 0.0016025982, 0.0022851111, 0.0032813227, 0.0047214109, 0.0198117797", \
                        "0.0002019692, 0.0002399536, 0.0003162388, 0.0005625392, 0.0011146851, 0.0015856425, 0.0022726249, 0.0032752630, 0.0047171690, 0.0198117873", \
                        "0.0001565762, 0.0001965454, 0.0002524974, 0.0004736655, 0.0010619512, 0.0015452621, 0.0022434203, 0.0032545472, 0.0047049343, 0.0198124386");
                }
            }
        }
    }
