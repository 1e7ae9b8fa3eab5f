    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso1p_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:2c3361f539321ad81f7002613ed395a2cb6edb310a93c84833bd92113b86cc3e */
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0029754164;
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
            value : 0.0042979963;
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
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0393262890, 0.0527936622, 0.1016340017, 0.2951809985, 1.0880207144", \
                        "0.0486734418, 0.0619415011, 0.1107550781, 0.3046050888, 1.0969112674", \
                        "0.0720915654, 0.0855807644, 0.1344074725, 0.3286468211, 1.1211580167", \
                        "0.0873016134, 0.1014249465, 0.1502538537, 0.3447055431, 1.1374598445", \
                        "0.1017857769, 0.1176851226, 0.1667367720, 0.3613078140, 1.1542506155", \
                        "0.1084781207, 0.1280856038, 0.1788280399, 0.3727534719, 1.1660249455", \
                        "0.1046198072, 0.1268074198, 0.1797576530, 0.3732880201, 1.1666321456", \
                        "0.0920280821, 0.1172669050, 0.1739136976, 0.3671039767, 1.1603465411");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.1350484508, 0.1512138830, 0.1895223127, 0.2890956304, 0.6378624131", \
                        "0.1413108651, 0.1573577506, 0.1955797014, 0.2951453967, 0.6439105186", \
                        "0.1764289452, 0.1924389101, 0.2305503327, 0.3301300890, 0.6789052359", \
                        "0.2225441707, 0.2384917266, 0.2765362125, 0.3762017604, 0.7250979595", \
                        "0.3006161522, 0.3182435188, 0.3582193507, 0.4590936741, 0.8080725457", \
                        "0.4124542037, 0.4335248739, 0.4787474722, 0.5839124941, 0.9350914861", \
                        "0.4856630281, 0.5087558723, 0.5581357634, 0.6661647534, 1.0192001372", \
                        "0.5745541263, 0.5997871992, 0.6539987019, 0.7663770796, 1.1199191703");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0131514194, 0.0288017742, 0.0953716674, 0.3702379967, 1.4990924413", \
                        "0.0131752939, 0.0288245184, 0.0953721732, 0.3702426169, 1.4990789928", \
                        "0.0148700874, 0.0298668789, 0.0955969288, 0.3702425675, 1.4990775745", \
                        "0.0173591928, 0.0313354236, 0.0961816384, 0.3703239609, 1.4990894239", \
                        "0.0220385895, 0.0347356284, 0.0968036930, 0.3708312215, 1.4990717030", \
                        "0.0293120200, 0.0419289031, 0.0988478211, 0.3712683580, 1.4993497708", \
                        "0.0341367978, 0.0474943302, 0.1011701109, 0.3714339447, 1.4996064373", \
                        "0.0399128802, 0.0545559654, 0.1051893670, 0.3717653050, 1.4999181731");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0243210565, 0.0340694863, 0.0627486334, 0.1656836836, 0.6103990308", \
                        "0.0243217557, 0.0340701774, 0.0627508169, 0.1656833855, 0.6104091543", \
                        "0.0243213751, 0.0340842865, 0.0628082371, 0.1656738223, 0.6104038946", \
                        "0.0243976803, 0.0342132834, 0.0629361107, 0.1657277298, 0.6104178011", \
                        "0.0297511847, 0.0391615997, 0.0664482971, 0.1669294181, 0.6105024589", \
                        "0.0390583634, 0.0496427042, 0.0753852216, 0.1733923686, 0.6119256574", \
                        "0.0449328816, 0.0564188103, 0.0825488845, 0.1768097645, 0.6141592289", \
                        "0.0516275928, 0.0640844607, 0.0916144069, 0.1818670003, 0.6164703411");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0013728504, 0.0015711165, 0.0022071761, 0.0056265657, 0.0215825212", \
                        "0.0018969273, 0.0021076406, 0.0027562152, 0.0057884250, 0.0215896016", \
                        "0.0057749705, 0.0057113437, 0.0060702953, 0.0081417338, 0.0212007887", \
                        "0.0103839893, 0.0104327264, 0.0103221748, 0.0119289177, 0.0235812410", \
                        "0.0186950308, 0.0184265926, 0.0184771480, 0.0199026850, 0.0273354890", \
                        "0.0329252472, 0.0330730871, 0.0331722021, 0.0322395343, 0.0422280089", \
                        "0.0440703383, 0.0442497552, 0.0444164004, 0.0428989781, 0.0507442041", \
                        "0.0589702463, 0.0591732210, 0.0594422093, 0.0572042878, 0.0650826015");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0020268050, 0.0019432114, 0.0024473591, 0.0062971991, 0.0238320009", \
                        "0.0026128275, 0.0025572078, 0.0027889604, 0.0064899727, 0.0239131143", \
                        "0.0064604731, 0.0066656612, 0.0065105030, 0.0085004141, 0.0257801888", \
                        "0.0116100793, 0.0116813030, 0.0120602951, 0.0127493159, 0.0264822253", \
                        "0.0209492827, 0.0215035759, 0.0216261049, 0.0213647608, 0.0326997367", \
                        "0.0385188430, 0.0386999240, 0.0388914934, 0.0410981794, 0.0418808563", \
                        "0.0516062079, 0.0518356516, 0.0521127854, 0.0548226347, 0.0545143349", \
                        "0.0690886239, 0.0693656732, 0.0697749720, 0.0731799144, 0.0701635107");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0047879270, 0.0050990151, 0.0057483200, 0.0081072966, 0.0205936480", \
                        "0.0050014693, 0.0053173125, 0.0058421596, 0.0080226105, 0.0206285419", \
                        "0.0053598994, 0.0056671661, 0.0064225524, 0.0085511229, 0.0212754740", \
                        "0.0060695123, 0.0063675933, 0.0070835633, 0.0092744375, 0.0220901006", \
                        "0.0093843663, 0.0094839498, 0.0098943036, 0.0113982904, 0.0235374544", \
                        "0.0157954906, 0.0159221774, 0.0160447799, 0.0177489787, 0.0269059790", \
                        "0.0205289698, 0.0206676961, 0.0206690767, 0.0215313017, 0.0293765889", \
                        "0.0273629829, 0.0274710816, 0.0278731139, 0.0281238462, 0.0369027761");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0042748833, 0.0045808811, 0.0055618455, 0.0093345542, 0.0266539113", \
                        "0.0042313957, 0.0045276767, 0.0055833886, 0.0095539770, 0.0266747775", \
                        "0.0046512988, 0.0049436058, 0.0057677473, 0.0095616128, 0.0262232039", \
                        "0.0052224771, 0.0055050869, 0.0062706954, 0.0097381556, 0.0258955868", \
                        "0.0080390331, 0.0081183067, 0.0085294064, 0.0114109475, 0.0268861832", \
                        "0.0140386694, 0.0141024792, 0.0141639272, 0.0159016406, 0.0305476277", \
                        "0.0194898123, 0.0195400921, 0.0194441798, 0.0211034408, 0.0352261848", \
                        "0.0277215865, 0.0277234480, 0.0269071445, 0.0281060652, 0.0384005554");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0002306546, 0.0004802596, 0.0018054010, 0.0071403106, 0.0290554344", \
                        "0.0002180785, 0.0004786758, 0.0018051110, 0.0071410593, 0.0290509030", \
                        "0.0001577226, 0.0004551436, 0.0018007471, 0.0071400098, 0.0290551286", \
                        "0.0001489713, 0.0004100908, 0.0018341790, 0.0071352322, 0.0290518337", \
                        "0.0002039632, 0.0003519611, 0.0017608378, 0.0071403166, 0.0290520587", \
                        "0.0002897905, 0.0004128377, 0.0016480945, 0.0071492150, 0.0290455235", \
                        "0.0003723434, 0.0004830318, 0.0015054035, 0.0071436151, 0.0290487670", \
                        "0.0005531758, 0.0005921938, 0.0013333013, 0.0071342707, 0.0290471692");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0002740246, 0.0005829292, 0.0019848791, 0.0078276636, 0.0318292256", \
                        "0.0002723914, 0.0005812848, 0.0019842005, 0.0078279092, 0.0318279917", \
                        "0.0001744881, 0.0005494870, 0.0019721026, 0.0078268219, 0.0318303564", \
                        "0.0001324312, 0.0004971499, 0.0019353969, 0.0078140338, 0.0318297973", \
                        "0.0001800111, 0.0004025739, 0.0019439456, 0.0078201866, 0.0318258602", \
                        "0.0003839022, 0.0004107867, 0.0018397853, 0.0078362843, 0.0318122146", \
                        "0.0005452535, 0.0005632822, 0.0017682940, 0.0078277311, 0.0318168729", \
                        "0.0006880450, 0.0007613454, 0.0016524258, 0.0078122547, 0.0318167503");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0005376452, 0.0006342899, 0.0014124096, 0.0054482954, 0.0245011622", \
                        "0.0005375941, 0.0006340705, 0.0013867619, 0.0054458944, 0.0245104689", \
                        "0.0005373860, 0.0006312082, 0.0013850356, 0.0054474692, 0.0244990697", \
                        "0.0004412858, 0.0005767510, 0.0013625593, 0.0054423680, 0.0245088545", \
                        "0.0002825421, 0.0002945403, 0.0009238766, 0.0053412088, 0.0244846142", \
                        "0.0007275121, 0.0008343997, 0.0007904385, 0.0050632120, 0.0242631536", \
                        "0.0011676174, 0.0013025337, 0.0011623934, 0.0048239151, 0.0242745863", \
                        "0.0017055204, 0.0018670741, 0.0020801974, 0.0042645316, 0.0242393816");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0004703620, 0.0006463291, 0.0018572181, 0.0074754361, 0.0306212463", \
                        "0.0004702905, 0.0006458313, 0.0018986584, 0.0074712734, 0.0306347786", \
                        "0.0004701787, 0.0006437673, 0.0018973519, 0.0074705381, 0.0306203611", \
                        "0.0004421110, 0.0006050278, 0.0018793701, 0.0074664701, 0.0306359867", \
                        "0.0003500082, 0.0003387190, 0.0015581411, 0.0070885209, 0.0306157969", \
                        "0.0006220640, 0.0007439947, 0.0008140712, 0.0070905099, 0.0303680861", \
                        "0.0009535298, 0.0010744829, 0.0011483769, 0.0065919462, 0.0304127295", \
                        "0.0015525395, 0.0016866423, 0.0018878276, 0.0063940621, 0.0304043226");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0421034113, 0.0555698297, 0.1045066454, 0.2983278951, 1.0912816119", \
                        "0.0514760854, 0.0648108345, 0.1136590920, 0.3076930824, 1.1002876528", \
                        "0.0773551732, 0.0908074614, 0.1396300246, 0.3339580051, 1.1266365672", \
                        "0.0951408572, 0.1091211382, 0.1580025893, 0.3525006896, 1.1454447897", \
                        "0.1135226613, 0.1289554979, 0.1780032183, 0.3726529860, 1.1657437531", \
                        "0.1261461994, 0.1447807067, 0.1950175135, 0.3891244562, 1.1825575243", \
                        "0.1262521101, 0.1471925962, 0.1991066026, 0.3928623219, 1.1863891765", \
                        "0.1185354884, 0.1422219049, 0.1970609497, 0.3904699273, 1.1839443781");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.1445747008, 0.1608009673, 0.1993662982, 0.2993431852, 0.6484934396", \
                        "0.1528421807, 0.1689616760, 0.2074660339, 0.3074665134, 0.6566533693", \
                        "0.1849593600, 0.2010520563, 0.2394763555, 0.3395601006, 0.6888665752", \
                        "0.2240136875, 0.2400346665, 0.2783826112, 0.3785460588, 0.7280102272", \
                        "0.2885072366, 0.3058196726, 0.3460278796, 0.4476477666, 0.7972502309", \
                        "0.3875510144, 0.4069981937, 0.4511378568, 0.5575426193, 0.9089736734", \
                        "0.4549925257, 0.4759964631, 0.5230768932, 0.6327625376, 0.9858338517", \
                        "0.5384701652, 0.5613401103, 0.6122040946, 0.7262378925, 1.0805831199");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0134088109, 0.0290508200, 0.0955387566, 0.3703530690, 1.4991794388", \
                        "0.0133939552, 0.0290484474, 0.0955358767, 0.3703580654, 1.4991457386", \
                        "0.0147212573, 0.0298824437, 0.0956785688, 0.3703533134, 1.4991804547", \
                        "0.0168385093, 0.0310924501, 0.0962047363, 0.3704176297, 1.4991804590", \
                        "0.0209235058, 0.0339306601, 0.0967418290, 0.3708945030, 1.4991894741", \
                        "0.0274042345, 0.0400037342, 0.0983696260, 0.3713318204, 1.4994486042", \
                        "0.0316863157, 0.0448234060, 0.1001719460, 0.3714955276, 1.4997167748", \
                        "0.0368072167, 0.0509918607, 0.1032946537, 0.3717939699, 1.4999922203");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0243212401, 0.0340696787, 0.0627447210, 0.1656678659, 0.6104422180", \
                        "0.0243215976, 0.0340694442, 0.0627484864, 0.1656793028, 0.6103771519", \
                        "0.0243216075, 0.0340803423, 0.0627793707, 0.1656914174, 0.6104445449", \
                        "0.0244879132, 0.0342467358, 0.0629060586, 0.1657103872, 0.6104406225", \
                        "0.0280002429, 0.0379505929, 0.0662637412, 0.1670146285, 0.6105045719", \
                        "0.0337647491, 0.0444039348, 0.0733047444, 0.1730359575, 0.6116934870", \
                        "0.0381785394, 0.0493218136, 0.0785963953, 0.1770859534, 0.6132263864", \
                        "0.0436504243, 0.0555023632, 0.0855069645, 0.1824148635, 0.6151228320");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0018449170, 0.0019723388, 0.0024669417, 0.0056853540, 0.0211088619", \
                        "0.0024107813, 0.0025275313, 0.0029253408, 0.0058776960, 0.0215464146", \
                        "0.0062249940, 0.0062846948, 0.0064158328, 0.0083922323, 0.0220400366", \
                        "0.0111898401, 0.0112528152, 0.0116087436, 0.0121890698, 0.0237361826", \
                        "0.0202158068, 0.0202877743, 0.0203839928, 0.0210024470, 0.0297582398", \
                        "0.0364124982, 0.0365298329, 0.0366509017, 0.0377643082, 0.0420289545", \
                        "0.0487908422, 0.0489445256, 0.0491173317, 0.0503622857, 0.0520897014", \
                        "0.0653022778, 0.0654913788, 0.0657553580, 0.0658572152, 0.0701162470");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0022040336, 0.0022201765, 0.0026202856, 0.0062091220, 0.0241186188", \
                        "0.0027234435, 0.0028123145, 0.0031161899, 0.0063761735, 0.0236579057", \
                        "0.0067314333, 0.0067592446, 0.0067504827, 0.0083138797, 0.0241525629", \
                        "0.0121388165, 0.0121730203, 0.0118955811, 0.0131327756, 0.0256409439", \
                        "0.0219767315, 0.0220319149, 0.0219609563, 0.0220320315, 0.0297798609", \
                        "0.0396291597, 0.0397531816, 0.0397449739, 0.0386828143, 0.0435284244", \
                        "0.0531040930, 0.0532829654, 0.0533659506, 0.0518956734, 0.0564862668", \
                        "0.0710378212, 0.0712794737, 0.0715154341, 0.0709463433, 0.0706269009");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0044980685, 0.0048008796, 0.0055491656, 0.0080318325, 0.0201417098", \
                        "0.0045422041, 0.0048468273, 0.0053823276, 0.0079576871, 0.0200623834", \
                        "0.0045963931, 0.0049729835, 0.0056735387, 0.0081337045, 0.0198715217", \
                        "0.0054219430, 0.0056592892, 0.0062582506, 0.0082455644, 0.0197084065", \
                        "0.0082813796, 0.0083703188, 0.0086276071, 0.0093600987, 0.0195691724", \
                        "0.0139431313, 0.0139583769, 0.0142836188, 0.0145993322, 0.0213308979", \
                        "0.0191996468, 0.0191935844, 0.0192136844, 0.0198975921, 0.0242081778", \
                        "0.0268454051, 0.0268051152, 0.0267607370, 0.0274072999, 0.0293371935");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0044257790, 0.0047476010, 0.0056675922, 0.0093188791, 0.0272086524", \
                        "0.0043144438, 0.0046266031, 0.0057490933, 0.0092716363, 0.0271363008", \
                        "0.0048362863, 0.0050456572, 0.0059275699, 0.0092785004, 0.0271516046", \
                        "0.0055750180, 0.0058442227, 0.0066386440, 0.0099683619, 0.0272967402", \
                        "0.0089780002, 0.0091144174, 0.0095824788, 0.0127917506, 0.0289711811", \
                        "0.0163946807, 0.0165099639, 0.0164488612, 0.0185866014, 0.0334889352", \
                        "0.0216817597, 0.0217951666, 0.0220162757, 0.0229555281, 0.0376417428", \
                        "0.0292481561, 0.0293432556, 0.0294363154, 0.0298968473, 0.0444608889");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0002580787, 0.0004971111, 0.0018023328, 0.0071389470, 0.0290527278", \
                        "0.0002576792, 0.0004963341, 0.0018021130, 0.0070006239, 0.0290503499", \
                        "0.0001606733, 0.0004854147, 0.0017987224, 0.0070007075, 0.0290528085", \
                        "0.0001324481, 0.0004338498, 0.0017977144, 0.0071336469, 0.0290509753", \
                        "0.0001644816, 0.0003663620, 0.0017682611, 0.0071415103, 0.0290509903", \
                        "0.0002468618, 0.0003817665, 0.0016487883, 0.0070094527, 0.0290470347", \
                        "0.0003278720, 0.0004686376, 0.0015612004, 0.0071425387, 0.0290501678", \
                        "0.0004624782, 0.0005595012, 0.0014419450, 0.0071334522, 0.0290530410");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0002628147, 0.0005468498, 0.0019787481, 0.0078241657, 0.0318243134", \
                        "0.0002625864, 0.0005467192, 0.0019788336, 0.0079841328, 0.0318239152", \
                        "0.0001784618, 0.0005111210, 0.0019730089, 0.0079847677, 0.0318235149", \
                        "0.0001509756, 0.0004796385, 0.0019713991, 0.0078167539, 0.0318226053", \
                        "0.0001584030, 0.0003989412, 0.0019457793, 0.0078216963, 0.0318224755", \
                        "0.0003039814, 0.0003592001, 0.0018962802, 0.0079941139, 0.0318146322", \
                        "0.0004241547, 0.0004604760, 0.0018023753, 0.0078268550, 0.0318183932", \
                        "0.0005767463, 0.0007042609, 0.0016650862, 0.0078152160, 0.0318212005");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0005375677, 0.0006343043, 0.0013874430, 0.0054472516, 0.0245004515", \
                        "0.0005375237, 0.0006341252, 0.0013868418, 0.0054470520, 0.0245069863", \
                        "0.0005373357, 0.0006323374, 0.0013863117, 0.0054479683, 0.0244996631", \
                        "0.0004166210, 0.0005763422, 0.0013664345, 0.0054444180, 0.0245022830", \
                        "0.0003546002, 0.0004097359, 0.0012179378, 0.0053394589, 0.0244946189", \
                        "0.0003016838, 0.0002651877, 0.0009080773, 0.0052489221, 0.0243939929", \
                        "0.0006198213, 0.0005783354, 0.0007296367, 0.0049102032, 0.0243372739", \
                        "0.0011254743, 0.0011724955, 0.0010548444, 0.0044858792, 0.0242483536");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020535400, 0.0084340400, 0.0346392000, 0.1422660000");
                    values ("0.0004702093, 0.0006460205, 0.0018988897, 0.0074703311, 0.0306274412", \
                        "0.0004702181, 0.0006459214, 0.0018990756, 0.0074709886, 0.0306250065", \
                        "0.0004700698, 0.0006446071, 0.0018985464, 0.0074717845, 0.0306312115", \
                        "0.0004428810, 0.0005959168, 0.0018761313, 0.0074667607, 0.0306341338", \
                        "0.0003567505, 0.0004233444, 0.0015486002, 0.0072978462, 0.0306199684", \
                        "0.0003248749, 0.0003048125, 0.0013724544, 0.0069017054, 0.0304667392", \
                        "0.0004467961, 0.0004234847, 0.0011020939, 0.0067478541, 0.0304070809", \
                        "0.0008718184, 0.0008965975, 0.0009860685, 0.0064494426, 0.0302992265");
                }
            }
        }
    }
