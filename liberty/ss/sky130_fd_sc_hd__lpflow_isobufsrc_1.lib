    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_isobufsrc_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:dc6f68777f7e7d69f7c64d0a532711cf4cc5002d8d07ddef7a65ee827bce6e51 */
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0034938078;
        cell_footprint : "sky130_fd_sc_hd__isobufsrc";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0007874236;
        }
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0013058228;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0017538845;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 0.0101281004;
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
            capacitance : 0.0009522776;
            rise_capacitance : 0.0010128237;
            fall_capacitance : 0.0008917314;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0018486336;
            rise_capacitance : 0.0019515677;
            fall_capacitance : 0.0017456995;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.0493404000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0820797383, 0.1085772760, 0.1864851841, 0.2720415339, 0.4224032448, 0.6883724413, 1.1600377134", \
                        "0.0926174810, 0.1188787028, 0.1967248035, 0.2824708175, 0.4330139921, 0.6990649247, 1.1708282179", \
                        "0.1051420746, 0.1310880883, 0.2087938983, 0.2947482681, 0.4456035805, 0.7119407135, 1.1837935776", \
                        "0.1263625213, 0.1520404915, 0.2295436449, 0.3156130196, 0.4667676757, 0.7334370664, 1.2055239532", \
                        "0.1566000675, 0.1822211940, 0.2594685003, 0.3454692911, 0.4967579821, 0.7637242176, 1.2361470565", \
                        "0.1978343141, 0.2232462115, 0.3002499067, 0.3863052623, 0.5374931561, 0.8045869369, 1.2772718187", \
                        "0.2512834619, 0.2769840149, 0.3532570088, 0.4389338418, 0.5902512021, 0.8574188216, 1.3301999772", \
                        "0.3125604148, 0.3408880602, 0.4168845064, 0.5018644361, 0.6525854780, 0.9196421091, 1.3926790775");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.1192514703, 0.1307819268, 0.1561828410, 0.1790043406, 0.2152048345, 0.2758646414, 0.3815650482", \
                        "0.1297226383, 0.1412366491, 0.1666626458, 0.1894955508, 0.2257073359, 0.2863729223, 0.3920729075", \
                        "0.1443276973, 0.1557922755, 0.1811830335, 0.2040191383, 0.2402203469, 0.3008826764, 0.4065820658", \
                        "0.1729206372, 0.1843326477, 0.2096938430, 0.2325586164, 0.2687889047, 0.3294579807, 0.4351501708", \
                        "0.2273604638, 0.2386961799, 0.2640844184, 0.2870367143, 0.3233747148, 0.3841183535, 0.4898686028", \
                        "0.3217567061, 0.3341162794, 0.3608700391, 0.3844173928, 0.4211329890, 0.4820451386, 0.5878515699", \
                        "0.4621569021, 0.4772689344, 0.5079291599, 0.5335793652, 0.5722703779, 0.6346009197, 0.7409898648", \
                        "0.6669151571, 0.6862275648, 0.7241631267, 0.7536278693, 0.7954573146, 0.8598324926, 0.9670539176");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0469667860, 0.0791987525, 0.1798239586, 0.2936052428, 0.4953398535, 0.8532857875, 1.4886231269", \
                        "0.0469659087, 0.0791978301, 0.1798234403, 0.2936038112, 0.4953386884, 0.8532837818, 1.4886230560", \
                        "0.0469669098, 0.0791949655, 0.1798222964, 0.2936038843, 0.4953384731, 0.8532829552, 1.4886245883", \
                        "0.0470723745, 0.0791941947, 0.1798232444, 0.2936047777, 0.4953388636, 0.8532840640, 1.4886243617", \
                        "0.0479803754, 0.0799041040, 0.1800158925, 0.2936052695, 0.4953383179, 0.8532833760, 1.4886265705", \
                        "0.0497150505, 0.0807420206, 0.1808236589, 0.2942393488, 0.4955878215, 0.8532798995, 1.4886249870", \
                        "0.0546673184, 0.0834230234, 0.1814969529, 0.2949890616, 0.4964310192, 0.8538661393, 1.4886715763", \
                        "0.0667389790, 0.0920004566, 0.1838477314, 0.2959942127, 0.4972286614, 0.8548368325, 1.4895325449");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0235479051, 0.0310185799, 0.0524910209, 0.0759631584, 0.1178021046, 0.1940275135, 0.3325364186", \
                        "0.0235491621, 0.0310175347, 0.0524801085, 0.0759556494, 0.1178071264, 0.1940299474, 0.3325405696", \
                        "0.0235523672, 0.0310314888, 0.0524921754, 0.0759607830, 0.1178140927, 0.1940199343, 0.3325593884", \
                        "0.0235849056, 0.0310922595, 0.0525454252, 0.0759893002, 0.1178057379, 0.1940328771, 0.3325647520", \
                        "0.0237777020, 0.0313286419, 0.0527172123, 0.0760864776, 0.1178636623, 0.1940470813, 0.3325276511", \
                        "0.0286314127, 0.0356463692, 0.0557897731, 0.0782208965, 0.1190152283, 0.1945075162, 0.3326659288", \
                        "0.0389285551, 0.0461275896, 0.0651162744, 0.0864956137, 0.1258379580, 0.1992026507, 0.3349110727", \
                        "0.0549098635, 0.0633038633, 0.0822497274, 0.1016502013, 0.1378342795, 0.2074528144, 0.3402650715");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0027733834, 0.0029476653, 0.0041644568, 0.0059200892, 0.0082305753, 0.0133903067, 0.0229412436", \
                        "0.0033987677, 0.0035297327, 0.0045594271, 0.0061792163, 0.0090344397, 0.0135004324, 0.0229596141", \
                        "0.0042930925, 0.0043614307, 0.0052383455, 0.0064637989, 0.0092347142, 0.0139921885, 0.0230427426", \
                        "0.0072514101, 0.0072026264, 0.0073866945, 0.0086746141, 0.0108880059, 0.0157124403, 0.0240142307", \
                        "0.0128300924, 0.0128775401, 0.0128037225, 0.0130484657, 0.0148804355, 0.0189312085, 0.0273440108", \
                        "0.0232367691, 0.0232709306, 0.0238807688, 0.0240974950, 0.0238923854, 0.0260046532, 0.0327678681", \
                        "0.0422522427, 0.0423030079, 0.0423593733, 0.0425019724, 0.0438167555, 0.0432194280, 0.0467256437", \
                        "0.0767547596, 0.0768964402, 0.0769481259, 0.0769858762, 0.0771878494, 0.0794605186, 0.0782294605");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0035784520, 0.0036454642, 0.0042969022, 0.0053668822, 0.0085038325, 0.0138177233, 0.0234862789", \
                        "0.0041534109, 0.0043476510, 0.0049082090, 0.0058028278, 0.0082291503, 0.0139349559, 0.0235420473", \
                        "0.0051590504, 0.0053517915, 0.0056482290, 0.0065620996, 0.0086883593, 0.0138519494, 0.0236626944", \
                        "0.0074716579, 0.0076380299, 0.0082417541, 0.0084045932, 0.0100713993, 0.0141695782, 0.0237015279", \
                        "0.0138212042, 0.0137719183, 0.0139967141, 0.0145908098, 0.0150172488, 0.0174916653, 0.0246180005", \
                        "0.0251417499, 0.0250916824, 0.0244730922, 0.0243895032, 0.0257616987, 0.0273996186, 0.0315200471", \
                        "0.0458484406, 0.0458352219, 0.0456296531, 0.0454761836, 0.0445338278, 0.0467711715, 0.0494094593", \
                        "0.0834827027, 0.0836069692, 0.0834312225, 0.0831680072, 0.0828492560, 0.0810527493, 0.0849966191");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0043810817, 0.0046206702, 0.0051669130, 0.0055100419, 0.0064172658, 0.0087524459, 0.0137105525", \
                        "0.0045912944, 0.0048352049, 0.0051887679, 0.0056197377, 0.0064137010, 0.0085817898, 0.0136720763", \
                        "0.0048363760, 0.0049785972, 0.0054141305, 0.0057261879, 0.0064911645, 0.0086213303, 0.0136759746", \
                        "0.0050793281, 0.0053151392, 0.0057171731, 0.0059873347, 0.0068044336, 0.0087391763, 0.0137106517", \
                        "0.0057642464, 0.0060926697, 0.0066817701, 0.0067255140, 0.0074312956, 0.0090567582, 0.0135982732", \
                        "0.0093668947, 0.0094031016, 0.0095051699, 0.0100417135, 0.0099596294, 0.0109643545, 0.0143429824", \
                        "0.0170362768, 0.0170565887, 0.0170903179, 0.0171207383, 0.0169505928, 0.0176090803, 0.0189901641", \
                        "0.0314448581, 0.0314596922, 0.0315020202, 0.0315067897, 0.0314682353, 0.0309506597, 0.0324590809");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0057324837, 0.0060954609, 0.0070013646, 0.0083093123, 0.0103745533, 0.0136980612, 0.0201697446", \
                        "0.0055014960, 0.0058422485, 0.0069855052, 0.0080936526, 0.0103384928, 0.0139891219, 0.0201117137", \
                        "0.0055242178, 0.0059680963, 0.0069506028, 0.0081962524, 0.0104255313, 0.0140509354, 0.0201469735", \
                        "0.0059551018, 0.0062819077, 0.0072400359, 0.0084685637, 0.0104088505, 0.0142356890, 0.0202691043", \
                        "0.0068226185, 0.0069966885, 0.0075915370, 0.0088976089, 0.0107092332, 0.0146826126, 0.0210649619", \
                        "0.0103772292, 0.0104744458, 0.0108264018, 0.0108860805, 0.0128173457, 0.0163638103, 0.0232051090", \
                        "0.0184250653, 0.0184559253, 0.0186327357, 0.0189666540, 0.0201665512, 0.0221024301, 0.0279825496", \
                        "0.0335078621, 0.0335287738, 0.0335556698, 0.0336941280, 0.0341635537, 0.0361659472, 0.0386027225");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0007151009, 0.0013395937, 0.0035292644, 0.0059089176, 0.0101397444, 0.0176551499, 0.0302535032", \
                        "0.0007151327, 0.0013394423, 0.0035293322, 0.0059091127, 0.0101400604, 0.0176554906, 0.0302536888", \
                        "0.0007139962, 0.0013390710, 0.0035294244, 0.0059091701, 0.0101402593, 0.0176560109, 0.0302535014", \
                        "0.0006722795, 0.0013657318, 0.0035293706, 0.0059088806, 0.0101395786, 0.0176555697, 0.0302541069", \
                        "0.0006864715, 0.0014329685, 0.0036190787, 0.0059075706, 0.0101393607, 0.0176549866, 0.0302535527", \
                        "0.0005776503, 0.0013089355, 0.0036293270, 0.0059143808, 0.0101384560, 0.0176550241, 0.0302534924", \
                        "0.0004763943, 0.0011373218, 0.0034999227, 0.0059170796, 0.0101463857, 0.0176554028, 0.0302405334", \
                        "0.0005932958, 0.0008882100, 0.0033326038, 0.0058702514, 0.0101440684, 0.0176606260, 0.0302528117");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0006281474, 0.0011799525, 0.0028158370, 0.0047592975, 0.0082158684, 0.0143550774, 0.0256907217", \
                        "0.0006282959, 0.0011800420, 0.0028159134, 0.0047595400, 0.0082156538, 0.0143555383, 0.0256909379", \
                        "0.0006280494, 0.0011800982, 0.0028160733, 0.0047595233, 0.0082159499, 0.0143559226, 0.0256903431", \
                        "0.0006338169, 0.0011553170, 0.0028160121, 0.0047594394, 0.0082157141, 0.0143555747, 0.0256911946", \
                        "0.0006108039, 0.0011030060, 0.0027612267, 0.0047576444, 0.0082156423, 0.0143552137, 0.0256905141", \
                        "0.0005642011, 0.0011165481, 0.0027696241, 0.0047540062, 0.0082054872, 0.0143556980, 0.0256900945", \
                        "0.0004706993, 0.0010263135, 0.0028006316, 0.0047685281, 0.0082133687, 0.0143479798, 0.0256798832", \
                        "0.0006886234, 0.0008795247, 0.0026870823, 0.0047392911, 0.0082224796, 0.0143564690, 0.0256833366");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0006673201, 0.0007586298, 0.0016332722, 0.0027531626, 0.0051244363, 0.0092967588, 0.0166487612", \
                        "0.0006671207, 0.0007458386, 0.0016335115, 0.0027527877, 0.0051239494, 0.0092972182, 0.0166477033", \
                        "0.0006654526, 0.0007446654, 0.0016325930, 0.0027530326, 0.0051253727, 0.0092973143, 0.0166474523", \
                        "0.0006602405, 0.0007391959, 0.0016330075, 0.0027527624, 0.0051251725, 0.0092975160, 0.0166495606", \
                        "0.0005877676, 0.0006980152, 0.0016200457, 0.0027465455, 0.0051202978, 0.0092963675, 0.0166505159", \
                        "0.0001363894, 0.0002262022, 0.0013580620, 0.0026734659, 0.0050151474, 0.0092391124, 0.0166268645", \
                        "0.0004611650, 0.0003134637, 0.0007229042, 0.0021053027, 0.0046565397, 0.0091226991, 0.0167685707", \
                        "0.0010298670, 0.0010879593, 0.0006161039, 0.0009522703, 0.0034302868, 0.0084193122, 0.0164578519");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0007733745, 0.0011743579, 0.0024310980, 0.0041311262, 0.0069245995, 0.0123800056, 0.0220085763", \
                        "0.0007733927, 0.0012037468, 0.0024314202, 0.0041318511, 0.0069263783, 0.0123809312, 0.0220079409", \
                        "0.0007721090, 0.0012019433, 0.0024303654, 0.0041315275, 0.0069257924, 0.0123814933, 0.0220091450", \
                        "0.0007674278, 0.0011964247, 0.0024298143, 0.0041303613, 0.0069255389, 0.0123795745, 0.0220102496", \
                        "0.0007146299, 0.0011524394, 0.0024100919, 0.0041197183, 0.0069189848, 0.0123779639, 0.0220089633", \
                        "0.0001371162, 0.0005014186, 0.0019720061, 0.0036202994, 0.0067203962, 0.0122848041, 0.0219750352", \
                        "0.0004132421, 0.0003358845, 0.0013779159, 0.0032191400, 0.0062917037, 0.0116286487, 0.0212628893", \
                        "0.0007246274, 0.0008328546, 0.0004806899, 0.0019995540, 0.0054724442, 0.0108873022, 0.0209639375");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0670529175, 0.0928566434, 0.1694910965, 0.2546680242, 0.4049342283, 0.6709705842, 1.1427533892", \
                        "0.0769541199, 0.1025012346, 0.1798180482, 0.2656247054, 0.4164752243, 0.6829619867, 1.1550526562", \
                        "0.0899712554, 0.1152110293, 0.1923001709, 0.2783109229, 0.4295289745, 0.6964011093, 1.1688039560", \
                        "0.1131765173, 0.1384287098, 0.2150627641, 0.3009730936, 0.4523598274, 0.7195923950, 1.1923856867", \
                        "0.1486077586, 0.1792672520, 0.2575692955, 0.3432418107, 0.4945018677, 0.7618752594, 1.2350090146", \
                        "0.2020489161, 0.2413202769, 0.3351847171, 0.4227522747, 0.5739161977, 0.8412170003, 1.3145086643", \
                        "0.2782972250, 0.3345257156, 0.4567994368, 0.5632704494, 0.7228635017, 0.9904303767, 1.4638160756", \
                        "0.3840507008, 0.4673466505, 0.6409005460, 0.7804799563, 0.9785343310, 1.2694155500, 1.7437946902");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0200630865, 0.0263681823, 0.0442972053, 0.0637174649, 0.0975990723, 0.1572492753, 0.2627627111", \
                        "0.0306784425, 0.0367651710, 0.0547032187, 0.0741545360, 0.1080648610, 0.1677351506, 0.2732604544", \
                        "0.0423587113, 0.0497402141, 0.0676874496, 0.0871359639, 0.1210601356, 0.1807430575, 0.2862810249", \
                        "0.0578298023, 0.0681864079, 0.0916622771, 0.1116572630, 0.1455348055, 0.2052071472, 0.3107321739", \
                        "0.0776884150, 0.0923642660, 0.1257503349, 0.1535334929, 0.1916609507, 0.2511918497, 0.3566492035", \
                        "0.1015875957, 0.1225866858, 0.1705038696, 0.2102464865, 0.2643905096, 0.3369878167, 0.4428877931", \
                        "0.1265296844, 0.1569442519, 0.2264026124, 0.2837960529, 0.3615242183, 0.4648433439, 0.6010694632", \
                        "0.1437573400, 0.1881819851, 0.2897959371, 0.3734733964, 0.4861548972, 0.6347961007, 0.8289149284");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0470566120, 0.0792257784, 0.1798230871, 0.2936044765, 0.4953389337, 0.8532842770, 1.4886272038", \
                        "0.0471049692, 0.0792342704, 0.1798228052, 0.2936044366, 0.4953383244, 0.8532805029, 1.4886270526", \
                        "0.0472612143, 0.0792687096, 0.1798230514, 0.2936047007, 0.4953389978, 0.8532843922, 1.4886253358", \
                        "0.0503825327, 0.0801280112, 0.1798301729, 0.2936037437, 0.4953377340, 0.8532801308, 1.4886269141", \
                        "0.0632880499, 0.0901523722, 0.1820759490, 0.2936340773, 0.4953399547, 0.8532844961, 1.4886270015", \
                        "0.0853788038, 0.1153109026, 0.1998468322, 0.3023305856, 0.4959742855, 0.8532869082, 1.4886275917", \
                        "0.1276902875, 0.1606328843, 0.2500296404, 0.3425092707, 0.5184045449, 0.8570264966, 1.4886308306", \
                        "0.2005986603, 0.2406165140, 0.3413117218, 0.4401369610, 0.6035027168, 0.9066739965, 1.4999885227");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0145156640, 0.0216695434, 0.0436525044, 0.0685671633, 0.1129331049, 0.1918722036, 0.3322280525", \
                        "0.0149546569, 0.0215497602, 0.0435185309, 0.0685246353, 0.1129129170, 0.1918681105, 0.3322276997", \
                        "0.0199677881, 0.0253588128, 0.0443620401, 0.0684016209, 0.1128932099, 0.1918883402, 0.3322005724", \
                        "0.0284841447, 0.0357550466, 0.0527073627, 0.0729864105, 0.1136307558, 0.1918726450, 0.3322266672", \
                        "0.0419698892, 0.0520310610, 0.0743218832, 0.0931535408, 0.1262883008, 0.1954047710, 0.3322081592", \
                        "0.0633926677, 0.0777187394, 0.1084025149, 0.1335667561, 0.1685593770, 0.2242780229, 0.3425840913", \
                        "0.0975658676, 0.1185409703, 0.1618885167, 0.1962774010, 0.2431137142, 0.3072245544, 0.4034288766", \
                        "0.1517708495, 0.1833362990, 0.2464032484, 0.2946192966, 0.3587002018, 0.4446426729, 0.5614912430");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0011246176, 0.0016957665, 0.0032902136, 0.0051213807, 0.0083617833, 0.0144227078, 0.0242964532", \
                        "0.0012364245, 0.0017729964, 0.0035281951, 0.0054519343, 0.0084572492, 0.0145265211, 0.0244031166", \
                        "0.0013833138, 0.0019028675, 0.0036451009, 0.0057931787, 0.0090523087, 0.0150715525, 0.0257442577", \
                        "0.0018114034, 0.0022680882, 0.0038806850, 0.0060501993, 0.0099217028, 0.0158297946, 0.0267628270", \
                        "0.0036038588, 0.0036256972, 0.0045933818, 0.0065218840, 0.0104046041, 0.0169568566, 0.0274299688", \
                        "0.0065207919, 0.0065428589, 0.0067328993, 0.0076333755, 0.0106587419, 0.0174694278, 0.0294668598", \
                        "0.0115454827, 0.0117319092, 0.0120088345, 0.0121655414, 0.0128404096, 0.0185924354, 0.0305650141", \
                        "0.0195329184, 0.0202427255, 0.0212914276, 0.0218132160, 0.0226005556, 0.0238952265, 0.0328968534");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0010143648, 0.0014852187, 0.0030342030, 0.0047354268, 0.0077430460, 0.0128355259, 0.0225256829", \
                        "0.0010393271, 0.0015069695, 0.0029398749, 0.0045899121, 0.0077760328, 0.0128787269, 0.0225779950", \
                        "0.0012762584, 0.0017029430, 0.0030861411, 0.0045924623, 0.0075831084, 0.0127391492, 0.0218747073", \
                        "0.0018997180, 0.0021358623, 0.0034504086, 0.0048583632, 0.0074852279, 0.0126684941, 0.0216507086", \
                        "0.0031774954, 0.0033324796, 0.0041312366, 0.0055042451, 0.0079458390, 0.0127191053, 0.0218778069", \
                        "0.0057798764, 0.0057792291, 0.0061793499, 0.0070978113, 0.0096731422, 0.0138194124, 0.0220043704", \
                        "0.0104554587, 0.0105190490, 0.0106483978, 0.0111833194, 0.0129155080, 0.0167987929, 0.0240749756", \
                        "0.0185873432, 0.0188286721, 0.0192662334, 0.0195218925, 0.0200541786, 0.0220418729, 0.0296525924");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0009345667, 0.0011922423, 0.0019601205, 0.0028141627, 0.0043214461, 0.0069907938, 0.0117232497", \
                        "0.0011278036, 0.0014411958, 0.0022476901, 0.0031069571, 0.0046169689, 0.0072877988, 0.0120213742", \
                        "0.0020207785, 0.0020454007, 0.0025902875, 0.0034679601, 0.0049836639, 0.0076572888, 0.0123927924", \
                        "0.0036369048, 0.0036755383, 0.0037685426, 0.0041226119, 0.0056660751, 0.0083479875, 0.0130884190", \
                        "0.0065839433, 0.0066544926, 0.0068012599, 0.0069206865, 0.0071403331, 0.0096306957, 0.0143841600", \
                        "0.0119279528, 0.0120750626, 0.0123501821, 0.0125423474, 0.0127908917, 0.0131187908, 0.0167878740", \
                        "0.0214754531, 0.0218220492, 0.0224319790, 0.0228086793, 0.0232314677, 0.0237311988, 0.0243611565", \
                        "0.0382627883, 0.0390842515, 0.0405338337, 0.0413948909, 0.0422668912, 0.0431533289, 0.0441339637");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0011414106, 0.0014553648, 0.0023928382, 0.0034371463, 0.0052823518, 0.0085518663, 0.0143502243", \
                        "0.0013499756, 0.0017439218, 0.0027215357, 0.0037716784, 0.0056201616, 0.0088914617, 0.0146910888", \
                        "0.0023334495, 0.0023628397, 0.0031168312, 0.0041860900, 0.0060408133, 0.0093155026, 0.0151166781", \
                        "0.0041965936, 0.0042424196, 0.0043515740, 0.0049411968, 0.0068248972, 0.0101089597, 0.0159161289", \
                        "0.0076001040, 0.0076814416, 0.0078515693, 0.0079916375, 0.0083577737, 0.0115831336, 0.0174045087", \
                        "0.0137956007, 0.0139578369, 0.0142653364, 0.0144854370, 0.0147724535, 0.0151620784, 0.0201684860", \
                        "0.0249281511, 0.0253039059, 0.0259584920, 0.0263708521, 0.0268441272, 0.0274151573, 0.0281488181", \
                        "0.0446260451, 0.0455197489, 0.0470636132, 0.0479743746, 0.0489070538, 0.0498839577, 0.0509964894");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0007098956, 0.0013408909, 0.0035293904, 0.0059089311, 0.0101399878, 0.0176550388, 0.0302534020", \
                        "0.0007065388, 0.0013395604, 0.0035293432, 0.0059091195, 0.0101399756, 0.0176557749, 0.0302533977", \
                        "0.0006996180, 0.0013333627, 0.0035292427, 0.0059092776, 0.0101399973, 0.0176547886, 0.0302547851", \
                        "0.0003605456, 0.0011786660, 0.0035253440, 0.0059090683, 0.0101399698, 0.0176552724, 0.0302542132", \
                        "0.0002689110, 0.0007093361, 0.0028804794, 0.0058834573, 0.0101396752, 0.0176553112, 0.0302542960", \
                        "0.0003244405, 0.0004933378, 0.0020776532, 0.0045174435, 0.0095139157, 0.0176563792, 0.0302535393", \
                        "0.0006294614, 0.0002050134, 0.0014177333, 0.0032601546, 0.0072988657, 0.0155425074, 0.0302549820", \
                        "0.0030636430, 0.0024713826, 0.0014905024, 0.0023418830, 0.0050910570, 0.0122851586, 0.0268445149");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0006417539, 0.0011795949, 0.0028159924, 0.0047593785, 0.0082161356, 0.0143551276, 0.0256898106", \
                        "0.0006399833, 0.0011788712, 0.0028159901, 0.0047594460, 0.0082158988, 0.0143559880, 0.0256901025", \
                        "0.0006123735, 0.0011750939, 0.0028159009, 0.0047593628, 0.0082158294, 0.0143553008, 0.0256907483", \
                        "0.0004065527, 0.0010111264, 0.0028141836, 0.0047595068, 0.0082158656, 0.0143559580, 0.0256904235", \
                        "0.0002947311, 0.0007967891, 0.0027020819, 0.0047489508, 0.0082157393, 0.0143559475, 0.0256901355", \
                        "0.0002908183, 0.0005568375, 0.0022925111, 0.0045175171, 0.0081510462, 0.0143555746, 0.0256905834", \
                        "0.0006302753, 0.0001666437, 0.0018107801, 0.0035186042, 0.0077124977, 0.0145475178, 0.0256915820", \
                        "0.0024055846, 0.0018521395, 0.0012466607, 0.0028864577, 0.0059772588, 0.0131126184, 0.0252825282");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0006624039, 0.0009487097, 0.0018959961, 0.0029946880, 0.0049598171, 0.0084505644, 0.0146565531", \
                        "0.0003575213, 0.0007677011, 0.0019190701, 0.0030029262, 0.0049619131, 0.0084520424, 0.0146544682", \
                        "0.0001383108, 0.0002202644, 0.0014920361, 0.0029086965, 0.0049681381, 0.0084515229, 0.0146498430", \
                        "0.0001900112, 0.0002033903, 0.0005286067, 0.0019393006, 0.0044400148, 0.0084604373, 0.0146498550", \
                        "0.0002839350, 0.0002756895, 0.0003527267, 0.0004768413, 0.0026619032, 0.0070760780, 0.0146236771", \
                        "0.0004817732, 0.0004577767, 0.0005262903, 0.0006280223, 0.0008147989, 0.0038093807, 0.0115845473", \
                        "0.0010605059, 0.0010330637, 0.0009957959, 0.0009924303, 0.0011377261, 0.0014918208, 0.0054987192", \
                        "0.0024906164, 0.0024724790, 0.0022221804, 0.0020443419, 0.0019874851, 0.0021827526, 0.0027622360");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015759000, 0.0049669100, 0.0088179100, 0.0156547000, 0.0277922000, 0.0493404000");
                    values ("0.0007960858, 0.0011451603, 0.0023038207, 0.0036516249, 0.0060613515, 0.0103459346, 0.0179489010", \
                        "0.0004330313, 0.0009672602, 0.0023280856, 0.0036604293, 0.0060646781, 0.0103476728, 0.0179480846", \
                        "0.0001331913, 0.0003303230, 0.0018873632, 0.0036246262, 0.0060705222, 0.0103456328, 0.0179502552", \
                        "0.0001843628, 0.0001791935, 0.0007839423, 0.0025026398, 0.0055706522, 0.0103527289, 0.0179468879", \
                        "0.0002775195, 0.0002646439, 0.0003441500, 0.0006291198, 0.0035092250, 0.0089253304, 0.0179434454", \
                        "0.0004887243, 0.0004566293, 0.0004882122, 0.0006250905, 0.0009005541, 0.0051348487, 0.0146891719", \
                        "0.0010615737, 0.0009733143, 0.0009007853, 0.0010016165, 0.0012377104, 0.0016631467, 0.0078628446", \
                        "0.0026560436, 0.0025731907, 0.0022482884, 0.0020795931, 0.0020744501, 0.0023660419, 0.0030726796");
                }
            }
        }
    }
