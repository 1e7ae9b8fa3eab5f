    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso0p_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:b38ae82cc48203d4e99090414ed1d30cf2349d142ca7946ec1cd48825c40c4e2 */
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000000;
        cell_leakage_power : 0.0032447225;
        cell_footprint : "sky130_fd_sc_hd__inputiso0p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!SLEEP&A";
            value : 0.0068501677;
        }
        leakage_power () {
            when : "!SLEEP&!A";
            value : 0.0014788476;
        }
        leakage_power () {
            when : "SLEEP&A";
            value : 0.0023829813;
        }
        leakage_power () {
            when : "SLEEP&!A";
            value : 0.0022668936;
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
            capacitance : 0.0009246440;
            rise_capacitance : 0.0009697109;
            fall_capacitance : 0.0008795771;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0009730601;
            rise_capacitance : 0.0010370214;
            fall_capacitance : 0.0009090988;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(!SLEEP&A)";
            max_capacitance : 0.1041690000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.1025174830, 0.1226735557, 0.1822731786, 0.3894041902, 1.1687861005", \
                        "0.1121786755, 0.1323459081, 0.1919688914, 0.3991244391, 1.1785274513", \
                        "0.1403943862, 0.1604922375, 0.2199784937, 0.4272941798, 1.2069060734", \
                        "0.2208222867, 0.2428502097, 0.3041058789, 0.5121422327, 1.2920437436", \
                        "0.2877580220, 0.3123605626, 0.3760540361, 0.5848925703, 1.3651584603", \
                        "0.3697841309, 0.4000557049, 0.4692513197, 0.6789837462, 1.4599547623");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.1404246736, 0.1563018245, 0.1944807266, 0.3004564043, 0.6766880256", \
                        "0.1518816353, 0.1677397458, 0.2059427592, 0.3119311294, 0.6881446570", \
                        "0.1952922341, 0.2111044247, 0.2492533652, 0.3552811412, 0.7315131000", \
                        "0.3502770236, 0.3664851147, 0.4048863077, 0.5113421181, 0.8877485151", \
                        "0.5060234428, 0.5256607730, 0.5684071666, 0.6780161591, 1.0546961593", \
                        "0.7345893667, 0.7597019130, 0.8106921743, 0.9262879568, 1.3048528044");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0251332346, 0.0445173693, 0.1171687903, 0.4035909748, 1.4993225151", \
                        "0.0251310594, 0.0445160101, 0.1171707829, 0.4035908189, 1.4993516000", \
                        "0.0251829780, 0.0445799120, 0.1172029667, 0.4035896851, 1.4993278571", \
                        "0.0297487997, 0.0488881016, 0.1197840119, 0.4039656475, 1.4993501565", \
                        "0.0359082373, 0.0545432566, 0.1230160597, 0.4052292940, 1.4993588796", \
                        "0.0479898711, 0.0665353572, 0.1302703225, 0.4066689735, 1.5004160031");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0230869499, 0.0335202233, 0.0668579919, 0.1914116446, 0.6878382210", \
                        "0.0230845667, 0.0335226920, 0.0668475120, 0.1914222952, 0.6879000762", \
                        "0.0230846244, 0.0335378128, 0.0668873368, 0.1914343683, 0.6878529118", \
                        "0.0252507838, 0.0351983330, 0.0677444109, 0.1916180493, 0.6878963868", \
                        "0.0340690484, 0.0441708815, 0.0750254907, 0.1949955846, 0.6881310827", \
                        "0.0480835337, 0.0594734347, 0.0889472081, 0.2027374497, 0.6903708413");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0043443674, 0.0043772866, 0.0048516407, 0.0095878991, 0.0322227235", \
                        "0.0049483736, 0.0054016925, 0.0057146277, 0.0096888591, 0.0320713457", \
                        "0.0076904712, 0.0078916048, 0.0086936575, 0.0106942101, 0.0304571056", \
                        "0.0237852073, 0.0238316723, 0.0233362867, 0.0239809507, 0.0341505725", \
                        "0.0425000033, 0.0425733587, 0.0425820976, 0.0433023346, 0.0474734061", \
                        "0.0774766041, 0.0776365901, 0.0777519804, 0.0773671000, 0.0839916289");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0043005076, 0.0047151858, 0.0052201889, 0.0081219885, 0.0278369240", \
                        "0.0048442610, 0.0048921532, 0.0054255330, 0.0084494558, 0.0278873803", \
                        "0.0076674261, 0.0078888899, 0.0077342351, 0.0103955406, 0.0295732454", \
                        "0.0219266874, 0.0219607908, 0.0223352183, 0.0221564507, 0.0354122183", \
                        "0.0407757120, 0.0408333457, 0.0407657117, 0.0395946943, 0.0469499034", \
                        "0.0744971142, 0.0746289453, 0.0746578050, 0.0739089950, 0.0711745275");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0066838477, 0.0071262312, 0.0084187014, 0.0118422056, 0.0287272258", \
                        "0.0067997034, 0.0072397920, 0.0085314061, 0.0119357641, 0.0287846925", \
                        "0.0073208755, 0.0077606689, 0.0090446559, 0.0125854532, 0.0290379743", \
                        "0.0111489778, 0.0115270611, 0.0120397106, 0.0156973199, 0.0305894967", \
                        "0.0195625628, 0.0196102589, 0.0200145701, 0.0229667766, 0.0354879591", \
                        "0.0366016207, 0.0366240930, 0.0367825180, 0.0363771223, 0.0500414027");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0067815888, 0.0072159198, 0.0081115923, 0.0124406568, 0.0316206402", \
                        "0.0069173908, 0.0073492347, 0.0082407245, 0.0125603464, 0.0317070330", \
                        "0.0074497234, 0.0078805786, 0.0087421417, 0.0126987755, 0.0319503266", \
                        "0.0104686740, 0.0104160767, 0.0113509060, 0.0142486004, 0.0332374051", \
                        "0.0183104295, 0.0183654105, 0.0186972058, 0.0204165451, 0.0373774073", \
                        "0.0313984988, 0.0314509353, 0.0316035098, 0.0349583819, 0.0447229062");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0005262312, 0.0009043747, 0.0028741372, 0.0109254263, 0.0410325419", \
                        "0.0005267659, 0.0009045546, 0.0028738540, 0.0109252406, 0.0410337609", \
                        "0.0004703064, 0.0008941633, 0.0028732545, 0.0109254899, 0.0410305414", \
                        "0.0002922785, 0.0007721224, 0.0028936506, 0.0109323491, 0.0410328013", \
                        "0.0002727018, 0.0005948827, 0.0026912035, 0.0109177207, 0.0410326989", \
                        "0.0006357834, 0.0006768406, 0.0023138704, 0.0108311944, 0.0410430503");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0005239593, 0.0007999865, 0.0026261501, 0.0099714036, 0.0374652023", \
                        "0.0005241186, 0.0008001578, 0.0026256403, 0.0099710015, 0.0374703420", \
                        "0.0005182745, 0.0007868822, 0.0026244997, 0.0099710295, 0.0374635793", \
                        "0.0002874492, 0.0006462081, 0.0025214705, 0.0099593918, 0.0374673217", \
                        "0.0002618569, 0.0005638834, 0.0024602265, 0.0099476317, 0.0374562436", \
                        "0.0006075383, 0.0005488440, 0.0022703571, 0.0098867826, 0.0374605447");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0007788153, 0.0010348345, 0.0023982175, 0.0087768058, 0.0340226335", \
                        "0.0007788995, 0.0010345465, 0.0023991081, 0.0087775571, 0.0340264802", \
                        "0.0007791147, 0.0010520884, 0.0023962291, 0.0087769070, 0.0340180949", \
                        "0.0001448825, 0.0003682414, 0.0021364753, 0.0087256414, 0.0340138595", \
                        "0.0004558302, 0.0001942988, 0.0015686686, 0.0085256188, 0.0339763495", \
                        "0.0008409753, 0.0007411689, 0.0007138679, 0.0079783056, 0.0338457084");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0007980223, 0.0010616336, 0.0026548777, 0.0095336097, 0.0354405554", \
                        "0.0007979470, 0.0010612889, 0.0026554963, 0.0095321999, 0.0354486226", \
                        "0.0007986919, 0.0010370989, 0.0026525623, 0.0095323046, 0.0354321831", \
                        "0.0002694391, 0.0005346334, 0.0024318210, 0.0094880108, 0.0354306447", \
                        "0.0005579580, 0.0003228580, 0.0019206020, 0.0089621156, 0.0354000159", \
                        "0.0010639765, 0.0009383005, 0.0010938734, 0.0085102196, 0.0352830893");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.1628034277, 0.1831145112, 0.2429492449, 0.4502100566, 1.2298891294", \
                        "0.1728804358, 0.1936732570, 0.2532479112, 0.4605023532, 1.2400430041", \
                        "0.2168421772, 0.2369920630, 0.2965711987, 0.5038344406, 1.2836753328", \
                        "0.3509539659, 0.3711774300, 0.4308364325, 0.6382920877, 1.4180196083", \
                        "0.4719905377, 0.4923103086, 0.5520205470, 0.7596473796, 1.5394969514", \
                        "0.6505810497, 0.6711546139, 0.7311393664, 0.9389822698, 1.7189647260");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.1471665258, 0.1628770612, 0.2003692688, 0.3056663543, 0.6816679855", \
                        "0.1569032917, 0.1726222833, 0.2104218360, 0.3157220520, 0.6914344524", \
                        "0.1864078841, 0.2020427149, 0.2398215636, 0.3451201404, 0.7207210177", \
                        "0.2434553352, 0.2591040411, 0.2968827062, 0.4022778161, 0.7780550171", \
                        "0.2842148190, 0.2998568602, 0.3376378888, 0.4430956548, 0.8189212437", \
                        "0.3290262190, 0.3447019351, 0.3825526114, 0.4881713761, 0.8640070756");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0252266494, 0.0446053854, 0.1172092719, 0.4035885443, 1.4993518422", \
                        "0.0252261051, 0.0446006194, 0.1172092822, 0.4035888780, 1.4993158777", \
                        "0.0252255766, 0.0446076539, 0.1172114564, 0.4035881107, 1.4993547914", \
                        "0.0255475410, 0.0449571622, 0.1174287794, 0.4035990242, 1.4993280116", \
                        "0.0260139446, 0.0453590890, 0.1177447895, 0.4037192062, 1.4993240796", \
                        "0.0270206377, 0.0462427115, 0.1184006455, 0.4038613238, 1.4993865062");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0221015779, 0.0325182416, 0.0659342680, 0.1906479045, 0.6872802668", \
                        "0.0221027837, 0.0325144609, 0.0659339395, 0.1906448092, 0.6872564239", \
                        "0.0221020823, 0.0325267841, 0.0659272417, 0.1906435385, 0.6872924602", \
                        "0.0222848722, 0.0327206637, 0.0661189450, 0.1907385971, 0.6872930188", \
                        "0.0223752497, 0.0328246209, 0.0662384551, 0.1907781479, 0.6872736472", \
                        "0.0226655525, 0.0331255300, 0.0664927479, 0.1908930763, 0.6873080875");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0050991443, 0.0051963367, 0.0053258948, 0.0098771703, 0.0327686962", \
                        "0.0050346706, 0.0051093562, 0.0054393836, 0.0101102161, 0.0327885524", \
                        "0.0051762871, 0.0052277110, 0.0056747377, 0.0102642548, 0.0328558857", \
                        "0.0104047672, 0.0105051833, 0.0110803388, 0.0130424428, 0.0335266575", \
                        "0.0183813373, 0.0184370206, 0.0187005946, 0.0218968027, 0.0349463002", \
                        "0.0344457307, 0.0344850467, 0.0353931498, 0.0374919828, 0.0475243893");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0061440040, 0.0065737177, 0.0073313067, 0.0098608546, 0.0287003028", \
                        "0.0061221249, 0.0064423807, 0.0071336413, 0.0096502433, 0.0287129933", \
                        "0.0065723900, 0.0069462195, 0.0074929491, 0.0099687666, 0.0289461305", \
                        "0.0114995218, 0.0116480202, 0.0117582628, 0.0152395982, 0.0322875308", \
                        "0.0204433007, 0.0205423719, 0.0208236582, 0.0214904111, 0.0404180443", \
                        "0.0382680140, 0.0383242491, 0.0377438185, 0.0383476024, 0.0515094704");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0068166348, 0.0074486573, 0.0080946658, 0.0119272964, 0.0309138002", \
                        "0.0067247540, 0.0071226625, 0.0083107509, 0.0126382690, 0.0309911128", \
                        "0.0096719241, 0.0098988458, 0.0109395824, 0.0144545953, 0.0316772812", \
                        "0.0277474858, 0.0272041984, 0.0272215512, 0.0276855286, 0.0406268193", \
                        "0.0500220570, 0.0499941137, 0.0509473524, 0.0496219281, 0.0563903305", \
                        "0.0945894593, 0.0945337815, 0.0943294382, 0.0936646322, 0.0900935188");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0053070192, 0.0055535474, 0.0068069354, 0.0101929200, 0.0271611571", \
                        "0.0059111677, 0.0062364699, 0.0069303565, 0.0097970997, 0.0269696270", \
                        "0.0086986856, 0.0089037566, 0.0090753507, 0.0108574541, 0.0263172336", \
                        "0.0235701076, 0.0240788128, 0.0241528271, 0.0246290939, 0.0303629434", \
                        "0.0423067703, 0.0423109738, 0.0414838784, 0.0422331460, 0.0442839934", \
                        "0.0737841560, 0.0737697888, 0.0736747079, 0.0733362154, 0.0769856815");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0005229563, 0.0008971778, 0.0028722352, 0.0109254300, 0.0410324908", \
                        "0.0005226826, 0.0008976444, 0.0028720665, 0.0109255372, 0.0410316573", \
                        "0.0005123158, 0.0008975039, 0.0028719071, 0.0109243064, 0.0410318876", \
                        "0.0005151947, 0.0008900321, 0.0028638214, 0.0109226999, 0.0410326635", \
                        "0.0004994337, 0.0008750656, 0.0028619679, 0.0109182590, 0.0410321442", \
                        "0.0004327983, 0.0008100222, 0.0028585833, 0.0109078207, 0.0410312412");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0005032547, 0.0007950758, 0.0026268755, 0.0099708622, 0.0374650554", \
                        "0.0005030022, 0.0007956816, 0.0026268007, 0.0099709273, 0.0374665076", \
                        "0.0005127658, 0.0007955414, 0.0026266969, 0.0099710809, 0.0374681011", \
                        "0.0004936008, 0.0007830743, 0.0026164653, 0.0099689736, 0.0374684023", \
                        "0.0004593774, 0.0007701185, 0.0026231300, 0.0099667311, 0.0374668792", \
                        "0.0004060098, 0.0007800597, 0.0026363346, 0.0099614115, 0.0374692022");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0007959950, 0.0010613264, 0.0025571397, 0.0091008701, 0.0340030666", \
                        "0.0007956959, 0.0010616282, 0.0025564325, 0.0090995457, 0.0339926536", \
                        "0.0007951459, 0.0010601195, 0.0025560526, 0.0090990938, 0.0339935927", \
                        "0.0007969105, 0.0010569604, 0.0025521353, 0.0090932911, 0.0339957720", \
                        "0.0007883476, 0.0010485577, 0.0025492092, 0.0090900437, 0.0340069497", \
                        "0.0007506466, 0.0010140317, 0.0025323486, 0.0090806671, 0.0340030905");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018996000, 0.0072169600, 0.0274187000, 0.1041690000");
                    values ("0.0007255230, 0.0010007801, 0.0024112169, 0.0091027748, 0.0354071947", \
                        "0.0007254355, 0.0010014478, 0.0024115895, 0.0091016519, 0.0353994309", \
                        "0.0007255768, 0.0010010114, 0.0024103135, 0.0091005791, 0.0354057335", \
                        "0.0007284424, 0.0009978700, 0.0024071705, 0.0090978330, 0.0354011194", \
                        "0.0007212504, 0.0009902489, 0.0024047864, 0.0090951650, 0.0354065433", \
                        "0.0006869293, 0.0009596183, 0.0023923020, 0.0090853126, 0.0354038267");
                }
            }
        }
    }
