    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso0p_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:60061cb2272a5d246fb8d0ab76f1d9d5fc7d37f1ec5df7e316780a019502a0f3 */
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000000;
        cell_leakage_power : 0.0062682472;
        cell_footprint : "sky130_fd_sc_hd__inputiso0p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!SLEEP&A";
            value : 0.0084465279;
        }
        leakage_power () {
            when : "!SLEEP&!A";
            value : 0.0029060707;
        }
        leakage_power () {
            when : "SLEEP&A";
            value : 0.0068764994;
        }
        leakage_power () {
            when : "SLEEP&!A";
            value : 0.0068438911;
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
            capacitance : 0.0009926308;
            rise_capacitance : 0.0010478117;
            fall_capacitance : 0.0009374499;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010400055;
            rise_capacitance : 0.0010867916;
            fall_capacitance : 0.0009932194;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(!SLEEP&A)";
            max_capacitance : 0.1421940000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0609107578, 0.0759401387, 0.1260942135, 0.3201032855, 1.1122814926", \
                        "0.0676015165, 0.0826187896, 0.1327405118, 0.3268018504, 1.1189697179", \
                        "0.0878820065, 0.1031910123, 0.1533402729, 0.3476174487, 1.1397070218", \
                        "0.1054027416, 0.1213589982, 0.1720963372, 0.3666093962, 1.1589012228", \
                        "0.1253606946, 0.1427286658, 0.1943082115, 0.3892165926, 1.1816435164", \
                        "0.1409631409, 0.1615387425, 0.2152737231, 0.4100072761, 1.2028933695", \
                        "0.1381580732, 0.1641854468, 0.2237945757, 0.4186693864, 1.2117369024");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0872684939, 0.0988243980, 0.1277431319, 0.2159983426, 0.5620218683", \
                        "0.0978614312, 0.1093974114, 0.1383211140, 0.2265808180, 0.5726238178", \
                        "0.1383901412, 0.1498505104, 0.1787168131, 0.2670686240, 0.6132916386", \
                        "0.1875299783, 0.1993159750, 0.2283924552, 0.3169323660, 0.6630105568", \
                        "0.2620471662, 0.2762042572, 0.3080298964, 0.3982267690, 0.7443844386", \
                        "0.3693716244, 0.3871230857, 0.4242284773, 0.5174886414, 0.8643311871", \
                        "0.5252961013, 0.5476662403, 0.5932419756, 0.6926000537, 1.0397909942");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0164475206, 0.0319994946, 0.0968734554, 0.3709403282, 1.4991495630", \
                        "0.0164403528, 0.0319991312, 0.0968748590, 0.3709468398, 1.4991574428", \
                        "0.0174040796, 0.0328143868, 0.0970434864, 0.3709435895, 1.4991708793", \
                        "0.0191359678, 0.0343057947, 0.0979426108, 0.3709813028, 1.4991794609", \
                        "0.0227810891, 0.0372768169, 0.0990831785, 0.3715044618, 1.4991813575", \
                        "0.0294634556, 0.0435540076, 0.1016873928, 0.3720257133, 1.4994102114", \
                        "0.0393963205, 0.0552345217, 0.1083055717, 0.3726698041, 1.5000010098");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0155459327, 0.0228019405, 0.0482239377, 0.1536772285, 0.6065316126", \
                        "0.0155462077, 0.0228024875, 0.0482220339, 0.1536639817, 0.6065453897", \
                        "0.0155417844, 0.0228561099, 0.0482779158, 0.1536803974, 0.6065335870", \
                        "0.0170028466, 0.0238853779, 0.0487115486, 0.1537564413, 0.6065573174", \
                        "0.0225161369, 0.0295459296, 0.0528503307, 0.1551725096, 0.6066135253", \
                        "0.0307348573, 0.0388637759, 0.0608120443, 0.1587826567, 0.6074152115", \
                        "0.0420150305, 0.0521173817, 0.0746402100, 0.1652769197, 0.6091498041");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0025521498, 0.0026248721, 0.0030762174, 0.0063275676, 0.0251414630", \
                        "0.0035149312, 0.0036385736, 0.0036747617, 0.0064259568, 0.0242594920", \
                        "0.0072994324, 0.0071907933, 0.0074089788, 0.0084745934, 0.0245222306", \
                        "0.0124698314, 0.0124958924, 0.0124073915, 0.0128104542, 0.0263735391", \
                        "0.0222306660, 0.0222717624, 0.0221691592, 0.0227576334, 0.0300114620", \
                        "0.0394141968, 0.0395244857, 0.0394821717, 0.0388107017, 0.0421548992", \
                        "0.0689641320, 0.0692121337, 0.0694160682, 0.0683931216, 0.0696734464");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0031962899, 0.0034218633, 0.0037617669, 0.0083323082, 0.0306390682", \
                        "0.0036833854, 0.0038330647, 0.0044417463, 0.0086832845, 0.0319375262", \
                        "0.0072533069, 0.0074751044, 0.0072461257, 0.0100727214, 0.0316320898", \
                        "0.0127020930, 0.0127684654, 0.0128120677, 0.0139260592, 0.0309485800", \
                        "0.0226621352, 0.0227257669, 0.0227445730, 0.0220637212, 0.0353149067", \
                        "0.0404584654, 0.0405609947, 0.0406263527, 0.0404655633, 0.0468233988", \
                        "0.0712826575, 0.0715200123, 0.0718109202, 0.0713484965, 0.0720676788");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0030145482, 0.0032175138, 0.0039466466, 0.0064709527, 0.0179360104", \
                        "0.0032468781, 0.0033926685, 0.0040587636, 0.0065514158, 0.0179639368", \
                        "0.0037186089, 0.0039391261, 0.0042645994, 0.0069359389, 0.0180174768", \
                        "0.0049635072, 0.0050264323, 0.0051331477, 0.0075224412, 0.0182638365", \
                        "0.0079822457, 0.0080189016, 0.0080798118, 0.0095583188, 0.0199750091", \
                        "0.0131533076, 0.0132171906, 0.0133794695, 0.0140362238, 0.0225999192", \
                        "0.0231479266, 0.0232008695, 0.0233069628, 0.0237508395, 0.0282701550");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0037741103, 0.0040417618, 0.0046135362, 0.0078024537, 0.0262339913", \
                        "0.0037271295, 0.0040687935, 0.0047193479, 0.0078743202, 0.0262754424", \
                        "0.0040711973, 0.0043296522, 0.0053533064, 0.0079647764, 0.0263676375", \
                        "0.0050564836, 0.0051595546, 0.0060737694, 0.0085470036, 0.0267049561", \
                        "0.0085141238, 0.0085562470, 0.0090562587, 0.0111443141, 0.0266959854", \
                        "0.0149686523, 0.0149906741, 0.0151497452, 0.0170001244, 0.0298931898", \
                        "0.0273264652, 0.0272854716, 0.0272108861, 0.0279578726, 0.0394344704");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0003046164, 0.0005509888, 0.0020550533, 0.0083576246, 0.0340233752", \
                        "0.0003045691, 0.0005506724, 0.0020548651, 0.0083575074, 0.0340279745", \
                        "0.0002454658, 0.0005112738, 0.0020873237, 0.0083574404, 0.0340276557", \
                        "0.0001900436, 0.0004959109, 0.0020754193, 0.0083526212, 0.0340253044", \
                        "0.0002045554, 0.0004294492, 0.0019896642, 0.0085045019, 0.0340281799", \
                        "0.0003986141, 0.0004939884, 0.0018458615, 0.0083593058, 0.0340197025", \
                        "0.0007396830, 0.0008276625, 0.0016489868, 0.0083234278, 0.0340263227");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0004258768, 0.0007267543, 0.0025889867, 0.0104095624, 0.0423353012", \
                        "0.0004264071, 0.0007266192, 0.0025890284, 0.0104094610, 0.0423364684", \
                        "0.0002925484, 0.0006766275, 0.0025332781, 0.0104087638, 0.0423387994", \
                        "0.0002359039, 0.0006292149, 0.0025085483, 0.0104132782, 0.0423361538", \
                        "0.0001827328, 0.0005407926, 0.0025080585, 0.0101740349, 0.0423382501", \
                        "0.0003561410, 0.0003946740, 0.0024142841, 0.0104190979, 0.0423327944", \
                        "0.0007733171, 0.0007707654, 0.0020017886, 0.0104169551, 0.0423428842");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0004353804, 0.0004907917, 0.0012731416, 0.0053922947, 0.0222610185", \
                        "0.0004354541, 0.0004901381, 0.0012727171, 0.0053907086, 0.0222606682", \
                        "0.0004321297, 0.0004833641, 0.0012720144, 0.0053922429, 0.0222596884", \
                        "0.0003280251, 0.0002152325, 0.0011644278, 0.0053807174, 0.0222621057", \
                        "0.0005522703, 0.0003958286, 0.0008941120, 0.0052744048, 0.0222606435", \
                        "0.0008784099, 0.0009801292, 0.0008070087, 0.0049961867, 0.0222271711", \
                        "0.0016496977, 0.0019085463, 0.0019143848, 0.0046101390, 0.0222393648");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0005415608, 0.0006051699, 0.0017970638, 0.0078269118, 0.0321052481", \
                        "0.0005418012, 0.0006047447, 0.0017967583, 0.0078264438, 0.0321093899", \
                        "0.0005396986, 0.0005983450, 0.0017959117, 0.0078276802, 0.0321104816", \
                        "0.0004012634, 0.0003546999, 0.0017413858, 0.0078112846, 0.0321051911", \
                        "0.0005863597, 0.0006312057, 0.0013696079, 0.0076473047, 0.0320982433", \
                        "0.0007729313, 0.0010486002, 0.0006684947, 0.0076118187, 0.0320484744", \
                        "0.0013392603, 0.0018677049, 0.0015319249, 0.0067801378, 0.0320642113");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0979042764, 0.1127904781, 0.1631315929, 0.3572613811, 1.1494900697", \
                        "0.1082140191, 0.1233029332, 0.1734230373, 0.3675429102, 1.1601992835", \
                        "0.1478580496, 0.1628633385, 0.2129503623, 0.4071118413, 1.1994817895", \
                        "0.1869828369, 0.2020104100, 0.2521535139, 0.4463972359, 1.2385609429", \
                        "0.2440015351, 0.2590634243, 0.3092372236, 0.5036275182, 1.2959552242", \
                        "0.3282492383, 0.3434198862, 0.3936975777, 0.5881729761, 1.3806504743", \
                        "0.4559608643, 0.4714239481, 0.5219359591, 0.7166031959, 1.5091163784");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0899660882, 0.1011858590, 0.1295179200, 0.2173536299, 0.5633169061", \
                        "0.0976300264, 0.1088381558, 0.1373202995, 0.2251130090, 0.5708466187", \
                        "0.1129491740, 0.1241248943, 0.1525930998, 0.2404305269, 0.5863105385", \
                        "0.1216669358, 0.1328457567, 0.1613447656, 0.2492180006, 0.5951440909", \
                        "0.1286061916, 0.1397692133, 0.1682393871, 0.2561165891, 0.6022550299", \
                        "0.1275089114, 0.1386682769, 0.1671507049, 0.2550896093, 0.6011374978", \
                        "0.1050744467, 0.1163408138, 0.1449672030, 0.2330556192, 0.5790608172");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0165387767, 0.0320794632, 0.0968959514, 0.3709401611, 1.4991743179", \
                        "0.0165347972, 0.0320789464, 0.0968968503, 0.3709462378, 1.4991649616", \
                        "0.0165605709, 0.0321008065, 0.0969066834, 0.3709454444, 1.4991647678", \
                        "0.0167375649, 0.0322979380, 0.0970025203, 0.3709467227, 1.4991779340", \
                        "0.0170140684, 0.0325199296, 0.0971474461, 0.3709905453, 1.4991690936", \
                        "0.0175918007, 0.0329874397, 0.0974701917, 0.3710135545, 1.4991741320", \
                        "0.0187941410, 0.0338535955, 0.0980278418, 0.3711132256, 1.4991860663");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0143430290, 0.0217617583, 0.0474686527, 0.1532150822, 0.6062733651", \
                        "0.0143416465, 0.0217612904, 0.0474703649, 0.1532163263, 0.6062819632", \
                        "0.0144308545, 0.0218236102, 0.0474901288, 0.1532265057, 0.6062326391", \
                        "0.0144359498, 0.0218674916, 0.0475595089, 0.1532592173, 0.6062481438", \
                        "0.0144707445, 0.0219163546, 0.0476072837, 0.1532763232, 0.6062331853", \
                        "0.0145875556, 0.0220420585, 0.0477105637, 0.1533128039, 0.6062943904", \
                        "0.0150760755, 0.0224837116, 0.0479958355, 0.1533914413, 0.6062892382");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0034359364, 0.0035885798, 0.0038392547, 0.0071905020, 0.0248479314", \
                        "0.0034362402, 0.0035334322, 0.0038792925, 0.0072026999, 0.0248208300", \
                        "0.0043653454, 0.0044471090, 0.0045751235, 0.0077408047, 0.0242408391", \
                        "0.0060390680, 0.0059880883, 0.0058648288, 0.0087244728, 0.0244434219", \
                        "0.0084237800, 0.0086459382, 0.0086653597, 0.0101742782, 0.0257287566", \
                        "0.0144653726, 0.0144712359, 0.0143258516, 0.0142538700, 0.0277092508", \
                        "0.0309500847, 0.0308969641, 0.0299888466, 0.0281302250, 0.0337455812");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0044314566, 0.0046258714, 0.0048066876, 0.0079989928, 0.0309451239", \
                        "0.0044196486, 0.0046951363, 0.0048358509, 0.0080011416, 0.0309418839", \
                        "0.0046790470, 0.0047465079, 0.0050285849, 0.0077772104, 0.0316053443", \
                        "0.0060856056, 0.0062305948, 0.0064997092, 0.0081509847, 0.0308287670", \
                        "0.0097095250, 0.0094847788, 0.0093070287, 0.0101033536, 0.0287036133", \
                        "0.0167712845, 0.0167023779, 0.0163560998, 0.0162733763, 0.0277198616", \
                        "0.0315279071, 0.0314099089, 0.0315476869, 0.0314634515, 0.0352999214");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0027278534, 0.0030887777, 0.0036857239, 0.0061982964, 0.0180776729", \
                        "0.0031409129, 0.0033093608, 0.0038507674, 0.0068129856, 0.0180832708", \
                        "0.0076993757, 0.0074664570, 0.0081920245, 0.0094336791, 0.0209289595", \
                        "0.0137124903, 0.0137333774, 0.0135308038, 0.0138171208, 0.0236238125", \
                        "0.0244571649, 0.0244392658, 0.0243964064, 0.0240917127, 0.0316309725", \
                        "0.0435435122, 0.0435085846, 0.0434106629, 0.0432336128, 0.0450366424", \
                        "0.0772428344, 0.0772054257, 0.0770759465, 0.0766852478, 0.0754545067");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0035262176, 0.0035457276, 0.0044455917, 0.0081394387, 0.0264237595", \
                        "0.0040620162, 0.0043023277, 0.0050417106, 0.0075894926, 0.0262125702", \
                        "0.0078591479, 0.0082465094, 0.0079229069, 0.0096525152, 0.0229382149", \
                        "0.0134561496, 0.0134813201, 0.0137787091, 0.0148478431, 0.0237419376", \
                        "0.0238956121, 0.0238944823, 0.0238465723, 0.0242985775, 0.0279325092", \
                        "0.0423979246, 0.0423858353, 0.0423019646, 0.0420140333, 0.0445222349", \
                        "0.0748474648, 0.0748382162, 0.0747380709, 0.0743064499, 0.0755796120");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0002945212, 0.0005458882, 0.0020543004, 0.0083579236, 0.0340280911", \
                        "0.0002950803, 0.0005459827, 0.0020542814, 0.0083568294, 0.0340247359", \
                        "0.0002913779, 0.0005359621, 0.0020544023, 0.0083574536, 0.0340235508", \
                        "0.0002863425, 0.0005352584, 0.0020568557, 0.0083571086, 0.0340256578", \
                        "0.0002783104, 0.0005301460, 0.0020582212, 0.0083566074, 0.0340259071", \
                        "0.0002692164, 0.0005387255, 0.0020682195, 0.0083551409, 0.0340259505", \
                        "0.0003985237, 0.0005691818, 0.0021233222, 0.0083544625, 0.0340277037");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0004127058, 0.0007199440, 0.0025878701, 0.0104093321, 0.0423391246", \
                        "0.0004138205, 0.0007202377, 0.0025878056, 0.0104093115, 0.0423369150", \
                        "0.0004087461, 0.0007358131, 0.0025867459, 0.0104092527, 0.0423366345", \
                        "0.0004059323, 0.0007355687, 0.0025832434, 0.0104084634, 0.0423355473", \
                        "0.0003763310, 0.0007253068, 0.0025829746, 0.0104084914, 0.0423388306", \
                        "0.0003324015, 0.0007012572, 0.0025868295, 0.0104055464, 0.0423358358", \
                        "0.0003399324, 0.0006926848, 0.0025458570, 0.0104016842, 0.0423385726");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0003420601, 0.0004999417, 0.0013263471, 0.0054281304, 0.0222697110", \
                        "0.0003484984, 0.0004998487, 0.0013272526, 0.0054282173, 0.0222665084", \
                        "0.0003436510, 0.0004849111, 0.0013242929, 0.0054280558, 0.0222712831", \
                        "0.0003420480, 0.0004975815, 0.0013250231, 0.0054256821, 0.0222675726", \
                        "0.0003393672, 0.0004941982, 0.0013226986, 0.0054238501, 0.0222680880", \
                        "0.0003262191, 0.0004818368, 0.0013182489, 0.0054227798, 0.0222626758", \
                        "0.0002748656, 0.0004242938, 0.0012958607, 0.0054156603, 0.0222631728");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532800, 0.0084319000, 0.0346261000, 0.1421940000");
                    values ("0.0004405635, 0.0006719337, 0.0019903402, 0.0078836940, 0.0321178349", \
                        "0.0004306563, 0.0006719829, 0.0019909056, 0.0078835936, 0.0321226328", \
                        "0.0004282765, 0.0006826607, 0.0019875148, 0.0078830618, 0.0321213902", \
                        "0.0004406574, 0.0006685211, 0.0019874121, 0.0078808889, 0.0321131404", \
                        "0.0004371340, 0.0006643626, 0.0019850266, 0.0078790168, 0.0321214289", \
                        "0.0004224903, 0.0006502790, 0.0019781115, 0.0078776047, 0.0321176648", \
                        "0.0003597207, 0.0006013606, 0.0019478725, 0.0078689299, 0.0321192057");
                }
            }
        }
    }
