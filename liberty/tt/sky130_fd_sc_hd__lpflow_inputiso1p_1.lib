    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso1p_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:c3d9bfe66dab8216a97f34f981801547638fe9505d9472cc9e6b5aa29bebbd9b */
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0029754172;
        cell_footprint : "sky130_fd_sc_hd__inputiso1p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0004269179;
        }
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0028792078;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0042975436;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 0.0042979995;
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
            capacitance : 0.0009706348;
            rise_capacitance : 0.0010785962;
            fall_capacitance : 0.0008626733;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0009989948;
            rise_capacitance : 0.0010593019;
            fall_capacitance : 0.0009386878;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            max_capacitance : 0.1422660000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0393262890, 0.0527936622, 0.0693757712, 0.1016340017, 0.1281998803, 0.1658240302, 0.2951809985, 1.0880207140", \
                        "0.0486720610, 0.0619403130, 0.0784273915, 0.1107550781, 0.1374024554, 0.1751115049, 0.3046050888, 1.0969112674", \
                        "0.0720756145, 0.0855663396, 0.1020788307, 0.1344081656, 0.1611031952, 0.1989130348, 0.3286468211, 1.1211580167", \
                        "0.0872648890, 0.1013989186, 0.1179224181, 0.1502540200, 0.1770408371, 0.2149368570, 0.3447055431, 1.1374598444", \
                        "0.1017400408, 0.1176445094, 0.1345477604, 0.1667342243, 0.1933876650, 0.2312274306, 0.3613078140, 1.1542506155", \
                        "0.1084657517, 0.1280757801, 0.1464425555, 0.1788256228, 0.2053059880, 0.2429637745, 0.3727532215, 1.1660249455", \
                        "0.1046145722, 0.1268034941, 0.1467895947, 0.1797566661, 0.2061713375, 0.2437046909, 0.3732882543, 1.1666321456", \
                        "0.0920268696, 0.1172650070, 0.1395759384, 0.1739127108, 0.2003774467, 0.2377806674, 0.3671067063, 1.1603465411");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.1350428070, 0.1512080861, 0.1663453396, 0.1895191078, 0.2056759585, 0.2263231076, 0.2890956305, 0.6378528723", \
                        "0.1413096982, 0.1573562909, 0.1724365232, 0.1955784504, 0.2117283176, 0.2323725567, 0.2951453967, 0.6439084773", \
                        "0.1764280719, 0.1924384101, 0.2074644984, 0.2305520477, 0.2466923834, 0.2673458355, 0.3301300959, 0.6789054989", \
                        "0.2225449651, 0.2384928286, 0.2534733118, 0.2765387245, 0.2926837613, 0.3133500624, 0.3762039592, 0.7250979595", \
                        "0.3006176310, 0.3182450860, 0.3341828227, 0.3582199434, 0.3748270910, 0.3958350204, 0.4591240963, 0.8080762108", \
                        "0.4124515088, 0.4335222729, 0.4522017122, 0.4787448845, 0.4964039776, 0.5184974664, 0.5839374794, 0.9350916408", \
                        "0.4856575546, 0.5087499418, 0.5292917471, 0.5581318000, 0.5767826606, 0.5996666011, 0.6661837503, 1.0192019626", \
                        "0.5745535156, 0.5997860416, 0.6223673100, 0.6539943494, 0.6741246731, 0.6982365474, 0.7663911514, 1.1199166074");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0131514194, 0.0288017742, 0.0506487638, 0.0953716674, 0.1328431671, 0.1861878218, 0.3702379967, 1.4990924409", \
                        "0.0131749536, 0.0288258998, 0.0506560681, 0.0953721732, 0.1328427201, 0.1861911471, 0.3702426169, 1.4990789928", \
                        "0.0148725894, 0.0298673055, 0.0512592766, 0.0955965478, 0.1329174891, 0.1861970117, 0.3702425675, 1.4990775745", \
                        "0.0173663585, 0.0313376045, 0.0520590844, 0.0961816299, 0.1334239926, 0.1866067639, 0.3703239609, 1.4990894241", \
                        "0.0220487285, 0.0347483304, 0.0539437304, 0.0968043097, 0.1338517363, 0.1870572370, 0.3708312215, 1.4990717030", \
                        "0.0293166612, 0.0419308721, 0.0588464821, 0.0988475618, 0.1349202789, 0.1875495404, 0.3712682999, 1.4993497708", \
                        "0.0341359584, 0.0474986056, 0.0634275244, 0.1011648830, 0.1362365272, 0.1881953421, 0.3714372196, 1.4996064373", \
                        "0.0399176147, 0.0545587658, 0.0700631072, 0.1051764604, 0.1387081990, 0.1894917482, 0.3717733242, 1.4999181731");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0243214480, 0.0340702897, 0.0443988303, 0.0627536014, 0.0771293561, 0.0970839110, 0.1656836836, 0.6103991756", \
                        "0.0243217101, 0.0340700531, 0.0444020961, 0.0627602255, 0.0771445355, 0.0970927980, 0.1656833855, 0.6104091270", \
                        "0.0243213738, 0.0340842940, 0.0444370664, 0.0628082375, 0.0771865950, 0.0971220605, 0.1656738235, 0.6104038909", \
                        "0.0243976666, 0.0342142711, 0.0445856122, 0.0629396259, 0.0772943076, 0.0972097175, 0.1657277879, 0.6104178014", \
                        "0.0297518883, 0.0391597139, 0.0489043153, 0.0664544276, 0.0803036096, 0.0996524145, 0.1669286471, 0.6105024113", \
                        "0.0390580884, 0.0496434800, 0.0592612522, 0.0753784947, 0.0884127214, 0.1070396440, 0.1733937450, 0.6119248272", \
                        "0.0449325972, 0.0564191403, 0.0666819580, 0.0825480494, 0.0949140701, 0.1126399823, 0.1768260097, 0.6141585004", \
                        "0.0516254645, 0.0640886861, 0.0752484707, 0.0916038362, 0.1035322681, 0.1203728497, 0.1818637282, 0.6164692300");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0018663506, 0.0018973554, 0.0020018051, 0.0023584811, 0.0028184182, 0.0035468687, 0.0063652417, 0.0226568335", \
                        "0.0024866218, 0.0026631531, 0.0026634419, 0.0029101960, 0.0031934526, 0.0038355249, 0.0064658263, 0.0227223902", \
                        "0.0068751911, 0.0069521799, 0.0074463134, 0.0073469821, 0.0073368539, 0.0074565072, 0.0087559038, 0.0250056235", \
                        "0.0123595750, 0.0124448508, 0.0124927311, 0.0130738991, 0.0134413445, 0.0129941848, 0.0133219012, 0.0260860165", \
                        "0.0222745499, 0.0223969105, 0.0224571066, 0.0224985607, 0.0225404039, 0.0240601119, 0.0235483928, 0.0312284412", \
                        "0.0407751084, 0.0401946558, 0.0403215913, 0.0403795627, 0.0403936704, 0.0404303339, 0.0432783026, 0.0458172273", \
                        "0.0545913818, 0.0548669983, 0.0550527311, 0.0551450539, 0.0540737575, 0.0540791572, 0.0553299279, 0.0580482085", \
                        "0.0730690320, 0.0734145483, 0.0736627863, 0.0738281784, 0.0738192443, 0.0737828693, 0.0723991490, 0.0752356211");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0019421269, 0.0021468854, 0.0023664654, 0.0029115144, 0.0033470420, 0.0040679991, 0.0068939280, 0.0282954739", \
                        "0.0026062574, 0.0026907372, 0.0029354782, 0.0033861435, 0.0038981205, 0.0045300234, 0.0072229325, 0.0283169425", \
                        "0.0071315416, 0.0072069083, 0.0068285743, 0.0070556498, 0.0073924365, 0.0079275885, 0.0100731158, 0.0272043521", \
                        "0.0128373569, 0.0129197351, 0.0129585942, 0.0125074094, 0.0123610633, 0.0129966573, 0.0148131251, 0.0300774217", \
                        "0.0231984415, 0.0233198195, 0.0233725587, 0.0233958489, 0.0234251560, 0.0221634556, 0.0236453421, 0.0363791888", \
                        "0.0409278402, 0.0419962483, 0.0421259819, 0.0421731448, 0.0421709732, 0.0421841170, 0.0400067729, 0.0497444046", \
                        "0.0548416220, 0.0551380092, 0.0553320004, 0.0554237001, 0.0565552615, 0.0565387114, 0.0555084813, 0.0621316427", \
                        "0.0734143378, 0.0738088609, 0.0740824162, 0.0742683049, 0.0742594656, 0.0742108976, 0.0757274343, 0.0796684521");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0045258929, 0.0048400115, 0.0051411879, 0.0056681408, 0.0060784034, 0.0063908093, 0.0082380060, 0.0236090958", \
                        "0.0045861606, 0.0049005504, 0.0052031553, 0.0056162093, 0.0060194983, 0.0064553590, 0.0084631398, 0.0241413811", \
                        "0.0047694353, 0.0050779709, 0.0053704126, 0.0058757816, 0.0062694854, 0.0066830335, 0.0083199906, 0.0239600085", \
                        "0.0052412400, 0.0054271033, 0.0056986126, 0.0062951305, 0.0066673142, 0.0070402340, 0.0087493798, 0.0237437162", \
                        "0.0072390665, 0.0073465744, 0.0076159531, 0.0078977502, 0.0082572420, 0.0084047954, 0.0100467977, 0.0227179002", \
                        "0.0119470993, 0.0122338309, 0.0122680699, 0.0123631445, 0.0124684402, 0.0126453300, 0.0134706323, 0.0237626456", \
                        "0.0160243417, 0.0159974465, 0.0159797559, 0.0159835207, 0.0160133097, 0.0160792408, 0.0171107911, 0.0261906603", \
                        "0.0228217039, 0.0226431671, 0.0229391489, 0.0228156906, 0.0227588158, 0.0222989742, 0.0218885106, 0.0283902283");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0040906835, 0.0043885581, 0.0047001622, 0.0052727297, 0.0057319726, 0.0066462247, 0.0092894497, 0.0261706313", \
                        "0.0041528720, 0.0044498438, 0.0047606703, 0.0054363515, 0.0059024016, 0.0067014158, 0.0091431165, 0.0256886184", \
                        "0.0042915977, 0.0045763792, 0.0048676799, 0.0054007093, 0.0058328882, 0.0065824088, 0.0093068243, 0.0255924884", \
                        "0.0045371356, 0.0048880463, 0.0051467209, 0.0055142634, 0.0058974911, 0.0065816464, 0.0089434981, 0.0254957826", \
                        "0.0072692711, 0.0073346363, 0.0072756743, 0.0075023174, 0.0075414906, 0.0080532723, 0.0095905477, 0.0267611862", \
                        "0.0134533670, 0.0131561606, 0.0131371336, 0.0131542095, 0.0132070618, 0.0133278494, 0.0141165547, 0.0271212017", \
                        "0.0194681650, 0.0193619182, 0.0192702243, 0.0191748525, 0.0191486525, 0.0191532409, 0.0186339659, 0.0275616572", \
                        "0.0284372285, 0.0281590975, 0.0273185493, 0.0270520827, 0.0269206553, 0.0274150928, 0.0279853355, 0.0328729389");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0002563419, 0.0005411377, 0.0009767051, 0.0018904809, 0.0026508737, 0.0037337736, 0.0074673849, 0.0303706303", \
                        "0.0002425191, 0.0005393704, 0.0009764814, 0.0018902470, 0.0026510537, 0.0037334060, 0.0074677747, 0.0303750657", \
                        "0.0001706363, 0.0004984877, 0.0009562147, 0.0018825434, 0.0026430435, 0.0037300133, 0.0074667786, 0.0303733401", \
                        "0.0001380034, 0.0004765605, 0.0009342468, 0.0018804810, 0.0026449838, 0.0037282411, 0.0074564202, 0.0303736171", \
                        "0.0002081193, 0.0003936482, 0.0008752300, 0.0018470231, 0.0026381497, 0.0037385494, 0.0074634612, 0.0303726760", \
                        "0.0003788769, 0.0004432614, 0.0007471856, 0.0017386620, 0.0025713321, 0.0037072394, 0.0074750577, 0.0303651218", \
                        "0.0005484295, 0.0005883534, 0.0007390367, 0.0016615180, 0.0024926583, 0.0036627633, 0.0074670753, 0.0303654714", \
                        "0.0007463745, 0.0007591531, 0.0007833754, 0.0015517828, 0.0023576140, 0.0035784764, 0.0074514887, 0.0303661235");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0002918119, 0.0006402313, 0.0012208031, 0.0023667941, 0.0033193869, 0.0046748381, 0.0093490691, 0.0380270583", \
                        "0.0002900725, 0.0006384989, 0.0012205185, 0.0023670294, 0.0033196549, 0.0046747455, 0.0093505881, 0.0380276834", \
                        "0.0001825817, 0.0006230311, 0.0011995197, 0.0023570977, 0.0033102872, 0.0046724691, 0.0093493733, 0.0380287472", \
                        "0.0001460618, 0.0005263056, 0.0011713358, 0.0023544707, 0.0033121192, 0.0046680517, 0.0093370428, 0.0380295029", \
                        "0.0001900898, 0.0004333601, 0.0010516653, 0.0023153141, 0.0033051848, 0.0046820566, 0.0093438799, 0.0380261297", \
                        "0.0003941484, 0.0004589817, 0.0008709230, 0.0021845103, 0.0032265629, 0.0046455519, 0.0093600840, 0.0380133167", \
                        "0.0005463584, 0.0005764918, 0.0007992759, 0.0020026576, 0.0031337206, 0.0045958434, 0.0093528837, 0.0380155453", \
                        "0.0008174459, 0.0007838996, 0.0009191249, 0.0017775663, 0.0029670495, 0.0044968885, 0.0093367309, 0.0380201642");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0005314444, 0.0006524383, 0.0009264891, 0.0015730563, 0.0022393515, 0.0032361046, 0.0068638733, 0.0297290649", \
                        "0.0005314290, 0.0006523921, 0.0009260596, 0.0015725988, 0.0022387729, 0.0032360738, 0.0068638845, 0.0297250543", \
                        "0.0005313073, 0.0006498976, 0.0009238929, 0.0015717140, 0.0022379857, 0.0032361999, 0.0068636222, 0.0297317008", \
                        "0.0004750238, 0.0006052505, 0.0008416617, 0.0015567368, 0.0022277740, 0.0032278152, 0.0068580355, 0.0297241098", \
                        "0.0003237596, 0.0003189089, 0.0004290216, 0.0012463784, 0.0020009524, 0.0030400803, 0.0065995771, 0.0297082214", \
                        "0.0007121647, 0.0007808981, 0.0007573722, 0.0009064370, 0.0014436398, 0.0025299776, 0.0064689214, 0.0295934060", \
                        "0.0011624076, 0.0012670615, 0.0012745842, 0.0013192606, 0.0015044504, 0.0022985491, 0.0061709946, 0.0296399115", \
                        "0.0018665147, 0.0019375489, 0.0019855424, 0.0021457017, 0.0022037147, 0.0025271990, 0.0058371637, 0.0290607160");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0004442395, 0.0005888675, 0.0009523655, 0.0018731967, 0.0025374268, 0.0034884438, 0.0070230328, 0.0302240263", \
                        "0.0004442547, 0.0005887958, 0.0009521422, 0.0018736209, 0.0025373287, 0.0034887249, 0.0070235831, 0.0302237643", \
                        "0.0004442420, 0.0005868534, 0.0009513607, 0.0018720267, 0.0025358910, 0.0034880273, 0.0070236166, 0.0302241165", \
                        "0.0004087195, 0.0005586910, 0.0009904977, 0.0018600850, 0.0025274783, 0.0034805342, 0.0070185372, 0.0302246198", \
                        "0.0002610083, 0.0002770176, 0.0006487701, 0.0015849215, 0.0022643299, 0.0032524358, 0.0070137866, 0.0302067298", \
                        "0.0005838526, 0.0007116971, 0.0007235050, 0.0009317335, 0.0018209469, 0.0030143070, 0.0069009631, 0.0300465238", \
                        "0.0009400339, 0.0010587063, 0.0012111109, 0.0010501872, 0.0014501430, 0.0025570652, 0.0066012846, 0.0300979830", \
                        "0.0014708707, 0.0016699643, 0.0019099577, 0.0018137779, 0.0017480698, 0.0022983353, 0.0062163517, 0.0307119165");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0421034113, 0.0555698297, 0.0721644647, 0.1045066454, 0.1311380595, 0.1688347636, 0.2983278951, 1.0912816119", \
                        "0.0514797390, 0.0648137443, 0.0813131005, 0.1136590920, 0.1403323402, 0.1780796679, 0.3076930824, 1.1002876529", \
                        "0.0773675048, 0.0908277078, 0.1073351399, 0.1396298864, 0.1663378253, 0.2041643613, 0.3339580051, 1.1266365672", \
                        "0.0951800100, 0.1091626884, 0.1256680318, 0.1580048296, 0.1847962580, 0.2226704024, 0.3525006896, 1.1454447897", \
                        "0.1136093077, 0.1290364925, 0.1458210055, 0.1780203243, 0.2046941053, 0.2425542170, 0.3726529860, 1.1657437531", \
                        "0.1261892808, 0.1448156474, 0.1627307633, 0.1950318477, 0.2215546597, 0.2592589183, 0.3891248699, 1.1825575243", \
                        "0.1262750230, 0.1472129780, 0.1664233935, 0.1991168333, 0.2255691425, 0.2631684199, 0.3928619187, 1.1863891765", \
                        "0.1185467884, 0.1422325462, 0.1634094723, 0.1970659981, 0.2235122387, 0.2609901287, 0.3904698050, 1.1839443781");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.1445713089, 0.1607963307, 0.1760170584, 0.1993606350, 0.2156184241, 0.2363662562, 0.2993431909, 0.6485003847", \
                        "0.1528391753, 0.1689589300, 0.1841326834, 0.2074644706, 0.2237201322, 0.2444729790, 0.3074665151, 0.6566525844", \
                        "0.1849435982, 0.2010350345, 0.2161731640, 0.2394660278, 0.2557296086, 0.2765077210, 0.3395602853, 0.6888666439", \
                        "0.2240067689, 0.2400281685, 0.2551187375, 0.2783924528, 0.2946573710, 0.3154438510, 0.3785608441, 0.7280102275", \
                        "0.2885196922, 0.3058365165, 0.3218300157, 0.3460488070, 0.3628661222, 0.3840865199, 0.4476709950, 0.7972502314", \
                        "0.3875587821, 0.4070100513, 0.4247708653, 0.4511589294, 0.4690849521, 0.4915068177, 0.5575201840, 0.9089741274", \
                        "0.4550040810, 0.4760091250, 0.4950864747, 0.5231007600, 0.5418977259, 0.5652196910, 0.6327710322, 0.9858340482", \
                        "0.5384901023, 0.5613593743, 0.5820944089, 0.6122250060, 0.6321749947, 0.6566371704, 0.7262519803, 1.0805834298");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0134088109, 0.0290508200, 0.0508530396, 0.0955387566, 0.1329879393, 0.1863244002, 0.3703530690, 1.4991794388", \
                        "0.0133940955, 0.0290484962, 0.0508552645, 0.0955358767, 0.1329889035, 0.1863256957, 0.3703580654, 1.4991457381", \
                        "0.0147185227, 0.0298834035, 0.0512901940, 0.0956785452, 0.1330218132, 0.1863275417, 0.3703533134, 1.4991804547", \
                        "0.0168346518, 0.0310907792, 0.0520020976, 0.0962047948, 0.1334767395, 0.1866747714, 0.3704176297, 1.4991804590", \
                        "0.0209129791, 0.0339210148, 0.0535499022, 0.0967416140, 0.1338773358, 0.1871151182, 0.3708945030, 1.4991894741", \
                        "0.0273936565, 0.0399981865, 0.0575234931, 0.0983683164, 0.1347365249, 0.1875308769, 0.3713313319, 1.4994486042", \
                        "0.0316867481, 0.0448175836, 0.0612851442, 0.1001763567, 0.1357520885, 0.1880429086, 0.3714905241, 1.4997167748", \
                        "0.0368058577, 0.0509922093, 0.0667891221, 0.1032929072, 0.1376219797, 0.1890164096, 0.3717901731, 1.4999922203");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0243208877, 0.0340710148, 0.0443955595, 0.0627397445, 0.0771239644, 0.0970838411, 0.1656678663, 0.6104421946", \
                        "0.0243215023, 0.0340703908, 0.0443948527, 0.0627473214, 0.0771339836, 0.0970864120, 0.1656793030, 0.6103771667", \
                        "0.0243216033, 0.0340804290, 0.0444266359, 0.0627795932, 0.0771675036, 0.0971006495, 0.1656842332, 0.6104445448", \
                        "0.0244880245, 0.0342469128, 0.0445880576, 0.0629061998, 0.0772690511, 0.0971860970, 0.1657106068, 0.6104406225", \
                        "0.0279997121, 0.0379518290, 0.0482433763, 0.0662613618, 0.0802369069, 0.0996604880, 0.1670102796, 0.6105045719", \
                        "0.0337629013, 0.0444032520, 0.0550705174, 0.0733029434, 0.0873199296, 0.1066317914, 0.1730516091, 0.6116881065", \
                        "0.0381789947, 0.0493211313, 0.0602682679, 0.0785949308, 0.0925335646, 0.1116364077, 0.1770664243, 0.6132269181", \
                        "0.0436487719, 0.0555006390, 0.0669530437, 0.0854983315, 0.0993616391, 0.1182099337, 0.1824335156, 0.6151218771");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0022253587, 0.0023842141, 0.0024433377, 0.0028477801, 0.0031441994, 0.0036368787, 0.0057353106, 0.0217802786", \
                        "0.0029135946, 0.0031196870, 0.0031945765, 0.0034313411, 0.0037314444, 0.0041512647, 0.0061152002, 0.0214710438", \
                        "0.0076742880, 0.0077601195, 0.0079737151, 0.0079506361, 0.0079729365, 0.0081100864, 0.0094514838, 0.0219655263", \
                        "0.0137640495, 0.0138513788, 0.0139197698, 0.0143282395, 0.0144540836, 0.0143326118, 0.0147291910, 0.0248804861", \
                        "0.0247606914, 0.0248633288, 0.0249411045, 0.0250432903, 0.0256357588, 0.0257946142, 0.0259525128, 0.0324708354", \
                        "0.0443833554, 0.0445514014, 0.0446691478, 0.0447742910, 0.0448415575, 0.0449521227, 0.0463568872, 0.0493758547", \
                        "0.0593111217, 0.0595268912, 0.0596892782, 0.0598111452, 0.0598636375, 0.0599477980, 0.0615631617, 0.0628232991", \
                        "0.0791422857, 0.0794062289, 0.0796291949, 0.0797996438, 0.0798395762, 0.0798885288, 0.0802071176, 0.0843451748");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0026825574, 0.0027633434, 0.0030888893, 0.0035393196, 0.0041668028, 0.0051566923, 0.0088068131, 0.0302077277", \
                        "0.0032881424, 0.0033850773, 0.0036273308, 0.0041498385, 0.0046128558, 0.0055079509, 0.0089145368, 0.0312527011", \
                        "0.0078462863, 0.0079404881, 0.0078277928, 0.0081885430, 0.0086241514, 0.0092922108, 0.0115432324, 0.0338269306", \
                        "0.0140803753, 0.0141727127, 0.0142446390, 0.0141013368, 0.0142406575, 0.0147731989, 0.0169733197, 0.0360261436", \
                        "0.0254235714, 0.0255285120, 0.0256076101, 0.0257125737, 0.0252919434, 0.0254672498, 0.0268631465, 0.0424278835", \
                        "0.0458563750, 0.0460238961, 0.0461420011, 0.0462478141, 0.0463128485, 0.0464226025, 0.0460395411, 0.0581307727", \
                        "0.0614986508, 0.0617221608, 0.0618849878, 0.0620125015, 0.0620647724, 0.0621453337, 0.0613164991, 0.0725675190", \
                        "0.0823637014, 0.0826586119, 0.0828873468, 0.0830717232, 0.0831180698, 0.0831681751, 0.0834820323, 0.0888809907");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0045493145, 0.0048684453, 0.0051730881, 0.0057022589, 0.0059892323, 0.0065500033, 0.0084170370, 0.0240634675", \
                        "0.0045740700, 0.0048878683, 0.0051891597, 0.0057156244, 0.0060010061, 0.0065630688, 0.0081267433, 0.0240802806", \
                        "0.0049745425, 0.0052689599, 0.0056606206, 0.0060407647, 0.0064223650, 0.0068271355, 0.0089035980, 0.0243327089", \
                        "0.0060812700, 0.0063466206, 0.0066071301, 0.0070720669, 0.0074383852, 0.0081216156, 0.0098593054, 0.0247783329", \
                        "0.0092255261, 0.0093732365, 0.0096999605, 0.0099932798, 0.0102417264, 0.0108093545, 0.0121719257, 0.0262564451", \
                        "0.0160350805, 0.0161355623, 0.0162059396, 0.0163749196, 0.0165414450, 0.0171411011, 0.0186694461, 0.0310429787", \
                        "0.0226721780, 0.0222801552, 0.0222887680, 0.0223608898, 0.0224608144, 0.0222202583, 0.0230732402, 0.0346839324", \
                        "0.0329488809, 0.0329214769, 0.0328415571, 0.0327707302, 0.0327812525, 0.0328605205, 0.0321416691, 0.0417046554");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0041180423, 0.0044212005, 0.0047383910, 0.0053171583, 0.0058931964, 0.0065574501, 0.0091325644, 0.0256500343", \
                        "0.0041843254, 0.0044842763, 0.0047987869, 0.0053738791, 0.0059476220, 0.0066073569, 0.0095753871, 0.0256564826", \
                        "0.0049989777, 0.0052997888, 0.0055024433, 0.0061893266, 0.0066426447, 0.0074393531, 0.0095998803, 0.0258880417", \
                        "0.0059702651, 0.0062392437, 0.0065249364, 0.0070398536, 0.0074449447, 0.0078619711, 0.0101267719, 0.0262577576", \
                        "0.0095047012, 0.0096554770, 0.0096243046, 0.0099646371, 0.0102297847, 0.0104165499, 0.0123461389, 0.0274766614", \
                        "0.0158908206, 0.0160232316, 0.0161418122, 0.0163936862, 0.0166148702, 0.0166067678, 0.0175949919, 0.0303763844", \
                        "0.0206204261, 0.0211798340, 0.0212757661, 0.0214806575, 0.0216689353, 0.0224316241, 0.0236521520, 0.0345926301", \
                        "0.0276567832, 0.0277365627, 0.0277622130, 0.0278539440, 0.0279691141, 0.0281777984, 0.0303465031, 0.0406044970");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0002746613, 0.0004945645, 0.0009380198, 0.0018876318, 0.0026492423, 0.0037311616, 0.0074652499, 0.0303715510", \
                        "0.0002731940, 0.0004946741, 0.0009383507, 0.0018872802, 0.0026484628, 0.0037313063, 0.0074659164, 0.0303692569", \
                        "0.0001675623, 0.0004693128, 0.0009589312, 0.0018827866, 0.0026464028, 0.0037309231, 0.0074657916, 0.0303706855", \
                        "0.0001547069, 0.0004278189, 0.0009045139, 0.0018807512, 0.0026465195, 0.0037302115, 0.0074621062, 0.0303704051", \
                        "0.0002067948, 0.0003681842, 0.0008268043, 0.0018527435, 0.0026395601, 0.0037358915, 0.0074643281, 0.0303712741", \
                        "0.0003491196, 0.0004309213, 0.0006934677, 0.0017331367, 0.0025893825, 0.0037146983, 0.0074756551, 0.0303638292", \
                        "0.0004337119, 0.0005667685, 0.0006866427, 0.0015902928, 0.0025300741, 0.0036862411, 0.0074714644, 0.0303679771", \
                        "0.0005960343, 0.0007396909, 0.0008223430, 0.0014541953, 0.0023416877, 0.0036292175, 0.0074677194, 0.0303683188");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0003754609, 0.0007615347, 0.0013011904, 0.0023825654, 0.0033345677, 0.0046890224, 0.0093649940, 0.0380416358", \
                        "0.0003750632, 0.0007614158, 0.0013022054, 0.0023821211, 0.0033344317, 0.0046893537, 0.0093642072, 0.0380405212", \
                        "0.0002440200, 0.0006883817, 0.0012055559, 0.0023571235, 0.0033212474, 0.0046874397, 0.0093650753, 0.0380413152", \
                        "0.0001841301, 0.0006662351, 0.0012582131, 0.0023568205, 0.0033121076, 0.0046680081, 0.0093468194, 0.0380396958", \
                        "0.0001761654, 0.0005720005, 0.0012180119, 0.0023464258, 0.0033237458, 0.0046892921, 0.0093441781, 0.0380397754", \
                        "0.0003027446, 0.0004759911, 0.0011346727, 0.0023120525, 0.0032723075, 0.0046679619, 0.0093711888, 0.0380130616", \
                        "0.0004630988, 0.0005416875, 0.0010380406, 0.0023320514, 0.0032114804, 0.0046331017, 0.0093588790, 0.0380186870", \
                        "0.0006575680, 0.0007243562, 0.0009688275, 0.0022603926, 0.0032511942, 0.0045651546, 0.0093384061, 0.0380208238");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0005313286, 0.0006526545, 0.0009270261, 0.0015730215, 0.0022391218, 0.0032354588, 0.0068636278, 0.0297243334", \
                        "0.0005313783, 0.0006526152, 0.0009272265, 0.0015734963, 0.0022398067, 0.0032351644, 0.0068634615, 0.0297290540", \
                        "0.0005312087, 0.0006505537, 0.0009246383, 0.0015725202, 0.0022394793, 0.0032365943, 0.0068637974, 0.0297249293", \
                        "0.0004035253, 0.0005804019, 0.0008582998, 0.0015462386, 0.0022189086, 0.0032203042, 0.0068550301, 0.0297277050", \
                        "0.0003162898, 0.0003638067, 0.0005827904, 0.0013236238, 0.0020660003, 0.0030196876, 0.0066626619, 0.0297127311", \
                        "0.0004498604, 0.0004295151, 0.0004345751, 0.0010195076, 0.0017337311, 0.0027070362, 0.0064148313, 0.0295318508", \
                        "0.0009591783, 0.0009279752, 0.0009527234, 0.0009506221, 0.0014670640, 0.0024204209, 0.0058852602, 0.0294571612", \
                        "0.0016207894, 0.0016135371, 0.0016076005, 0.0016337535, 0.0016524863, 0.0022701529, 0.0057676625, 0.0293591541");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0041616900, 0.0084340400, 0.0120065000, 0.0170923000, 0.0346392000, 0.1422660000");
                    values ("0.0004442637, 0.0005889676, 0.0009530027, 0.0018730594, 0.0025371946, 0.0034879148, 0.0070233964, 0.0302205686", \
                        "0.0004442543, 0.0005889934, 0.0009529974, 0.0018739552, 0.0025374360, 0.0034880682, 0.0070226909, 0.0302249058", \
                        "0.0004441557, 0.0005875591, 0.0009511594, 0.0018727907, 0.0025360351, 0.0034882342, 0.0070223283, 0.0302209210", \
                        "0.0004100564, 0.0005396590, 0.0009349374, 0.0018511709, 0.0025196905, 0.0034755477, 0.0070160785, 0.0302216709", \
                        "0.0003629284, 0.0003832127, 0.0007032527, 0.0015044392, 0.0021163277, 0.0031602546, 0.0068508894, 0.0302131356", \
                        "0.0003752298, 0.0003224950, 0.0005182282, 0.0013683659, 0.0019818505, 0.0030045123, 0.0066389849, 0.0300486060", \
                        "0.0004975730, 0.0004682805, 0.0004380317, 0.0012180516, 0.0018950001, 0.0028271738, 0.0066380376, 0.0299930522", \
                        "0.0009229026, 0.0009809433, 0.0009840289, 0.0011223430, 0.0016957037, 0.0025790483, 0.0060367855, 0.0299005730");
                }
            }
        }
    }
