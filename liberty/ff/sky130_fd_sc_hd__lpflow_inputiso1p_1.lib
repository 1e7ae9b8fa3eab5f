    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso1p_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:ecb0bbb01e2fa507661591cb4fc3f9745308c30dc86ee08c6416ce7d694ad733 */
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0072470278;
        cell_footprint : "sky130_fd_sc_hd__inputiso1p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0003640034;
        }
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0099515715;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0093363511;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 0.0093361853;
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
            capacitance : 0.0010152983;
            rise_capacitance : 0.0011262172;
            fall_capacitance : 0.0009043794;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010480905;
            rise_capacitance : 0.0011095719;
            fall_capacitance : 0.0009866090;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            max_capacitance : 0.1543370000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0295059315, 0.0337290165, 0.0418505485, 0.0577055513, 0.0890595002, 0.2803286590, 1.0793770251", \
                        "0.0372130797, 0.0413208943, 0.0492595130, 0.0649545574, 0.0963456417, 0.2879845590, 1.0867111369", \
                        "0.0431914518, 0.0473369675, 0.0552687494, 0.0708834285, 0.1022023724, 0.2940481955, 1.0929163733", \
                        "0.0490041540, 0.0533009994, 0.0612257322, 0.0767302336, 0.1080635448, 0.2999614637, 1.0990555553", \
                        "0.0521581744, 0.0569994216, 0.0652496233, 0.0806674860, 0.1117247611, 0.3037185248, 1.1031031446", \
                        "0.0474080362, 0.0532365651, 0.0626253533, 0.0784388080, 0.1092017241, 0.3009152776, 1.1004268282", \
                        "0.0390670777, 0.0455075699, 0.0558088479, 0.0723384170, 0.1030458195, 0.2944028268, 1.0940142576", \
                        "0.0240453262, 0.0311719430, 0.0425577534, 0.0603366130, 0.0912633180, 0.2822041352, 1.0818332717", \
                        "-0.0007137504, 0.0071421998, 0.0197838963, 0.0393040959, 0.0710838520, 0.2616183658, 1.0611777965", \
                        "-0.0394495653, -0.0308715071, -0.0168272494, 0.0048284165, 0.0385166701, 0.2288686063, 1.0281825531");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0905526334, 0.0950142277, 0.1022538579, 0.1134477110, 0.1306601102, 0.2059221306, 0.4753738417", \
                        "0.0975944430, 0.1020161080, 0.1092015197, 0.1203378095, 0.1375159735, 0.2127632287, 0.4822079612", \
                        "0.1091827640, 0.1135997121, 0.1207743434, 0.1318894902, 0.1490488254, 0.2242971256, 0.4937429381", \
                        "0.1324148799, 0.1368222082, 0.1439743626, 0.1550602682, 0.1722048195, 0.2474969927, 0.5170432027", \
                        "0.1742682165, 0.1789067685, 0.1863885127, 0.1978519135, 0.2152616186, 0.2908660065, 0.5603527588", \
                        "0.2350653764, 0.2403387483, 0.2488875888, 0.2618714722, 0.2808122966, 0.3592430291, 0.6293405711", \
                        "0.2750862610, 0.2807141576, 0.2898809375, 0.3039044165, 0.3241607990, 0.4039560193, 0.6753205883", \
                        "0.3241447890, 0.3301308295, 0.3399290063, 0.3550363949, 0.3769244748, 0.4588787725, 0.7314042709", \
                        "0.3854280175, 0.3917697323, 0.4021966851, 0.4183827539, 0.4420201578, 0.5270599184, 0.7996806824", \
                        "0.4635479942, 0.4702455749, 0.4813120381, 0.4985913158, 0.5240438614, 0.6131177277, 0.8859415918");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0110980343, 0.0159190975, 0.0260597592, 0.0471943596, 0.0906814180, 0.3620560968, 1.4994312593", \
                        "0.0112565374, 0.0160227778, 0.0261065311, 0.0472043298, 0.0906801856, 0.3620558924, 1.4994427088", \
                        "0.0120281352, 0.0166633298, 0.0265106748, 0.0473674369, 0.0906923355, 0.3620557088, 1.4994316364", \
                        "0.0136003126, 0.0178017641, 0.0271574102, 0.0477465160, 0.0909460040, 0.3620566750, 1.4994425282", \
                        "0.0165469712, 0.0204045466, 0.0288494223, 0.0483722520, 0.0911790010, 0.3622108269, 1.4994424936", \
                        "0.0209086555, 0.0250424240, 0.0327629937, 0.0504386257, 0.0916903546, 0.3624784416, 1.4994350677", \
                        "0.0237082421, 0.0281908537, 0.0359666271, 0.0526191278, 0.0924396214, 0.3626254881, 1.4995039080", \
                        "0.0270302376, 0.0319516127, 0.0401856091, 0.0560084747, 0.0939702604, 0.3626888078, 1.4996410858", \
                        "0.0309546795, 0.0364372116, 0.0453894619, 0.0609805079, 0.0968120151, 0.3629174053, 1.4997882514", \
                        "0.0356175154, 0.0417479055, 0.0516619120, 0.0678740348, 0.1015632244, 0.3634815551, 1.4999464850");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0175789222, 0.0204023640, 0.0250950963, 0.0328612681, 0.0465906866, 0.1245005494, 0.4676761473", \
                        "0.0175794624, 0.0204026917, 0.0250990193, 0.0328727715, 0.0465944380, 0.1245084996, 0.4676749669", \
                        "0.0175794295, 0.0204024655, 0.0251048865, 0.0328877319, 0.0466174582, 0.1245112315, 0.4676909568", \
                        "0.0175842249, 0.0204193947, 0.0251411299, 0.0329471804, 0.0466713245, 0.1245222864, 0.4676770987", \
                        "0.0199918010, 0.0227289289, 0.0272906793, 0.0347179367, 0.0479033422, 0.1248576704, 0.4677227814", \
                        "0.0255894411, 0.0284873826, 0.0333817613, 0.0408795123, 0.0533651309, 0.1284882997, 0.4679805181", \
                        "0.0291064866, 0.0320986995, 0.0372783539, 0.0452196458, 0.0574708353, 0.1307373985, 0.4691370072", \
                        "0.0330383570, 0.0361109769, 0.0415712525, 0.0501288148, 0.0626549860, 0.1332568399, 0.4705959635", \
                        "0.0373547607, 0.0404911646, 0.0462022655, 0.0554035794, 0.0686709961, 0.1368176604, 0.4721394248", \
                        "0.0421837072, 0.0453572979, 0.0512791668, 0.0610818143, 0.0753414505, 0.1415637848, 0.4728657360");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0008480389, 0.0008800921, 0.0009222910, 0.0011408015, 0.0013999020, 0.0042071314, 0.0175501898", \
                        "0.0015455418, 0.0015320879, 0.0016533334, 0.0017352999, 0.0020694501, 0.0045414485, 0.0175457511", \
                        "0.0027707466, 0.0027816693, 0.0027995734, 0.0029286325, 0.0030890407, 0.0049993026, 0.0169460074", \
                        "0.0050692092, 0.0050798148, 0.0049947210, 0.0050106003, 0.0052950776, 0.0068378377, 0.0176429015", \
                        "0.0090977568, 0.0091141366, 0.0089624338, 0.0088068197, 0.0089937053, 0.0102350210, 0.0194438742", \
                        "0.0160582200, 0.0160744733, 0.0161008308, 0.0161154533, 0.0158096926, 0.0172201044, 0.0234338665", \
                        "0.0215853827, 0.0215958831, 0.0216190378, 0.0216390352, 0.0212146946, 0.0218775393, 0.0294965307", \
                        "0.0290504360, 0.0290497921, 0.0290637760, 0.0290840728, 0.0290378049, 0.0280776023, 0.0362077435", \
                        "0.0391225769, 0.0391049847, 0.0391038539, 0.0391141662, 0.0390693731, 0.0375289014, 0.0439033489", \
                        "0.0527040903, 0.0526649121, 0.0526400110, 0.0526298271, 0.0525882233, 0.0512204809, 0.0567693896");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0010871604, 0.0010808456, 0.0011226014, 0.0011665659, 0.0016924917, 0.0050657868, 0.0192377772", \
                        "0.0018107993, 0.0018742011, 0.0017901883, 0.0018697721, 0.0020582123, 0.0050761227, 0.0193225371", \
                        "0.0032302150, 0.0032474435, 0.0032745654, 0.0031517996, 0.0033066714, 0.0057921227, 0.0203745181", \
                        "0.0056709252, 0.0056876294, 0.0058319213, 0.0058618773, 0.0056871676, 0.0070991123, 0.0205501343", \
                        "0.0101934264, 0.0102164428, 0.0104684022, 0.0107324013, 0.0105445686, 0.0109574619, 0.0217728288", \
                        "0.0187235668, 0.0187533166, 0.0187998751, 0.0188447524, 0.0192961349, 0.0185515958, 0.0267490980", \
                        "0.0251510665, 0.0251782839, 0.0252251915, 0.0252799839, 0.0258642212, 0.0256353049, 0.0293583343", \
                        "0.0338221253, 0.0338428403, 0.0338849726, 0.0339445676, 0.0339542263, 0.0357624055, 0.0357711062", \
                        "0.0455122434, 0.0455234253, 0.0455563384, 0.0456114093, 0.0456281022, 0.0478058901, 0.0470050031", \
                        "0.0612645883, 0.0612645120, 0.0612833733, 0.0613252189, 0.0613522659, 0.0625678989, 0.0609650066");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0027869658, 0.0028785712, 0.0029923231, 0.0031426948, 0.0034078455, 0.0047064831, 0.0122582006", \
                        "0.0029302817, 0.0030231973, 0.0031390368, 0.0032921677, 0.0034861284, 0.0047702298, 0.0123032675", \
                        "0.0030411878, 0.0031339715, 0.0032499396, 0.0034029247, 0.0035928542, 0.0049563732, 0.0123745628", \
                        "0.0032843906, 0.0033769444, 0.0034918895, 0.0035643961, 0.0037418216, 0.0051556514, 0.0127633246", \
                        "0.0044440094, 0.0045029042, 0.0045640866, 0.0045248373, 0.0045626815, 0.0057749633, 0.0133186444", \
                        "0.0072670592, 0.0071854463, 0.0072442123, 0.0073994751, 0.0074357344, 0.0083399330, 0.0146858129", \
                        "0.0097219840, 0.0101709862, 0.0102208995, 0.0102100238, 0.0101436178, 0.0105122470, 0.0162862972", \
                        "0.0138757835, 0.0141730033, 0.0139049794, 0.0138422153, 0.0136561707, 0.0139983227, 0.0190595243", \
                        "0.0204939067, 0.0204824584, 0.0204345944, 0.0202977228, 0.0199777198, 0.0197410742, 0.0242857184", \
                        "0.0326532228, 0.0326099710, 0.0325024430, 0.0322737818, 0.0317942511, 0.0290053227, 0.0323315549");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0026406703, 0.0027364799, 0.0028539445, 0.0030209494, 0.0033393758, 0.0056625284, 0.0157633855", \
                        "0.0026332443, 0.0027261773, 0.0028401317, 0.0030015038, 0.0033725534, 0.0056869444, 0.0157805706", \
                        "0.0027183012, 0.0028098521, 0.0029224797, 0.0030809333, 0.0034465324, 0.0056190105, 0.0158054325", \
                        "0.0029378178, 0.0030268148, 0.0031372284, 0.0033521946, 0.0037161074, 0.0057579687, 0.0155345102", \
                        "0.0041332131, 0.0041892479, 0.0042495925, 0.0043883470, 0.0046652712, 0.0065453507, 0.0159230010", \
                        "0.0073431965, 0.0075426690, 0.0075854047, 0.0074289079, 0.0074650010, 0.0088452364, 0.0176857045", \
                        "0.0104231746, 0.0100474453, 0.0100723249, 0.0100410539, 0.0099717119, 0.0112292015, 0.0192235550", \
                        "0.0148784356, 0.0145960151, 0.0148968995, 0.0148265254, 0.0146490893, 0.0150644231, 0.0219747276", \
                        "0.0217322078, 0.0217259558, 0.0216831741, 0.0215488894, 0.0212455993, 0.0211575912, 0.0264891627", \
                        "0.0302815120, 0.0302561880, 0.0301787995, 0.0299945697, 0.0295970483, 0.0307148367, 0.0348939743");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0001569751, 0.0002350749, 0.0004113743, 0.0007823671, 0.0015671326, 0.0063539688, 0.0264191005", \
                        "0.0001409785, 0.0002210591, 0.0004088136, 0.0007820924, 0.0015671653, 0.0063538905, 0.0264193832", \
                        "0.0001300280, 0.0002157976, 0.0004080267, 0.0007788628, 0.0015351253, 0.0063536432, 0.0264192036", \
                        "0.0000992785, 0.0001896164, 0.0003792003, 0.0007746517, 0.0015346094, 0.0063540230, 0.0264205780", \
                        "0.0001078670, 0.0001570992, 0.0003155483, 0.0007384033, 0.0015014839, 0.0062235050, 0.0264190014", \
                        "0.0001343600, 0.0001508312, 0.0002598762, 0.0006399955, 0.0014677907, 0.0063537756, 0.0264182569", \
                        "0.0002217768, 0.0001673146, 0.0002183048, 0.0005570746, 0.0014011028, 0.0063590692, 0.0264136126", \
                        "0.0003349669, 0.0002619897, 0.0002185163, 0.0004794888, 0.0013110546, 0.0062281292, 0.0264169372", \
                        "0.0004853143, 0.0004026465, 0.0002998689, 0.0004170064, 0.0012204832, 0.0062307685, 0.0264179147", \
                        "0.0006451647, 0.0006002781, 0.0004497009, 0.0004090101, 0.0010898027, 0.0060097573, 0.0258833261");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0001872182, 0.0002614193, 0.0004542398, 0.0008569731, 0.0016448142, 0.0066602826, 0.0276843754", \
                        "0.0001472671, 0.0002546284, 0.0004505239, 0.0008563100, 0.0016449468, 0.0066598997, 0.0276842194", \
                        "0.0001363143, 0.0002477146, 0.0004287018, 0.0008495043, 0.0016752383, 0.0066598546, 0.0276853012", \
                        "0.0001133236, 0.0002004576, 0.0004203542, 0.0008497607, 0.0016730909, 0.0066601422, 0.0276847743", \
                        "0.0001190133, 0.0001785817, 0.0003833982, 0.0008153380, 0.0017087173, 0.0067865378, 0.0276838919", \
                        "0.0001850621, 0.0001943077, 0.0003122770, 0.0007455962, 0.0016745669, 0.0066571733, 0.0276837728", \
                        "0.0002260871, 0.0002326299, 0.0003191737, 0.0007086317, 0.0016651344, 0.0066626265, 0.0276766213", \
                        "0.0003593261, 0.0002777554, 0.0003224275, 0.0006451711, 0.0016221487, 0.0067901658, 0.0276778427", \
                        "0.0005500857, 0.0004264386, 0.0003420371, 0.0005717966, 0.0015114942, 0.0067772410, 0.0276805054", \
                        "0.0007555274, 0.0006649015, 0.0004697195, 0.0005264911, 0.0014094361, 0.0070473609, 0.0282263374");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0003086318, 0.0003480879, 0.0003796195, 0.0004566387, 0.0007833786, 0.0032111301, 0.0148062201", \
                        "0.0003085485, 0.0003479501, 0.0003792849, 0.0004560712, 0.0007831375, 0.0032097885, 0.0148062559", \
                        "0.0003084447, 0.0003476354, 0.0003783728, 0.0004550190, 0.0007817297, 0.0032106688, 0.0148048080", \
                        "0.0003053331, 0.0003423129, 0.0003714174, 0.0004488253, 0.0007784361, 0.0032090312, 0.0148061155", \
                        "0.0002034963, 0.0001829382, 0.0001820152, 0.0002308237, 0.0005208136, 0.0031468606, 0.0148029593", \
                        "0.0005276481, 0.0005012230, 0.0005242016, 0.0005309699, 0.0005209673, 0.0029527013, 0.0147471178", \
                        "0.0008250402, 0.0008132196, 0.0008108179, 0.0008808783, 0.0007519577, 0.0029589580, 0.0146622224", \
                        "0.0012452954, 0.0011886065, 0.0011811300, 0.0013217165, 0.0013104539, 0.0026606074, 0.0146662454", \
                        "0.0016711365, 0.0016053903, 0.0015956634, 0.0017789930, 0.0019631466, 0.0025469722, 0.0146512179", \
                        "0.0020446327, 0.0019668490, 0.0019517642, 0.0021219882, 0.0024957771, 0.0027404918, 0.0147114281");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0002898197, 0.0003054008, 0.0003602621, 0.0005552672, 0.0010235173, 0.0043669917, 0.0183229905", \
                        "0.0002897106, 0.0003053302, 0.0003599009, 0.0005551837, 0.0010231810, 0.0043655242, 0.0183231261", \
                        "0.0002897872, 0.0003051277, 0.0003591295, 0.0005539449, 0.0010228620, 0.0043658011, 0.0183211704", \
                        "0.0002878364, 0.0003015536, 0.0003540412, 0.0005491481, 0.0010195429, 0.0043653508, 0.0183220212", \
                        "0.0002535844, 0.0002202697, 0.0002123045, 0.0002870312, 0.0008630615, 0.0042973854, 0.0183216191", \
                        "0.0005290159, 0.0004857360, 0.0004784971, 0.0005141909, 0.0005146711, 0.0041007167, 0.0182667949", \
                        "0.0007794586, 0.0007202689, 0.0007307353, 0.0008144400, 0.0007891559, 0.0039805828, 0.0181780696", \
                        "0.0011368180, 0.0011137966, 0.0011325498, 0.0012145742, 0.0013011762, 0.0039228182, 0.0182019957", \
                        "0.0016411253, 0.0016297577, 0.0016672270, 0.0017623950, 0.0019790218, 0.0036639202, 0.0182089576", \
                        "0.0021831921, 0.0021812497, 0.0022378821, 0.0024010932, 0.0027124492, 0.0033362245, 0.0183036372");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0313970695, 0.0356057526, 0.0436906378, 0.0595088728, 0.0908871696, 0.2823441687, 1.0815150588", \
                        "0.0394204328, 0.0435414095, 0.0514855605, 0.0671598990, 0.0985172599, 0.2902321043, 1.0890985571", \
                        "0.0464197195, 0.0505559803, 0.0584892578, 0.0740713502, 0.1053645188, 0.2972397364, 1.0962417374", \
                        "0.0537094166, 0.0579631895, 0.0658692298, 0.0813899294, 0.1126947540, 0.3046051514, 1.1038045057", \
                        "0.0590357625, 0.0637385035, 0.0718934139, 0.0873153157, 0.1184171171, 0.3104065419, 1.1098391165", \
                        "0.0574403237, 0.0630440972, 0.0721298982, 0.0878167132, 0.1186529096, 0.3104200407, 1.1100345190", \
                        "0.0512775515, 0.0574409458, 0.0673359935, 0.0835346360, 0.1142644447, 0.3057233364, 1.1054323317", \
                        "0.0389962672, 0.0457936758, 0.0566701583, 0.0738550657, 0.1046574121, 0.2957473316, 1.0954801497", \
                        "0.0177805800, 0.0252722373, 0.0372910716, 0.0559672100, 0.0872840180, 0.2779761429, 1.0776665128", \
                        "-0.0162779094, -0.0080693214, 0.0052516741, 0.0258317780, 0.0585122900, 0.2489006636, 1.0483914653");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0981122851, 0.1025651865, 0.1098320949, 0.1210925659, 0.1384100635, 0.2139005174, 0.4835639637", \
                        "0.1058790712, 0.1103198989, 0.1175186471, 0.1287433606, 0.1460366196, 0.2215528827, 0.4912566163", \
                        "0.1159191736, 0.1203440433, 0.1275555232, 0.1387628677, 0.1560453412, 0.2315926806, 0.5013312515", \
                        "0.1347108378, 0.1391392976, 0.1463154485, 0.1574978657, 0.1747702046, 0.2503709013, 0.5202326371", \
                        "0.1670210493, 0.1716450871, 0.1791459047, 0.1907259084, 0.2084120523, 0.2843792053, 0.5542345887", \
                        "0.2176486784, 0.2226421129, 0.2307649231, 0.2432877031, 0.2621774879, 0.3410117563, 0.6113736855", \
                        "0.2531427970, 0.2583998082, 0.2669666150, 0.2801896539, 0.2999944465, 0.3805450941, 0.6518349852", \
                        "0.2979303650, 0.3034918644, 0.3125805559, 0.3266532178, 0.3476271834, 0.4304774523, 0.7028311115", \
                        "0.3548721782, 0.3607595615, 0.3704129679, 0.3854365088, 0.4078173927, 0.4936173437, 0.7667243904", \
                        "0.4280375148, 0.4342738225, 0.4445356275, 0.4605819858, 0.4845761291, 0.5741212961, 0.8484003020");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0112944472, 0.0161021206, 0.0262099818, 0.0472991327, 0.0907567198, 0.3621033885, 1.4994696036", \
                        "0.0113353114, 0.0161317719, 0.0262220237, 0.0473001523, 0.0907531052, 0.3621036929, 1.4994780455", \
                        "0.0119875258, 0.0166608707, 0.0265268465, 0.0474152500, 0.0907605469, 0.3621027095, 1.4994739968", \
                        "0.0133361667, 0.0176235624, 0.0270967099, 0.0477729366, 0.0909795589, 0.3621066300, 1.4994695974", \
                        "0.0159577428, 0.0198678908, 0.0285007115, 0.0482719272, 0.0911975735, 0.3622470791, 1.4994690670", \
                        "0.0199297199, 0.0239711610, 0.0318147130, 0.0499233490, 0.0915959138, 0.3625102930, 1.4994901630", \
                        "0.0224388024, 0.0267910979, 0.0345554189, 0.0516812562, 0.0921607361, 0.3626511964, 1.4995459267", \
                        "0.0254076861, 0.0301448157, 0.0382078976, 0.0544368837, 0.0932943147, 0.3627171459, 1.4996953434", \
                        "0.0289098623, 0.0341416136, 0.0428052195, 0.0585438136, 0.0954400108, 0.3628978642, 1.4998363717", \
                        "0.0330585721, 0.0388960866, 0.0483853074, 0.0643578961, 0.0991496386, 0.3633090467, 1.5000010983");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0175777707, 0.0204014663, 0.0250958223, 0.0328582829, 0.0465839187, 0.1245044822, 0.4676921807", \
                        "0.0175791248, 0.0204026010, 0.0250979950, 0.0328681507, 0.0465927374, 0.1245063767, 0.4676840905", \
                        "0.0175779492, 0.0204035473, 0.0251030313, 0.0328814453, 0.0466062066, 0.1245080637, 0.4677018475", \
                        "0.0175998116, 0.0204306457, 0.0251464634, 0.0329372339, 0.0466513192, 0.1245180804, 0.4677044630", \
                        "0.0194127535, 0.0222613795, 0.0270210059, 0.0347227268, 0.0480436863, 0.1249163716, 0.4677076027", \
                        "0.0226297380, 0.0255734588, 0.0305801831, 0.0386446894, 0.0522278736, 0.1281648449, 0.4680280181", \
                        "0.0250799132, 0.0280747135, 0.0332424948, 0.0415476934, 0.0552301076, 0.1304106359, 0.4688339586", \
                        "0.0280730860, 0.0311294736, 0.0365005285, 0.0451623959, 0.0590444580, 0.1332237948, 0.4698640666", \
                        "0.0315553130, 0.0346778563, 0.0402725168, 0.0494091064, 0.0637095695, 0.1368690684, 0.4710745430", \
                        "0.0356406681, 0.0388160054, 0.0446276953, 0.0543110513, 0.0692898918, 0.1415318571, 0.4720824519");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0010920627, 0.0011046306, 0.0011592899, 0.0012457553, 0.0016095782, 0.0043842661, 0.0175079378", \
                        "0.0017290474, 0.0017861483, 0.0017833792, 0.0018935174, 0.0021275268, 0.0045602110, 0.0175152150", \
                        "0.0030612167, 0.0030749279, 0.0031557280, 0.0031131145, 0.0033208182, 0.0051875781, 0.0175942571", \
                        "0.0054890578, 0.0055021753, 0.0055200384, 0.0056653023, 0.0056122051, 0.0070682469, 0.0180020167", \
                        "0.0098688386, 0.0098821507, 0.0099038592, 0.0099284588, 0.0101687899, 0.0105133511, 0.0196150090", \
                        "0.0177309989, 0.0177448776, 0.0177694280, 0.0177928291, 0.0178005844, 0.0182295430, 0.0249936726", \
                        "0.0237581321, 0.0237673655, 0.0237894735, 0.0238139255, 0.0238099354, 0.0246041210, 0.0296475859", \
                        "0.0318439669, 0.0318413470, 0.0318532960, 0.0318768074, 0.0318612303, 0.0326893957, 0.0350613932", \
                        "0.0426940239, 0.0426689056, 0.0426627265, 0.0426746019, 0.0426536768, 0.0435464291, 0.0463679763", \
                        "0.0572615997, 0.0572018526, 0.0571658267, 0.0571519238, 0.0571257135, 0.0581170120, 0.0589456536");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0012268925, 0.0012317176, 0.0012206190, 0.0013287142, 0.0016226646, 0.0047886139, 0.0191219054", \
                        "0.0018738743, 0.0018535471, 0.0019090024, 0.0019171345, 0.0021190235, 0.0049485009, 0.0191371539", \
                        "0.0032975731, 0.0033061910, 0.0032293307, 0.0032874942, 0.0033179409, 0.0054891745, 0.0192338829", \
                        "0.0059384463, 0.0059456942, 0.0059476547, 0.0058198496, 0.0059188802, 0.0069890323, 0.0196390988", \
                        "0.0107065772, 0.0107182847, 0.0107291539, 0.0107118385, 0.0104508412, 0.0113635698, 0.0210735860", \
                        "0.0192276452, 0.0192466740, 0.0192726890, 0.0192676756, 0.0191832122, 0.0191896690, 0.0249592821", \
                        "0.0257280239, 0.0257469268, 0.0257783194, 0.0257899747, 0.0257025808, 0.0250376561, 0.0294718975", \
                        "0.0344213191, 0.0344336884, 0.0344621941, 0.0344913460, 0.0344074311, 0.0334222410, 0.0378879654", \
                        "0.0460446941, 0.0460405870, 0.0460579690, 0.0460898947, 0.0460247767, 0.0446552446, 0.0463788791", \
                        "0.0615864052, 0.0615550590, 0.0615495391, 0.0615647379, 0.0615269971, 0.0596666914, 0.0615802022");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0026397033, 0.0026765163, 0.0027869814, 0.0029338383, 0.0031913685, 0.0047237958, 0.0119749727", \
                        "0.0026902349, 0.0027798903, 0.0028931947, 0.0029255314, 0.0031797275, 0.0046912327, 0.0119192078", \
                        "0.0026995397, 0.0027833930, 0.0029516036, 0.0031018060, 0.0032278118, 0.0047847283, 0.0118570203", \
                        "0.0029497936, 0.0030241993, 0.0030633187, 0.0031992648, 0.0034268632, 0.0047694570, 0.0117537342", \
                        "0.0039779915, 0.0040172134, 0.0040714930, 0.0041471470, 0.0042565342, 0.0049768797, 0.0118332831", \
                        "0.0066521961, 0.0066674686, 0.0066884561, 0.0067169343, 0.0067753137, 0.0071166966, 0.0132138432", \
                        "0.0093290115, 0.0093363036, 0.0093435739, 0.0093477905, 0.0093666974, 0.0097862811, 0.0143433067", \
                        "0.0135558337, 0.0135511142, 0.0135363299, 0.0134990636, 0.0134496350, 0.0136573011, 0.0167091441", \
                        "0.0194231881, 0.0194013138, 0.0193553728, 0.0192619490, 0.0191102262, 0.0194028289, 0.0213991387", \
                        "0.0287767994, 0.0287368731, 0.0281186844, 0.0279623437, 0.0276871555, 0.0271996370, 0.0308309903");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0026690997, 0.0028242519, 0.0029480239, 0.0031244368, 0.0034584224, 0.0055150126, 0.0160636575", \
                        "0.0026362814, 0.0027318133, 0.0028500364, 0.0031424193, 0.0034750525, 0.0055194340, 0.0160390549", \
                        "0.0027858989, 0.0028811242, 0.0029416945, 0.0031088409, 0.0035635284, 0.0054670711, 0.0160425326", \
                        "0.0030981661, 0.0031880697, 0.0033686734, 0.0035334369, 0.0038426664, 0.0057709981, 0.0160714477", \
                        "0.0046234911, 0.0046950150, 0.0047759575, 0.0048721531, 0.0050499763, 0.0072181197, 0.0165154222", \
                        "0.0078223029, 0.0078883561, 0.0079596106, 0.0080241392, 0.0081539499, 0.0098433272, 0.0174419694", \
                        "0.0105672138, 0.0106250596, 0.0106847876, 0.0107225807, 0.0107907936, 0.0117638453, 0.0197126197", \
                        "0.0148399502, 0.0148795059, 0.0149109510, 0.0148973510, 0.0148634455, 0.0154972755, 0.0235197289", \
                        "0.0222207613, 0.0222401284, 0.0222357718, 0.0221561977, 0.0219842381, 0.0217547266, 0.0291383541", \
                        "0.0328042359, 0.0328114001, 0.0334867752, 0.0333569868, 0.0330572492, 0.0327966199, 0.0359817229");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0001687358, 0.0002350889, 0.0004083990, 0.0007802332, 0.0015348842, 0.0063533347, 0.0264185567", \
                        "0.0001493774, 0.0002279590, 0.0004067704, 0.0007800904, 0.0015348289, 0.0063533547, 0.0264190603", \
                        "0.0001281698, 0.0002128529, 0.0004008878, 0.0007782970, 0.0015342753, 0.0063532280, 0.0264206259", \
                        "0.0001001894, 0.0001881059, 0.0003819947, 0.0007744765, 0.0015348813, 0.0063531118, 0.0264187361", \
                        "0.0001005775, 0.0001559938, 0.0003291094, 0.0007444478, 0.0015310448, 0.0063526569, 0.0264192197", \
                        "0.0001272585, 0.0001542160, 0.0002705930, 0.0006578666, 0.0015033282, 0.0063540796, 0.0264191541", \
                        "0.0001890363, 0.0001725603, 0.0002554010, 0.0006115619, 0.0014114778, 0.0063574610, 0.0264146811", \
                        "0.0003051013, 0.0002476091, 0.0002555162, 0.0005304329, 0.0013490409, 0.0062263872, 0.0264169210", \
                        "0.0004462748, 0.0003631536, 0.0002944380, 0.0004446606, 0.0012801932, 0.0062200662, 0.0264199995", \
                        "0.0006031825, 0.0005392897, 0.0004155838, 0.0003986428, 0.0011406171, 0.0062117456, 0.0264182540");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0001782892, 0.0002558866, 0.0004482133, 0.0008535234, 0.0016755951, 0.0066586103, 0.0276826103", \
                        "0.0001611271, 0.0002496155, 0.0004466900, 0.0008533480, 0.0016754738, 0.0066585109, 0.0276834701", \
                        "0.0001469354, 0.0002406041, 0.0004382757, 0.0008495477, 0.0016750761, 0.0066585403, 0.0276835227", \
                        "0.0001109545, 0.0002060960, 0.0004197336, 0.0008454369, 0.0016743522, 0.0066583288, 0.0276823812", \
                        "0.0000946656, 0.0001661534, 0.0003776745, 0.0008171497, 0.0016729329, 0.0066559692, 0.0276826624", \
                        "0.0001399386, 0.0001621242, 0.0003068062, 0.0007556983, 0.0016452519, 0.0066579329, 0.0276828932", \
                        "0.0001764108, 0.0001837483, 0.0002724703, 0.0006773108, 0.0016772878, 0.0066599840, 0.0276778557", \
                        "0.0002518099, 0.0002045265, 0.0002551515, 0.0006152452, 0.0016099495, 0.0067901786, 0.0276801929", \
                        "0.0004069776, 0.0002995341, 0.0002663633, 0.0005593484, 0.0014758524, 0.0067808377, 0.0276802143", \
                        "0.0006178909, 0.0004932022, 0.0003371155, 0.0005073645, 0.0013826396, 0.0067647180, 0.0276808940");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0003084167, 0.0003480634, 0.0003722949, 0.0004571133, 0.0007837689, 0.0032103783, 0.0148094604", \
                        "0.0003084931, 0.0003481344, 0.0003793495, 0.0004568172, 0.0007832414, 0.0032097874, 0.0148083865", \
                        "0.0003083924, 0.0003478038, 0.0003788912, 0.0004562322, 0.0007833134, 0.0032111029, 0.0148112559", \
                        "0.0002985904, 0.0003374637, 0.0003614779, 0.0004479968, 0.0007784913, 0.0032103816, 0.0148064472", \
                        "0.0002253715, 0.0002304528, 0.0002453406, 0.0003162653, 0.0006506189, 0.0031701948, 0.0148044992", \
                        "0.0002600736, 0.0002364541, 0.0002115648, 0.0002192714, 0.0004859613, 0.0030998510, 0.0147675504", \
                        "0.0005435129, 0.0004700778, 0.0004431210, 0.0003781843, 0.0004663282, 0.0029451988, 0.0147289807", \
                        "0.0009053718, 0.0008188613, 0.0007686706, 0.0007584261, 0.0006960168, 0.0027801245, 0.0146941274", \
                        "0.0012712045, 0.0011980702, 0.0011212077, 0.0011564019, 0.0011628175, 0.0027256961, 0.0146447764", \
                        "0.0016528085, 0.0015665883, 0.0014641151, 0.0014746589, 0.0016269090, 0.0025473697, 0.0145921948");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010236600, 0.0020957800, 0.0042907500, 0.0087845600, 0.0368210000, 0.1543370000");
                    values ("0.0002897468, 0.0003054356, 0.0003676144, 0.0005555972, 0.0010240656, 0.0043655642, 0.0183269850", \
                        "0.0002896700, 0.0003053845, 0.0003598019, 0.0005554859, 0.0010236161, 0.0043652875, 0.0183256217", \
                        "0.0002895831, 0.0003053346, 0.0003594516, 0.0005548215, 0.0010235674, 0.0043661591, 0.0183297450", \
                        "0.0002826820, 0.0002974983, 0.0003582319, 0.0005470385, 0.0010185974, 0.0043652205, 0.0183225443", \
                        "0.0002244779, 0.0002383472, 0.0002682454, 0.0003574041, 0.0008259189, 0.0043073336, 0.0183198406", \
                        "0.0002906934, 0.0002311138, 0.0002265209, 0.0002922526, 0.0007028619, 0.0040300081, 0.0182732578", \
                        "0.0004364745, 0.0003893101, 0.0003586444, 0.0004006397, 0.0005883375, 0.0040032282, 0.0182143820", \
                        "0.0007875482, 0.0007488819, 0.0007487023, 0.0008003223, 0.0008366076, 0.0037656212, 0.0181739127", \
                        "0.0012931787, 0.0012420949, 0.0012922614, 0.0014275043, 0.0014914642, 0.0033341368, 0.0181054786", \
                        "0.0017973005, 0.0017442510, 0.0018217629, 0.0021255505, 0.0023184036, 0.0032681960, 0.0180580008");
                }
            }
        }
    }
