    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:d6cac923d006d41a14048ae70ea7bcf88efbbed6cdcabf98a17cd214d60f06b9 */
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0087917093;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0175575933;
        }
        leakage_power () {
            when : "!A";
            value : 0.0000258253;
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
            capacitance : 0.0024803430;
            rise_capacitance : 0.0024900168;
            fall_capacitance : 0.0024706693;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.2755520000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0111624680, 0.0136953732, 0.0190213812, 0.0235822600, 0.0302247642, 0.0542856779, 0.1068110612, 0.2221826671, 0.4759967934, 1.0346222348", \
                        "0.0187997986, 0.0226119251, 0.0290634849, 0.0335287837, 0.0401180024, 0.0642434214, 0.1169067019, 0.2323826038, 0.4862692834, 1.0449405842", \
                        "0.0247802717, 0.0299901461, 0.0387054929, 0.0448652869, 0.0526037300, 0.0766932336, 0.1293297962, 0.2448505968, 0.4987761612, 1.0574785414", \
                        "0.0332383119, 0.0403254596, 0.0523015387, 0.0607396752, 0.0712372699, 0.1003945680, 0.1528410689, 0.2682953614, 0.5222488373, 1.0809576069", \
                        "0.0458804030, 0.0552162416, 0.0713772785, 0.0829489906, 0.0974000660, 0.1371591654, 0.1974170103, 0.3124725641, 0.5662643832, 1.1249478120", \
                        "0.0657898318, 0.0778445652, 0.0990387063, 0.1144939562, 0.1340973505, 0.1887609673, 0.2707181176, 0.3959030073, 0.6490484794, 1.2074261017", \
                        "0.0984437258, 0.1137846243, 0.1411504090, 0.1613161409, 0.1871685283, 0.2610058308, 0.3737483862, 0.5412495304, 0.8050485088, 1.3623895578", \
                        "0.1225196717, 0.1396500459, 0.1705891974, 0.1935134476, 0.2230040692, 0.3079450739, 0.4396796066, 0.6359985148, 0.9291224134, 1.4852656666", \
                        "0.1543568970, 0.1732720614, 0.2080494110, 0.2340300223, 0.2675733636, 0.3647962088, 0.5177491260, 0.7481167070, 1.0892425253, 1.6539464457");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0108757365, 0.0134169362, 0.0186629313, 0.0230878251, 0.0294725199, 0.0524054554, 0.1022751735, 0.2117169540, 0.4524550120, 0.9822740786", \
                        "0.0151538259, 0.0189821215, 0.0256226795, 0.0303489341, 0.0367662751, 0.0599342794, 0.1100506480, 0.2196421953, 0.4604546310, 0.9903150851", \
                        "0.0169183605, 0.0220970625, 0.0310631356, 0.0375231822, 0.0456602956, 0.0695063047, 0.1196658559, 0.2293582008, 0.4702354293, 1.0001372197", \
                        "0.0171026537, 0.0241063120, 0.0362667662, 0.0450280644, 0.0560778595, 0.0870125087, 0.1380213065, 0.2476688460, 0.4885922415, 1.0185227602", \
                        "0.0139250264, 0.0231439123, 0.0393645188, 0.0511833015, 0.0661596342, 0.1082157527, 0.1724100756, 0.2823836175, 0.5231177253, 1.0530070425", \
                        "0.0040074818, 0.0159968651, 0.0371373098, 0.0526912216, 0.0726306982, 0.1294344318, 0.2167484403, 0.3485171200, 0.5883326105, 1.1177853662", \
                        "-0.0192446782, -0.0038253595, 0.0235175561, 0.0436701590, 0.0696122798, 0.1447861778, 0.2628052872, 0.4420455175, 0.7122748364, 1.2399273572", \
                        "-0.0393586472, -0.0220391055, 0.0089547325, 0.0318604387, 0.0613584748, 0.1471325732, 0.2834730766, 0.4922894950, 0.8060969583, 1.3372105302", \
                        "-0.0679892117, -0.0487413548, -0.0137813157, 0.0122138202, 0.0457406841, 0.1433461966, 0.2999178730, 0.5425979495, 0.9085705218, 1.4713327208");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0062515311, 0.0094579730, 0.0165164298, 0.0227673240, 0.0320363405, 0.0661713970, 0.1412842018, 0.3066130815, 0.6705191335, 1.4715386647", \
                        "0.0115716606, 0.0143442458, 0.0191052592, 0.0242313120, 0.0325427694, 0.0661714803, 0.1412894823, 0.3066340849, 0.6705766593, 1.4715638050", \
                        "0.0161160491, 0.0196621327, 0.0259752957, 0.0303117212, 0.0370888441, 0.0670392487, 0.1412876183, 0.3066256545, 0.6705622638, 1.4715950433", \
                        "0.0231941041, 0.0280253414, 0.0361563105, 0.0420096166, 0.0495839424, 0.0747420956, 0.1422529207, 0.3066349252, 0.6705662808, 1.4715941833", \
                        "0.0338593905, 0.0403985702, 0.0516502871, 0.0595643936, 0.0694185966, 0.0975977850, 0.1545786330, 0.3072223253, 0.6705709990, 1.4715894136", \
                        "0.0511760760, 0.0593874743, 0.0743842102, 0.0853454358, 0.0990394157, 0.1364607659, 0.1950640253, 0.3256770514, 0.6705624900, 1.4715939699", \
                        "0.0812099176, 0.0908678149, 0.1095357436, 0.1238210406, 0.1423460562, 0.1943479451, 0.2715878952, 0.3947049214, 0.6953755271, 1.4715862594", \
                        "0.1043634025, 0.1145031446, 0.1348699026, 0.1507978111, 0.1717879310, 0.2324485271, 0.3233388635, 0.4606734640, 0.7364221589, 1.4746891118", \
                        "0.1358849476, 0.1461997804, 0.1680130851, 0.1855427169, 0.2089750756, 0.2786723765, 0.3859620782, 0.5441428175, 0.8101332011, 1.4999216215");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0051132502, 0.0079010960, 0.0140444060, 0.0194902977, 0.0275730852, 0.0573603564, 0.1229318175, 0.2672642531, 0.5849443965, 1.2842107881", \
                        "0.0095346247, 0.0122692072, 0.0169514945, 0.0212797113, 0.0283611325, 0.0573653395, 0.1229313503, 0.2672709583, 0.5849895298, 1.2842100967", \
                        "0.0139417953, 0.0176126170, 0.0238475340, 0.0283542755, 0.0341585837, 0.0590876650, 0.1229290102, 0.2672537266, 0.5849927813, 1.2842248549", \
                        "0.0203977492, 0.0255332372, 0.0340631495, 0.0400785856, 0.0476500524, 0.0698377300, 0.1256100045, 0.2672723329, 0.5849972984, 1.2842008735", \
                        "0.0301603130, 0.0370106048, 0.0487702804, 0.0570879319, 0.0674194614, 0.0960841917, 0.1442102610, 0.2703953622, 0.5849611580, 1.2842223170", \
                        "0.0465350260, 0.0550261798, 0.0702470034, 0.0814560832, 0.0956555104, 0.1349614551, 0.1943113324, 0.3008772705, 0.5874779785, 1.2842042594", \
                        "0.0754554601, 0.0855097140, 0.1042169621, 0.1183863636, 0.1368740479, 0.1903015281, 0.2715098253, 0.3934561036, 0.6343342042, 1.2848152205", \
                        "0.0979129241, 0.1085206514, 0.1289771458, 0.1446932639, 0.1653721878, 0.2264944103, 0.3216338159, 0.4635238972, 0.6953612768, 1.3014574570", \
                        "0.1286702992, 0.1394507876, 0.1614728512, 0.1787560626, 0.2017036558, 0.2706802203, 0.3813505805, 0.5474716021, 0.7971933042, 1.3510451504");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0001215142, 0.0001642532, 0.0002430716, 0.0003130728, 0.0004178443, 0.0008190661, 0.0016725493, 0.0035435423, 0.0076586398, 0.0167134496", \
                        "0.0003048825, 0.0003111645, 0.0003416881, 0.0003783078, 0.0004839397, 0.0008679910, 0.0017434136, 0.0036177432, 0.0077336468, 0.0167880068", \
                        "0.0005930488, 0.0005839412, 0.0005911832, 0.0005984839, 0.0006461776, 0.0009555156, 0.0018332314, 0.0037095157, 0.0078273201, 0.0168860493", \
                        "0.0013497358, 0.0011742485, 0.0011011602, 0.0011033300, 0.0010863013, 0.0011903788, 0.0020071048, 0.0038838314, 0.0080042807, 0.0170633023", \
                        "0.0033524062, 0.0028970118, 0.0023419123, 0.0021801310, 0.0020513719, 0.0020498464, 0.0022987104, 0.0042162351, 0.0083357083, 0.0173954483", \
                        "0.0083461759, 0.0070629517, 0.0057393407, 0.0050454385, 0.0044424665, 0.0038382217, 0.0038766459, 0.0047542892, 0.0089641525, 0.0180223327", \
                        "0.0185000397, 0.0165805141, 0.0136686057, 0.0120256650, 0.0107524904, 0.0081550962, 0.0071296877, 0.0073526567, 0.0099482802, 0.0192030619", \
                        "0.0267054284, 0.0248077799, 0.0213734435, 0.0187136751, 0.0163497334, 0.0125390507, 0.0104006031, 0.0098487901, 0.0111597949, 0.0201410173", \
                        "0.0381807448, 0.0358902026, 0.0315834168, 0.0292241235, 0.0254320392, 0.0195004245, 0.0147541510, 0.0138054807, 0.0140173273, 0.0214418370");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0001202018, 0.0001527997, 0.0002183156, 0.0002772639, 0.0003665661, 0.0006843639, 0.0013956317, 0.0029578376, 0.0063938977, 0.0139597741", \
                        "0.0002524475, 0.0002753093, 0.0002900631, 0.0003309877, 0.0004236181, 0.0007569287, 0.0014564599, 0.0030208080, 0.0064590452, 0.0140226596", \
                        "0.0004838714, 0.0004531047, 0.0004701552, 0.0005031264, 0.0005282031, 0.0008282318, 0.0015298657, 0.0030966146, 0.0065365361, 0.0141031923", \
                        "0.0013213422, 0.0010948470, 0.0009002579, 0.0008640162, 0.0008949335, 0.0010060387, 0.0016655950, 0.0032371023, 0.0066796311, 0.0142484591", \
                        "0.0035072535, 0.0028930737, 0.0022361376, 0.0019282489, 0.0017643095, 0.0016930020, 0.0019574794, 0.0034970337, 0.0069468409, 0.0145198577", \
                        "0.0075900608, 0.0070457630, 0.0057423076, 0.0049777018, 0.0042544780, 0.0033067756, 0.0032132450, 0.0040582536, 0.0074401049, 0.0150243285", \
                        "0.0158208977, 0.0149447488, 0.0135790878, 0.0125214805, 0.0107427098, 0.0077581292, 0.0061296842, 0.0061200611, 0.0085142203, 0.0159550344", \
                        "0.0226464946, 0.0212677738, 0.0194017673, 0.0185821344, 0.0170192745, 0.0122854643, 0.0087509887, 0.0081326337, 0.0090980062, 0.0166814291", \
                        "0.0321515995, 0.0305067098, 0.0283786346, 0.0265212819, 0.0252591190, 0.0194276744, 0.0138731157, 0.0109344972, 0.0117167506, 0.0176749981");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0005795208, 0.0007392191, 0.0010532802, 0.0013101026, 0.0016752859, 0.0029743831, 0.0057903172, 0.0117435057, 0.0250765662, 0.0544204468", \
                        "0.0016532139, 0.0017188053, 0.0018080790, 0.0018617061, 0.0021636192, 0.0035060034, 0.0063510349, 0.0125433488, 0.0256489600, 0.0549943859", \
                        "0.0029466835, 0.0030490001, 0.0031943825, 0.0032805107, 0.0033711045, 0.0041436233, 0.0070247613, 0.0132393262, 0.0263437296, 0.0556950555", \
                        "0.0051117957, 0.0053592394, 0.0056614607, 0.0058203517, 0.0059844645, 0.0063224476, 0.0082632333, 0.0145277516, 0.0281620218, 0.0570008951", \
                        "0.0086366758, 0.0091159994, 0.0098181384, 0.0102046181, 0.0105762746, 0.0112554808, 0.0119101755, 0.0168941838, 0.0306007135, 0.0605643908", \
                        "0.0146558871, 0.0154134928, 0.0166266888, 0.0174152686, 0.0182759630, 0.0199024139, 0.0212290221, 0.0226078863, 0.0350837107, 0.0651586200", \
                        "0.0252242318, 0.0263948043, 0.0282403472, 0.0294877904, 0.0309784163, 0.0344626699, 0.0376305820, 0.0401097147, 0.0434074194, 0.0736246506", \
                        "0.0332798425, 0.0347366154, 0.0370023187, 0.0385242214, 0.0403599509, 0.0449614802, 0.0497807338, 0.0535420251, 0.0567426551, 0.0802000821", \
                        "0.0440675348, 0.0458739687, 0.0486639324, 0.0505193269, 0.0527515726, 0.0585327710, 0.0654491245, 0.0712978740, 0.0758398624, 0.0890514069");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0007223493, 0.0009259456, 0.0013263075, 0.0016540383, 0.0021206606, 0.0037832137, 0.0073898709, 0.0156319571, 0.0334122379, 0.0725458488", \
                        "0.0019067315, 0.0019796976, 0.0020723709, 0.0021839446, 0.0026989853, 0.0044119063, 0.0080520497, 0.0159828690, 0.0341158844, 0.0732500265", \
                        "0.0034042252, 0.0035158989, 0.0036759071, 0.0037693805, 0.0038675584, 0.0051684939, 0.0088494436, 0.0168052069, 0.0349697702, 0.0741119466", \
                        "0.0059827081, 0.0062341162, 0.0065421822, 0.0067091111, 0.0068834031, 0.0072458285, 0.0103194667, 0.0183303881, 0.0357891742, 0.0757159102", \
                        "0.0101995898, 0.0107403963, 0.0114757679, 0.0118632831, 0.0122363257, 0.0129387832, 0.0136757031, 0.0211381326, 0.0386739951, 0.0770492644", \
                        "0.0172743544, 0.0182059532, 0.0196270950, 0.0204914599, 0.0213870195, 0.0230165677, 0.0243833867, 0.0262973340, 0.0439925924, 0.0824845207", \
                        "0.0295220858, 0.0310085232, 0.0333213728, 0.0348368491, 0.0365709596, 0.0402884694, 0.0434624254, 0.0460255764, 0.0537587439, 0.0925186643", \
                        "0.0387936389, 0.0406560459, 0.0435384509, 0.0454424293, 0.0476746286, 0.0528540401, 0.0577541081, 0.0615666730, 0.0650736902, 0.1003269068", \
                        "0.0511607991, 0.0534853665, 0.0570624193, 0.0594228624, 0.0622189152, 0.0690578365, 0.0763559704, 0.0822150210, 0.0869569981, 0.1108520490");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0000740890, 0.0001321800, 0.0002471982, 0.0003495295, 0.0005012519, 0.0010596119, 0.0022890275, 0.0049954590, 0.0109524757, 0.0240773547", \
                        "0.0000480464, 0.0000600933, 0.0001297069, 0.0002549740, 0.0004379532, 0.0010592627, 0.0022892318, 0.0049973331, 0.0109569396, 0.0240748347", \
                        "0.0001804129, 0.0001219867, 0.0001081544, 0.0001094134, 0.0002874862, 0.0009543478, 0.0022883419, 0.0049955715, 0.0109533597, 0.0240774312", \
                        "0.0005402898, 0.0005147703, 0.0003853372, 0.0002872011, 0.0002390064, 0.0006708543, 0.0021350437, 0.0049992320, 0.0109619504, 0.0240781631", \
                        "0.0007933536, 0.0010305020, 0.0011315579, 0.0010387536, 0.0008444309, 0.0005146725, 0.0016024756, 0.0048257795, 0.0109625752, 0.0240783576", \
                        "0.0006546717, 0.0012322019, 0.0019755712, 0.0022214283, 0.0022561417, 0.0016285744, 0.0010085371, 0.0038097085, 0.0108837260, 0.0240767838", \
                        "0.0004044970, 0.0008858892, 0.0022340052, 0.0031013915, 0.0038585570, 0.0042856866, 0.0028551788, 0.0023394557, 0.0089734998, 0.0240721714", \
                        "0.0007613001, 0.0006238434, 0.0020138589, 0.0031251624, 0.0044504227, 0.0059878961, 0.0050237546, 0.0028044232, 0.0076182052, 0.0232347868", \
                        "0.0016899037, 0.0008745330, 0.0015435166, 0.0028364745, 0.0044455492, 0.0076078178, 0.0078719716, 0.0047054072, 0.0059669442, 0.0209117453");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0000655238, 0.0001104973, 0.0002068689, 0.0002924461, 0.0004191541, 0.0008859230, 0.0019136092, 0.0041763597, 0.0091576571, 0.0201304277", \
                        "0.0000500969, 0.0000247818, 0.0001309957, 0.0002234928, 0.0003673957, 0.0008858309, 0.0019142245, 0.0041787914, 0.0091623786, 0.0201316545", \
                        "0.0001422561, 0.0000977961, 0.0001055874, 0.0001084201, 0.0002589532, 0.0008025122, 0.0019135373, 0.0041761369, 0.0091569307, 0.0201298272", \
                        "0.0005746461, 0.0005007328, 0.0003224083, 0.0002555357, 0.0002352710, 0.0006029147, 0.0017953973, 0.0041806845, 0.0091652617, 0.0201315425", \
                        "0.0011371248, 0.0013043903, 0.0011678671, 0.0009773383, 0.0007673552, 0.0005108380, 0.0014294207, 0.0040539188, 0.0091662417, 0.0201330743", \
                        "0.0016033347, 0.0021702595, 0.0025955708, 0.0025958831, 0.0023667183, 0.0015040816, 0.0010096551, 0.0033725386, 0.0091338248, 0.0201311244", \
                        "0.0012007151, 0.0025737792, 0.0040424096, 0.0046532713, 0.0050721092, 0.0044740595, 0.0027626774, 0.0023348469, 0.0079029913, 0.0201290392", \
                        "0.0013272716, 0.0021971081, 0.0045312722, 0.0056376498, 0.0063753102, 0.0069122738, 0.0047697768, 0.0029158636, 0.0068288334, 0.0194975088", \
                        "0.0026431530, 0.0016926298, 0.0046306917, 0.0063360804, 0.0079404992, 0.0098123874, 0.0081037231, 0.0049897495, 0.0055711675, 0.0183456373");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0002120128, 0.0004248741, 0.0007722230, 0.0010806027, 0.0015374235, 0.0032214001, 0.0069275542, 0.0150855259, 0.0330373176, 0.0725727673", \
                        "0.0000768003, 0.0001059261, 0.0001878350, 0.0005753791, 0.0011804279, 0.0032205581, 0.0069275673, 0.0150807989, 0.0330348357, 0.0725679627", \
                        "0.0001396125, 0.0001519914, 0.0001982089, 0.0002376337, 0.0003934499, 0.0025274920, 0.0069258353, 0.0150850629, 0.0330348111, 0.0725689692", \
                        "0.0003042013, 0.0003737155, 0.0003889038, 0.0003924267, 0.0004324486, 0.0010590574, 0.0057348000, 0.0150822760, 0.0330361046, 0.0725696313", \
                        "0.0002387304, 0.0005434280, 0.0008263891, 0.0008923160, 0.0008934824, 0.0009184482, 0.0029817037, 0.0132526966, 0.0330395224, 0.0725674722", \
                        "0.0002880989, 0.0003210080, 0.0010370737, 0.0014266398, 0.0017160970, 0.0018626589, 0.0018664846, 0.0082447539, 0.0306622670, 0.0725696897", \
                        "0.0014022939, 0.0006420106, 0.0006212370, 0.0012919278, 0.0021762632, 0.0035063754, 0.0036546829, 0.0037645005, 0.0215398788, 0.0704657907", \
                        "0.0027047307, 0.0014033965, 0.0005877772, 0.0009261227, 0.0019232860, 0.0043521654, 0.0052449352, 0.0049294264, 0.0138760049, 0.0633139837", \
                        "0.0045973937, 0.0029474331, 0.0011785147, 0.0008395627, 0.0014412686, 0.0046666012, 0.0070749278, 0.0069355531, 0.0077214189, 0.0534463551");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011005900, 0.0024225800, 0.0035942300, 0.0053325200, 0.0117378000, 0.0258369000, 0.0568716000, 0.1251840000, 0.2755520000");
                    values ("0.0003582857, 0.0005688614, 0.0010339040, 0.0014458374, 0.0020570610, 0.0043095794, 0.0092669345, 0.0201817076, 0.0442046185, 0.0970842690", \
                        "0.0000983302, 0.0001246339, 0.0004070163, 0.0009281559, 0.0016708143, 0.0043092855, 0.0092670044, 0.0201782285, 0.0441940267, 0.0970852003", \
                        "0.0001465686, 0.0001748676, 0.0002335114, 0.0002635121, 0.0007916001, 0.0035496576, 0.0092656096, 0.0201794717, 0.0441970822, 0.0970839932", \
                        "0.0003754609, 0.0003923170, 0.0004069149, 0.0004390686, 0.0004779983, 0.0019894229, 0.0079833172, 0.0201789749, 0.0442044331, 0.0970885415", \
                        "0.0006009419, 0.0007938577, 0.0009420476, 0.0009385731, 0.0009316409, 0.0010062520, 0.0050964642, 0.0183150126, 0.0441992775, 0.0970838688", \
                        "0.0005036716, 0.0010144928, 0.0016656758, 0.0019464845, 0.0020700207, 0.0019512700, 0.0020519309, 0.0125444927, 0.0420799333, 0.0970865007", \
                        "0.0018934229, 0.0011052637, 0.0020116680, 0.0028146209, 0.0034776768, 0.0042101621, 0.0038437000, 0.0043825571, 0.0307726688, 0.0956827232", \
                        "0.0030970359, 0.0021952485, 0.0017105077, 0.0029529027, 0.0041066791, 0.0056108207, 0.0055497057, 0.0053248045, 0.0237353487, 0.0874672089", \
                        "0.0049528883, 0.0037151308, 0.0020417129, 0.0023537517, 0.0042464549, 0.0072187382, 0.0080474876, 0.0073349242, 0.0127593605, 0.0752112666");
                }
            }
        }
    }
