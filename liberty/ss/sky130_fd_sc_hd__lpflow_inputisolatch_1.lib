    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputisolatch_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:43eaa94cf58dd52a7bdb818201797b09c0a5b8de57df18b38da90a09c232d13c */
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000000;
        cell_leakage_power : 0.0079614500;
        cell_footprint : "sky130_fd_sc_hd__inputisolatch";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "D&SLEEP_B&Q";
            value : 0.0119654203;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            value : 0.0041116180;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            value : 0.0038843498;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            value : 0.0115972676;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            value : 0.0045776258;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            value : 0.0116324186;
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
            capacitance : 0.0011509834;
            rise_capacitance : 0.0011898023;
            fall_capacitance : 0.0011121644;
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
                    values ("0.0380429288, 0.1946667410, 0.3968408056", \
                        "-0.1617607875, -0.0139709597, 0.1824919422", \
                        "-0.3837118575, -0.2530578326, -0.0648417850");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.2757460452, 0.4539071031, 0.7445595614", \
                        "0.1614792463, 0.3282665792, 0.6111822795", \
                        "0.1582926167, 0.2750273267, 0.5008273420");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0152567996, -0.1696574722, -0.3550680893", \
                        "0.1802647890, 0.0376141222, -0.1423838231", \
                        "0.4062831432, 0.2757197281, 0.1043106976");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.2231345663, -0.4006465499, -0.6720490103", \
                        "-0.1097775578, -0.2817124098, -0.5461628881", \
                        "-0.0350070210, -0.1826823849, -0.4233183486");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1041620000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.1679109595, 0.1946501094, 0.2651246231, 0.4764492501, 1.2570091118", \
                        "0.1769743517, 0.2037175942, 0.2742128293, 0.4855487083, 1.2661038572", \
                        "0.2051101776, 0.2318419522, 0.3023173947, 0.5136530906, 1.2942413687", \
                        "0.2995274819, 0.3274836907, 0.3989601484, 0.6104561233, 1.3913548822", \
                        "0.3894226973, 0.4200433973, 0.4952059062, 0.7084432366, 1.4895247305", \
                        "0.5154004293, 0.5511243214, 0.6328695044, 0.8488055377, 1.6305492994");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.3378826985, 0.3714622323, 0.4416008447, 0.5817177376, 0.9732993772", \
                        "0.3488585258, 0.3824308423, 0.4525710731, 0.5926890597, 0.9843017631", \
                        "0.3823375977, 0.4159063001, 0.4860639577, 0.6263093893, 1.0181595777", \
                        "0.4888879136, 0.5223585691, 0.5923306963, 0.7324900142, 1.1245610353", \
                        "0.6122035814, 0.6469814478, 0.7182222623, 0.8589348143, 1.2511718763", \
                        "0.8023175191, 0.8414163680, 0.9200164254, 1.0680982937, 1.4645627467");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0348699088, 0.0577080182, 0.1290470832, 0.4058763913, 1.5001593055", \
                        "0.0348686895, 0.0577028022, 0.1290456992, 0.4058751894, 1.5001876388", \
                        "0.0348687827, 0.0577117200, 0.1290737341, 0.4058880065, 1.5001708739", \
                        "0.0375802686, 0.0603084289, 0.1304612432, 0.4060360245, 1.5001914231", \
                        "0.0427083945, 0.0660400364, 0.1353382986, 0.4074658352, 1.5002501941", \
                        "0.0527919188, 0.0768778523, 0.1439408036, 0.4100483308, 1.5009371445");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0524634780, 0.0731423271, 0.1115759161, 0.2275749476, 0.6988005810", \
                        "0.0524677437, 0.0731454054, 0.1115941692, 0.2275681920, 0.6988190433", \
                        "0.0524788345, 0.0731501495, 0.1116033081, 0.2275728381, 0.6988267241", \
                        "0.0525210425, 0.0732044372, 0.1117455511, 0.2276126424, 0.6988162187", \
                        "0.0563039859, 0.0769465315, 0.1141519629, 0.2284818872, 0.6989826569", \
                        "0.0657518335, 0.0882589223, 0.1261097068, 0.2380040917, 0.7021464248");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0066519109, 0.0072534890, 0.0086577148, 0.0126729174, 0.0346726534", \
                        "0.0078918161, 0.0086952339, 0.0097591949, 0.0133321859, 0.0349272261", \
                        "0.0119065799, 0.0124996584, 0.0139280174, 0.0170211581, 0.0355107790", \
                        "0.0288591949, 0.0290243582, 0.0293505421, 0.0312822753, 0.0449711783", \
                        "0.0520260002, 0.0522026665, 0.0525040070, 0.0531081674, 0.0634310269", \
                        "0.0942518515, 0.0945009052, 0.0948780499, 0.0934834070, 0.1013971025");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0074658348, 0.0080967030, 0.0091252620, 0.0123654616, 0.0303870170", \
                        "0.0079591178, 0.0084024540, 0.0097263751, 0.0129762583, 0.0305862643", \
                        "0.0114485761, 0.0120353144, 0.0128903691, 0.0152709291, 0.0323250956", \
                        "0.0288051744, 0.0289681279, 0.0294442718, 0.0301594359, 0.0404090626", \
                        "0.0521385147, 0.0523104956, 0.0526640213, 0.0533255076, 0.0579969571", \
                        "0.0949199439, 0.0951392002, 0.0955541365, 0.0981777162, 0.0979552071");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0152476201, 0.0171417543, 0.0180193988, 0.0227215991, 0.0422707093", \
                        "0.0151942172, 0.0170868144, 0.0179625751, 0.0226579532, 0.0421953215", \
                        "0.0150748385, 0.0172704064, 0.0181581619, 0.0229395839, 0.0419514863", \
                        "0.0159281202, 0.0171951323, 0.0183867493, 0.0221683318, 0.0419867615", \
                        "0.0199429268, 0.0207870715, 0.0214734990, 0.0237109414, 0.0427997257", \
                        "0.0296338581, 0.0306435806, 0.0303302031, 0.0314495128, 0.0453954520");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0196401623, 0.0209485273, 0.0216494540, 0.0253826900, 0.0470841280", \
                        "0.0195669574, 0.0208769743, 0.0215756944, 0.0253099040, 0.0470251048", \
                        "0.0194886744, 0.0203428086, 0.0210306956, 0.0247315071, 0.0469647861", \
                        "0.0180149710, 0.0201152053, 0.0203684553, 0.0250229533, 0.0458164873", \
                        "0.0187465089, 0.0204046970, 0.0201406180, 0.0251050136, 0.0452308056", \
                        "0.0251846189, 0.0262946845, 0.0259830094, 0.0294371012, 0.0491620692");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0010403253, 0.0015759480, 0.0029699958, 0.0108400417, 0.0410668962", \
                        "0.0010406320, 0.0015768707, 0.0029697509, 0.0108399112, 0.0410755279", \
                        "0.0010388834, 0.0015742086, 0.0029674008, 0.0108399158, 0.0410734994", \
                        "0.0006054548, 0.0011316843, 0.0026866765, 0.0108242474, 0.0410718981", \
                        "0.0005879871, 0.0011335299, 0.0025404597, 0.0107432947, 0.0410690459", \
                        "0.0006329996, 0.0010473115, 0.0022774340, 0.0106162976, 0.0410495014");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0010893811, 0.0014703701, 0.0026167173, 0.0098960488, 0.0375154518", \
                        "0.0010900707, 0.0014708816, 0.0026167807, 0.0098960761, 0.0375191865", \
                        "0.0010882332, 0.0014683598, 0.0026139916, 0.0098967165, 0.0375174530", \
                        "0.0006672099, 0.0010328669, 0.0024692889, 0.0098853805, 0.0375172788", \
                        "0.0005889409, 0.0009677764, 0.0023430925, 0.0098248497, 0.0375140602", \
                        "0.0005276919, 0.0008757397, 0.0021147035, 0.0097116336, 0.0375025000");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0024296861, 0.0030997468, 0.0018639275, 0.0089741154, 0.0396061871", \
                        "0.0024295421, 0.0030989546, 0.0018334941, 0.0089762220, 0.0396018368", \
                        "0.0024286785, 0.0030964991, 0.0018324279, 0.0089741810, 0.0396014497", \
                        "0.0024237869, 0.0030135860, 0.0018264967, 0.0089681406, 0.0396013968", \
                        "0.0021964372, 0.0026554106, 0.0015732580, 0.0087443845, 0.0395651478", \
                        "0.0023615860, 0.0028560008, 0.0019227735, 0.0081439711, 0.0391667276");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0033698266, 0.0024216969, 0.0026075978, 0.0102978015, 0.0424634098", \
                        "0.0033689133, 0.0024211159, 0.0026726759, 0.0102954066, 0.0424623556", \
                        "0.0033657181, 0.0024190751, 0.0026720547, 0.0102972690, 0.0424610421", \
                        "0.0033541516, 0.0024511037, 0.0026588679, 0.0102930711, 0.0424617551", \
                        "0.0029268846, 0.0018608320, 0.0020708560, 0.0100717978, 0.0424255897", \
                        "0.0033087833, 0.0017324000, 0.0018243500, 0.0091083766, 0.0420088270");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.2403813089, 0.2669509688, 0.3370773334, 0.5482471664, 1.3288759817", \
                        "0.2505515346, 0.2771169505, 0.3472365071, 0.5584640654, 1.3396881085", \
                        "0.2848278211, 0.3116654543, 0.3820707595, 0.5933746068, 1.3743853648", \
                        "0.3601631932, 0.3868917142, 0.4573578326, 0.6687567210, 1.4497518474", \
                        "0.4173769166, 0.4441168207, 0.5145909349, 0.7259123289, 1.5068026900", \
                        "0.4866719342, 0.5134056860, 0.5838454225, 0.7951550309, 1.5758734892");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.3415128571, 0.3750274544, 0.4449064056, 0.5836834951, 0.9750174594", \
                        "0.3515741994, 0.3850797721, 0.4549599978, 0.5940529104, 0.9851644147", \
                        "0.3850867902, 0.4185621622, 0.4884238269, 0.6278987220, 1.0187341986", \
                        "0.4620620304, 0.4955146572, 0.5653397634, 0.7049078611, 1.0959390445", \
                        "0.5223499771, 0.5558827048, 0.6257840229, 0.7653973787, 1.1563931734", \
                        "0.5999384747, 0.6334713308, 0.7033224151, 0.8429094926, 1.2339246865");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0348720735, 0.0576602302, 0.1290916461, 0.4058971563, 1.5001672277", \
                        "0.0348806371, 0.0576554932, 0.1290884297, 0.4058899564, 1.5001811576", \
                        "0.0348761071, 0.0576598640, 0.1290884382, 0.4058898948, 1.5001768355", \
                        "0.0348738569, 0.0576445168, 0.1291065424, 0.4058882613, 1.5001563830", \
                        "0.0348753879, 0.0576455935, 0.1290964032, 0.4058900611, 1.5001884435", \
                        "0.0348868481, 0.0576444997, 0.1290867088, 0.4058781650, 1.5001650938");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0528252765, 0.0732434882, 0.1116168098, 0.2275942399, 0.6988178914", \
                        "0.0528254536, 0.0732416367, 0.1116050472, 0.2275493527, 0.6988035045", \
                        "0.0528248017, 0.0732413884, 0.1116186702, 0.2275909105, 0.6988163068", \
                        "0.0528282626, 0.0732487561, 0.1116358644, 0.2275852015, 0.6987960313", \
                        "0.0529850016, 0.0734199136, 0.1117956791, 0.2277014299, 0.6988253136", \
                        "0.0530051365, 0.0734364044, 0.1118272916, 0.2277550028, 0.6988358440");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0066349504, 0.0070280565, 0.0077534257, 0.0120498108, 0.0335634472", \
                        "0.0066148941, 0.0071082282, 0.0078126504, 0.0123677792, 0.0335666578", \
                        "0.0088768431, 0.0089552658, 0.0097223801, 0.0130097883, 0.0344262498", \
                        "0.0243540504, 0.0243181782, 0.0248240725, 0.0254971231, 0.0392241322", \
                        "0.0432943260, 0.0423975606, 0.0414794020, 0.0413740083, 0.0550552843", \
                        "0.0760035052, 0.0759008429, 0.0742489121, 0.0724440616, 0.0777060791");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0073901402, 0.0079376434, 0.0096098278, 0.0123325643, 0.0309672736", \
                        "0.0079857903, 0.0083769494, 0.0097135091, 0.0121808246, 0.0309690308", \
                        "0.0092566905, 0.0099234484, 0.0107193655, 0.0134306313, 0.0305982338", \
                        "0.0226820147, 0.0227917209, 0.0226827295, 0.0242326664, 0.0368415440", \
                        "0.0407744105, 0.0416422729, 0.0426519057, 0.0436557281, 0.0472236246", \
                        "0.0752395767, 0.0752219712, 0.0768509212, 0.0791701977, 0.0817964637");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0155945068, 0.0174334661, 0.0182910574, 0.0221877795, 0.0423365876", \
                        "0.0156916983, 0.0175240997, 0.0183723215, 0.0226914656, 0.0424134405", \
                        "0.0175739680, 0.0180358772, 0.0203194537, 0.0233970847, 0.0438818460", \
                        "0.0283308762, 0.0293458295, 0.0298642429, 0.0332175820, 0.0514633113", \
                        "0.0453482290, 0.0458866037, 0.0442804108, 0.0474009088, 0.0666698626", \
                        "0.0790506017, 0.0792613137, 0.0792448993, 0.0805645563, 0.0894670149");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0184108018, 0.0196203769, 0.0201702310, 0.0251080411, 0.0466595786", \
                        "0.0185054445, 0.0196980183, 0.0202298559, 0.0245579397, 0.0467274077", \
                        "0.0177486288, 0.0204785751, 0.0192385017, 0.0247119391, 0.0458997679", \
                        "0.0267048313, 0.0275053431, 0.0274314160, 0.0304448856, 0.0490766915", \
                        "0.0432673773, 0.0437876460, 0.0453451082, 0.0464335375, 0.0574618020", \
                        "0.0749739639, 0.0752710222, 0.0749562104, 0.0762769686, 0.0884272618");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0010396216, 0.0015728616, 0.0029769225, 0.0108401941, 0.0410742359", \
                        "0.0010401030, 0.0015721472, 0.0029770261, 0.0108393056, 0.0410711590", \
                        "0.0010400329, 0.0015732431, 0.0029761378, 0.0108402038, 0.0410726219", \
                        "0.0010401961, 0.0015727954, 0.0029775455, 0.0108385754, 0.0410767118", \
                        "0.0010388989, 0.0015712714, 0.0029780228, 0.0108383410, 0.0410782269", \
                        "0.0010354247, 0.0015701911, 0.0029781018, 0.0108397535, 0.0410755961");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0010886256, 0.0014675389, 0.0026193340, 0.0098960055, 0.0375207065", \
                        "0.0010894134, 0.0014664553, 0.0026193172, 0.0098956822, 0.0375142460", \
                        "0.0010889416, 0.0014677017, 0.0026205189, 0.0098956316, 0.0375153620", \
                        "0.0010899671, 0.0014674514, 0.0026209564, 0.0098959500, 0.0375214177", \
                        "0.0010886628, 0.0014670508, 0.0026210859, 0.0098954271, 0.0375209461", \
                        "0.0010846877, 0.0014639936, 0.0026212052, 0.0098958829, 0.0375191890");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0024118850, 0.0029927476, 0.0018612076, 0.0089617028, 0.0396092862", \
                        "0.0024118714, 0.0029925649, 0.0018312694, 0.0089627307, 0.0396007653", \
                        "0.0024117776, 0.0029928419, 0.0018614687, 0.0089604474, 0.0396018997", \
                        "0.0024070346, 0.0029875095, 0.0018603669, 0.0089646786, 0.0396014501", \
                        "0.0024180730, 0.0030629848, 0.0018278146, 0.0089516254, 0.0395952433", \
                        "0.0024143257, 0.0030515488, 0.0018231389, 0.0089579626, 0.0395929362");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018995700, 0.0072167200, 0.0274173000, 0.1041620000");
                    values ("0.0032597102, 0.0023464541, 0.0026073963, 0.0102877952, 0.0424641410", \
                        "0.0032594843, 0.0023467127, 0.0026728735, 0.0102856233, 0.0424597988", \
                        "0.0032593069, 0.0023468744, 0.0026082928, 0.0102848621, 0.0424678127", \
                        "0.0032559274, 0.0023445093, 0.0026082763, 0.0102828372, 0.0424590449", \
                        "0.0032657505, 0.0023053940, 0.0026672751, 0.0102737144, 0.0424530846", \
                        "0.0032585459, 0.0022962414, 0.0026633317, 0.0102779004, 0.0424579034");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0010923033;
            rise_capacitance : 0.0011521097;
            fall_capacitance : 0.0010324969;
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
                    values ("0.2760890073, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
