    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_isobufsrc_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:cae5dccba616218a84a1614e9e4e62b6b15f419aca03e477c05780ca6cf15d4c */
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0035950762;
        cell_footprint : "sky130_fd_sc_hd__isobufsrc";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0028017104;
        }
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0028035105;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0042520440;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 0.0045230398;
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
            capacitance : 0.0010202253;
            rise_capacitance : 0.0010826189;
            fall_capacitance : 0.0009578318;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0019334278;
            rise_capacitance : 0.0020115240;
            fall_capacitance : 0.0018553317;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.0703601000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0531325116, 0.0739764156, 0.0978351690, 0.1406250780, 0.2183924527, 0.3614360306, 0.6261420260, 1.1170373782", \
                        "0.0618865708, 0.0823369388, 0.1060239814, 0.1488736331, 0.2269220747, 0.3702719525, 0.6351820616, 1.1261404391", \
                        "0.0709444146, 0.0911538201, 0.1147257636, 0.1575562790, 0.2357532504, 0.3793525413, 0.6444742302, 1.1355496004", \
                        "0.0825596965, 0.1026790569, 0.1261336807, 0.1688350242, 0.2470465362, 0.3908262313, 0.6562042688, 1.1475081886", \
                        "0.0962160987, 0.1160237219, 0.1393476518, 0.1820438248, 0.2602007109, 0.4040202923, 0.6695831363, 1.1611197274", \
                        "0.1098087643, 0.1294654605, 0.1525042415, 0.1948767195, 0.2729520198, 0.4168752642, 0.6824914458, 1.1742006417", \
                        "0.1149435165, 0.1347467527, 0.1576031494, 0.1997665881, 0.2776521551, 0.4215276301, 0.6872342983, 1.1789859059", \
                        "0.1171374770, 0.1375288009, 0.1602556601, 0.2021601548, 0.2798152103, 0.4235047237, 0.6893456587, 1.1810948648", \
                        "0.1141934137, 0.1359254732, 0.1586922832, 0.2003000758, 0.2776653147, 0.4211235539, 0.6868087571, 1.1787359244", \
                        "0.1030930200, 0.1270042602, 0.1502991541, 0.1916480209, 0.2686519033, 0.4118236099, 0.6772935823, 1.1692810698");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0736086622, 0.0821260008, 0.0899805028, 0.1019176845, 0.1208077872, 0.1526094487, 0.2093242330, 0.3136839266", \
                        "0.0837423530, 0.0921989329, 0.1000293037, 0.1119583184, 0.1308513773, 0.1626528649, 0.2193677952, 0.3237311579", \
                        "0.0976355644, 0.1060557732, 0.1138704258, 0.1257980938, 0.1447064289, 0.1765158899, 0.2332301585, 0.3375958504", \
                        "0.1243292349, 0.1327058676, 0.1405220967, 0.1524869310, 0.1714498565, 0.2033125429, 0.2600606691, 0.3644648557", \
                        "0.1700236035, 0.1791151478, 0.1873768852, 0.1998046907, 0.2190831791, 0.2511273558, 0.3079336707, 0.4123298145", \
                        "0.2364910566, 0.2473661748, 0.2568929925, 0.2705968139, 0.2911731324, 0.3243126361, 0.3817919227, 0.4861275544", \
                        "0.2800042767, 0.2920465136, 0.3025389243, 0.3173001906, 0.3387773172, 0.3725483041, 0.4303120386, 0.5351546269", \
                        "0.3323490541, 0.3457012513, 0.3573363906, 0.3735130025, 0.3962720511, 0.4309528090, 0.4890864666, 0.5939857146", \
                        "0.3957682022, 0.4105491982, 0.4234672929, 0.4413491041, 0.4658968820, 0.5018683732, 0.5606238250, 0.6654589269", \
                        "0.4734361505, 0.4897427348, 0.5040559984, 0.5238721408, 0.5507188515, 0.5885300321, 0.6482440137, 0.7531407632");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0327231652, 0.0585069484, 0.0893537794, 0.1463529457, 0.2519048735, 0.4476093518, 0.8106893533, 1.4844344799", \
                        "0.0327147236, 0.0585020761, 0.0893527520, 0.1463531694, 0.2519052073, 0.4476108457, 0.8106886453, 1.4844309798", \
                        "0.0327483807, 0.0584899935, 0.0893490513, 0.1463527613, 0.2519057289, 0.4476091393, 0.8106856010, 1.4844314047", \
                        "0.0331710910, 0.0588274511, 0.0895480376, 0.1463752533, 0.2519057813, 0.4476101644, 0.8106868559, 1.4844350297", \
                        "0.0338679406, 0.0590947727, 0.0898770117, 0.1468141473, 0.2521474637, 0.4476099558, 0.8106865540, 1.4844352318", \
                        "0.0360927189, 0.0599710618, 0.0902359948, 0.1470775944, 0.2526015425, 0.4480277305, 0.8107932052, 1.4844324291", \
                        "0.0383822148, 0.0610489397, 0.0907071276, 0.1472603047, 0.2527189018, 0.4482695752, 0.8110188644, 1.4844351989", \
                        "0.0417309097, 0.0630334761, 0.0916371606, 0.1475893268, 0.2528869304, 0.4485064341, 0.8112607729, 1.4846453797", \
                        "0.0461652617, 0.0664033617, 0.0934657812, 0.1482438525, 0.2531640844, 0.4486512230, 0.8115227511, 1.4848824970", \
                        "0.0515776130, 0.0716282344, 0.0968690407, 0.1496183822, 0.2536525126, 0.4489429889, 0.8117469158, 1.4851407836");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0153322648, 0.0207688454, 0.0268854572, 0.0378205104, 0.0578036528, 0.0955151577, 0.1676536874, 0.3039673383", \
                        "0.0153383741, 0.0207771304, 0.0268949236, 0.0378266494, 0.0578081184, 0.0955270053, 0.1676543304, 0.3039806848", \
                        "0.0153573131, 0.0208166279, 0.0269315196, 0.0378539419, 0.0578190373, 0.0955322709, 0.1676533376, 0.3039759627", \
                        "0.0154856677, 0.0209662968, 0.0270655778, 0.0379427185, 0.0578632188, 0.0955426114, 0.1676599398, 0.3039803048", \
                        "0.0185226596, 0.0236608778, 0.0293599805, 0.0396514945, 0.0589197390, 0.0960186489, 0.1678004274, 0.3039728115", \
                        "0.0244245653, 0.0298666580, 0.0352804805, 0.0449678633, 0.0633951859, 0.0994396282, 0.1696169045, 0.3045536951", \
                        "0.0283247156, 0.0342071522, 0.0397132236, 0.0490500000, 0.0667184621, 0.1017266294, 0.1713562176, 0.3055275538", \
                        "0.0329094830, 0.0393706601, 0.0451970971, 0.0544142575, 0.0712655116, 0.1049490355, 0.1731355922, 0.3067937379", \
                        "0.0382034714, 0.0453290222, 0.0516646132, 0.0611235989, 0.0773208919, 0.1094476673, 0.1756746174, 0.3080500666", \
                        "0.0442558035, 0.0520983575, 0.0590557164, 0.0691150393, 0.0850506876, 0.1155472213, 0.1793522125, 0.3095767260");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0013491193, 0.0015823600, 0.0018616748, 0.0025697587, 0.0037584311, 0.0062555169, 0.0108614218, 0.0202004836", \
                        "0.0020192954, 0.0020978012, 0.0024212955, 0.0028951995, 0.0041378480, 0.0063952923, 0.0111233900, 0.0197608536", \
                        "0.0034640046, 0.0033997266, 0.0034592275, 0.0040104184, 0.0047757582, 0.0072215676, 0.0113466236, 0.0202061727", \
                        "0.0061050172, 0.0062677716, 0.0061606812, 0.0062364112, 0.0069187996, 0.0085961891, 0.0128931587, 0.0210288060", \
                        "0.0109830585, 0.0109947532, 0.0112481248, 0.0111263721, 0.0111813446, 0.0121307943, 0.0154127714, 0.0233498404", \
                        "0.0197831283, 0.0197908802, 0.0197831591, 0.0198184231, 0.0199876755, 0.0200946992, 0.0217907259, 0.0272639022", \
                        "0.0264833162, 0.0265070600, 0.0264948337, 0.0265034906, 0.0271629119, 0.0270159618, 0.0282766968, 0.0323481632", \
                        "0.0354002675, 0.0354647285, 0.0354476364, 0.0354300832, 0.0354870351, 0.0357666886, 0.0367079754, 0.0390702914", \
                        "0.0472504792, 0.0473779752, 0.0473764845, 0.0473262255, 0.0473259219, 0.0484799093, 0.0491881011, 0.0505130141", \
                        "0.0630134064, 0.0632101117, 0.0632599073, 0.0631795819, 0.0631014999, 0.0644724772, 0.0649504941, 0.0653585414");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0016675364, 0.0016517626, 0.0018996430, 0.0024002009, 0.0036794796, 0.0060914264, 0.0108923075, 0.0192879176", \
                        "0.0023702602, 0.0024966285, 0.0024919566, 0.0029209279, 0.0038541839, 0.0062369239, 0.0107625332, 0.0197127408", \
                        "0.0035501434, 0.0037159480, 0.0038724947, 0.0038938654, 0.0047671743, 0.0064493697, 0.0110266320, 0.0194722455", \
                        "0.0065681744, 0.0064064180, 0.0064999269, 0.0067340405, 0.0070097036, 0.0082424482, 0.0115113212, 0.0196164977", \
                        "0.0118853164, 0.0118401508, 0.0115699818, 0.0117837079, 0.0121160722, 0.0128269129, 0.0147912486, 0.0208584690", \
                        "0.0214916824, 0.0214517470, 0.0213772701, 0.0212904174, 0.0212436434, 0.0218426739, 0.0231088225, 0.0272836472", \
                        "0.0288095367, 0.0287978346, 0.0287225310, 0.0286082872, 0.0279435455, 0.0285291446, 0.0292334460, 0.0326358771", \
                        "0.0385335848, 0.0385836239, 0.0385120161, 0.0383730148, 0.0382064511, 0.0381002775, 0.0384195456, 0.0415668816", \
                        "0.0514146253, 0.0515616020, 0.0515216071, 0.0513559397, 0.0511340052, 0.0499274006, 0.0499743238, 0.0523427973", \
                        "0.0684641601, 0.0687182017, 0.0687660892, 0.0685851748, 0.0682903349, 0.0666489514, 0.0664577280, 0.0684761898");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0021958455, 0.0023408492, 0.0024309170, 0.0025963967, 0.0029195081, 0.0037090123, 0.0056155278, 0.0093003109", \
                        "0.0022715778, 0.0024125366, 0.0025446879, 0.0027033560, 0.0030173803, 0.0036713206, 0.0056169718, 0.0092870069", \
                        "0.0024638731, 0.0025550575, 0.0026822582, 0.0028286227, 0.0031225622, 0.0037424926, 0.0055514291, 0.0092886124", \
                        "0.0028178001, 0.0029530612, 0.0030705193, 0.0031299900, 0.0033829613, 0.0039308404, 0.0056533093, 0.0093207677", \
                        "0.0042564049, 0.0042962082, 0.0044222467, 0.0044870747, 0.0044923054, 0.0048960594, 0.0061413963, 0.0095954573", \
                        "0.0076716673, 0.0076933168, 0.0077160695, 0.0077528917, 0.0078338304, 0.0079442614, 0.0084288841, 0.0109342923", \
                        "0.0101696872, 0.0103754521, 0.0103909119, 0.0104158009, 0.0104599140, 0.0102236850, 0.0106220760, 0.0123406878", \
                        "0.0138683097, 0.0138637984, 0.0138662280, 0.0138760695, 0.0138965676, 0.0139670982, 0.0143438053, 0.0150846801", \
                        "0.0191217770, 0.0190901077, 0.0190683694, 0.0194110825, 0.0193978763, 0.0190485461, 0.0196271763, 0.0212031626", \
                        "0.0266791880, 0.0266045717, 0.0265412759, 0.0264651177, 0.0263887211, 0.0263398637, 0.0264362622, 0.0277534864");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0027849607, 0.0029852843, 0.0032604227, 0.0036947160, 0.0044436741, 0.0057557137, 0.0082612517, 0.0138097052", \
                        "0.0028487774, 0.0030435295, 0.0032447643, 0.0036604903, 0.0043793330, 0.0059243593, 0.0082711822, 0.0138037915", \
                        "0.0029320823, 0.0031841785, 0.0033800265, 0.0037893729, 0.0044969020, 0.0060252835, 0.0085387862, 0.0138494395", \
                        "0.0032666699, 0.0034476321, 0.0036270783, 0.0040970095, 0.0047814397, 0.0062761605, 0.0087292463, 0.0139888493", \
                        "0.0050784647, 0.0051443322, 0.0051278681, 0.0052980977, 0.0059808423, 0.0071893682, 0.0098343601, 0.0146613605", \
                        "0.0085802669, 0.0086043665, 0.0086344517, 0.0087472470, 0.0090483997, 0.0099799077, 0.0122971438, 0.0167796721", \
                        "0.0117440661, 0.0115131119, 0.0115173176, 0.0115725965, 0.0117995445, 0.0129532875, 0.0149048933, 0.0193567863", \
                        "0.0159333286, 0.0159425239, 0.0159226075, 0.0159206644, 0.0160613731, 0.0165513074, 0.0178699695, 0.0228612451", \
                        "0.0219246808, 0.0219158956, 0.0218635152, 0.0213359051, 0.0213570092, 0.0221691528, 0.0227719722, 0.0251163264", \
                        "0.0306728626, 0.0306260438, 0.0305247790, 0.0303657126, 0.0302338744, 0.0303928642, 0.0312650076, 0.0330403580");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004357964, 0.0009033229, 0.0015781804, 0.0026666617, 0.0046903027, 0.0082339554, 0.0150330233, 0.0276528410", \
                        "0.0004433065, 0.0009031734, 0.0015781824, 0.0026664800, 0.0046902295, 0.0082341354, 0.0150336118, 0.0276533008", \
                        "0.0004398325, 0.0009020961, 0.0015781980, 0.0026665900, 0.0046902089, 0.0082343123, 0.0150329839, 0.0276529126", \
                        "0.0004427610, 0.0009038578, 0.0015821711, 0.0026606183, 0.0046901819, 0.0082340250, 0.0150335298, 0.0276536788", \
                        "0.0003800195, 0.0008837663, 0.0015057920, 0.0026696814, 0.0046905412, 0.0082316170, 0.0150333242, 0.0276535576", \
                        "0.0003164545, 0.0008272811, 0.0015108586, 0.0026673461, 0.0046930538, 0.0082339238, 0.0150291044, 0.0276535272", \
                        "0.0003166007, 0.0007884003, 0.0014067538, 0.0026576497, 0.0046942288, 0.0082353156, 0.0150314558, 0.0276500578", \
                        "0.0003711009, 0.0006637320, 0.0013430793, 0.0026349102, 0.0046895875, 0.0082414550, 0.0150322439, 0.0276495978", \
                        "0.0004662903, 0.0006745448, 0.0012130593, 0.0025158611, 0.0046808163, 0.0082339483, 0.0150333666, 0.0276492552", \
                        "0.0005754853, 0.0007370939, 0.0010751187, 0.0024039065, 0.0046573000, 0.0082274349, 0.0150325217, 0.0276501148");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004190413, 0.0007771391, 0.0011676330, 0.0019997634, 0.0035532493, 0.0065481204, 0.0120005377, 0.0221201727", \
                        "0.0004104962, 0.0007772211, 0.0011677460, 0.0019998299, 0.0035531128, 0.0065483186, 0.0120006750, 0.0221211508", \
                        "0.0004014823, 0.0007767576, 0.0011679101, 0.0019997204, 0.0035531471, 0.0065483114, 0.0120005331, 0.0221208456", \
                        "0.0004045540, 0.0007708633, 0.0011639651, 0.0019952406, 0.0035530955, 0.0065482037, 0.0120005134, 0.0221211118", \
                        "0.0003794341, 0.0007660506, 0.0012151126, 0.0019975778, 0.0035490438, 0.0065466337, 0.0120006668, 0.0221212329", \
                        "0.0003488193, 0.0007269375, 0.0011730049, 0.0020026982, 0.0035532489, 0.0065447850, 0.0119930341, 0.0221209019", \
                        "0.0003773254, 0.0006753310, 0.0011917690, 0.0019970743, 0.0035583092, 0.0065468863, 0.0119959044, 0.0221187081", \
                        "0.0004800819, 0.0006821634, 0.0011481820, 0.0019836877, 0.0035551534, 0.0065529011, 0.0119974578, 0.0221144224", \
                        "0.0006288096, 0.0006701315, 0.0010966000, 0.0019831589, 0.0035489239, 0.0065507605, 0.0120000074, 0.0221158692", \
                        "0.0008407657, 0.0008846104, 0.0010662974, 0.0019109456, 0.0035328567, 0.0065440263, 0.0120035887, 0.0221178924");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0003547746, 0.0003892420, 0.0005325472, 0.0009404532, 0.0017167668, 0.0034011744, 0.0064477520, 0.0122167542", \
                        "0.0003538973, 0.0003884504, 0.0005322952, 0.0009410021, 0.0017171606, 0.0034016971, 0.0064468335, 0.0122206505", \
                        "0.0003514906, 0.0003859181, 0.0005309657, 0.0009403005, 0.0017172915, 0.0034006458, 0.0064475424, 0.0122197029", \
                        "0.0003101163, 0.0003590488, 0.0005154546, 0.0009324977, 0.0017120747, 0.0033994437, 0.0064469016, 0.0122204039", \
                        "0.0001462391, 0.0001230086, 0.0002963020, 0.0007683235, 0.0016804872, 0.0033516241, 0.0064261632, 0.0122116990", \
                        "0.0003412920, 0.0003257780, 0.0002204253, 0.0004427466, 0.0014132258, 0.0032417183, 0.0064338504, 0.0121564512", \
                        "0.0005111417, 0.0005616584, 0.0004444077, 0.0003461121, 0.0011100262, 0.0030159060, 0.0063524093, 0.0121293328", \
                        "0.0007901531, 0.0008666791, 0.0008571131, 0.0006344568, 0.0008863586, 0.0026347481, 0.0062104521, 0.0120783048", \
                        "0.0011417678, 0.0012626834, 0.0013362042, 0.0012056308, 0.0009621083, 0.0023603244, 0.0058190404, 0.0120251229", \
                        "0.0015949220, 0.0017656064, 0.0019494698, 0.0019691188, 0.0015269489, 0.0019901641, 0.0052365912, 0.0118146859");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0003852147, 0.0005817821, 0.0008769827, 0.0013797691, 0.0025243816, 0.0045033292, 0.0084302335, 0.0152772874", \
                        "0.0003845206, 0.0005810042, 0.0008770899, 0.0013803830, 0.0025247328, 0.0045029924, 0.0084296921, 0.0152817813", \
                        "0.0003821790, 0.0005780203, 0.0008748233, 0.0013794457, 0.0025249595, 0.0045017073, 0.0084303751, 0.0152797213", \
                        "0.0003494930, 0.0005496130, 0.0008550266, 0.0013684050, 0.0025181776, 0.0044996530, 0.0084290590, 0.0152817660", \
                        "0.0001398671, 0.0001729240, 0.0005184954, 0.0011544573, 0.0022490641, 0.0044215006, 0.0083995705, 0.0152722296", \
                        "0.0002724136, 0.0002946982, 0.0001837065, 0.0008067890, 0.0020178021, 0.0041093883, 0.0080625397, 0.0151806852", \
                        "0.0003843579, 0.0004600231, 0.0004149134, 0.0004673178, 0.0018430733, 0.0040167767, 0.0079739450, 0.0151549012", \
                        "0.0005827406, 0.0007034218, 0.0007172876, 0.0005435563, 0.0013524359, 0.0038504671, 0.0078304891, 0.0150941936", \
                        "0.0009600024, 0.0011027812, 0.0011796365, 0.0011016322, 0.0010523355, 0.0031962721, 0.0076732085, 0.0150599452", \
                        "0.0015494787, 0.0017023852, 0.0018028108, 0.0018538306, 0.0016416104, 0.0027937076, 0.0075241120, 0.0148180190");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0458389740, 0.0661471357, 0.0895970195, 0.1320332408, 0.2096479277, 0.3527193362, 0.6175335961, 1.1085095092", \
                        "0.0557169294, 0.0755100552, 0.0988370562, 0.1414783161, 0.2195770056, 0.3631963889, 0.6284546598, 1.1197308643", \
                        "0.0676868604, 0.0873334451, 0.1104523882, 0.1528967962, 0.2309795157, 0.3748102608, 0.6403743104, 1.1319248594", \
                        "0.0866941519, 0.1090089949, 0.1321803833, 0.1744299346, 0.2523092318, 0.3961111279, 0.6618814799, 1.1537311249", \
                        "0.1149856069, 0.1427489321, 0.1704920495, 0.2149139020, 0.2927123010, 0.4363680577, 0.7021384890, 1.1942108549", \
                        "0.1562408482, 0.1940261875, 0.2294901472, 0.2837278010, 0.3684276557, 0.5123001261, 0.7780595678, 1.2702009447", \
                        "0.1832660718, 0.2281097995, 0.2695556403, 0.3311245250, 0.4243870735, 0.5723325086, 0.8382729529, 1.3304589656", \
                        "0.2166253507, 0.2695150079, 0.3183532170, 0.3896267016, 0.4942237932, 0.6538302391, 0.9206860290, 1.4130389842", \
                        "0.2592283692, 0.3207537667, 0.3780415834, 0.4614169154, 0.5809629309, 0.7574041183, 1.0332967709, 1.5261030905", \
                        "0.3149448805, 0.3855718354, 0.4520705446, 0.5494883419, 0.6880607317, 0.8867328304, 1.1855087880, 1.6807334120");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0138491731, 0.0186368598, 0.0239239741, 0.0332434958, 0.0499917851, 0.0805796897, 0.1369656705, 0.2413355964", \
                        "0.0229774379, 0.0281927669, 0.0333217031, 0.0425819955, 0.0593370121, 0.0899372594, 0.1463334115, 0.2507114433", \
                        "0.0299988206, 0.0371545287, 0.0440297759, 0.0543083800, 0.0709454199, 0.1015245763, 0.1579073260, 0.2622786473", \
                        "0.0379346978, 0.0478701415, 0.0574609991, 0.0717707670, 0.0924427864, 0.1233878601, 0.1796922846, 0.2840101960", \
                        "0.0454578964, 0.0593167412, 0.0727887930, 0.0929127422, 0.1218609003, 0.1624995715, 0.2207445157, 0.3248626782", \
                        "0.0491418211, 0.0685789506, 0.0875643963, 0.1160056869, 0.1568659434, 0.2138929054, 0.2922642744, 0.4018139686", \
                        "0.0474090913, 0.0704586033, 0.0930280826, 0.1268646013, 0.1754975140, 0.2432565528, 0.3360130352, 0.4622648106", \
                        "0.0413200194, 0.0686805097, 0.0955188400, 0.1358054259, 0.1937145907, 0.2743290365, 0.3843593510, 0.5334447069", \
                        "0.0286689714, 0.0611168261, 0.0930168386, 0.1409772938, 0.2099602326, 0.3059498658, 0.4367085989, 0.6131988153", \
                        "0.0063105841, 0.0447628306, 0.0826300178, 0.1396656896, 0.2218366196, 0.3361989547, 0.4917964391, 0.7011438905");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0328584038, 0.0585331607, 0.0893560154, 0.1463529301, 0.2519042761, 0.4476092595, 0.8106867901, 1.4844311936", \
                        "0.0329505381, 0.0585484667, 0.0893577872, 0.1463534144, 0.2519053600, 0.4476105197, 0.8106883469, 1.4844289145", \
                        "0.0340171642, 0.0587473582, 0.0893842824, 0.1463539434, 0.2519054354, 0.4476112789, 0.8106889266, 1.4844349401", \
                        "0.0408831702, 0.0628882178, 0.0912671873, 0.1464624757, 0.2519050793, 0.4476114548, 0.8106865500, 1.4844322022", \
                        "0.0536755704, 0.0764758548, 0.1018442186, 0.1525392994, 0.2529071266, 0.4476106584, 0.8106896713, 1.4844331162", \
                        "0.0766531756, 0.1012171016, 0.1283662267, 0.1757289529, 0.2665942187, 0.4507346271, 0.8106866201, 1.4844317622", \
                        "0.0934414471, 0.1199124612, 0.1484193946, 0.1972817401, 0.2840058770, 0.4598532330, 0.8111241204, 1.4844373499", \
                        "0.1142707544, 0.1435336425, 0.1743662575, 0.2256171208, 0.3135738953, 0.4788485474, 0.8178367194, 1.4844318911", \
                        "0.1393155678, 0.1723196058, 0.2067250114, 0.2621809721, 0.3536531738, 0.5134506044, 0.8361572211, 1.4858028928", \
                        "0.1689003162, 0.2064663956, 0.2457877793, 0.3077586757, 0.4057889241, 0.5694727523, 0.8734474408, 1.4993268107");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0092507401, 0.0146770485, 0.0209399839, 0.0324211244, 0.0537294417, 0.0934042083, 0.1672082253, 0.3042821892", \
                        "0.0123770960, 0.0163721636, 0.0217186384, 0.0324397691, 0.0536772452, 0.0933957208, 0.1672040263, 0.3042827201", \
                        "0.0173412200, 0.0224291578, 0.0273248745, 0.0361101847, 0.0548426968, 0.0933692730, 0.1672091070, 0.3042838619", \
                        "0.0250440672, 0.0319869042, 0.0385686861, 0.0484495620, 0.0639529226, 0.0971516625, 0.1672246728, 0.3042791610", \
                        "0.0369143097, 0.0466853887, 0.0557495795, 0.0690852743, 0.0883232437, 0.1167504346, 0.1763206377, 0.3046200912", \
                        "0.0551500132, 0.0692222143, 0.0820504764, 0.1005087058, 0.1265625369, 0.1631903533, 0.2157624683, 0.3238174549", \
                        "0.0677149179, 0.0846764829, 0.1000474906, 0.1219724648, 0.1525634516, 0.1950874677, 0.2546466045, 0.3518578083", \
                        "0.0833411176, 0.1038778162, 0.1223424035, 0.1484748772, 0.1846222909, 0.2343164726, 0.3031778677, 0.4007237798", \
                        "0.1027995215, 0.1277208921, 0.1499791419, 0.1812736875, 0.2241868687, 0.2826052195, 0.3626509231, 0.4738795304", \
                        "0.1270726208, 0.1573854378, 0.1843189166, 0.2219288878, 0.2730638165, 0.3420393309, 0.4356702896, 0.5643485580");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0006880054, 0.0010717374, 0.0015583742, 0.0024593571, 0.0041485019, 0.0069686049, 0.0123875364, 0.0224377934", \
                        "0.0007555710, 0.0011610933, 0.0016327138, 0.0025135500, 0.0042737364, 0.0072824288, 0.0125225211, 0.0225769422", \
                        "0.0009424028, 0.0012916775, 0.0017188943, 0.0026420274, 0.0044673547, 0.0074757533, 0.0130435361, 0.0227695722", \
                        "0.0017068445, 0.0017183071, 0.0020764099, 0.0028367204, 0.0044992034, 0.0078301023, 0.0133899741, 0.0237046664", \
                        "0.0030911016, 0.0031684021, 0.0032385440, 0.0034067399, 0.0049029608, 0.0079310876, 0.0140507144, 0.0243434536", \
                        "0.0052922964, 0.0054822907, 0.0056256978, 0.0058818517, 0.0061734092, 0.0087214618, 0.0142872023, 0.0255844684", \
                        "0.0067989743, 0.0071290899, 0.0073633676, 0.0076628550, 0.0080444341, 0.0094405229, 0.0146742779, 0.0253050360", \
                        "0.0088620515, 0.0092220715, 0.0095801279, 0.0102170822, 0.0105869067, 0.0114872870, 0.0157801623, 0.0260680164", \
                        "0.0121268982, 0.0121274355, 0.0124818956, 0.0130687459, 0.0140781096, 0.0145972627, 0.0168116781, 0.0268044615", \
                        "0.0173994358, 0.0165531460, 0.0162508129, 0.0171282121, 0.0180499699, 0.0196558918, 0.0214073710, 0.0294577388");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0005775623, 0.0009081190, 0.0012779839, 0.0019499329, 0.0031704696, 0.0055711074, 0.0099188384, 0.0179815949", \
                        "0.0007211901, 0.0009927810, 0.0013540707, 0.0020276481, 0.0032132910, 0.0055291811, 0.0099759878, 0.0180444457", \
                        "0.0009917299, 0.0012162875, 0.0015703547, 0.0021705917, 0.0032977129, 0.0056051893, 0.0098884310, 0.0181231424", \
                        "0.0016339262, 0.0017106226, 0.0019328553, 0.0025658771, 0.0036728156, 0.0057587927, 0.0100201005, 0.0179513687", \
                        "0.0027495324, 0.0028050076, 0.0029806220, 0.0034231963, 0.0044125163, 0.0064506268, 0.0103109634, 0.0181941379", \
                        "0.0048490793, 0.0049450545, 0.0050340766, 0.0052292767, 0.0059273316, 0.0078378819, 0.0116005446, 0.0187522987", \
                        "0.0064121312, 0.0065572078, 0.0066798497, 0.0068722606, 0.0074514057, 0.0091524915, 0.0127766163, 0.0199354233", \
                        "0.0086455052, 0.0087148283, 0.0088680244, 0.0089227921, 0.0094936141, 0.0106419636, 0.0141886204, 0.0211545520", \
                        "0.0121462751, 0.0118070038, 0.0118531485, 0.0120984963, 0.0122728501, 0.0136013179, 0.0170092455, 0.0233404436", \
                        "0.0175120944, 0.0165028784, 0.0164899569, 0.0162133169, 0.0166332086, 0.0170640166, 0.0191291549, 0.0254727391");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0005093471, 0.0006653968, 0.0008365854, 0.0011445664, 0.0017090511, 0.0027519405, 0.0046841803, 0.0082665406", \
                        "0.0009662442, 0.0009773826, 0.0010866903, 0.0014185837, 0.0019908664, 0.0030367070, 0.0049703801, 0.0085536924", \
                        "0.0017337794, 0.0017552742, 0.0017767969, 0.0018101172, 0.0023302236, 0.0033842772, 0.0053215741, 0.0089068119", \
                        "0.0031325743, 0.0031717758, 0.0032069406, 0.0032577647, 0.0033282038, 0.0040250532, 0.0059737545, 0.0095655105", \
                        "0.0056574688, 0.0057440337, 0.0058149199, 0.0059043953, 0.0060177772, 0.0061644657, 0.0071773930, 0.0107875670", \
                        "0.0101327735, 0.0103389321, 0.0105070967, 0.0107059206, 0.0109242473, 0.0111679405, 0.0114626440, 0.0130422139", \
                        "0.0135069613, 0.0138184300, 0.0140765482, 0.0143839833, 0.0147135278, 0.0150523257, 0.0154281685, 0.0158928159", \
                        "0.0179652671, 0.0184217978, 0.0188099155, 0.0192848075, 0.0197896801, 0.0202852837, 0.0207878868, 0.0213611631", \
                        "0.0238529580, 0.0245010143, 0.0250686163, 0.0257841177, 0.0265638357, 0.0273144601, 0.0280242388, 0.0287660763", \
                        "0.0316307820, 0.0325286599, 0.0333358025, 0.0343823148, 0.0355643682, 0.0367193437, 0.0377717836, 0.0387702373");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0006136223, 0.0008003120, 0.0010064996, 0.0013781855, 0.0020603084, 0.0033218121, 0.0056598690, 0.0099957388", \
                        "0.0011154537, 0.0011231979, 0.0012957690, 0.0016931282, 0.0023837930, 0.0036486199, 0.0059885012, 0.0103251013", \
                        "0.0020004549, 0.0020263145, 0.0020513791, 0.0020945986, 0.0027747213, 0.0040484096, 0.0063922225, 0.0107315463", \
                        "0.0036155618, 0.0036611185, 0.0037018477, 0.0037607409, 0.0038431453, 0.0047864632, 0.0071429740, 0.0114891372", \
                        "0.0065463919, 0.0066406970, 0.0067195193, 0.0068199222, 0.0069490577, 0.0071189235, 0.0085289886, 0.0128959438", \
                        "0.0117718764, 0.0119966771, 0.0121763089, 0.0123893062, 0.0126285420, 0.0129016316, 0.0132402415, 0.0154925483", \
                        "0.0157278430, 0.0160691388, 0.0163466490, 0.0166740672, 0.0170258421, 0.0173982427, 0.0178239745, 0.0183628383", \
                        "0.0209630015, 0.0214707599, 0.0218928217, 0.0223982193, 0.0229329780, 0.0234655815, 0.0240245874, 0.0246793846", \
                        "0.0278832441, 0.0286170592, 0.0292441495, 0.0300150066, 0.0308382340, 0.0316339563, 0.0324051560, 0.0332384935", \
                        "0.0370329564, 0.0380638910, 0.0389699064, 0.0401161979, 0.0413764576, 0.0425943364, 0.0437142503, 0.0448187743");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004470516, 0.0009021559, 0.0015777454, 0.0026665994, 0.0046903615, 0.0082342447, 0.0150339115, 0.0276530901", \
                        "0.0004378631, 0.0008999641, 0.0015774100, 0.0026666145, 0.0046903708, 0.0082345527, 0.0150340939, 0.0276536908", \
                        "0.0002874743, 0.0008634238, 0.0015705069, 0.0026664396, 0.0046903043, 0.0082341660, 0.0150332458, 0.0276520133", \
                        "0.0001364061, 0.0005991570, 0.0012846177, 0.0026184541, 0.0046905285, 0.0082342401, 0.0150334801, 0.0276532071", \
                        "0.0001424182, 0.0003731096, 0.0007930720, 0.0019082440, 0.0043017917, 0.0082338330, 0.0150339017, 0.0276529659", \
                        "0.0003217273, 0.0001935099, 0.0005213504, 0.0012128677, 0.0033232994, 0.0076873153, 0.0150328963, 0.0276524847", \
                        "0.0008324004, 0.0006285251, 0.0005489155, 0.0011354973, 0.0026621104, 0.0066215361, 0.0147255809, 0.0276526418", \
                        "0.0017668660, 0.0015720887, 0.0012640258, 0.0011986450, 0.0023056069, 0.0058755920, 0.0139506607, 0.0276525373", \
                        "0.0031556633, 0.0030797370, 0.0026260699, 0.0021129040, 0.0021819336, 0.0047039981, 0.0119891821, 0.0270175488", \
                        "0.0046143720, 0.0048509557, 0.0046272315, 0.0039190019, 0.0031576884, 0.0042266216, 0.0106167168, 0.0249395798");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004116897, 0.0007762462, 0.0011673910, 0.0019998019, 0.0035531759, 0.0065484209, 0.0120010347, 0.0221209831", \
                        "0.0004049375, 0.0007748563, 0.0011672624, 0.0019997770, 0.0035531422, 0.0065483746, 0.0120008625, 0.0221212932", \
                        "0.0002626137, 0.0007508423, 0.0011635965, 0.0019996587, 0.0035531606, 0.0065480057, 0.0120004629, 0.0221202211", \
                        "0.0001679894, 0.0005683226, 0.0010336035, 0.0019768635, 0.0035532127, 0.0065482341, 0.0120007815, 0.0221209310", \
                        "0.0001181879, 0.0003996163, 0.0008656520, 0.0018631369, 0.0034561994, 0.0065481401, 0.0120008202, 0.0221208846", \
                        "0.0003025981, 0.0001299071, 0.0005717450, 0.0013474056, 0.0031663968, 0.0062321001, 0.0120008617, 0.0221208661", \
                        "0.0006808121, 0.0003649408, 0.0004815203, 0.0011814347, 0.0028536690, 0.0061875376, 0.0118414976, 0.0221211470", \
                        "0.0015539846, 0.0012019510, 0.0009008668, 0.0011076225, 0.0023939052, 0.0056322926, 0.0113638890, 0.0221211713", \
                        "0.0029914664, 0.0027318572, 0.0022703237, 0.0016556335, 0.0023405360, 0.0050561016, 0.0112466235, 0.0217788096", \
                        "0.0049346466, 0.0050873580, 0.0045883207, 0.0034854834, 0.0027202223, 0.0045129310, 0.0102030366, 0.0212261766");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0003598714, 0.0005123577, 0.0007129723, 0.0011000023, 0.0018339900, 0.0032069189, 0.0057564013, 0.0104856293", \
                        "0.0000642812, 0.0001946360, 0.0004731213, 0.0009840044, 0.0018423481, 0.0032075579, 0.0057583496, 0.0104867261", \
                        "0.0000974054, 0.0000962161, 0.0000984436, 0.0005392612, 0.0014825565, 0.0031958756, 0.0057575832, 0.0104838634", \
                        "0.0001467500, 0.0001326144, 0.0001448828, 0.0001864909, 0.0006741934, 0.0024064874, 0.0056186038, 0.0104892978", \
                        "0.0002305321, 0.0002246925, 0.0002291419, 0.0002702905, 0.0003416325, 0.0009167182, 0.0041144209, 0.0100720044", \
                        "0.0004632633, 0.0004763996, 0.0004873942, 0.0004928319, 0.0005136040, 0.0006230653, 0.0014022371, 0.0072625124", \
                        "0.0006397926, 0.0006845772, 0.0007103457, 0.0007083499, 0.0007016955, 0.0007692408, 0.0010035536, 0.0050864856", \
                        "0.0008999938, 0.0009835940, 0.0010256704, 0.0010126345, 0.0009914437, 0.0010151390, 0.0011989109, 0.0022616180", \
                        "0.0011807398, 0.0013445938, 0.0014165609, 0.0014911932, 0.0014640074, 0.0013924819, 0.0015085887, 0.0018884021", \
                        "0.0014905733, 0.0017699882, 0.0019596965, 0.0020623324, 0.0021147707, 0.0020130439, 0.0020089339, 0.0022805643");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017221000, 0.0031959800, 0.0059312800, 0.0110076000, 0.0204285000, 0.0379124000, 0.0703601000");
                    values ("0.0004267058, 0.0006106286, 0.0008526854, 0.0013218256, 0.0022119444, 0.0038765215, 0.0069655851, 0.0126968322", \
                        "0.0000609606, 0.0002352073, 0.0005911874, 0.0012110899, 0.0022208802, 0.0038766360, 0.0069674175, 0.0127006182", \
                        "0.0000863930, 0.0000920350, 0.0001034204, 0.0006947111, 0.0018389737, 0.0038786728, 0.0069669924, 0.0126961613", \
                        "0.0001314091, 0.0001323834, 0.0001460002, 0.0001836950, 0.0009002778, 0.0030035523, 0.0068869204, 0.0126985447", \
                        "0.0002444465, 0.0002247517, 0.0002290687, 0.0002523235, 0.0003414543, 0.0013147125, 0.0051570765, 0.0123735475", \
                        "0.0004813098, 0.0004610307, 0.0004454213, 0.0004518757, 0.0005242193, 0.0006828837, 0.0020500168, 0.0091316827", \
                        "0.0007093299, 0.0007052959, 0.0006854406, 0.0006733404, 0.0007051144, 0.0008322953, 0.0011149896, 0.0066015992", \
                        "0.0009891491, 0.0010452060, 0.0010576432, 0.0010555587, 0.0010268788, 0.0010782338, 0.0013115222, 0.0034597241", \
                        "0.0013986176, 0.0015416848, 0.0016333797, 0.0015899124, 0.0015167385, 0.0015085440, 0.0016263708, 0.0020954400", \
                        "0.0019076446, 0.0021931381, 0.0023447818, 0.0024544381, 0.0023170072, 0.0021689514, 0.0021245114, 0.0024971792");
                }
            }
        }
    }
