    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputisolatch_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:ba9245ff59e881ab51fb4a475a3b192da6764e770450a64a9b887b547dd16fdc */
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000000;
        cell_leakage_power : 0.0079569532;
        cell_footprint : "sky130_fd_sc_hd__inputisolatch";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "D&SLEEP_B&Q";
            value : 0.0119888738;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            value : 0.0040791995;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            value : 0.0038519854;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            value : 0.0116206170;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            value : 0.0045452878;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            value : 0.0116557555;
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
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0011509866;
            rise_capacitance : 0.0011898091;
            fall_capacitance : 0.0011121642;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                rise_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.0360952481, 0.1933645983, 0.3952821264", \
                        "-0.1600197340, -0.0128983562, 0.1845152858", \
                        "-0.3752969110, -0.2455264628, -0.0592074633");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.2748492480, 0.4523374408, 0.7428128672", \
                        "0.1643204820, 0.3306638086, 0.6133643192", \
                        "0.1643846425, 0.2810547942, 0.5067984187");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0130894856, -0.1676727986, -0.3535043407", \
                        "0.1785294793, 0.0365453425, -0.1444032672", \
                        "0.3992820520, 0.2681904440, 0.0986791056");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.2222317118, -0.3990745084, -0.6720687846", \
                        "-0.1119079145, -0.2841082543, -0.5483433667", \
                        "-0.0410961606, -0.1887082190, -0.4322692395");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1038090000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.1681095634, 0.1948659570, 0.2218886430, 0.2654440436, 0.3394737980, 0.4769047835, 1.2573262165", \
                        "0.1771699995, 0.2039555285, 0.2309766437, 0.2745293930, 0.3485635847, 0.4860010943, 1.2664090980", \
                        "0.2053081694, 0.2320920867, 0.2591008566, 0.3026231875, 0.3766360032, 0.5140878363, 1.2945359883", \
                        "0.2997931019, 0.3277526739, 0.3553945969, 0.3992781148, 0.4733662527, 0.6108755449, 1.3916271788", \
                        "0.3404485800, 0.3695715078, 0.3980300315, 0.4427275047, 0.5173822178, 0.6550015678, 1.4358462332", \
                        "0.3896538694, 0.4202973992, 0.4498177373, 0.4955208268, 0.5708224387, 0.7088720094, 1.4898094115", \
                        "0.4480497650, 0.4807818824, 0.5117191028, 0.5587588500, 0.6349330084, 0.7732190286, 1.5545075815", \
                        "0.5156693363, 0.5514081770, 0.5843345820, 0.6332027247, 0.7106002831, 0.8492495855, 1.6308516872");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.3379086462, 0.3714672517, 0.4014630884, 0.4415261096, 0.4972793460, 0.5813471431, 0.9715981604", \
                        "0.3488829931, 0.3824351157, 0.4124264516, 0.4524919419, 0.5082503381, 0.5923251176, 0.9826059169", \
                        "0.3823638272, 0.4159094922, 0.4459067758, 0.4859880643, 0.5417906691, 0.6259444293, 1.0164652167", \
                        "0.4889242385, 0.5223776383, 0.5522962555, 0.5922726957, 0.6479729036, 0.7321128516, 1.1228648936", \
                        "0.5431618492, 0.5765224909, 0.6063684827, 0.6463510495, 0.7020533182, 0.7862175237, 1.1769700884", \
                        "0.6122306117, 0.6469865097, 0.6776951351, 0.7181438451, 0.7741718798, 0.8585679099, 1.2494759341", \
                        "0.6974733415, 0.7341354635, 0.7663731503, 0.8085478772, 0.8661366761, 0.9520087308, 1.3439922820", \
                        "0.8023414185, 0.8414171743, 0.8756107692, 0.9199277959, 0.9797791835, 1.0677250076, 1.4628714997");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0349267485, 0.0577964294, 0.0832904601, 0.1292496744, 0.2201937321, 0.4062184027, 1.5000915993", \
                        "0.0349270420, 0.0578045636, 0.0832765544, 0.1292487598, 0.2201928538, 0.4062194100, 1.5000667168", \
                        "0.0349258139, 0.0578069070, 0.0832953039, 0.1292708092, 0.2202052859, 0.4062126695, 1.5000892222", \
                        "0.0376284644, 0.0603929691, 0.0854520831, 0.1306507189, 0.2207854590, 0.4063631099, 1.5000811639", \
                        "0.0398191240, 0.0628794364, 0.0879261990, 0.1328329247, 0.2221179535, 0.4068553185, 1.5000934878", \
                        "0.0427567645, 0.0661370879, 0.0911436828, 0.1355250975, 0.2240123321, 0.4078035698, 1.5001400728", \
                        "0.0469121322, 0.0705886154, 0.0954470618, 0.1391357075, 0.2262602531, 0.4090158795, 1.5003556946", \
                        "0.0528344929, 0.0769410928, 0.1014765936, 0.1441192059, 0.2294269196, 0.4103904942, 1.5008427700");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0524797310, 0.0731339735, 0.0890964044, 0.1115181241, 0.1505743852, 0.2271703292, 0.6965760646", \
                        "0.0524816776, 0.0731357273, 0.0890982954, 0.1115033749, 0.1505737693, 0.2271532488, 0.6965592964", \
                        "0.0524954550, 0.0731441557, 0.0891032853, 0.1115294835, 0.1505556711, 0.2271754772, 0.6965711716", \
                        "0.0525357697, 0.0731971641, 0.0891970703, 0.1116740755, 0.1506971056, 0.2272384902, 0.6965629753", \
                        "0.0530464479, 0.0735758635, 0.0895188405, 0.1119406371, 0.1508765191, 0.2273100465, 0.6966165398", \
                        "0.0563225127, 0.0769390552, 0.0924445023, 0.1140808248, 0.1521575010, 0.2280802949, 0.6967402333", \
                        "0.0604529327, 0.0818830511, 0.0977169041, 0.1193360051, 0.1569398958, 0.2316647872, 0.6975239575", \
                        "0.0657768490, 0.0882541852, 0.1044317806, 0.1260607342, 0.1633044925, 0.2375950498, 0.6999305762");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0077037243, 0.0086092843, 0.0092652880, 0.0098715576, 0.0109602048, 0.0139911839, 0.0323885015", \
                        "0.0081148045, 0.0089827187, 0.0096088018, 0.0106139924, 0.0119175432, 0.0152669003, 0.0334932267", \
                        "0.0115425343, 0.0124905885, 0.0131353117, 0.0139547673, 0.0152369946, 0.0185363648, 0.0362814639", \
                        "0.0271470389, 0.0275223986, 0.0278965580, 0.0284214842, 0.0289149276, 0.0322980677, 0.0474263141", \
                        "0.0360123694, 0.0363888746, 0.0367617856, 0.0372731369, 0.0374936510, 0.0402159779, 0.0550308940", \
                        "0.0471641494, 0.0475411961, 0.0479101811, 0.0484049205, 0.0493154398, 0.0511919675, 0.0660275365", \
                        "0.0631684590, 0.0635594651, 0.0639364460, 0.0644276127, 0.0653121328, 0.0671245345, 0.0830324744", \
                        "0.0847057957, 0.0851305025, 0.0855240387, 0.0860176491, 0.0868833757, 0.0886052110, 0.1067295711");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0075348792, 0.0080328365, 0.0085847834, 0.0094733126, 0.0108301991, 0.0134064578, 0.0392439515", \
                        "0.0089365706, 0.0094356613, 0.0100146517, 0.0105521989, 0.0116810686, 0.0138629516, 0.0388990321", \
                        "0.0128573543, 0.0132692935, 0.0138350289, 0.0145555054, 0.0155776438, 0.0172289264, 0.0402494284", \
                        "0.0299239128, 0.0302122648, 0.0304887182, 0.0309365604, 0.0323532642, 0.0325258532, 0.0505499182", \
                        "0.0398584807, 0.0401448583, 0.0404056765, 0.0407819672, 0.0422158435, 0.0425652431, 0.0576026523", \
                        "0.0545290829, 0.0548336730, 0.0551093387, 0.0555019738, 0.0560652868, 0.0571039955, 0.0684372209", \
                        "0.0732780550, 0.0735988415, 0.0738883839, 0.0742951836, 0.0748518943, 0.0758548929, 0.0826945383", \
                        "0.0986207144, 0.0989712950, 0.0992828800, 0.0997155374, 0.1002763384, 0.1011992168, 0.1030786787");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0152442516, 0.0163752308, 0.0170141668, 0.0175924148, 0.0186714389, 0.0211582692, 0.0393778551", \
                        "0.0152590765, 0.0163894145, 0.0170281833, 0.0176060556, 0.0186868489, 0.0211762425, 0.0394046608", \
                        "0.0152447456, 0.0166840182, 0.0170068328, 0.0175888970, 0.0183284910, 0.0204061327, 0.0393989833", \
                        "0.0158624519, 0.0169552636, 0.0175877568, 0.0178591804, 0.0185985253, 0.0210765054, 0.0399410961", \
                        "0.0167572627, 0.0177024893, 0.0182894007, 0.0185407900, 0.0188595667, 0.0216961029, 0.0391391065", \
                        "0.0175351763, 0.0185807955, 0.0193142867, 0.0196991968, 0.0201670984, 0.0220107339, 0.0394520695", \
                        "0.0202484200, 0.0207770915, 0.0214430402, 0.0213506333, 0.0219978837, 0.0238824046, 0.0403744012", \
                        "0.0238242638, 0.0255754652, 0.0257426229, 0.0250497047, 0.0250563916, 0.0271447654, 0.0406563345");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0174702661, 0.0193696743, 0.0198017676, 0.0196403104, 0.0208494790, 0.0235584141, 0.0406894130", \
                        "0.0174771886, 0.0193757436, 0.0198106485, 0.0196530987, 0.0208662854, 0.0235763418, 0.0407129151", \
                        "0.0173911437, 0.0188829548, 0.0197375504, 0.0196012791, 0.0212727547, 0.0245804740, 0.0406660954", \
                        "0.0163569749, 0.0181248212, 0.0185781205, 0.0188789194, 0.0204806468, 0.0231392880, 0.0394156739", \
                        "0.0163294031, 0.0179662027, 0.0183834227, 0.0186565136, 0.0205941572, 0.0227315829, 0.0401036070", \
                        "0.0190511196, 0.0201912751, 0.0199839461, 0.0196254665, 0.0209726479, 0.0238295915, 0.0403213446", \
                        "0.0218926619, 0.0234813032, 0.0231505761, 0.0230452680, 0.0237377194, 0.0257155680, 0.0412082713", \
                        "0.0268613314, 0.0267822643, 0.0268951925, 0.0272231296, 0.0283082280, 0.0293293985, 0.0450411685");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0010596737, 0.0016562129, 0.0020585825, 0.0028150281, 0.0052155901, 0.0103792485, 0.0385847612", \
                        "0.0010601774, 0.0016553699, 0.0020577399, 0.0028148180, 0.0052157865, 0.0103789212, 0.0385786967", \
                        "0.0010578652, 0.0016537423, 0.0020549778, 0.0028115584, 0.0052144199, 0.0103796562, 0.0385827371", \
                        "0.0006435302, 0.0011044282, 0.0014597834, 0.0025008152, 0.0050749363, 0.0103362517, 0.0385782378", \
                        "0.0006385742, 0.0010998132, 0.0014352030, 0.0024496547, 0.0050059231, 0.0102849283, 0.0385758589", \
                        "0.0006214603, 0.0010460927, 0.0013539925, 0.0023911277, 0.0049568557, 0.0100629347, 0.0385668008", \
                        "0.0005896994, 0.0010456487, 0.0013064508, 0.0023083799, 0.0048643838, 0.0102074221, 0.0385313176", \
                        "0.0006602157, 0.0010199953, 0.0013194158, 0.0021943595, 0.0047274799, 0.0101343706, 0.0385257812");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0010995593, 0.0015517118, 0.0020839425, 0.0034660466, 0.0063796874, 0.0125165934, 0.0482376200", \
                        "0.0011004887, 0.0015520174, 0.0020832896, 0.0034650189, 0.0063799547, 0.0125177351, 0.0482324378", \
                        "0.0010994923, 0.0015510706, 0.0020804114, 0.0034629418, 0.0063767287, 0.0125163936, 0.0482368222", \
                        "0.0005966514, 0.0010863977, 0.0017330604, 0.0031349810, 0.0062310928, 0.0124751848, 0.0482354714", \
                        "0.0005834901, 0.0010538827, 0.0016484517, 0.0030044888, 0.0061016726, 0.0123942882, 0.0482320404", \
                        "0.0005550071, 0.0010773612, 0.0016859774, 0.0029466943, 0.0060460189, 0.0126237421, 0.0482212929", \
                        "0.0005232765, 0.0010147323, 0.0016223744, 0.0028570495, 0.0059625646, 0.0122945696, 0.0481609562", \
                        "0.0005523242, 0.0009896277, 0.0014251233, 0.0027285285, 0.0058225620, 0.0122427610, 0.0481492989");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0022142103, 0.0025934664, 0.0022849731, 0.0021113350, 0.0035592566, 0.0083966879, 0.0386365354", \
                        "0.0022139253, 0.0025926671, 0.0022844655, 0.0021113143, 0.0035600036, 0.0083975958, 0.0386397977", \
                        "0.0022131708, 0.0025903327, 0.0022359592, 0.0021107604, 0.0035577928, 0.0083983196, 0.0386398661", \
                        "0.0022077724, 0.0025767483, 0.0022242933, 0.0021035388, 0.0035471867, 0.0083909056, 0.0386372662", \
                        "0.0020215072, 0.0024253549, 0.0020952387, 0.0020483376, 0.0034865943, 0.0083579447, 0.0386332878", \
                        "0.0019888536, 0.0022735788, 0.0018694074, 0.0018249899, 0.0030187089, 0.0081589267, 0.0385911952", \
                        "0.0020687928, 0.0024087031, 0.0020247101, 0.0020003023, 0.0027262693, 0.0077306514, 0.0384605235", \
                        "0.0021734226, 0.0025957850, 0.0023416260, 0.0023804794, 0.0024939823, 0.0075569753, 0.0381774949");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0031420847, 0.0027514734, 0.0020969947, 0.0025943825, 0.0041601792, 0.0084511354, 0.0343310551", \
                        "0.0031415669, 0.0027507649, 0.0020971719, 0.0025944929, 0.0041604025, 0.0084501196, 0.0343337810", \
                        "0.0031393181, 0.0027489718, 0.0021369191, 0.0025936348, 0.0041563202, 0.0084538545, 0.0343344197", \
                        "0.0031297733, 0.0027366068, 0.0021267286, 0.0025863617, 0.0041502473, 0.0084450973, 0.0343345698", \
                        "0.0028445844, 0.0026042430, 0.0020825284, 0.0025282554, 0.0040987313, 0.0084195882, 0.0343239956", \
                        "0.0027563072, 0.0022454187, 0.0018035174, 0.0022790047, 0.0039396985, 0.0082446925, 0.0342917378", \
                        "0.0028758820, 0.0022306242, 0.0017705137, 0.0021651830, 0.0034537066, 0.0078272496, 0.0341721368", \
                        "0.0030321958, 0.0022163470, 0.0017259013, 0.0021722041, 0.0032028552, 0.0074137654, 0.0339379751");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.2410466796, 0.2679780538, 0.2949546451, 0.3383320169, 0.4123230165, 0.5497213834, 1.3302170888", \
                        "0.2514779309, 0.2784292085, 0.3050221077, 0.3485578937, 0.4225452531, 0.5599376283, 1.3409891187", \
                        "0.2860121495, 0.3128011790, 0.3397596539, 0.3833261023, 0.4573395341, 0.5947594460, 1.3755842501", \
                        "0.3611073167, 0.3878928651, 0.4148829251, 0.4584829052, 0.5325061240, 0.6699337126, 1.4507116762", \
                        "0.3879348885, 0.4147162800, 0.4416884298, 0.4852621012, 0.5592730208, 0.6967001634, 1.4774402059", \
                        "0.4182426779, 0.4450107386, 0.4719693617, 0.5155340258, 0.5895460953, 0.7269677324, 1.5076635147", \
                        "0.4517169010, 0.4784800425, 0.5054300615, 0.5489929233, 0.6230051025, 0.7604283992, 1.5410692016", \
                        "0.4874818046, 0.5142447317, 0.5411896095, 0.5847533882, 0.6587676853, 0.7961954473, 1.5768096504");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.3415667504, 0.3750599443, 0.4049147410, 0.4448567134, 0.5003423924, 0.5833421241, 0.9733454474", \
                        "0.3516265168, 0.3851099398, 0.4149678287, 0.4549089335, 0.5103927357, 0.5937171742, 0.9834934564", \
                        "0.3851442035, 0.4186014239, 0.4484417040, 0.4883652688, 0.5438428349, 0.6275717634, 1.0170778604", \
                        "0.4621739597, 0.4956149392, 0.5254409647, 0.5653699570, 0.6208853023, 0.7046695482, 1.0943303912", \
                        "0.4903628169, 0.5238866669, 0.5537331269, 0.5936671586, 0.6491747501, 0.7329225779, 1.1225549001", \
                        "0.5226022976, 0.5561114296, 0.5859759874, 0.6259332407, 0.6814676910, 0.7652402726, 1.1548815833", \
                        "0.5593118950, 0.5928204472, 0.6226738750, 0.6626133762, 0.7181341284, 0.8019081427, 1.1915878546", \
                        "0.6004526247, 0.6339632322, 0.6638072853, 0.7037335540, 0.7592459108, 0.8430253962, 1.2327127591");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0349376739, 0.0577461556, 0.0832630480, 0.1292932825, 0.2202427860, 0.4062217845, 1.5000861131", \
                        "0.0349360964, 0.0577543672, 0.0832598649, 0.1292939260, 0.2202369033, 0.4062306399, 1.5000763794", \
                        "0.0349370755, 0.0577551639, 0.0832558093, 0.1292971145, 0.2202428278, 0.4062240206, 1.5000880740", \
                        "0.0349304613, 0.0577409977, 0.0832715127, 0.1292925996, 0.2202405388, 0.4062333487, 1.5000888980", \
                        "0.0349335909, 0.0577455384, 0.0832570925, 0.1292913613, 0.2202330517, 0.4062206138, 1.5000903033", \
                        "0.0349281088, 0.0577394491, 0.0832526347, 0.1292938602, 0.2202393684, 0.4062208742, 1.5000698599", \
                        "0.0349386576, 0.0577338057, 0.0832500275, 0.1292934592, 0.2202348091, 0.4062189220, 1.5000818523", \
                        "0.0349482025, 0.0577398596, 0.0832522421, 0.1292878686, 0.2202295548, 0.4062163538, 1.5000959392");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0528404824, 0.0732365141, 0.0891312659, 0.1115259326, 0.1506047496, 0.2271782184, 0.6965873149", \
                        "0.0528410435, 0.0732367495, 0.0891352614, 0.1115269785, 0.1506007132, 0.2271607499, 0.6965406370", \
                        "0.0528411442, 0.0732338238, 0.0891352942, 0.1115444696, 0.1506184486, 0.2271831585, 0.6965584849", \
                        "0.0528441675, 0.0732401481, 0.0891371015, 0.1115596607, 0.1506110728, 0.2271865810, 0.6965635373", \
                        "0.0530096405, 0.0733826603, 0.0892474963, 0.1116257126, 0.1506645589, 0.2271902207, 0.6965853452", \
                        "0.0530019304, 0.0734145104, 0.0893160583, 0.1117183484, 0.1507878440, 0.2272981442, 0.6965854966", \
                        "0.0530066865, 0.0734146570, 0.0893135727, 0.1117339288, 0.1508022221, 0.2273059769, 0.6966117006", \
                        "0.0530217883, 0.0734289854, 0.0893273950, 0.1117704413, 0.1508258273, 0.2273565373, 0.6966144895");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0082631022, 0.0088896939, 0.0092855933, 0.0098045058, 0.0116403783, 0.0147290716, 0.0345024680", \
                        "0.0086774406, 0.0091123660, 0.0095453962, 0.0101441401, 0.0117538158, 0.0150582554, 0.0339566869", \
                        "0.0114719392, 0.0119240591, 0.0123148956, 0.0128853889, 0.0139181410, 0.0173120102, 0.0354869145", \
                        "0.0284449752, 0.0281776272, 0.0283787425, 0.0286699963, 0.0302397315, 0.0316793794, 0.0467158492", \
                        "0.0380314623, 0.0375464865, 0.0377123067, 0.0379669377, 0.0391232232, 0.0403305972, 0.0535967897", \
                        "0.0502694775, 0.0504237988, 0.0505717600, 0.0517385910, 0.0521717040, 0.0532107363, 0.0636792288", \
                        "0.0678866790, 0.0680291782, 0.0681654794, 0.0683850009, 0.0700850898, 0.0696764166, 0.0767171273", \
                        "0.0901205792, 0.0902521557, 0.0921000984, 0.0923099170, 0.0945124578, 0.0917447157, 0.0964890171");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0104574512, 0.0110834611, 0.0114768986, 0.0125453423, 0.0128878880, 0.0153315429, 0.0393918692", \
                        "0.0111047093, 0.0115215227, 0.0120131947, 0.0131184502, 0.0136879220, 0.0157568913, 0.0403043701", \
                        "0.0145099975, 0.0150439133, 0.0155181541, 0.0161706629, 0.0172649696, 0.0185498460, 0.0419122299", \
                        "0.0372863433, 0.0385911918, 0.0389531440, 0.0394360293, 0.0384480589, 0.0403040225, 0.0563398922", \
                        "0.0478630490, 0.0493252287, 0.0496500063, 0.0500912295, 0.0497414438, 0.0514649223, 0.0657649540", \
                        "0.0633848566, 0.0636889346, 0.0639851409, 0.0629727516, 0.0637077002, 0.0652800384, 0.0794949138", \
                        "0.0824848486, 0.0827637661, 0.0830364416, 0.0834072005, 0.0823315046, 0.0855745837, 0.1013103619", \
                        "0.1099971539, 0.1102616256, 0.1081933092, 0.1085370462, 0.1069798248, 0.1129288489, 0.1288979639");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0150036553, 0.0162985145, 0.0168864996, 0.0170727215, 0.0183402270, 0.0207297950, 0.0383165236", \
                        "0.0151922615, 0.0167676980, 0.0173582594, 0.0172322780, 0.0181546087, 0.0204837411, 0.0383850626", \
                        "0.0165914048, 0.0181091468, 0.0186465150, 0.0187494301, 0.0195895248, 0.0213609472, 0.0388413016", \
                        "0.0328396942, 0.0336918648, 0.0339513336, 0.0337721776, 0.0340904658, 0.0352908840, 0.0449313428", \
                        "0.0427947683, 0.0435294860, 0.0436917999, 0.0425500694, 0.0427088524, 0.0435931067, 0.0526382570", \
                        "0.0543759563, 0.0561481347, 0.0562622299, 0.0548385655, 0.0548937100, 0.0555142462, 0.0622137545", \
                        "0.0699818316, 0.0705111669, 0.0705728615, 0.0702672715, 0.0702341387, 0.0693179283, 0.0765120493", \
                        "0.0925388363, 0.0948336211, 0.0948606882, 0.0945317561, 0.0925939310, 0.0928216228, 0.0952164762");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0211950643, 0.0226465256, 0.0230420198, 0.0232401459, 0.0238378394, 0.0265921976, 0.0436703246", \
                        "0.0216919053, 0.0225901498, 0.0229640742, 0.0236921529, 0.0247905469, 0.0276181520, 0.0439221223", \
                        "0.0241232550, 0.0249012135, 0.0252492798, 0.0254033036, 0.0264636988, 0.0296492335, 0.0453174419", \
                        "0.0391975000, 0.0400793053, 0.0403343470, 0.0404337040, 0.0411368795, 0.0428676198, 0.0597806901", \
                        "0.0484638151, 0.0491834768, 0.0493909553, 0.0504397612, 0.0510360959, 0.0525507477, 0.0657240993", \
                        "0.0636704802, 0.0630638240, 0.0632529430, 0.0645586531, 0.0650579594, 0.0663592882, 0.0782842712", \
                        "0.0848489511, 0.0854391683, 0.0856226841, 0.0856718221, 0.0861200626, 0.0891565270, 0.0963853457", \
                        "0.1118389814, 0.1100951042, 0.1102518328, 0.1102826782, 0.1129432623, 0.1139675596, 0.1244863218");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0010602259, 0.0016530388, 0.0020585967, 0.0028226407, 0.0052131415, 0.0103787801, 0.0385799515", \
                        "0.0010600136, 0.0016533037, 0.0020586805, 0.0028232330, 0.0052142182, 0.0103781647, 0.0385839749", \
                        "0.0010598359, 0.0016538744, 0.0020598877, 0.0028223087, 0.0052135649, 0.0103791936, 0.0385846533", \
                        "0.0010609852, 0.0016572828, 0.0020620363, 0.0028241911, 0.0052145462, 0.0103776159, 0.0385778064", \
                        "0.0010597166, 0.0016531995, 0.0020586893, 0.0028228115, 0.0052149921, 0.0103799688, 0.0385817584", \
                        "0.0010581034, 0.0016525690, 0.0020582946, 0.0028233407, 0.0052127580, 0.0103774226, 0.0385833444", \
                        "0.0010577654, 0.0016523784, 0.0020582928, 0.0028233684, 0.0052130781, 0.0103769611, 0.0385812362", \
                        "0.0010568567, 0.0016509484, 0.0020575151, 0.0028236876, 0.0052119036, 0.0103780019, 0.0385819279");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0010997824, 0.0015490891, 0.0020813712, 0.0034731487, 0.0063784045, 0.0125171814, 0.0482371099", \
                        "0.0010995543, 0.0015501673, 0.0020825440, 0.0034722780, 0.0063792840, 0.0125161064, 0.0482371616", \
                        "0.0010989657, 0.0015495780, 0.0020827899, 0.0034726883, 0.0063786582, 0.0125185028, 0.0482361303", \
                        "0.0011010003, 0.0015524623, 0.0020848578, 0.0034740216, 0.0063783592, 0.0125148135, 0.0482323257", \
                        "0.0010997021, 0.0015491624, 0.0020826362, 0.0034722250, 0.0063788049, 0.0125154196, 0.0482385767", \
                        "0.0010985473, 0.0015492720, 0.0020826893, 0.0034734259, 0.0063783298, 0.0125155329, 0.0482352532", \
                        "0.0010974922, 0.0015483939, 0.0020817346, 0.0034742572, 0.0063781639, 0.0125159978, 0.0482374240", \
                        "0.0010964353, 0.0015469009, 0.0020816775, 0.0034744934, 0.0063763723, 0.0125157758, 0.0482360748");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0021950969, 0.0025042612, 0.0021285097, 0.0021136680, 0.0035558949, 0.0083846979, 0.0386311478", \
                        "0.0021951371, 0.0025043539, 0.0021279416, 0.0021146356, 0.0035554399, 0.0083880916, 0.0386508911", \
                        "0.0021949944, 0.0025040466, 0.0021288975, 0.0021134805, 0.0035533016, 0.0083845932, 0.0386452575", \
                        "0.0021884522, 0.0024995087, 0.0021264223, 0.0021121713, 0.0035517450, 0.0083838630, 0.0386312903", \
                        "0.0021908300, 0.0024439980, 0.0021652084, 0.0021496063, 0.0036132932, 0.0083757440, 0.0386299076", \
                        "0.0021983294, 0.0025021749, 0.0021292179, 0.0021127970, 0.0035388225, 0.0083709250, 0.0386306145", \
                        "0.0021984988, 0.0024556832, 0.0021308841, 0.0021128019, 0.0035453140, 0.0083786265, 0.0386374785", \
                        "0.0021958424, 0.0024505226, 0.0021270586, 0.0021100056, 0.0035456690, 0.0083747794, 0.0386399156");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018979600, 0.0036978100, 0.0072044800, 0.0140366000, 0.0273476000, 0.1038090000");
                    values ("0.0030588025, 0.0026704418, 0.0022091037, 0.0025974840, 0.0041528135, 0.0084420993, 0.0343297816", \
                        "0.0030589569, 0.0026706771, 0.0022094125, 0.0025982183, 0.0041521373, 0.0084426178, 0.0343395176", \
                        "0.0030586098, 0.0026701708, 0.0022101475, 0.0025973713, 0.0041517057, 0.0084376287, 0.0343385203", \
                        "0.0030528783, 0.0026665688, 0.0022076299, 0.0025963521, 0.0041524060, 0.0084395401, 0.0343234053", \
                        "0.0030345704, 0.0026982559, 0.0021497301, 0.0025448548, 0.0040586330, 0.0084341518, 0.0343239071", \
                        "0.0030587513, 0.0026590075, 0.0021974457, 0.0025908548, 0.0041350012, 0.0084248458, 0.0343238715", \
                        "0.0030608402, 0.0027261395, 0.0022102025, 0.0025960658, 0.0041441499, 0.0084338298, 0.0343379033", \
                        "0.0030554696, 0.0027198350, 0.0022066031, 0.0025943890, 0.0041456189, 0.0084337859, 0.0343283277");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0010928029;
            rise_capacitance : 0.0011523542;
            fall_capacitance : 0.0010332516;
            clock : "true";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                rise_constraint ("igrav_pulse") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.2750940716, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
