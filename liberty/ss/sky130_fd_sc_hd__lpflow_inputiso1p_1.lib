    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso1p_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:c9d85de9c12374d1454822e736ddda9540d3175656a3ea3bc4a9ec3c2cb66cdf */
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0043338930;
        cell_footprint : "sky130_fd_sc_hd__inputiso1p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0047169810;
        }
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0014764259;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0055395549;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 0.0056026100;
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
            capacitance : 0.0009051180;
            rise_capacitance : 0.0009922677;
            fall_capacitance : 0.0008179683;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0009245538;
            rise_capacitance : 0.0009629552;
            fall_capacitance : 0.0008861524;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            max_capacitance : 0.1042540000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0612940990, 0.0785742861, 0.1351323950, 0.3412225572, 1.1212277661", \
                        "0.0721864617, 0.0893719266, 0.1459514020, 0.3521760156, 1.1321984844", \
                        "0.1085253192, 0.1254984489, 0.1819452277, 0.3887914475, 1.1688103586", \
                        "0.1412269751, 0.1589845618, 0.2158871561, 0.4228326091, 1.2031837000", \
                        "0.1850869544, 0.2043010212, 0.2617194695, 0.4691041109, 1.2496901249", \
                        "0.2403083115, 0.2630470982, 0.3222232480, 0.5294935674, 1.3104173881", \
                        "0.3018983710, 0.3316359071, 0.3966029486, 0.6034213157, 1.3847056025");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.2334263738, 0.2565748019, 0.3086399628, 0.4324827376, 0.8152288632", \
                        "0.2386002754, 0.2616546959, 0.3136846776, 0.4375675589, 0.8203325382", \
                        "0.2732992987, 0.2962791646, 0.3481704278, 0.4720003442, 0.8547604144", \
                        "0.3212358562, 0.3441990152, 0.3960118410, 0.5198693167, 0.9026394472", \
                        "0.4136306033, 0.4365107020, 0.4882057304, 0.6121155900, 0.9950843011", \
                        "0.5726475393, 0.5981659545, 0.6527606445, 0.7789235858, 1.1622431642", \
                        "0.8030360066, 0.8347169044, 0.8981973777, 1.0317270057, 1.4204713197");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0192808018, 0.0383734202, 0.1134766479, 0.4020500320, 1.4988266075", \
                        "0.0192841374, 0.0383892181, 0.1134732953, 0.4020500725, 1.4988561485", \
                        "0.0200807587, 0.0387591045, 0.1135077722, 0.4020498463, 1.4988656354", \
                        "0.0223876570, 0.0406395379, 0.1141447818, 0.4020574095, 1.4988655907", \
                        "0.0269060645, 0.0439446058, 0.1155381690, 0.4025598565, 1.4988369590", \
                        "0.0356198355, 0.0511979990, 0.1181204516, 0.4036268577, 1.4989595543", \
                        "0.0498783677, 0.0661570790, 0.1253255266, 0.4045680573, 1.5000012938");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0386705452, 0.0521247596, 0.0899159286, 0.2125139542, 0.6956654739", \
                        "0.0386705776, 0.0521231111, 0.0899197286, 0.2125261968, 0.6956499051", \
                        "0.0386708468, 0.0521253317, 0.0899448197, 0.2125523360, 0.6956537834", \
                        "0.0386702189, 0.0521378690, 0.0900126075, 0.2125709214, 0.6956664812", \
                        "0.0387759131, 0.0523188687, 0.0902232660, 0.2126420697, 0.6956576757", \
                        "0.0477704470, 0.0603916365, 0.0961765646, 0.2153042603, 0.6959314765", \
                        "0.0650420257, 0.0791317703, 0.1124128987, 0.2270648408, 0.7008873782");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0028266332, 0.0032226645, 0.0041398129, 0.0077990316, 0.0251913663", \
                        "0.0033681865, 0.0036970370, 0.0045449798, 0.0078892896, 0.0252136506", \
                        "0.0066620588, 0.0066996192, 0.0071756408, 0.0100799303, 0.0251807754", \
                        "0.0121502815, 0.0119972620, 0.0121096636, 0.0145995717, 0.0279460987", \
                        "0.0219808381, 0.0220678475, 0.0217704861, 0.0235533396, 0.0323341539", \
                        "0.0399464848, 0.0400790442, 0.0394580184, 0.0399219806, 0.0502308342", \
                        "0.0711091306, 0.0713571615, 0.0716470995, 0.0717484693, 0.0785024879");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0042837935, 0.0041023245, 0.0044833456, 0.0087809541, 0.0292532900", \
                        "0.0048156918, 0.0048331635, 0.0051061136, 0.0092501502, 0.0293485143", \
                        "0.0077416028, 0.0078612474, 0.0080442286, 0.0106097423, 0.0307226181", \
                        "0.0135663744, 0.0139662963, 0.0140704026, 0.0149812464, 0.0314578084", \
                        "0.0245211546, 0.0246386524, 0.0253631407, 0.0251661942, 0.0387258167", \
                        "0.0446196360, 0.0447710184, 0.0459596199, 0.0465348991, 0.0496863937", \
                        "0.0829451617, 0.0832118668, 0.0835890050, 0.0839773672, 0.0841802728");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0094273742, 0.0099811096, 0.0115027178, 0.0151904928, 0.0316756945", \
                        "0.0101485789, 0.0105000173, 0.0118367903, 0.0152458446, 0.0316787068", \
                        "0.0107294714, 0.0113103505, 0.0126614050, 0.0157107157, 0.0319784937", \
                        "0.0115560474, 0.0118653266, 0.0131671306, 0.0167292779, 0.0330412497", \
                        "0.0130451117, 0.0135890281, 0.0148166938, 0.0181739316, 0.0340082866", \
                        "0.0208156662, 0.0209301186, 0.0215746405, 0.0241915637, 0.0384628804", \
                        "0.0351009281, 0.0352224766, 0.0354371754, 0.0376593332, 0.0482721774");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0089962980, 0.0095783576, 0.0108929810, 0.0162732109, 0.0408845063", \
                        "0.0084628389, 0.0091724449, 0.0106417088, 0.0162399999, 0.0408889208", \
                        "0.0088155199, 0.0093463435, 0.0107466821, 0.0164669828, 0.0410349217", \
                        "0.0094095704, 0.0101088423, 0.0114765427, 0.0165423754, 0.0404012673", \
                        "0.0109263027, 0.0114262155, 0.0126790053, 0.0174724230, 0.0409491665", \
                        "0.0171566127, 0.0172404848, 0.0178385282, 0.0209779474, 0.0426189007", \
                        "0.0307627124, 0.0308200371, 0.0309433563, 0.0330420840, 0.0514456439");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0004755655, 0.0007630616, 0.0024053425, 0.0085761311, 0.0328096106", \
                        "0.0004726423, 0.0007614139, 0.0024049633, 0.0085755584, 0.0328132081", \
                        "0.0002697797, 0.0006619396, 0.0024016056, 0.0085757741, 0.0328111409", \
                        "0.0002522177, 0.0006388586, 0.0023401506, 0.0085756647, 0.0328115676", \
                        "0.0002442696, 0.0005918305, 0.0023540228, 0.0087396097, 0.0328097246", \
                        "0.0003247589, 0.0004370119, 0.0022221743, 0.0087463489, 0.0327946449", \
                        "0.0005924118, 0.0006956114, 0.0018273610, 0.0085557479, 0.0328025475");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0005068947, 0.0008606268, 0.0026685929, 0.0098373245, 0.0361139119", \
                        "0.0005047761, 0.0008590707, 0.0026683471, 0.0098359469, 0.0361151667", \
                        "0.0002877007, 0.0008404435, 0.0026636038, 0.0098373369, 0.0361146169", \
                        "0.0002762079, 0.0007790047, 0.0026829761, 0.0098366201, 0.0361147021", \
                        "0.0002043036, 0.0006359767, 0.0026148852, 0.0096125132, 0.0361124402", \
                        "0.0002916556, 0.0005170980, 0.0024878446, 0.0096225088, 0.0360835990", \
                        "0.0005630653, 0.0006120198, 0.0022633985, 0.0098184453, 0.0360880161");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0010928106, 0.0013119221, 0.0025411576, 0.0084432441, 0.0346944546", \
                        "0.0010929188, 0.0013117155, 0.0025413596, 0.0084453461, 0.0346916950", \
                        "0.0010928716, 0.0013113137, 0.0025384685, 0.0084446500, 0.0346930619", \
                        "0.0010925577, 0.0013074299, 0.0025364054, 0.0084439873, 0.0346960339", \
                        "0.0009276760, 0.0011841897, 0.0024980005, 0.0084338633, 0.0346953202", \
                        "0.0005622375, 0.0004861384, 0.0015653191, 0.0081024871, 0.0346231352", \
                        "0.0009812813, 0.0010646953, 0.0009337886, 0.0074356188, 0.0341653008");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0009614457, 0.0012964872, 0.0033314417, 0.0117644170, 0.0458284601", \
                        "0.0009615186, 0.0012964426, 0.0033307255, 0.0117651909, 0.0458171575", \
                        "0.0009614960, 0.0012963357, 0.0033297326, 0.0117624957, 0.0458189574", \
                        "0.0009613380, 0.0012936359, 0.0033285219, 0.0117619904, 0.0458296399", \
                        "0.0009040520, 0.0012585384, 0.0033005101, 0.0117510950, 0.0458166788", \
                        "0.0005269177, 0.0004761842, 0.0029356173, 0.0109632326, 0.0457435140", \
                        "0.0008506738, 0.0011861007, 0.0011538243, 0.0107207353, 0.0452433320");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0658230621, 0.0831585733, 0.1399632931, 0.3465326877, 1.1269906175", \
                        "0.0765562291, 0.0938516331, 0.1506320945, 0.3572661385, 1.1376585321", \
                        "0.1141232334, 0.1311402859, 0.1877373472, 0.3947982555, 1.1751620266", \
                        "0.1498012305, 0.1674762593, 0.2243936377, 0.4315590045, 1.2122372789", \
                        "0.1982292949, 0.2171399132, 0.2745728473, 0.4820930218, 1.2630250089", \
                        "0.2608115113, 0.2826223325, 0.3414171842, 0.5489188599, 1.3301128607", \
                        "0.3340684029, 0.3619699834, 0.4253010769, 0.6323695247, 1.4139435496");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.2469339530, 0.2702177898, 0.3227321712, 0.4473929278, 0.8308568063", \
                        "0.2555463329, 0.2787565219, 0.3312238528, 0.4558488506, 0.8393644851", \
                        "0.2917563669, 0.3148888401, 0.3672728294, 0.4920254296, 0.8757641670", \
                        "0.3357319460, 0.3588301881, 0.4111008602, 0.5359086512, 0.9197377035", \
                        "0.4176494876, 0.4405670442, 0.4926577222, 0.6174619767, 1.0014555684", \
                        "0.5560741571, 0.5811176966, 0.6360781112, 0.7633214426, 1.1477581213", \
                        "0.7693423220, 0.7980726519, 0.8594773469, 0.9949672532, 1.3847399106");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0196758755, 0.0388119254, 0.1138568320, 0.4023551968, 1.4990548795", \
                        "0.0196677214, 0.0388119249, 0.1138534699, 0.4023540005, 1.4991034724", \
                        "0.0199981703, 0.0389492826, 0.1138330451, 0.4023397589, 1.4990904396", \
                        "0.0220501422, 0.0405091830, 0.1142872498, 0.4023500939, 1.4990779842", \
                        "0.0258965622, 0.0433215180, 0.1155388815, 0.4027680044, 1.4991036981", \
                        "0.0334132623, 0.0493938576, 0.1176760684, 0.4037483805, 1.4991890540", \
                        "0.0460047228, 0.0621193955, 0.1234900728, 0.4046551562, 1.5002042730");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0386706430, 0.0521226194, 0.0899197798, 0.2125286040, 0.6956559825", \
                        "0.0386705555, 0.0521237065, 0.0899210911, 0.2125375677, 0.6956308346", \
                        "0.0386702306, 0.0521257088, 0.0899360691, 0.2125301245, 0.6956072601", \
                        "0.0386712122, 0.0521341817, 0.0899711344, 0.2125502193, 0.6956646384", \
                        "0.0388450444, 0.0523319608, 0.0901656790, 0.2126060524, 0.6955945703", \
                        "0.0448801806, 0.0584686248, 0.0958039810, 0.2154232123, 0.6959449770", \
                        "0.0551601224, 0.0696751268, 0.1080984096, 0.2271853853, 0.7000129339");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0039300366, 0.0040485017, 0.0046245096, 0.0083225559, 0.0256169937", \
                        "0.0044642347, 0.0045932237, 0.0051290943, 0.0084718011, 0.0256976130", \
                        "0.0073053138, 0.0074505115, 0.0079680279, 0.0106922261, 0.0261866781", \
                        "0.0130114763, 0.0131110868, 0.0135069675, 0.0148188373, 0.0281172821", \
                        "0.0235183339, 0.0236211416, 0.0237983855, 0.0251576460, 0.0351140475", \
                        "0.0427882042, 0.0429037958, 0.0430906146, 0.0445755455, 0.0497485728", \
                        "0.0779736743, 0.0781504016, 0.0784177819, 0.0787829561, 0.0839923991");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0046583889, 0.0049248000, 0.0053440606, 0.0085940872, 0.0282631244", \
                        "0.0052352512, 0.0055303729, 0.0059130556, 0.0090492267, 0.0283545019", \
                        "0.0079696895, 0.0081318077, 0.0081714914, 0.0102547714, 0.0288031812", \
                        "0.0140846215, 0.0141359858, 0.0137766519, 0.0153099739, 0.0304734680", \
                        "0.0255119953, 0.0255755661, 0.0255315067, 0.0252541853, 0.0351645996", \
                        "0.0464684557, 0.0465681078, 0.0465535072, 0.0454330696, 0.0512953649", \
                        "0.0847957873, 0.0849809594, 0.0851073087, 0.0845940057, 0.0842269401");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0093645047, 0.0099265106, 0.0112254032, 0.0151441274, 0.0309976700", \
                        "0.0091998315, 0.0097554362, 0.0110478267, 0.0149568209, 0.0314193195", \
                        "0.0093353816, 0.0100855826, 0.0113747077, 0.0146445429, 0.0312186691", \
                        "0.0095951772, 0.0103093167, 0.0115092240, 0.0148064816, 0.0304641677", \
                        "0.0111801878, 0.0116034273, 0.0128419008, 0.0150239363, 0.0302605593", \
                        "0.0179662151, 0.0180837929, 0.0183891648, 0.0194548524, 0.0319329860", \
                        "0.0317789432, 0.0317693745, 0.0311868217, 0.0321204497, 0.0371225157");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0089942618, 0.0095844293, 0.0111367586, 0.0163154563, 0.0418321969", \
                        "0.0088501309, 0.0094334103, 0.0109782746, 0.0161510249, 0.0407321048", \
                        "0.0090630969, 0.0094528665, 0.0109490497, 0.0166117850, 0.0407034892", \
                        "0.0098412345, 0.0102002621, 0.0116775048, 0.0169863576, 0.0417224703", \
                        "0.0116831890, 0.0121837677, 0.0132546139, 0.0189848143, 0.0421921883", \
                        "0.0189129613, 0.0191023054, 0.0197815874, 0.0233307581, 0.0437579524", \
                        "0.0347788222, 0.0348906670, 0.0360892190, 0.0372924758, 0.0564289635");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0005012164, 0.0007591497, 0.0023494262, 0.0087402187, 0.0321658917", \
                        "0.0005031221, 0.0007589579, 0.0023066127, 0.0085715205, 0.0321699818", \
                        "0.0002994032, 0.0006974820, 0.0023041316, 0.0085712572, 0.0321675454", \
                        "0.0002601585, 0.0006599098, 0.0022921245, 0.0085707015, 0.0321706718", \
                        "0.0002267947, 0.0005975148, 0.0023649756, 0.0087386810, 0.0321687648", \
                        "0.0002953347, 0.0004736503, 0.0022129559, 0.0087490153, 0.0327910817", \
                        "0.0003895329, 0.0005356286, 0.0019937428, 0.0085628952, 0.0328034239");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0005481241, 0.0008577353, 0.0027043880, 0.0096269156, 0.0368499362", \
                        "0.0005500808, 0.0008576264, 0.0027629251, 0.0098253352, 0.0368445883", \
                        "0.0003946502, 0.0008344344, 0.0027615770, 0.0098251634, 0.0368471739", \
                        "0.0002864464, 0.0007614791, 0.0027432107, 0.0098244771, 0.0368493958", \
                        "0.0002333909, 0.0006622670, 0.0026147863, 0.0096159512, 0.0368468151", \
                        "0.0002553486, 0.0005056807, 0.0025581809, 0.0096269558, 0.0360906481", \
                        "0.0004907952, 0.0004899469, 0.0022327001, 0.0098183989, 0.0360919753");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0010928724, 0.0013117763, 0.0025409097, 0.0084441137, 0.0346937718", \
                        "0.0010929213, 0.0013119904, 0.0025417860, 0.0084439700, 0.0346942048", \
                        "0.0010929032, 0.0013113620, 0.0025410950, 0.0084454792, 0.0346944195", \
                        "0.0010925102, 0.0013094012, 0.0025395188, 0.0084448834, 0.0346925966", \
                        "0.0008953624, 0.0012293330, 0.0025122110, 0.0084384180, 0.0346924165", \
                        "0.0007480562, 0.0009561336, 0.0022524266, 0.0083656122, 0.0346467297", \
                        "0.0005505123, 0.0005701665, 0.0018302384, 0.0080127373, 0.0350142104");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018999900, 0.0072199000, 0.0274354000, 0.1042540000");
                    values ("0.0009615027, 0.0012966799, 0.0033302773, 0.0117622811, 0.0458278078", \
                        "0.0009615321, 0.0012965627, 0.0033318184, 0.0117614063, 0.0458174204", \
                        "0.0009615269, 0.0012962724, 0.0033304087, 0.0117665979, 0.0458194670", \
                        "0.0009613671, 0.0012946559, 0.0033294990, 0.0117641603, 0.0458253139", \
                        "0.0009542156, 0.0012318373, 0.0033035660, 0.0117545787, 0.0458301360", \
                        "0.0007495501, 0.0008481462, 0.0027534971, 0.0111207133, 0.0457583399", \
                        "0.0006537693, 0.0006490499, 0.0025113281, 0.0106841452, 0.0443801855");
                }
            }
        }
    }
