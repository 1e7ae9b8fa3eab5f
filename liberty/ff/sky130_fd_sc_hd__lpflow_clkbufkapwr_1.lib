    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:42fa74f0ca28c70f869a5efce632522caacfbbc1c361c6822dabe7fcba7b16f2 */
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0084519143;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0084519329;
        }
        leakage_power () {
            when : "!A";
            value : 0.0084518957;
        }
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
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
            capacitance : 0.0016350097;
            rise_capacitance : 0.0016735210;
            fall_capacitance : 0.0015964984;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.1350640000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0258277671, 0.0304306522, 0.0391350661, 0.0557579566, 0.0881439219, 0.2817763714, 1.0652962632", \
                        "0.0323800263, 0.0368191479, 0.0453265315, 0.0619018294, 0.0944625435, 0.2884375381, 1.0718845445", \
                        "0.0404329115, 0.0449725202, 0.0534070345, 0.0698702770, 0.1025462776, 0.2968805798, 1.0806210233", \
                        "0.0415376183, 0.0465134856, 0.0551258145, 0.0714465823, 0.1039255298, 0.2985234657, 1.0825394051", \
                        "0.0353327441, 0.0413238789, 0.0508582247, 0.0673473220, 0.0995955753, 0.2941431135, 1.0783148916", \
                        "0.0128871035, 0.0203618388, 0.0319931063, 0.0501319851, 0.0825204451, 0.2767381509, 1.0611476663", \
                        "-0.0093604713, -0.0009523002, 0.0121184432, 0.0320764854, 0.0652139795, 0.2595127872, 1.0439585264", \
                        "-0.0430769074, -0.0336501053, -0.0188643251, 0.0035212940, 0.0385660472, 0.2334951188, 1.0178545814");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0341516811, 0.0368574645, 0.0412959870, 0.0486513686, 0.0615368388, 0.1342811537, 0.4278830432", \
                        "0.0439215288, 0.0465929474, 0.0510050017, 0.0583619006, 0.0712690975, 0.1440756279, 0.4375835077", \
                        "0.0733354090, 0.0765443413, 0.0815035115, 0.0894137101, 0.1029144127, 0.1759655367, 0.4691549280", \
                        "0.0978870094, 0.1017405422, 0.1076068644, 0.1163404398, 0.1303715527, 0.2044181104, 0.4975527075", \
                        "0.1338062425, 0.1383736196, 0.1454246933, 0.1557320788, 0.1710368571, 0.2455568126, 0.5393264464", \
                        "0.1901413446, 0.1955024620, 0.2039286401, 0.2163529740, 0.2341476475, 0.3104969457, 0.6043178330", \
                        "0.2307714364, 0.2366056010, 0.2458431204, 0.2595999420, 0.2792090294, 0.3577689328, 0.6511733551", \
                        "0.2836309461, 0.2900165573, 0.3001878538, 0.3155114771, 0.3374144673, 0.4198325079, 0.7131280551");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0108771754, 0.0163714774, 0.0275990441, 0.0503242687, 0.0961006484, 0.3737723106, 1.4994088226", \
                        "0.0112065698, 0.0165537270, 0.0276431474, 0.0503281697, 0.0961006054, 0.3737734466, 1.4994197607", \
                        "0.0129709587, 0.0178116053, 0.0283819658, 0.0507861403, 0.0964240367, 0.3737725921, 1.4994013344", \
                        "0.0154980644, 0.0198601848, 0.0295300162, 0.0511439213, 0.0966026961, 0.3739687818, 1.4994253130", \
                        "0.0195279575, 0.0239520950, 0.0326436810, 0.0525773386, 0.0969457398, 0.3742665237, 1.4994203449", \
                        "0.0254959119, 0.0306745914, 0.0394872000, 0.0573221646, 0.0988801583, 0.3745397503, 1.4996554016", \
                        "0.0294916174, 0.0352559888, 0.0447356195, 0.0620266888, 0.1015901871, 0.3749696258, 1.4998181675", \
                        "0.0343163024, 0.0408567753, 0.0513221714, 0.0689966357, 0.1064470243, 0.3760518179, 1.4999987400");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0074420893, 0.0094479008, 0.0132999688, 0.0207820140, 0.0358330831, 0.1312496224, 0.5236920166", \
                        "0.0074780000, 0.0095011178, 0.0133512372, 0.0208114327, 0.0358451854, 0.1312530319, 0.5236467367", \
                        "0.0103673147, 0.0122883642, 0.0157749500, 0.0228107135, 0.0373161657, 0.1313627038, 0.5236622189", \
                        "0.0133524441, 0.0155980976, 0.0191276961, 0.0255909967, 0.0392947604, 0.1323639092, 0.5236912434", \
                        "0.0171680436, 0.0199154908, 0.0240558878, 0.0305326673, 0.0431146478, 0.1335014410, 0.5241660747", \
                        "0.0223031615, 0.0255439381, 0.0305756589, 0.0379307363, 0.0500190490, 0.1351527574, 0.5251807342", \
                        "0.0258002089, 0.0292790560, 0.0348363788, 0.0429347562, 0.0553449840, 0.1371332234, 0.5256498365", \
                        "0.0302566101, 0.0339741777, 0.0400987172, 0.0491674939, 0.0624398559, 0.1408481374, 0.5257907067");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0006477944, 0.0006823991, 0.0008075826, 0.0010977632, 0.0017565531, 0.0057555971, 0.0222246949", \
                        "0.0014642944, 0.0014333547, 0.0015091952, 0.0016897055, 0.0021478497, 0.0058886890, 0.0222092926", \
                        "0.0047164225, 0.0047307901, 0.0046598876, 0.0047179058, 0.0049044908, 0.0072545179, 0.0234781647", \
                        "0.0079779594, 0.0079971043, 0.0081707283, 0.0080503834, 0.0083226643, 0.0100488816, 0.0245226155", \
                        "0.0142304877, 0.0142381156, 0.0139845558, 0.0142551471, 0.0143032524, 0.0156479096, 0.0270391880", \
                        "0.0250861348, 0.0250555716, 0.0250219314, 0.0249750556, 0.0244241709, 0.0254426521, 0.0326712941", \
                        "0.0340860113, 0.0340160320, 0.0332768887, 0.0331745259, 0.0330138461, 0.0332088284, 0.0399495832", \
                        "0.0455075676, 0.0444991480, 0.0443554259, 0.0441703963, 0.0430908331, 0.0436377237, 0.0494441600");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0008045586, 0.0008365708, 0.0008899552, 0.0010924159, 0.0016134579, 0.0055048352, 0.0218829580", \
                        "0.0015860292, 0.0016232210, 0.0016288689, 0.0017274818, 0.0021072725, 0.0056802562, 0.0219770205", \
                        "0.0050079170, 0.0050179338, 0.0051262280, 0.0051452484, 0.0052654493, 0.0074421662, 0.0217211948", \
                        "0.0092681695, 0.0092927464, 0.0091071032, 0.0092951854, 0.0091298188, 0.0102848200, 0.0227074076", \
                        "0.0159300957, 0.0159596840, 0.0163356488, 0.0159777538, 0.0159358003, 0.0162461242, 0.0258968451", \
                        "0.0279945303, 0.0280130589, 0.0280281373, 0.0280145982, 0.0284728719, 0.0279215942, 0.0350724746", \
                        "0.0364258650, 0.0364358513, 0.0371778908, 0.0371345879, 0.0369516160, 0.0366356458, 0.0411570916", \
                        "0.0484311509, 0.0494334512, 0.0493943325, 0.0492927768, 0.0501141154, 0.0482850885, 0.0510125603");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0007169478, 0.0007646030, 0.0008574837, 0.0010306888, 0.0013569482, 0.0037821123, 0.0141512313", \
                        "0.0007927464, 0.0008408447, 0.0008831964, 0.0010467807, 0.0014066001, 0.0037861611, 0.0141614841", \
                        "0.0016088940, 0.0016151403, 0.0016461903, 0.0017247716, 0.0019601313, 0.0040160076, 0.0143335418", \
                        "0.0027540953, 0.0027531297, 0.0027443095, 0.0027754850, 0.0029415154, 0.0046829952, 0.0140827509", \
                        "0.0057445350, 0.0057220135, 0.0056637040, 0.0054734468, 0.0054660079, 0.0063532113, 0.0150790129", \
                        "0.0129449945, 0.0128951390, 0.0127952033, 0.0126155537, 0.0123964870, 0.0127331113, 0.0178286850", \
                        "0.0186514033, 0.0186001788, 0.0185030674, 0.0186588084, 0.0187504956, 0.0181089785, 0.0215262856", \
                        "0.0275433323, 0.0274971878, 0.0274123692, 0.0272556170, 0.0270131553, 0.0269233841, 0.0287379171");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0008973006, 0.0009641606, 0.0010943760, 0.0013339008, 0.0018511036, 0.0049110826, 0.0173089442", \
                        "0.0009051942, 0.0009679822, 0.0011647246, 0.0014056189, 0.0018433314, 0.0049352246, 0.0173852080", \
                        "0.0018053331, 0.0018100738, 0.0018553475, 0.0020651354, 0.0025231383, 0.0055760924, 0.0178219378", \
                        "0.0033388812, 0.0033255823, 0.0033021253, 0.0033497162, 0.0036287742, 0.0063721384, 0.0193807088", \
                        "0.0068474846, 0.0068165363, 0.0067333878, 0.0067660839, 0.0068075720, 0.0092716936, 0.0207515366", \
                        "0.0151260873, 0.0150983245, 0.0150069103, 0.0148163359, 0.0146231937, 0.0158547533, 0.0271625634", \
                        "0.0231881589, 0.0231782765, 0.0231157401, 0.0224363973, 0.0217418423, 0.0237412793, 0.0341574234", \
                        "0.0335915025, 0.0336123285, 0.0336033678, 0.0334995636, 0.0333084673, 0.0342400556, 0.0441860733");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0001946055, 0.0003048427, 0.0005480988, 0.0010113616, 0.0019629391, 0.0077371261, 0.0311502028", \
                        "0.0001729901, 0.0002918116, 0.0005339873, 0.0010107791, 0.0019629458, 0.0077368266, 0.0311498685", \
                        "0.0001376598, 0.0002608827, 0.0005201786, 0.0010103357, 0.0019627860, 0.0077369267, 0.0311473230", \
                        "0.0001367513, 0.0002213088, 0.0004752811, 0.0009811214, 0.0019648072, 0.0077341505, 0.0311493162", \
                        "0.0001115033, 0.0001701898, 0.0003952286, 0.0008998768, 0.0019410056, 0.0077364459, 0.0311469648", \
                        "0.0002847455, 0.0002153252, 0.0002861451, 0.0007749229, 0.0019049013, 0.0077365209, 0.0311434713", \
                        "0.0004623039, 0.0003869541, 0.0003321131, 0.0007016019, 0.0018500285, 0.0077317579, 0.0311452827", \
                        "0.0007027316, 0.0006240189, 0.0004913144, 0.0007208116, 0.0018119664, 0.0077534440, 0.0311453274");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0001799907, 0.0003032925, 0.0005400627, 0.0010335838, 0.0020037446, 0.0078914027, 0.0317625369", \
                        "0.0001772327, 0.0002961535, 0.0005451989, 0.0010329667, 0.0020038315, 0.0078915622, 0.0317643348", \
                        "0.0001273557, 0.0002538743, 0.0005169148, 0.0010355353, 0.0019992669, 0.0078918512, 0.0317628739", \
                        "0.0001159210, 0.0002031044, 0.0004583905, 0.0010072123, 0.0020062966, 0.0078842225, 0.0317622174", \
                        "0.0001443696, 0.0001747644, 0.0003480090, 0.0009250609, 0.0019780272, 0.0078872513, 0.0317618638", \
                        "0.0001975936, 0.0001852786, 0.0002782950, 0.0007507065, 0.0018367625, 0.0078825918, 0.0317555338", \
                        "0.0003550353, 0.0002752186, 0.0003327086, 0.0006953867, 0.0017536897, 0.0078549610, 0.0317579817", \
                        "0.0005664275, 0.0004974880, 0.0005048562, 0.0007185341, 0.0016846215, 0.0078196423, 0.0317555281");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0001139065, 0.0001585907, 0.0002862453, 0.0005551783, 0.0011433531, 0.0047482453, 0.0190936791", \
                        "0.0001077361, 0.0001546137, 0.0002834209, 0.0005543243, 0.0011427164, 0.0047487922, 0.0190774258", \
                        "0.0001105497, 0.0000951638, 0.0001129799, 0.0004318212, 0.0010567795, 0.0047298356, 0.0190775997", \
                        "0.0002771574, 0.0003138222, 0.0002697961, 0.0002789974, 0.0009322587, 0.0047002551, 0.0190887187", \
                        "0.0005068525, 0.0005673020, 0.0006946301, 0.0005768321, 0.0007737490, 0.0046867855, 0.0190578079", \
                        "0.0006868506, 0.0007246604, 0.0008643556, 0.0009525921, 0.0008096774, 0.0044839655, 0.0190867704", \
                        "0.0007709077, 0.0007415922, 0.0008363336, 0.0009591540, 0.0008499262, 0.0042832225, 0.0191404217", \
                        "0.0007798027, 0.0007261110, 0.0007485971, 0.0008430086, 0.0008284764, 0.0038911959, 0.0191230364");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010067400, 0.0020270400, 0.0040814000, 0.0082177900, 0.0333156000, 0.1350640000");
                    values ("0.0001402001, 0.0002367514, 0.0004035881, 0.0007313955, 0.0014185828, 0.0057925784, 0.0232625593", \
                        "0.0001386920, 0.0002322336, 0.0004004191, 0.0007301455, 0.0014179273, 0.0057926713, 0.0232454964", \
                        "0.0001006368, 0.0000923590, 0.0001818726, 0.0006131080, 0.0013053927, 0.0057697877, 0.0232488767", \
                        "0.0001671463, 0.0001946028, 0.0001930088, 0.0003571862, 0.0011716244, 0.0057261141, 0.0232548462", \
                        "0.0004017088, 0.0004424079, 0.0004775129, 0.0005217515, 0.0008701976, 0.0057242569, 0.0232058369", \
                        "0.0006584589, 0.0007031450, 0.0007907116, 0.0009313397, 0.0010476024, 0.0054848257, 0.0232377284", \
                        "0.0007188324, 0.0007759710, 0.0008714147, 0.0010449042, 0.0011804247, 0.0052912228, 0.0232804642", \
                        "0.0007893234, 0.0008074779, 0.0008927622, 0.0010853998, 0.0011833905, 0.0051094709, 0.0233158806");
                }
            }
        }
    }
