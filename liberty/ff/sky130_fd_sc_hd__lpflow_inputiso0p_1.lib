    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso0p_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:a6b330adea09a1d62414915c0c5561059330af8fec2bb0ced74285523e1ab32a */
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000000;
        cell_leakage_power : 0.0167822455;
        cell_footprint : "sky130_fd_sc_hd__inputiso0p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!SLEEP&A";
            value : 0.0186685837;
        }
        leakage_power () {
            when : "!SLEEP&!A";
            value : 0.0099958833;
        }
        leakage_power () {
            when : "SLEEP&A";
            value : 0.0192323395;
        }
        leakage_power () {
            when : "SLEEP&!A";
            value : 0.0192321755;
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
            capacitance : 0.0010445778;
            rise_capacitance : 0.0011013271;
            fall_capacitance : 0.0009878286;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010995283;
            rise_capacitance : 0.0011259400;
            fall_capacitance : 0.0010731165;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(!SLEEP&A)";
            max_capacitance : 0.1542990000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0423714296, 0.0469965549, 0.0555057279, 0.0716128100, 0.1031606003, 0.2947589206, 1.0936010607", \
                        "0.0475893671, 0.0521994205, 0.0606725102, 0.0767174995, 0.1082248467, 0.2999486490, 1.0987004761", \
                        "0.0603200964, 0.0651162195, 0.0737391817, 0.0898232639, 0.1213127821, 0.3131786292, 1.1120533550", \
                        "0.0666967851, 0.0718670620, 0.0808119067, 0.0970287622, 0.1284408360, 0.3204493906, 1.1195463243", \
                        "0.0672635300, 0.0732919110, 0.0831430166, 0.0998809052, 0.1312914183, 0.3231798528, 1.1224251676", \
                        "0.0526868968, 0.0599508382, 0.0716440636, 0.0901003788, 0.1220433277, 0.3134126334, 1.1128659406", \
                        "0.0346695078, 0.0426296050, 0.0555118584, 0.0755523526, 0.1083990471, 0.2996225656, 1.0990748640", \
                        "0.0052059790, 0.0138670758, 0.0280707636, 0.0501012272, 0.0846847134, 0.2761516751, 1.0754493493");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0616524645, 0.0651841402, 0.0706850121, 0.0791043240, 0.0925544873, 0.1594873638, 0.4269351894", \
                        "0.0715862290, 0.0751056784, 0.0805890899, 0.0889948282, 0.1024448917, 0.1693879000, 0.4368449747", \
                        "0.1095664170, 0.1130657067, 0.1185202311, 0.1269048088, 0.1403736077, 0.2074246711, 0.4749796052", \
                        "0.1487425989, 0.1528376092, 0.1591490104, 0.1683626993, 0.1824929090, 0.2501934385, 0.5176856952", \
                        "0.2048949294, 0.2097433517, 0.2173918273, 0.2284278217, 0.2441644977, 0.3137875286, 0.5815097052", \
                        "0.2873575053, 0.2930332372, 0.3021534318, 0.3156472816, 0.3343222137, 0.4072849934, 0.6754284944", \
                        "0.3439057617, 0.3500089793, 0.3598752774, 0.3746821035, 0.3952031488, 0.4708516845, 0.7388509630", \
                        "0.4155319886, 0.4220784670, 0.4327161626, 0.4488637076, 0.4714168151, 0.5506167657, 0.8186821313");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0132848981, 0.0180753924, 0.0278637757, 0.0483616397, 0.0913136784, 0.3624034142, 1.4994820089", \
                        "0.0132952427, 0.0180851691, 0.0278775604, 0.0483732893, 0.0913174395, 0.3624031597, 1.4994894081", \
                        "0.0147994054, 0.0194531700, 0.0289724862, 0.0491205528, 0.0916458930, 0.3624009330, 1.4994930583", \
                        "0.0171085621, 0.0215323620, 0.0305661664, 0.0500167902, 0.0921226464, 0.3625333591, 1.4994909606", \
                        "0.0211258631, 0.0255826340, 0.0340373773, 0.0521925734, 0.0929668721, 0.3628157611, 1.4994930450", \
                        "0.0268222930, 0.0319934896, 0.0407057328, 0.0574226555, 0.0954944416, 0.3630452779, 1.4996924608", \
                        "0.0303958324, 0.0361132705, 0.0454748237, 0.0619485651, 0.0982910246, 0.3632691987, 1.4998430603", \
                        "0.0345546105, 0.0408935661, 0.0511798590, 0.0681018663, 0.1027834569, 0.3638805953, 1.5000106256");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0121876317, 0.0142426160, 0.0176106794, 0.0238192631, 0.0361139328, 0.1154117745, 0.4648658087", \
                        "0.0121844617, 0.0142417887, 0.0176192909, 0.0238302077, 0.0361210161, 0.1154095435, 0.4648826619", \
                        "0.0125161504, 0.0145383577, 0.0178844771, 0.0240432406, 0.0362508666, 0.1154166474, 0.4648759021", \
                        "0.0158277798, 0.0180472519, 0.0213693876, 0.0269951375, 0.0384316234, 0.1159259067, 0.4648725231", \
                        "0.0206653431, 0.0233266729, 0.0272893336, 0.0329850762, 0.0433939445, 0.1181697749, 0.4650619649", \
                        "0.0270986562, 0.0301577152, 0.0350459279, 0.0418057887, 0.0519175661, 0.1216151407, 0.4661430927", \
                        "0.0309463735, 0.0341680712, 0.0394953471, 0.0470124187, 0.0575230119, 0.1244125753, 0.4667491190", \
                        "0.0353921530, 0.0387437830, 0.0444582963, 0.0527708967, 0.0639990942, 0.1282057116, 0.4671158347");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0011742160, 0.0011701787, 0.0011336187, 0.0012722611, 0.0015575805, 0.0054147774, 0.0218443028", \
                        "0.0017596730, 0.0017800996, 0.0018845985, 0.0019351025, 0.0021457474, 0.0051559832, 0.0216276791", \
                        "0.0053613830, 0.0053679928, 0.0053761766, 0.0053727852, 0.0054750488, 0.0066876874, 0.0208785621", \
                        "0.0096100791, 0.0096263248, 0.0096393660, 0.0096329707, 0.0096026886, 0.0107558361, 0.0212861557", \
                        "0.0170238733, 0.0170549452, 0.0170923546, 0.0171021052, 0.0170525843, 0.0178405909, 0.0244509418", \
                        "0.0300382112, 0.0300727293, 0.0301290695, 0.0301804809, 0.0301159374, 0.0304539623, 0.0325716708", \
                        "0.0399399920, 0.0399727368, 0.0400324784, 0.0401067982, 0.0400574762, 0.0403675929, 0.0443513388", \
                        "0.0531870796, 0.0532156825, 0.0532771938, 0.0533655773, 0.0533663494, 0.0536430131, 0.0558308059");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0009585926, 0.0010004547, 0.0011004941, 0.0011800749, 0.0016194280, 0.0046653109, 0.0197167792", \
                        "0.0017351835, 0.0017596998, 0.0017254375, 0.0017854810, 0.0020071061, 0.0050454432, 0.0196961789", \
                        "0.0051475785, 0.0051550824, 0.0051623817, 0.0051517367, 0.0050412938, 0.0066829481, 0.0204585147", \
                        "0.0092486629, 0.0092637740, 0.0092725101, 0.0092516526, 0.0091969043, 0.0092768386, 0.0214777545", \
                        "0.0164077187, 0.0164411162, 0.0164780952, 0.0164768066, 0.0163949833, 0.0157267575, 0.0242108156", \
                        "0.0289107007, 0.0289600964, 0.0290268616, 0.0290820666, 0.0289968545, 0.0279319987, 0.0332423185", \
                        "0.0383863660, 0.0384450861, 0.0385235584, 0.0386089665, 0.0385491713, 0.0370611489, 0.0377919505", \
                        "0.0510274304, 0.0510971452, 0.0511907849, 0.0512988886, 0.0513020053, 0.0492775413, 0.0489431938");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0022011486, 0.0022960420, 0.0023217078, 0.0024605153, 0.0026638410, 0.0040997640, 0.0118392551", \
                        "0.0023387739, 0.0023889437, 0.0024139272, 0.0025526487, 0.0027519028, 0.0040943513, 0.0116446199", \
                        "0.0028077990, 0.0028367138, 0.0028914749, 0.0030123551, 0.0033134774, 0.0046950881, 0.0118706161", \
                        "0.0043388882, 0.0043533232, 0.0043420977, 0.0043610917, 0.0044997879, 0.0060418107, 0.0125747711", \
                        "0.0078308336, 0.0078625286, 0.0078522425, 0.0077954478, 0.0076595233, 0.0084362977, 0.0146381688", \
                        "0.0143604932, 0.0143930187, 0.0143950164, 0.0142952679, 0.0141692470, 0.0149848114, 0.0193889158", \
                        "0.0188882227, 0.0185472326, 0.0188833340, 0.0191353074, 0.0189263724, 0.0194505839, 0.0246414807", \
                        "0.0264676771, 0.0264535194, 0.0263994074, 0.0262358746, 0.0269528888, 0.0266776480, 0.0295735211");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0021133151, 0.0021116601, 0.0022216368, 0.0023544106, 0.0026458721, 0.0042816068, 0.0118432760", \
                        "0.0021608063, 0.0022015213, 0.0023151272, 0.0024477489, 0.0027381224, 0.0044522810, 0.0121174350", \
                        "0.0026240370, 0.0026562732, 0.0027169919, 0.0028361964, 0.0029902039, 0.0044416508, 0.0122587795", \
                        "0.0041287609, 0.0041388098, 0.0041351467, 0.0041683583, 0.0042997108, 0.0051135602, 0.0127480500", \
                        "0.0064523190, 0.0064710657, 0.0064692056, 0.0064579231, 0.0066304810, 0.0075166073, 0.0136497950", \
                        "0.0122509022, 0.0122337380, 0.0121817745, 0.0120669063, 0.0119525246, 0.0119426933, 0.0165334090", \
                        "0.0190116930, 0.0193698963, 0.0188533735, 0.0182544109, 0.0179714409, 0.0174869121, 0.0196814563", \
                        "0.0288659479, 0.0287887069, 0.0286295080, 0.0283083938, 0.0266890367, 0.0261263112, 0.0282010776");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0001797869, 0.0002801292, 0.0004901199, 0.0009476218, 0.0019083068, 0.0077945269, 0.0324095986", \
                        "0.0001813303, 0.0002792149, 0.0004901640, 0.0009476946, 0.0019081588, 0.0077949937, 0.0324095715", \
                        "0.0001463754, 0.0002508821, 0.0004705482, 0.0009375709, 0.0019056309, 0.0077950042, 0.0324089360", \
                        "0.0001539687, 0.0002024120, 0.0004136974, 0.0008976214, 0.0018897055, 0.0077958517, 0.0324090790", \
                        "0.0002619914, 0.0002724182, 0.0003530606, 0.0007944553, 0.0018392997, 0.0077987017, 0.0324090878", \
                        "0.0004725851, 0.0004251934, 0.0004435242, 0.0006594244, 0.0017275396, 0.0078062376, 0.0324077218", \
                        "0.0006433210, 0.0005959803, 0.0005543837, 0.0006487494, 0.0016339765, 0.0078240546, 0.0324089100", \
                        "0.0008193809, 0.0008218280, 0.0007422746, 0.0007304297, 0.0015213836, 0.0080395166, 0.0324110474");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0001731000, 0.0002381163, 0.0004272254, 0.0008600312, 0.0017316046, 0.0070692739, 0.0293968265", \
                        "0.0001661401, 0.0002363121, 0.0004268074, 0.0008600027, 0.0017313744, 0.0070698777, 0.0293966736", \
                        "0.0001355190, 0.0002148915, 0.0004116674, 0.0008494370, 0.0017258912, 0.0070695035, 0.0293955439", \
                        "0.0001417804, 0.0002181984, 0.0003912449, 0.0008212706, 0.0017155479, 0.0070675874, 0.0293966213", \
                        "0.0002248482, 0.0002442780, 0.0003816295, 0.0007776637, 0.0016749047, 0.0070695961, 0.0293961981", \
                        "0.0004049838, 0.0003983754, 0.0004195495, 0.0007276198, 0.0015727574, 0.0070684811, 0.0293924452", \
                        "0.0005436434, 0.0005127529, 0.0005099828, 0.0007165891, 0.0014915136, 0.0070566754, 0.0293937869", \
                        "0.0007218456, 0.0006900068, 0.0006461248, 0.0007558277, 0.0014063902, 0.0069077679, 0.0293920003");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0002735603, 0.0003138023, 0.0003540232, 0.0004457760, 0.0007675439, 0.0033918112, 0.0145365220", \
                        "0.0002742243, 0.0003138883, 0.0003532054, 0.0004545851, 0.0007673402, 0.0033907557, 0.0145333722", \
                        "0.0001733521, 0.0002226122, 0.0002518965, 0.0003742021, 0.0007318157, 0.0034562428, 0.0145295530", \
                        "0.0002401051, 0.0003205910, 0.0003468852, 0.0002440689, 0.0005286746, 0.0033849873, 0.0145273412", \
                        "0.0004340197, 0.0005163911, 0.0005952297, 0.0005886720, 0.0004319182, 0.0032171634, 0.0144984772", \
                        "0.0009168553, 0.0009839229, 0.0011513296, 0.0014208893, 0.0011565518, 0.0029238097, 0.0145104876", \
                        "0.0012155553, 0.0012114252, 0.0014622797, 0.0017280133, 0.0017093981, 0.0027447043, 0.0145192340", \
                        "0.0014885629, 0.0014740964, 0.0017143113, 0.0020521992, 0.0022905628, 0.0026645816, 0.0145161210");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0003038845, 0.0003480248, 0.0003685380, 0.0004349650, 0.0008200454, 0.0034451926, 0.0141709403", \
                        "0.0003040138, 0.0003480531, 0.0003679234, 0.0004259269, 0.0008197554, 0.0034450972, 0.0141693296", \
                        "0.0002141495, 0.0002906703, 0.0003300730, 0.0003826548, 0.0007907245, 0.0033736166, 0.0141645080", \
                        "0.0002293192, 0.0003162699, 0.0004088913, 0.0002721112, 0.0005610663, 0.0033167981, 0.0141656072", \
                        "0.0003484302, 0.0003974040, 0.0006076906, 0.0006547578, 0.0004381394, 0.0033009579, 0.0141389897", \
                        "0.0007801692, 0.0007926408, 0.0009120959, 0.0010846018, 0.0010876727, 0.0031953969, 0.0141593442", \
                        "0.0011322465, 0.0012151857, 0.0012605085, 0.0015549107, 0.0016849585, 0.0031665687, 0.0141697200", \
                        "0.0015034643, 0.0016133158, 0.0016817978, 0.0020528473, 0.0022950742, 0.0031081631, 0.0141756640");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0696137065, 0.0742343161, 0.0827524135, 0.0987946462, 0.1303083714, 0.3220261778, 1.1209770190", \
                        "0.0797475182, 0.0843703026, 0.0928457330, 0.1088956917, 0.1404048386, 0.3321325695, 1.1313038493", \
                        "0.1135740625, 0.1181951133, 0.1266664672, 0.1426861145, 0.1741740684, 0.3659468179, 1.1646453352", \
                        "0.1437424039, 0.1483584605, 0.1568134378, 0.1728287345, 0.2043205273, 0.3961752102, 1.1952421403", \
                        "0.1887679055, 0.1933957965, 0.2018536240, 0.2179439648, 0.2494166623, 0.4413208343, 1.2404280465", \
                        "0.2595421129, 0.2642357083, 0.2727308773, 0.2887237324, 0.3202025792, 0.5121410002, 1.3113180359", \
                        "0.3105173533, 0.3152736931, 0.3238007295, 0.3397909311, 0.3712851955, 0.5632547834, 1.3623730340", \
                        "0.3768396123, 0.3817090050, 0.3903058262, 0.4062875960, 0.4377860991, 0.6298038816, 1.4289587335");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0629689683, 0.0662036372, 0.0713701513, 0.0794628259, 0.0926155762, 0.1592242340, 0.4266284455", \
                        "0.0680559005, 0.0712770470, 0.0764324879, 0.0845498370, 0.0977261648, 0.1642937903, 0.4316249669", \
                        "0.0732058576, 0.0764179689, 0.0815632269, 0.0896722362, 0.1028653253, 0.1694787778, 0.4368142344", \
                        "0.0724643862, 0.0756707353, 0.0808045518, 0.0889070005, 0.1020931387, 0.1686964245, 0.4362923202", \
                        "0.0645557979, 0.0677618524, 0.0728912908, 0.0809825177, 0.0941693305, 0.1607939398, 0.4283670531", \
                        "0.0403867922, 0.0436172577, 0.0487747331, 0.0568958270, 0.0701276627, 0.1368351999, 0.4043720814", \
                        "0.0169730053, 0.0202568542, 0.0254798097, 0.0336631620, 0.0469560314, 0.1137470656, 0.3812447228", \
                        "-0.0187567100, -0.0153472891, -0.0099611737, -0.0016215814, 0.0118081596, 0.0787516055, 0.3462107162");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0133915184, 0.0181732829, 0.0279454761, 0.0484128144, 0.0913321629, 0.3624027283, 1.4994770928", \
                        "0.0133927972, 0.0181741198, 0.0279467854, 0.0484136703, 0.0913323902, 0.3624010160, 1.4994809852", \
                        "0.0135347928, 0.0183101794, 0.0280575823, 0.0484812822, 0.0913566640, 0.3624012761, 1.4994869565", \
                        "0.0136947019, 0.0184541690, 0.0281880337, 0.0485905587, 0.0914466354, 0.3624055480, 1.4994912123", \
                        "0.0140530581, 0.0187678449, 0.0284471484, 0.0488040626, 0.0915625779, 0.3624229787, 1.4994870769", \
                        "0.0147853427, 0.0193672854, 0.0288961001, 0.0491362835, 0.0917992520, 0.3624287590, 1.4994948922", \
                        "0.0153922896, 0.0198493523, 0.0292308165, 0.0493611587, 0.0919733341, 0.3624460788, 1.4994984147", \
                        "0.0162549592, 0.0205626325, 0.0296990397, 0.0496327810, 0.0921772643, 0.3624896210, 1.4994949751");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0107468134, 0.0127664915, 0.0162595079, 0.0227296073, 0.0352902327, 0.1150602605, 0.4647133413", \
                        "0.0107463427, 0.0127676389, 0.0162618908, 0.0227310491, 0.0352860207, 0.1150541578, 0.4646920044", \
                        "0.0108044798, 0.0128324355, 0.0163287631, 0.0227959657, 0.0353496542, 0.1150650422, 0.4647314045", \
                        "0.0108141034, 0.0128457684, 0.0163474368, 0.0228164826, 0.0353608784, 0.1150836039, 0.4647071877", \
                        "0.0108701244, 0.0129067219, 0.0164138974, 0.0228795406, 0.0354125458, 0.1150905479, 0.4647100269", \
                        "0.0111374311, 0.0131776576, 0.0166727054, 0.0230989226, 0.0355778541, 0.1151575598, 0.4647059589", \
                        "0.0115292128, 0.0135635417, 0.0170274963, 0.0233853758, 0.0357910667, 0.1152210194, 0.4647342247", \
                        "0.0123008962, 0.0143464449, 0.0177629234, 0.0239924977, 0.0362374160, 0.1153526425, 0.4647500997");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0013308910, 0.0013745841, 0.0014272480, 0.0014729757, 0.0019407207, 0.0056581954, 0.0220152870", \
                        "0.0014220396, 0.0014411451, 0.0014758217, 0.0015185169, 0.0019784442, 0.0055528220, 0.0220420150", \
                        "0.0024426749, 0.0024035141, 0.0024226284, 0.0024870873, 0.0027591829, 0.0057091561, 0.0221130719", \
                        "0.0042590983, 0.0041813700, 0.0041129563, 0.0040774075, 0.0042525336, 0.0062663277, 0.0218570306", \
                        "0.0079488877, 0.0079584806, 0.0081148562, 0.0084443252, 0.0084464093, 0.0091822647, 0.0221008552", \
                        "0.0168018352, 0.0171003578, 0.0170867841, 0.0170617036, 0.0167194355, 0.0170194816, 0.0262793198", \
                        "0.0245064543, 0.0244890124, 0.0244727973, 0.0244482874, 0.0244056260, 0.0249386439, 0.0321236373", \
                        "0.0355236892, 0.0354976492, 0.0354740928, 0.0354538301, 0.0354093222, 0.0353507549, 0.0390808084");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0016112000, 0.0016765152, 0.0016825501, 0.0018700094, 0.0020377596, 0.0049408059, 0.0198588929", \
                        "0.0016796711, 0.0017093506, 0.0017578754, 0.0019476797, 0.0021097642, 0.0050928268, 0.0199264773", \
                        "0.0027113446, 0.0027902836, 0.0028308411, 0.0029253394, 0.0031151782, 0.0059053866, 0.0202717660", \
                        "0.0047699412, 0.0048912465, 0.0050414102, 0.0052517270, 0.0053442045, 0.0078331582, 0.0215009755", \
                        "0.0105548163, 0.0105787163, 0.0103810864, 0.0099923084, 0.0101226106, 0.0122458905, 0.0246012947", \
                        "0.0231040705, 0.0225983238, 0.0226135370, 0.0226566195, 0.0232766421, 0.0243881158, 0.0322387601", \
                        "0.0338632647, 0.0338580941, 0.0338709911, 0.0339158062, 0.0340126482, 0.0341444304, 0.0398537759", \
                        "0.0490168558, 0.0490034588, 0.0490081125, 0.0490509141, 0.0491397551, 0.0498827725, 0.0560149693");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0019738845, 0.0020724234, 0.0021588531, 0.0023079825, 0.0025105561, 0.0040613558, 0.0122693240", \
                        "0.0025755833, 0.0026153456, 0.0026212112, 0.0027188520, 0.0028960496, 0.0044311618, 0.0126544486", \
                        "0.0061929583, 0.0062056544, 0.0062230042, 0.0062476372, 0.0062897024, 0.0070363998, 0.0134074906", \
                        "0.0113651247, 0.0113694117, 0.0113723564, 0.0113699905, 0.0113601083, 0.0112008518, 0.0161551264", \
                        "0.0207461337, 0.0207429813, 0.0207340677, 0.0207114334, 0.0206707225, 0.0205097197, 0.0217800096", \
                        "0.0365053213, 0.0364976873, 0.0364824787, 0.0364504462, 0.0363907327, 0.0369040181, 0.0361671272", \
                        "0.0480133928, 0.0480055987, 0.0479898565, 0.0489875070, 0.0489215030, 0.0496666961, 0.0491889423", \
                        "0.0645462895, 0.0645394882, 0.0645254627, 0.0644920417, 0.0644242879, 0.0654266849, 0.0660037824");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0016502827, 0.0016645076, 0.0017323932, 0.0018479608, 0.0020892156, 0.0034486964, 0.0106194131", \
                        "0.0021441124, 0.0021782764, 0.0022710014, 0.0023578710, 0.0025110394, 0.0034619941, 0.0102225011", \
                        "0.0055190993, 0.0055329657, 0.0055514251, 0.0055766995, 0.0056192870, 0.0057747616, 0.0105206652", \
                        "0.0092845776, 0.0092911756, 0.0092981000, 0.0093015323, 0.0093047187, 0.0095931993, 0.0120914319", \
                        "0.0161477972, 0.0161496145, 0.0161489696, 0.0161415672, 0.0161261583, 0.0160718213, 0.0178564940", \
                        "0.0293658547, 0.0293644918, 0.0293590128, 0.0293441559, 0.0293146410, 0.0286328012, 0.0295223237", \
                        "0.0400604224, 0.0400588517, 0.0400528221, 0.0392875572, 0.0392539833, 0.0383618186, 0.0383322385", \
                        "0.0536704797, 0.0536689697, 0.0536639103, 0.0536472685, 0.0536113392, 0.0524004431, 0.0511316692");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0001797739, 0.0002768231, 0.0004883691, 0.0009463945, 0.0019075354, 0.0077950713, 0.0324073776", \
                        "0.0001796226, 0.0002768312, 0.0004881431, 0.0009463208, 0.0019075766, 0.0077946800, 0.0324076158", \
                        "0.0001764433, 0.0002744280, 0.0004862003, 0.0009446187, 0.0019065231, 0.0077949542, 0.0324078203", \
                        "0.0001746164, 0.0002728586, 0.0004965782, 0.0009456089, 0.0019056310, 0.0077945345, 0.0324079625", \
                        "0.0001766493, 0.0002617218, 0.0004776399, 0.0009462627, 0.0019050095, 0.0077941337, 0.0324073588", \
                        "0.0002238852, 0.0002777317, 0.0004914330, 0.0009498653, 0.0019068319, 0.0077940320, 0.0324084966", \
                        "0.0002499467, 0.0002815222, 0.0004879486, 0.0009477990, 0.0019079569, 0.0077922472, 0.0324084802", \
                        "0.0002477359, 0.0002922355, 0.0004777731, 0.0009403226, 0.0019076877, 0.0077900607, 0.0324068197");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0001673417, 0.0002372720, 0.0004279843, 0.0008606537, 0.0017316155, 0.0070697810, 0.0293949852", \
                        "0.0001669572, 0.0002372953, 0.0004280231, 0.0008605906, 0.0017316462, 0.0070693136, 0.0293964932", \
                        "0.0001615400, 0.0002331306, 0.0004251174, 0.0008589894, 0.0017307379, 0.0070694539, 0.0293963021", \
                        "0.0001593612, 0.0002329861, 0.0004186755, 0.0008619165, 0.0017310789, 0.0070691218, 0.0293954834", \
                        "0.0001590913, 0.0002450905, 0.0004388927, 0.0008648576, 0.0017327157, 0.0070688904, 0.0293945564", \
                        "0.0002000724, 0.0002645313, 0.0004358793, 0.0008716026, 0.0017390766, 0.0070691337, 0.0293955431", \
                        "0.0002361790, 0.0002843674, 0.0004326009, 0.0008697852, 0.0017425182, 0.0070683343, 0.0293951790", \
                        "0.0002761891, 0.0002902859, 0.0004245230, 0.0008611822, 0.0017437110, 0.0070678436, 0.0293955062");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0002524860, 0.0002942091, 0.0003431548, 0.0004599627, 0.0008327833, 0.0034638181, 0.0145253762", \
                        "0.0002524445, 0.0002942894, 0.0003428869, 0.0004599655, 0.0008502552, 0.0034646774, 0.0145287195", \
                        "0.0002481562, 0.0002946144, 0.0003427087, 0.0004586316, 0.0008497921, 0.0034618356, 0.0145235601", \
                        "0.0002466359, 0.0002923637, 0.0003403798, 0.0004570467, 0.0008482639, 0.0034633938, 0.0145263330", \
                        "0.0002395934, 0.0002842514, 0.0003322112, 0.0004506967, 0.0008440968, 0.0034616405, 0.0145242779", \
                        "0.0002065323, 0.0002352164, 0.0002965612, 0.0004263855, 0.0008282392, 0.0034565983, 0.0145236962", \
                        "0.0001728837, 0.0002071139, 0.0002458668, 0.0003829547, 0.0008051295, 0.0034514370, 0.0145221238", \
                        "0.0001283920, 0.0001612056, 0.0001899261, 0.0003230709, 0.0007405336, 0.0034406992, 0.0145262545");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236300, 0.0020956500, 0.0042903500, 0.0087834800, 0.0368142000, 0.1542990000");
                    values ("0.0002530304, 0.0002707878, 0.0003086050, 0.0004522433, 0.0007986960, 0.0033741461, 0.0141588834", \
                        "0.0002529233, 0.0002711106, 0.0003087156, 0.0004521760, 0.0007833646, 0.0033741794, 0.0141599948", \
                        "0.0002590031, 0.0002715471, 0.0003085453, 0.0004510472, 0.0007819405, 0.0033738275, 0.0141589110", \
                        "0.0002579527, 0.0002698427, 0.0003069881, 0.0004496950, 0.0007818856, 0.0033726970, 0.0141616417", \
                        "0.0002549589, 0.0002671709, 0.0003051793, 0.0004488349, 0.0007823362, 0.0033728539, 0.0141632552", \
                        "0.0002376325, 0.0002702141, 0.0002962924, 0.0004368333, 0.0007768885, 0.0033715915, 0.0141583985", \
                        "0.0001951151, 0.0002249601, 0.0002754489, 0.0004181609, 0.0007619607, 0.0033692845, 0.0141627829", \
                        "0.0001579196, 0.0001837894, 0.0002217750, 0.0003524791, 0.0007410564, 0.0033618645, 0.0141578667");
                }
            }
        }
    }
