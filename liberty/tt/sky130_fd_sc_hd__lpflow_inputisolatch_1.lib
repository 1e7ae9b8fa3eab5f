    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputisolatch_1 at the tt corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:1e59743b4824f3d4aedafe27e28f74634cedefa2dad7325ee0454c8fc0640a71 */
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000000;
        cell_leakage_power : 0.0078213920;
        cell_footprint : "sky130_fd_sc_hd__inputisolatch";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "D&SLEEP_B&Q";
            value : 0.0073357289;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&!Q";
            value : 0.0082688184;
        }
        leakage_power () {
            when : "!D&SLEEP_B&!Q";
            value : 0.0082555041;
        }
        leakage_power () {
            when : "D&!SLEEP_B&Q";
            value : 0.0073751942;
        }
        leakage_power () {
            when : "D&!SLEEP_B&!Q";
            value : 0.0083176997;
        }
        leakage_power () {
            when : "!D&!SLEEP_B&Q";
            value : 0.0073754065;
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
            capacitance : 0.0011968128;
            rise_capacitance : 0.0012384829;
            fall_capacitance : 0.0011551427;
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
                    values ("0.0052840696, 0.1108225783, 0.1724286826", \
                        "-0.1527401654, -0.0626587500, 0.0000000000", \
                        "-0.3243886961, -0.2513655730, -0.1951892342");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1726022803, 0.3338974230, 0.5734419382", \
                        "0.0797322901, 0.2307390999, 0.4604815535", \
                        "0.0386608100, 0.1396168582, 0.3403860251");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.0041716339, -0.0917563282, -0.1388197021", \
                        "0.1629586976, 0.0795666667, 0.0334804148", \
                        "0.3392565114, 0.2676410418, 0.2246013106");
                }
                fall_constraint ("igrav_constraint") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.1331252658, -0.2897977634, -0.5108247151", \
                        "-0.0420294242, -0.1922825832, -0.4052237671", \
                        "0.0501158648, -0.0803275075, -0.2831782898");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1421960000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0893378121, 0.1072576425, 0.1269925370, 0.1617208165, 0.1889395029, 0.2269666258, 0.3568334093, 1.1493196244", \
                        "0.0962086884, 0.1141343493, 0.1338705374, 0.1685960279, 0.1958152472, 0.2338431828, 0.3637175987, 1.1561984685", \
                        "0.1203592897, 0.1382667807, 0.1579585288, 0.1926135551, 0.2198087455, 0.2578349034, 0.3877609191, 1.1803746701", \
                        "0.1794634785, 0.1997922162, 0.2208371211, 0.2564329155, 0.2838554755, 0.3220067265, 0.4521061918, 1.2450351130", \
                        "0.2174281052, 0.2411787919, 0.2641651281, 0.3011775743, 0.3289548739, 0.3672204236, 0.4973291307, 1.2905547415", \
                        "0.2349285368, 0.2613927590, 0.2861249489, 0.3244033904, 0.3525262801, 0.3909369800, 0.5209957906, 1.3143485984", \
                        "0.2488459335, 0.2786264310, 0.3058990517, 0.3461457422, 0.3748273265, 0.4135128178, 0.5435712933, 1.3369669468");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.2081072202, 0.2322373955, 0.2544046382, 0.2844830622, 0.3039322930, 0.3277932961, 0.3964446372, 0.7503763483", \
                        "0.2178637518, 0.2419791785, 0.2641438172, 0.2942418104, 0.3136936283, 0.3375634277, 0.4062409216, 0.7602145893", \
                        "0.2473957985, 0.2714914304, 0.2936347820, 0.3237095800, 0.3431599295, 0.3670309049, 0.4357360313, 0.7898217576", \
                        "0.3464242686, 0.3710176936, 0.3933420834, 0.4234892729, 0.4429647104, 0.4668622007, 0.5356489845, 0.8899342587", \
                        "0.4478082805, 0.4747492274, 0.4991452498, 0.5314404123, 0.5519300252, 0.5767884019, 0.6473210884, 1.0028038492", \
                        "0.5178444414, 0.5464765972, 0.5723506440, 0.6062913962, 0.6276177420, 0.6533150516, 0.7253273330, 1.0826717449", \
                        "0.6047599941, 0.6355667969, 0.6633630707, 0.6994371142, 0.7218401725, 0.7486169963, 0.8226230345, 1.1819663958");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0207054645, 0.0376600371, 0.0588098284, 0.1007556136, 0.1364945905, 0.1884462508, 0.3712077969, 1.4992976720", \
                        "0.0207037861, 0.0376605804, 0.0588085868, 0.1007581789, 0.1364979798, 0.1884427852, 0.3712061590, 1.4993087469", \
                        "0.0208697606, 0.0377794902, 0.0589121129, 0.1008273091, 0.1365472052, 0.1884707199, 0.3712152486, 1.4993093628", \
                        "0.0258996275, 0.0426485540, 0.0630286517, 0.1035777871, 0.1385418796, 0.1897802048, 0.3716402527, 1.4993195772", \
                        "0.0324267809, 0.0492873968, 0.0686962813, 0.1073984938, 0.1412100764, 0.1914760320, 0.3723492110, 1.4994660295", \
                        "0.0369940068, 0.0546821930, 0.0735479108, 0.1107299612, 0.1435986165, 0.1929831359, 0.3727243281, 1.4997441814", \
                        "0.0423835201, 0.0617217435, 0.0804190848, 0.1157471469, 0.1472453472, 0.1953524291, 0.3733693794, 1.4999942014");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0350246855, 0.0501577446, 0.0618797970, 0.0789699025, 0.0920607719, 0.1108495484, 0.1765790308, 0.6116348581", \
                        "0.0350288951, 0.0501604840, 0.0618798005, 0.0789836261, 0.0920751903, 0.1108464447, 0.1765615424, 0.6116957166", \
                        "0.0350403406, 0.0501651576, 0.0618959431, 0.0790051117, 0.0920952420, 0.1108594646, 0.1765784505, 0.6116252036", \
                        "0.0368168510, 0.0517390507, 0.0631432766, 0.0798474914, 0.0927404582, 0.1113390882, 0.1768222976, 0.6117363167", \
                        "0.0418156368, 0.0579734952, 0.0698032208, 0.0862830966, 0.0987368270, 0.1168211961, 0.1809732502, 0.6124212482", \
                        "0.0455850603, 0.0625842496, 0.0747278462, 0.0911726437, 0.1034214747, 0.1212791264, 0.1847361308, 0.6138810695", \
                        "0.0506315306, 0.0686781831, 0.0812176489, 0.0975611025, 0.1095335619, 0.1270747776, 0.1896592419, 0.6157856862");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0029119502, 0.0033265002, 0.0037571019, 0.0044032308, 0.0049760154, 0.0054494987, 0.0079109253, 0.0263088413", \
                        "0.0038405808, 0.0043734369, 0.0047398054, 0.0051837545, 0.0059883805, 0.0063847309, 0.0083213766, 0.0266798984", \
                        "0.0073260699, 0.0076332422, 0.0081100809, 0.0087795494, 0.0091790374, 0.0099624442, 0.0117325386, 0.0294021930", \
                        "0.0222926127, 0.0225255209, 0.0227724401, 0.0231471361, 0.0234513021, 0.0239024200, 0.0265779196, 0.0390440912", \
                        "0.0396941438, 0.0399713906, 0.0402390186, 0.0406166520, 0.0409038717, 0.0413107083, 0.0428182898, 0.0555715052", \
                        "0.0528102538, 0.0531659038, 0.0534688577, 0.0538631551, 0.0541483698, 0.0545397038, 0.0559487201, 0.0695638748", \
                        "0.0700454682, 0.0705303597, 0.0709102639, 0.0713486966, 0.0716391217, 0.0720193604, 0.0733358164, 0.0887203760");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0031580587, 0.0034278073, 0.0036736918, 0.0041051132, 0.0044692455, 0.0053831781, 0.0087395664, 0.0316073630", \
                        "0.0042008446, 0.0043603123, 0.0046566348, 0.0052245034, 0.0053231517, 0.0061928633, 0.0098406617, 0.0320804678", \
                        "0.0083665682, 0.0086776029, 0.0087694392, 0.0089803168, 0.0092776994, 0.0095656946, 0.0123025808, 0.0325730344", \
                        "0.0257958417, 0.0259898846, 0.0261706017, 0.0264326495, 0.0266167730, 0.0268798564, 0.0268558066, 0.0434094837", \
                        "0.0463441535, 0.0465905687, 0.0468051010, 0.0470930548, 0.0472681278, 0.0474913788, 0.0483436178, 0.0579637239", \
                        "0.0619638548, 0.0622883596, 0.0625481802, 0.0628744216, 0.0630570567, 0.0632721528, 0.0640233383, 0.0699095166", \
                        "0.0825916403, 0.0830477559, 0.0833978697, 0.0838031971, 0.0840068742, 0.0842249042, 0.0848960502, 0.0866491345");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0082700611, 0.0090882450, 0.0093621099, 0.0092102092, 0.0096307906, 0.0100697957, 0.0115747428, 0.0254251570", \
                        "0.0084532741, 0.0091069211, 0.0093809639, 0.0092311226, 0.0096526980, 0.0100926940, 0.0113899263, 0.0254409541", \
                        "0.0084335778, 0.0092582881, 0.0095365344, 0.0092108369, 0.0094554027, 0.0097114015, 0.0115863220, 0.0253980358", \
                        "0.0091334195, 0.0099445233, 0.0102867004, 0.0100521095, 0.0102727632, 0.0106828133, 0.0123268142, 0.0258575087", \
                        "0.0119012186, 0.0121870458, 0.0122388190, 0.0120795944, 0.0121937270, 0.0127125334, 0.0137367508, 0.0259020334", \
                        "0.0139344926, 0.0140989009, 0.0140916141, 0.0141862276, 0.0145441380, 0.0147496475, 0.0154717223, 0.0255705957", \
                        "0.0175781161, 0.0182580166, 0.0178343706, 0.0176458262, 0.0176798330, 0.0178006712, 0.0184759325, 0.0268793274");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0093076711, 0.0101538149, 0.0102755661, 0.0105532712, 0.0106088143, 0.0110872882, 0.0131907259, 0.0255368088", \
                        "0.0091256466, 0.0101602833, 0.0102859522, 0.0105694670, 0.0106261485, 0.0111062784, 0.0135076938, 0.0255537251", \
                        "0.0090286870, 0.0098586599, 0.0099936889, 0.0104953227, 0.0107841283, 0.0115274331, 0.0131328472, 0.0254759034", \
                        "0.0098976697, 0.0103340897, 0.0101766904, 0.0103749874, 0.0106118907, 0.0110370552, 0.0127087614, 0.0247941661", \
                        "0.0124902157, 0.0133956149, 0.0133994930, 0.0131831186, 0.0132812246, 0.0132695210, 0.0148159698, 0.0259395542", \
                        "0.0155550690, 0.0165196033, 0.0165106895, 0.0158402528, 0.0155497570, 0.0157214715, 0.0170276497, 0.0280884552", \
                        "0.0201294928, 0.0202356571, 0.0205974669, 0.0201623024, 0.0201177984, 0.0201961872, 0.0208523031, 0.0302529836");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0004793142, 0.0008068377, 0.0012035984, 0.0020723654, 0.0029814276, 0.0041928903, 0.0083699097, 0.0340525635", \
                        "0.0004790079, 0.0008069789, 0.0012034970, 0.0020718343, 0.0029813266, 0.0041937829, 0.0083704663, 0.0340529260", \
                        "0.0003439702, 0.0007231722, 0.0011462221, 0.0020602533, 0.0029744050, 0.0041899236, 0.0083692217, 0.0340547165", \
                        "0.0002795284, 0.0005990792, 0.0010053133, 0.0019795885, 0.0028814433, 0.0041191193, 0.0083393410, 0.0340536868", \
                        "0.0004365863, 0.0006113743, 0.0009320916, 0.0018643745, 0.0027169683, 0.0040423972, 0.0083295043, 0.0340278659", \
                        "0.0006636944, 0.0007495334, 0.0009362896, 0.0017423394, 0.0026200793, 0.0039629726, 0.0083001156, 0.0340304900", \
                        "0.0009569685, 0.0010009254, 0.0011057738, 0.0016305546, 0.0024435475, 0.0038411637, 0.0082432798, 0.0340329684");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0004756730, 0.0008721875, 0.0013472618, 0.0025249707, 0.0034674779, 0.0050433159, 0.0104235222, 0.0423601839", \
                        "0.0004752650, 0.0008719252, 0.0013480508, 0.0025252947, 0.0034678679, 0.0050436563, 0.0104233815, 0.0423651813", \
                        "0.0004003406, 0.0008457949, 0.0013516184, 0.0025155462, 0.0034624231, 0.0050404707, 0.0104221100, 0.0423647299", \
                        "0.0002530681, 0.0006721297, 0.0011730713, 0.0023178339, 0.0033505640, 0.0049472372, 0.0103790999, 0.0423641495", \
                        "0.0003574162, 0.0006151316, 0.0010771044, 0.0022004765, 0.0033164358, 0.0048823348, 0.0103713314, 0.0423286474", \
                        "0.0005175911, 0.0006593234, 0.0010426238, 0.0021543563, 0.0032200861, 0.0048061786, 0.0103512042, 0.0423273558", \
                        "0.0007920648, 0.0008740502, 0.0010721733, 0.0021003393, 0.0031598574, 0.0046897556, 0.0102951394, 0.0423303440");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0011564082, 0.0012475367, 0.0011574405, 0.0011803736, 0.0013575657, 0.0021562814, 0.0056024172, 0.0272126347", \
                        "0.0011557984, 0.0012469775, 0.0011572713, 0.0011789398, 0.0013583769, 0.0021581925, 0.0056017468, 0.0272073235", \
                        "0.0011542253, 0.0012449261, 0.0011564253, 0.0011787419, 0.0013328149, 0.0021573694, 0.0056029387, 0.0272081890", \
                        "0.0010224391, 0.0011316487, 0.0011396297, 0.0010356233, 0.0012186962, 0.0019790927, 0.0055288716, 0.0271982314", \
                        "0.0010434264, 0.0012176305, 0.0013729590, 0.0012091201, 0.0010978978, 0.0015404021, 0.0052654434, 0.0271002039", \
                        "0.0011129610, 0.0012901974, 0.0017079581, 0.0017873351, 0.0011800063, 0.0014113577, 0.0050413202, 0.0269922314", \
                        "0.0013156557, 0.0015239341, 0.0023547901, 0.0024997012, 0.0017122596, 0.0014235456, 0.0046427627, 0.0268943539");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0016228809, 0.0013855255, 0.0010977007, 0.0013121652, 0.0016327007, 0.0023725223, 0.0053033619, 0.0238072514", \
                        "0.0016216421, 0.0013849241, 0.0010974672, 0.0013117347, 0.0016329001, 0.0023719478, 0.0053021710, 0.0238025560", \
                        "0.0016181340, 0.0013828603, 0.0010970033, 0.0013103732, 0.0016679693, 0.0023714718, 0.0053005773, 0.0238094996", \
                        "0.0013857729, 0.0010433269, 0.0009453651, 0.0013347967, 0.0014998087, 0.0022996650, 0.0052426797, 0.0237910692", \
                        "0.0015506469, 0.0010485991, 0.0010211617, 0.0015467094, 0.0013236669, 0.0019318243, 0.0048240158, 0.0237148998", \
                        "0.0015775619, 0.0010959675, 0.0010805936, 0.0014757478, 0.0015131988, 0.0017093717, 0.0046562944, 0.0236306412", \
                        "0.0016375225, 0.0012779295, 0.0012745852, 0.0018159685, 0.0017308543, 0.0015916796, 0.0045035979, 0.0235506150");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.1338581030, 0.1523481176, 0.1724779996, 0.2068981948, 0.2340951505, 0.2720997270, 0.4019631278, 1.1953726711", \
                        "0.1432910993, 0.1614332759, 0.1810239272, 0.2157394470, 0.2429406721, 0.2809524545, 0.4108436883, 1.2037889537", \
                        "0.1656299188, 0.1836005850, 0.2032957154, 0.2380277605, 0.2652355552, 0.3032441117, 0.4331334025, 1.2257507548", \
                        "0.1961305252, 0.2140663421, 0.2338022561, 0.2685560682, 0.2957640935, 0.3337769444, 0.4636572256, 1.2566511323", \
                        "0.2071755636, 0.2250700207, 0.2447737748, 0.2794959432, 0.3067025863, 0.3447180434, 0.4745932299, 1.2673620613", \
                        "0.2074095756, 0.2253057742, 0.2450061459, 0.2797270919, 0.3069341993, 0.3449498193, 0.4748232117, 1.2675200084", \
                        "0.2009018326, 0.2188060360, 0.2385085401, 0.2732326536, 0.3004389252, 0.3384553051, 0.4683338076, 1.2610311922");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.2045282694, 0.2286013005, 0.2507026331, 0.2807234746, 0.3000975077, 0.3238003725, 0.3917441202, 0.7458085726", \
                        "0.2123033883, 0.2363567115, 0.2584492974, 0.2884700004, 0.3078453144, 0.3315652236, 0.3999834220, 0.7535927312", \
                        "0.2336464564, 0.2576104097, 0.2796836845, 0.3097214202, 0.3291420850, 0.3529113789, 0.4213894002, 0.7749447618", \
                        "0.2656881004, 0.2897425799, 0.3118332613, 0.3418613883, 0.3612673110, 0.3850632192, 0.4536146233, 0.8073568420", \
                        "0.2801267426, 0.3041788111, 0.3262549675, 0.3562526452, 0.3756301524, 0.3994161480, 0.4679129786, 0.8216400755", \
                        "0.2839142284, 0.3079646020, 0.3300323978, 0.3600206066, 0.3793969694, 0.4031832926, 0.4716863957, 0.8253908248", \
                        "0.2830203209, 0.3070769862, 0.3291394041, 0.3591246748, 0.3785036930, 0.4022945928, 0.4708170089, 0.8245352133");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0207296870, 0.0376323211, 0.0588090756, 0.1008082961, 0.1365437062, 0.1884684002, 0.3712081405, 1.4992983707", \
                        "0.0207273680, 0.0376304564, 0.0588144771, 0.1008038537, 0.1365436780, 0.1884644292, 0.3712123671, 1.4993087918", \
                        "0.0207266533, 0.0376271837, 0.0588167035, 0.1008086028, 0.1365403783, 0.1884692402, 0.3712073876, 1.4993081231", \
                        "0.0207264776, 0.0376315546, 0.0588144336, 0.1008091015, 0.1365393695, 0.1884628481, 0.3712025453, 1.4993080768", \
                        "0.0207445815, 0.0376317273, 0.0588109386, 0.1008125103, 0.1365378126, 0.1884661947, 0.3712002790, 1.4992910880", \
                        "0.0207548306, 0.0376421591, 0.0588182109, 0.1008126507, 0.1365407366, 0.1884650417, 0.3712040931, 1.4992938386", \
                        "0.0207803371, 0.0376617798, 0.0588328345, 0.1008286608, 0.1365484886, 0.1884634415, 0.3712053949, 1.4993105000");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0351844011, 0.0501330607, 0.0618423183, 0.0789692682, 0.0920744141, 0.1108523655, 0.1765705939, 0.6116787654", \
                        "0.0351843580, 0.0501329573, 0.0618429089, 0.0789638737, 0.0920670020, 0.1108457583, 0.1765850154, 0.6116461564", \
                        "0.0351839409, 0.0501333594, 0.0618452735, 0.0789690900, 0.0920787914, 0.1108480503, 0.1765832214, 0.6116125665", \
                        "0.0352765361, 0.0502434377, 0.0619558878, 0.0790835134, 0.0921897161, 0.1109395291, 0.1766226311, 0.6116821878", \
                        "0.0352792310, 0.0502447225, 0.0619649875, 0.0791059913, 0.0922093742, 0.1109579615, 0.1766382243, 0.6116878001", \
                        "0.0352940806, 0.0502640859, 0.0619917583, 0.0791295017, 0.0922404625, 0.1109935706, 0.1766839569, 0.6116504961", \
                        "0.0353327418, 0.0503114293, 0.0620515933, 0.0791959957, 0.0922901431, 0.1110426789, 0.1766990859, 0.6117164674");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0034539735, 0.0038647279, 0.0039502456, 0.0046729814, 0.0052334015, 0.0059496139, 0.0085713721, 0.0269333276", \
                        "0.0038351609, 0.0042416022, 0.0044514597, 0.0051119320, 0.0055496277, 0.0064878699, 0.0091008290, 0.0270333647", \
                        "0.0079015637, 0.0080928145, 0.0085265226, 0.0088342230, 0.0091154498, 0.0095935151, 0.0117274259, 0.0290257188", \
                        "0.0238208360, 0.0243724274, 0.0244616238, 0.0241546838, 0.0242995981, 0.0245436754, 0.0247887227, 0.0385094661", \
                        "0.0422924168, 0.0423581766, 0.0424292764, 0.0434131334, 0.0435393512, 0.0428891899, 0.0429312903, 0.0523168887", \
                        "0.0558541377, 0.0559180853, 0.0559882932, 0.0561230387, 0.0562386624, 0.0575349207, 0.0561065711, 0.0637770758", \
                        "0.0738112495, 0.0738741565, 0.0739427783, 0.0740727044, 0.0741815581, 0.0743470727, 0.0736240533, 0.0811134165");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0046775522, 0.0047962061, 0.0047637923, 0.0051290862, 0.0054381289, 0.0061194185, 0.0092067880, 0.0320023449", \
                        "0.0051547910, 0.0053009426, 0.0055201384, 0.0057184338, 0.0061125581, 0.0064930110, 0.0093895578, 0.0320226467", \
                        "0.0103135497, 0.0105201469, 0.0102585187, 0.0106229497, 0.0109376879, 0.0114370188, 0.0135972343, 0.0338712384", \
                        "0.0289457097, 0.0284751557, 0.0286253644, 0.0294951384, 0.0297285567, 0.0300916011, 0.0330057891, 0.0461844640", \
                        "0.0498675575, 0.0499942198, 0.0501372036, 0.0493566698, 0.0495621432, 0.0509015660, 0.0532348012, 0.0654238290", \
                        "0.0661828754, 0.0663071558, 0.0664487961, 0.0666810500, 0.0668842999, 0.0658310495, 0.0698023289, 0.0812625387", \
                        "0.0877872792, 0.0879101927, 0.0880504260, 0.0882790149, 0.0884780630, 0.0887738282, 0.0918006582, 0.1006315851");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0082771782, 0.0090292538, 0.0092916837, 0.0091100106, 0.0093264551, 0.0098995487, 0.0116337538, 0.0255389846", \
                        "0.0082179978, 0.0090880439, 0.0093368832, 0.0093041936, 0.0095075093, 0.0098903582, 0.0115235150, 0.0251665555", \
                        "0.0110185925, 0.0116615472, 0.0116306977, 0.0117418035, 0.0116586028, 0.0117359344, 0.0130600428, 0.0264427301", \
                        "0.0252630728, 0.0261374793, 0.0261769058, 0.0259648132, 0.0259770052, 0.0260726397, 0.0261017128, 0.0335319916", \
                        "0.0438101728, 0.0432168172, 0.0432108470, 0.0429860441, 0.0429498203, 0.0429673915, 0.0424165619, 0.0477515148", \
                        "0.0565302144, 0.0567508823, 0.0567309838, 0.0565044168, 0.0564563436, 0.0575714499, 0.0577317995, 0.0587878200", \
                        "0.0746198160, 0.0748042754, 0.0747677649, 0.0745344227, 0.0744746533, 0.0730609519, 0.0745308960, 0.0783608733");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0103523333, 0.0111374795, 0.0112418910, 0.0115142154, 0.0117780149, 0.0119210278, 0.0137894650, 0.0257863589", \
                        "0.0114438065, 0.0119471919, 0.0120412682, 0.0120388882, 0.0122818756, 0.0126959461, 0.0144894691, 0.0266055860", \
                        "0.0139805153, 0.0146434462, 0.0150371851, 0.0147099071, 0.0152352069, 0.0159664384, 0.0175439367, 0.0278657442", \
                        "0.0311793682, 0.0309373963, 0.0309863893, 0.0309591259, 0.0310707816, 0.0312919562, 0.0328693713, 0.0413391490", \
                        "0.0515459086, 0.0529171860, 0.0529578108, 0.0529256680, 0.0530104837, 0.0531823394, 0.0550682107, 0.0603044005", \
                        "0.0691321526, 0.0694098611, 0.0694429825, 0.0694049470, 0.0694765367, 0.0682212840, 0.0688498564, 0.0774726312", \
                        "0.0911869676, 0.0914357091, 0.0914606998, 0.0914154125, 0.0914762902, 0.0935805137, 0.0921826322, 0.0950835378");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0004581575, 0.0008049112, 0.0012045051, 0.0020737153, 0.0029800216, 0.0041921412, 0.0083702555, 0.0340554876", \
                        "0.0004588820, 0.0008050665, 0.0012039985, 0.0020740569, 0.0029801153, 0.0041913582, 0.0083692502, 0.0340515381", \
                        "0.0004586108, 0.0008051955, 0.0012042805, 0.0020734129, 0.0029799493, 0.0041918627, 0.0083707326, 0.0340547967", \
                        "0.0004582695, 0.0008044937, 0.0012038184, 0.0020734440, 0.0029797782, 0.0041916307, 0.0083701423, 0.0340529598", \
                        "0.0004664741, 0.0008044928, 0.0012041867, 0.0020728000, 0.0029801400, 0.0041910227, 0.0083692218, 0.0340525522", \
                        "0.0004652729, 0.0008039852, 0.0012038142, 0.0020730524, 0.0029791547, 0.0041910737, 0.0083695110, 0.0340506328", \
                        "0.0004745262, 0.0008035738, 0.0012027404, 0.0020731766, 0.0029798671, 0.0041905603, 0.0083705602, 0.0340530606");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0004923957, 0.0008694928, 0.0013475210, 0.0025270564, 0.0034676607, 0.0050425975, 0.0104238650, 0.0423636517", \
                        "0.0004929099, 0.0008694271, 0.0013481672, 0.0025275499, 0.0034677284, 0.0050415277, 0.0104228017, 0.0423641909", \
                        "0.0004933068, 0.0008702649, 0.0013478152, 0.0025270717, 0.0034670127, 0.0050427598, 0.0104239513, 0.0423630117", \
                        "0.0004924949, 0.0008688507, 0.0013471118, 0.0025271711, 0.0034669154, 0.0050424520, 0.0104243245, 0.0423657381", \
                        "0.0004810501, 0.0008687176, 0.0013483955, 0.0025263500, 0.0034663250, 0.0050415504, 0.0104225559, 0.0423659567", \
                        "0.0004797031, 0.0008678697, 0.0013469680, 0.0025267501, 0.0034659665, 0.0050423734, 0.0104227924, 0.0423630705", \
                        "0.0004698371, 0.0008671647, 0.0013456550, 0.0025265935, 0.0034663822, 0.0050414123, 0.0104238977, 0.0423648411");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0011461016, 0.0012259356, 0.0011497209, 0.0011777483, 0.0013600400, 0.0021534828, 0.0055993101, 0.0272051759", \
                        "0.0011460899, 0.0012258934, 0.0011500447, 0.0011790793, 0.0013596410, 0.0021545119, 0.0055996174, 0.0272142955", \
                        "0.0011461591, 0.0012259589, 0.0011493097, 0.0011788355, 0.0013598630, 0.0021564844, 0.0055987082, 0.0272122996", \
                        "0.0011496034, 0.0012275841, 0.0011529735, 0.0011796525, 0.0013538031, 0.0021469436, 0.0055925932, 0.0272013744", \
                        "0.0011472291, 0.0012020531, 0.0011529830, 0.0011559078, 0.0013548560, 0.0021499932, 0.0055976064, 0.0272023379", \
                        "0.0011454083, 0.0011993478, 0.0011527873, 0.0011795884, 0.0013293255, 0.0021490690, 0.0055939108, 0.0272201798", \
                        "0.0011414033, 0.0011956144, 0.0011538055, 0.0011812778, 0.0013300113, 0.0021488326, 0.0055959569, 0.0272041879");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.4286160000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020532900, 0.0041609200, 0.0084319600, 0.0120032000, 0.0170871000, 0.0346265000, 0.1421960000");
                    values ("0.0015154981, 0.0013156941, 0.0010962002, 0.0013101984, 0.0016343311, 0.0023685607, 0.0053000924, 0.0238043167", \
                        "0.0015154282, 0.0013154106, 0.0010961399, 0.0013107790, 0.0016334765, 0.0023705011, 0.0052988822, 0.0238105419", \
                        "0.0015154273, 0.0013154575, 0.0010952673, 0.0013104236, 0.0016338787, 0.0023709084, 0.0052998021, 0.0238054821", \
                        "0.0015198207, 0.0013157375, 0.0010942226, 0.0013086557, 0.0016279450, 0.0023613769, 0.0052940332, 0.0238030367", \
                        "0.0015155396, 0.0013419607, 0.0010977225, 0.0013387105, 0.0016305313, 0.0023659326, 0.0052971239, 0.0238012292", \
                        "0.0015116824, 0.0013377573, 0.0010976393, 0.0013123378, 0.0016680389, 0.0023638660, 0.0052953698, 0.0238137904", \
                        "0.0015036029, 0.0013310698, 0.0010988124, 0.0013166232, 0.0016693156, 0.0023639676, 0.0052961582, 0.0238010948");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0011647463;
            rise_capacitance : 0.0012294136;
            fall_capacitance : 0.0011000790;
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
                    values ("0.1671687515, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
