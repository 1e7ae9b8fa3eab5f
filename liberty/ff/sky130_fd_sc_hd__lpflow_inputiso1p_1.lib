    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_inputiso1p_1 at the ff corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:417ff77dbf76d606cc922023b720ea87c27c1bd79d920ec42eaa84c807dce024 */
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000000;
        cell_leakage_power : 0.0071388779;
        cell_footprint : "sky130_fd_sc_hd__inputiso1p";
        is_isolation_cell : "true";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0003640101;
        }
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0095189025;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0093363443;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 0.0093362547;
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
            capacitance : 0.0010152981;
            rise_capacitance : 0.0011262399;
            fall_capacitance : 0.0009043564;
            clock : "false";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010480986;
            rise_capacitance : 0.0011096028;
            fall_capacitance : 0.0009865945;
            clock : "false";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            max_capacitance : 0.1586330000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0292843942, 0.0334318056, 0.0414166351, 0.0570357833, 0.0880229894, 0.1505355452, 0.2781851293, 1.0782014439", \
                        "0.0369991140, 0.0410343352, 0.0488457606, 0.0643122461, 0.0953403547, 0.1580478860, 0.2858657772, 1.0855392233", \
                        "0.0429903866, 0.0470667241, 0.0548750526, 0.0702785741, 0.1012385513, 0.1640166641, 0.2919723210, 1.0917861411", \
                        "0.0488164589, 0.0530490998, 0.0608650662, 0.0761702397, 0.1071539519, 0.1699048400, 0.2979460525, 1.0979753283", \
                        "0.0520008263, 0.0567795787, 0.0649331406, 0.0801700569, 0.1108900534, 0.1736873197, 0.3017888547, 1.1021065040", \
                        "0.0473283523, 0.0530989033, 0.0623862864, 0.0780318945, 0.1084768723, 0.1709726919, 0.2991095554, 1.0995619423", \
                        "0.0390484422, 0.0454330895, 0.0556352619, 0.0719960800, 0.1023943485, 0.1646860567, 0.2926843061, 1.0932416234", \
                        "0.0240918100, 0.0311721146, 0.0424657706, 0.0600741980, 0.0907050382, 0.1527718359, 0.2805930939, 1.0811720595", \
                        "-0.0006003556, 0.0072217273, 0.0197858600, 0.0391436790, 0.0706390916, 0.1325174438, 0.2601462897, 1.0606653298", \
                        "-0.0392676635, -0.0307009194, -0.0167113100, 0.0048014785, 0.0382144002, 0.1000824148, 0.2275729266, 1.0278544031");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0906483890, 0.0951328432, 0.1024269169, 0.1137307107, 0.1311654127, 0.1592267020, 0.2078652025, 0.4852405997", \
                        "0.0976920604, 0.1021372813, 0.1093773445, 0.1206249045, 0.1380209235, 0.1660674149, 0.2147016500, 0.4920772925", \
                        "0.1092800005, 0.1137205287, 0.1209499655, 0.1321767217, 0.1495547792, 0.1776057192, 0.2262358669, 0.5036162782", \
                        "0.1325127370, 0.1369435956, 0.1441515365, 0.1553482034, 0.1727106254, 0.2007686792, 0.2494360482, 0.5269189504", \
                        "0.1743866500, 0.1790485491, 0.1865843137, 0.1981555578, 0.2157767851, 0.2440056285, 0.2928119141, 0.5702255664", \
                        "0.2352384164, 0.2405380134, 0.2491497457, 0.2622520614, 0.2813936524, 0.3109931956, 0.3612633915, 0.6392320264", \
                        "0.2752825949, 0.2809382645, 0.2901699378, 0.3043172417, 0.3247882225, 0.3552939523, 0.4060021031, 0.6852285269", \
                        "0.3243476092, 0.3303642968, 0.3402327601, 0.3554750977, 0.3775868369, 0.4095021149, 0.4609601731, 0.7413534360", \
                        "0.3856625696, 0.3920354176, 0.4025390493, 0.4188761458, 0.4427586275, 0.4766227307, 0.5291932915, 0.8097151747", \
                        "0.4638387575, 0.4705693106, 0.4817168489, 0.4991512375, 0.5248689666, 0.5611233703, 0.6153155377, 0.8959729439");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0108680131, 0.0155898813, 0.0255519066, 0.0463884763, 0.0894255121, 0.1778659171, 0.3595319508, 1.4994090659", \
                        "0.0110291110, 0.0156933439, 0.0255991877, 0.0463985091, 0.0894248750, 0.1778659058, 0.3595341411, 1.4994220037", \
                        "0.0117906093, 0.0163271071, 0.0260069731, 0.0465676103, 0.0894364678, 0.1778651258, 0.3595356873, 1.4994306448", \
                        "0.0133414457, 0.0174642303, 0.0266502910, 0.0469347441, 0.0896941458, 0.1779571554, 0.3595341254, 1.4994297986", \
                        "0.0162488882, 0.0200385181, 0.0283354613, 0.0475767477, 0.0899253833, 0.1782199165, 0.3596907518, 1.4994309713", \
                        "0.0205662263, 0.0246232533, 0.0322160675, 0.0496295129, 0.0904438062, 0.1783885375, 0.3599665994, 1.4994268322", \
                        "0.0233466856, 0.0277442664, 0.0353974132, 0.0517960968, 0.0911900046, 0.1785128178, 0.3601103618, 1.4994977781", \
                        "0.0266584158, 0.0314814914, 0.0395754939, 0.0551670195, 0.0927078335, 0.1788288155, 0.3601702388, 1.4996423936", \
                        "0.0305682317, 0.0359485310, 0.0447401204, 0.0601102128, 0.0955274274, 0.1795933844, 0.3604043236, 1.4997729969", \
                        "0.0352239866, 0.0412510318, 0.0509912523, 0.0669553730, 0.1002492730, 0.1813312587, 0.3609742225, 1.4999495094");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0176294177, 0.0204726897, 0.0252023149, 0.0330529263, 0.0469700598, 0.0733232276, 0.1266522592, 0.4804588422", \
                        "0.0176287047, 0.0204736382, 0.0252057925, 0.0330586869, 0.0469790025, 0.0733279675, 0.1266494982, 0.4804516441", \
                        "0.0176296564, 0.0204731981, 0.0252120437, 0.0330717930, 0.0469995119, 0.0733380871, 0.1266438307, 0.4804548691", \
                        "0.0176333888, 0.0204901606, 0.0252477540, 0.0331335696, 0.0470539013, 0.0733660058, 0.1266502750, 0.4804421030", \
                        "0.0200363307, 0.0227961401, 0.0273932616, 0.0348953134, 0.0482746891, 0.0740688345, 0.1269879629, 0.4805006633", \
                        "0.0256334434, 0.0285638417, 0.0335019070, 0.0410671624, 0.0537338946, 0.0786948201, 0.1305815950, 0.4807562740", \
                        "0.0291489471, 0.0321783704, 0.0374137472, 0.0454239621, 0.0578321040, 0.0816808980, 0.1328481902, 0.4817807521", \
                        "0.0330768772, 0.0361958635, 0.0417240327, 0.0503574507, 0.0630192146, 0.0858750670, 0.1353143591, 0.4833149333", \
                        "0.0373857167, 0.0405745359, 0.0463644026, 0.0556591341, 0.0690622355, 0.0912755767, 0.1388074211, 0.4848003348", \
                        "0.0421989181, 0.0454341400, 0.0514473103, 0.0613645360, 0.0757617860, 0.0978862708, 0.1434887971, 0.4855786821");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0011248100, 0.0011239754, 0.0011221401, 0.0012264573, 0.0016025525, 0.0026563116, 0.0048000660, 0.0188293722", \
                        "0.0019219168, 0.0020285227, 0.0020216073, 0.0020133380, 0.0022078487, 0.0029657030, 0.0051453856, 0.0188899832", \
                        "0.0033615611, 0.0033841134, 0.0035576975, 0.0036458019, 0.0035640847, 0.0039949654, 0.0057382204, 0.0194549454", \
                        "0.0060240798, 0.0060485371, 0.0060797566, 0.0063597346, 0.0065786806, 0.0064477097, 0.0074211376, 0.0209067613", \
                        "0.0108200433, 0.0108527966, 0.0108947557, 0.0109263730, 0.0111846772, 0.0115877711, 0.0117347288, 0.0219725577", \
                        "0.0198718054, 0.0199105130, 0.0199653877, 0.0196205413, 0.0196318276, 0.0205277714, 0.0204738046, 0.0265922669", \
                        "0.0267066305, 0.0267495530, 0.0268061733, 0.0268623490, 0.0268615081, 0.0263819861, 0.0283394156, 0.0314778134", \
                        "0.0359270057, 0.0359780863, 0.0360382876, 0.0361044862, 0.0361004330, 0.0360724329, 0.0370089631, 0.0388764405", \
                        "0.0483583578, 0.0484249592, 0.0484927181, 0.0485630206, 0.0485720302, 0.0484661933, 0.0485161525, 0.0505663420", \
                        "0.0651121956, 0.0652010013, 0.0652851193, 0.0653575139, 0.0653862185, 0.0652182354, 0.0664251702, 0.0659766320");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0010998579, 0.0011481683, 0.0012499475, 0.0014355227, 0.0018924344, 0.0029544942, 0.0056702000, 0.0234610908", \
                        "0.0019195039, 0.0018755127, 0.0019537662, 0.0021362291, 0.0025090841, 0.0034810138, 0.0057539344, 0.0234910223", \
                        "0.0034835305, 0.0035080678, 0.0034004454, 0.0033572865, 0.0037614999, 0.0045446349, 0.0065021089, 0.0231074056", \
                        "0.0062535576, 0.0062791141, 0.0063086931, 0.0060861774, 0.0060525547, 0.0068261270, 0.0084934114, 0.0226394906", \
                        "0.0112633403, 0.0112979408, 0.0113386012, 0.0113625399, 0.0111651617, 0.0111520668, 0.0125053034, 0.0252074541", \
                        "0.0198605422, 0.0199072046, 0.0199711863, 0.0204312292, 0.0204351445, 0.0197019478, 0.0205638046, 0.0308798611", \
                        "0.0266635919, 0.0267194597, 0.0267918742, 0.0268618755, 0.0268602262, 0.0274348734, 0.0261543023, 0.0359967944", \
                        "0.0358264621, 0.0358965720, 0.0359786267, 0.0360692734, 0.0360736023, 0.0360317371, 0.0354934768, 0.0437148217", \
                        "0.0481622806, 0.0482566286, 0.0483539140, 0.0484578935, 0.0484893637, 0.0483749608, 0.0484008641, 0.0537660979", \
                        "0.0647626964, 0.0648916989, 0.0650167013, 0.0651324941, 0.0652024524, 0.0650315292, 0.0636190032, 0.0693094368");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0026877876, 0.0027847204, 0.0029053365, 0.0031315941, 0.0033652513, 0.0038746472, 0.0050164864, 0.0151163617", \
                        "0.0027078760, 0.0028037502, 0.0029238494, 0.0030868192, 0.0033827318, 0.0038871216, 0.0050199396, 0.0151001557", \
                        "0.0027767985, 0.0028728464, 0.0029941629, 0.0031589581, 0.0034553181, 0.0039542763, 0.0049848961, 0.0153322139", \
                        "0.0029077369, 0.0029381935, 0.0030557758, 0.0032836739, 0.0035708038, 0.0040475140, 0.0050352593, 0.0148328021", \
                        "0.0036143815, 0.0037419352, 0.0037283066, 0.0038714156, 0.0040295487, 0.0045555108, 0.0054928320, 0.0143277203", \
                        "0.0057318507, 0.0057491676, 0.0058727689, 0.0058807075, 0.0059274131, 0.0062314748, 0.0067939745, 0.0136173920", \
                        "0.0080057004, 0.0079865360, 0.0078226895, 0.0079093159, 0.0078674640, 0.0079012838, 0.0084343566, 0.0138773480", \
                        "0.0122271445, 0.0121597026, 0.0122800474, 0.0121380895, 0.0117562975, 0.0114053862, 0.0115347677, 0.0148608212", \
                        "0.0195896986, 0.0194671261, 0.0192781021, 0.0190100715, 0.0186711404, 0.0182994343, 0.0175964607, 0.0184413547", \
                        "0.0309858587, 0.0308127333, 0.0299453454, 0.0295524290, 0.0290279871, 0.0283912760, 0.0277490521, 0.0270276421");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0025786954, 0.0026747790, 0.0027916688, 0.0029038587, 0.0032932504, 0.0040472134, 0.0056282245, 0.0152498575", \
                        "0.0025923180, 0.0026871637, 0.0028031813, 0.0029715811, 0.0032996615, 0.0040491176, 0.0056262174, 0.0152447855", \
                        "0.0025400045, 0.0026311731, 0.0027432059, 0.0029049057, 0.0032186111, 0.0039390579, 0.0055888532, 0.0149116692", \
                        "0.0025536188, 0.0026876070, 0.0027940029, 0.0028903478, 0.0031763376, 0.0038457712, 0.0054207279, 0.0151023266", \
                        "0.0035381086, 0.0035122959, 0.0036315259, 0.0036062326, 0.0037697980, 0.0041569508, 0.0054175333, 0.0154102552", \
                        "0.0069636114, 0.0069707854, 0.0068142796, 0.0067829812, 0.0067916348, 0.0068311965, 0.0074749426, 0.0164475575", \
                        "0.0105246928, 0.0104966893, 0.0107019811, 0.0103437494, 0.0102225532, 0.0102239137, 0.0100779013, 0.0172320712", \
                        "0.0156902050, 0.0156159256, 0.0151533177, 0.0149609412, 0.0150240036, 0.0151547884, 0.0147915285, 0.0198268254", \
                        "0.0232595712, 0.0231396204, 0.0229421791, 0.0226334105, 0.0221889114, 0.0217108275, 0.0218578076, 0.0251583522", \
                        "0.0350871892, 0.0349348125, 0.0353952957, 0.0349877755, 0.0343837139, 0.0336292774, 0.0330133077, 0.0338099005");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0001775709, 0.0002620747, 0.0004299843, 0.0008168959, 0.0016073393, 0.0032280101, 0.0065577078, 0.0274540228", \
                        "0.0001431395, 0.0002379954, 0.0004260957, 0.0008163274, 0.0016072932, 0.0032278296, 0.0065582479, 0.0274544175", \
                        "0.0001340335, 0.0002410143, 0.0004146915, 0.0008118427, 0.0016046088, 0.0032277810, 0.0065577389, 0.0274548464", \
                        "0.0001096395, 0.0001987736, 0.0003948859, 0.0008093555, 0.0016045820, 0.0032246073, 0.0065581611, 0.0274540788", \
                        "0.0001193190, 0.0001743555, 0.0003657215, 0.0007729721, 0.0016026515, 0.0032267555, 0.0065547013, 0.0274550907", \
                        "0.0001829652, 0.0001710742, 0.0002858922, 0.0007000737, 0.0015670928, 0.0032285862, 0.0065566002, 0.0274552271", \
                        "0.0002776618, 0.0002190288, 0.0002634004, 0.0006360631, 0.0015228809, 0.0032204172, 0.0065609172, 0.0274478316", \
                        "0.0004310614, 0.0003332969, 0.0002850593, 0.0005677109, 0.0014496950, 0.0032039073, 0.0065563282, 0.0274510220", \
                        "0.0006536688, 0.0005262789, 0.0003707270, 0.0005023141, 0.0013504668, 0.0031730031, 0.0065480921, 0.0274514963", \
                        "0.0008638655, 0.0008025812, 0.0005679993, 0.0005152471, 0.0012309019, 0.0030522488, 0.0065473082, 0.0274487267");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0001941981, 0.0002835381, 0.0005350278, 0.0010197796, 0.0020063864, 0.0040288750, 0.0081851724, 0.0342634934", \
                        "0.0001702569, 0.0002842186, 0.0005314686, 0.0010188428, 0.0020064897, 0.0040290017, 0.0081851074, 0.0342641065", \
                        "0.0001511960, 0.0002663290, 0.0005193756, 0.0010139710, 0.0020043405, 0.0040289662, 0.0081851664, 0.0342646135", \
                        "0.0001143291, 0.0002265246, 0.0004942031, 0.0010108753, 0.0020030605, 0.0040248167, 0.0081849688, 0.0342654100", \
                        "0.0001260826, 0.0001877665, 0.0004016462, 0.0009671280, 0.0020013696, 0.0040273043, 0.0081807643, 0.0342644989", \
                        "0.0001958693, 0.0002284267, 0.0003472688, 0.0008420857, 0.0019600534, 0.0040310393, 0.0081832558, 0.0342644514", \
                        "0.0002667949, 0.0002604541, 0.0003377268, 0.0007607761, 0.0019072497, 0.0040218501, 0.0081876889, 0.0342568161", \
                        "0.0003857181, 0.0003233537, 0.0003455312, 0.0006709604, 0.0018168169, 0.0040014941, 0.0081847705, 0.0342586672", \
                        "0.0005355678, 0.0004499741, 0.0004065892, 0.0006030839, 0.0016883358, 0.0039569339, 0.0081745514, 0.0342598186", \
                        "0.0007277719, 0.0006464517, 0.0005147394, 0.0005624972, 0.0015263396, 0.0039510415, 0.0081626391, 0.0342587473");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0003222651, 0.0003458628, 0.0003957009, 0.0005205353, 0.0008770532, 0.0019000812, 0.0041383432, 0.0184710720", \
                        "0.0003223294, 0.0003460432, 0.0003953215, 0.0005205750, 0.0008764511, 0.0018990892, 0.0041383246, 0.0184715470", \
                        "0.0003223474, 0.0003456196, 0.0003943198, 0.0005192702, 0.0008766986, 0.0019000035, 0.0041384846, 0.0184719250", \
                        "0.0003197948, 0.0003412673, 0.0003885680, 0.0005142033, 0.0008748800, 0.0018989290, 0.0041384039, 0.0184752873", \
                        "0.0002193360, 0.0002107593, 0.0002042986, 0.0002646876, 0.0007183337, 0.0017462027, 0.0040963524, 0.0184658640", \
                        "0.0004708435, 0.0004695575, 0.0005020509, 0.0005075723, 0.0006073797, 0.0015911591, 0.0039175351, 0.0184367561", \
                        "0.0007423939, 0.0007385515, 0.0007863597, 0.0008420696, 0.0008494397, 0.0014559142, 0.0038757734, 0.0184160523", \
                        "0.0011124435, 0.0011580666, 0.0012583332, 0.0012858567, 0.0013655100, 0.0016368549, 0.0037319561, 0.0184527100", \
                        "0.0015578441, 0.0016255881, 0.0017662698, 0.0018920981, 0.0020581975, 0.0020660297, 0.0037325973, 0.0181074391", \
                        "0.0019598776, 0.0020405299, 0.0021248046, 0.0023348051, 0.0026453135, 0.0027991115, 0.0036335760, 0.0185323511");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0002670282, 0.0002904627, 0.0003298832, 0.0004910955, 0.0010408119, 0.0020304846, 0.0041819384, 0.0185456432", \
                        "0.0002670036, 0.0002904584, 0.0003297577, 0.0004911410, 0.0010404847, 0.0020300656, 0.0041822500, 0.0185458551", \
                        "0.0002670102, 0.0002903567, 0.0003290485, 0.0004900766, 0.0010402427, 0.0020299147, 0.0041823011, 0.0185462144", \
                        "0.0002653019, 0.0002872284, 0.0003250982, 0.0004871499, 0.0010391152, 0.0020299025, 0.0041818946, 0.0185469957", \
                        "0.0001938710, 0.0001675459, 0.0001751305, 0.0003222514, 0.0008692903, 0.0020184270, 0.0041361331, 0.0185405621", \
                        "0.0004945138, 0.0004531619, 0.0004603940, 0.0004885352, 0.0005907408, 0.0018577724, 0.0040963839, 0.0185074367", \
                        "0.0007600787, 0.0007292313, 0.0007324652, 0.0008136197, 0.0007326786, 0.0016579514, 0.0040746975, 0.0184585550", \
                        "0.0011815361, 0.0011041250, 0.0010866746, 0.0012724443, 0.0012525675, 0.0015200989, 0.0039026338, 0.0184940674", \
                        "0.0017014752, 0.0016076127, 0.0015864586, 0.0017694579, 0.0019457154, 0.0019312771, 0.0036961649, 0.0188822368", \
                        "0.0022498568, 0.0021349436, 0.0021948680, 0.0024000148, 0.0027263764, 0.0026278082, 0.0038373827, 0.0185996634");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0311812075, 0.0353175343, 0.0432685483, 0.0588551720, 0.0898683222, 0.1524713206, 0.2802229846, 1.0803667677", \
                        "0.0392110956, 0.0432615305, 0.0510781006, 0.0665224605, 0.0975210483, 0.1602396410, 0.2881243202, 1.0879394061", \
                        "0.0462246017, 0.0502964882, 0.0581131948, 0.0734678640, 0.1044044910, 0.1671765282, 0.2951728556, 1.0951118772", \
                        "0.0535418525, 0.0577332316, 0.0655360409, 0.0808369896, 0.1117851650, 0.1745255625, 0.3025906718, 1.1027309247", \
                        "0.0589286490, 0.0635693685, 0.0716257635, 0.0868453765, 0.1175751145, 0.1803654904, 0.3084725830, 1.1088388855", \
                        "0.0574350312, 0.0629731051, 0.0719562519, 0.0874425389, 0.1179168193, 0.1804433096, 0.3085966056, 1.1091584934", \
                        "0.0512984945, 0.0574014172, 0.0671893713, 0.0832009329, 0.1135945717, 0.1759450584, 0.3039777953, 1.1046248653", \
                        "0.0390513799, 0.0457969521, 0.0565724044, 0.0735780745, 0.1040668747, 0.1662144108, 0.2940960075, 1.0947815162", \
                        "0.0178799730, 0.0253309216, 0.0372625146, 0.0557671572, 0.0867908549, 0.1487366942, 0.2764446202, 1.0770866405", \
                        "-0.0161229706, -0.0079379441, 0.0053158357, 0.0257416635, 0.0581416210, 0.1199725394, 0.2475220898, 1.0479793350");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0982035178, 0.1026844225, 0.1100066375, 0.1213746624, 0.1389101540, 0.1670748548, 0.2158384020, 0.4934344938", \
                        "0.1059759938, 0.1104391847, 0.1176931677, 0.1290262501, 0.1465385952, 0.1747168802, 0.2234903012, 0.5011237948", \
                        "0.1160120957, 0.1204601465, 0.1277266368, 0.1390411946, 0.1565389355, 0.1847315533, 0.2335288669, 0.5111979911", \
                        "0.1347989163, 0.1392496251, 0.1464834754, 0.1577746609, 0.1752694677, 0.2034793740, 0.2523143796, 0.5301042129", \
                        "0.1671322214, 0.1717800076, 0.1793371049, 0.1910267283, 0.2089276337, 0.2374127027, 0.2863362564, 0.5641049132", \
                        "0.2177820375, 0.2228004854, 0.2309828490, 0.2436225823, 0.2627387216, 0.2927179056, 0.3429546307, 0.6212578890", \
                        "0.2532987424, 0.2585839702, 0.2672167264, 0.2805664490, 0.3006110480, 0.3315059242, 0.3825903396, 0.6617203690", \
                        "0.2981330286, 0.3037226865, 0.3128780241, 0.3270809656, 0.3482907133, 0.3804206295, 0.4325585208, 0.7127483849", \
                        "0.3551167974, 0.3610329313, 0.3707552581, 0.3859124251, 0.4085344251, 0.4422314329, 0.4957449237, 0.7766823402", \
                        "0.4282986845, 0.4345657026, 0.4448997796, 0.4610917192, 0.4853454088, 0.5210225304, 0.5763106870, 0.8583608952");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0110641184, 0.0157731946, 0.0257030798, 0.0464961890, 0.0894994605, 0.1779233783, 0.3595842065, 1.4994510008", \
                        "0.0111003622, 0.0158015751, 0.0257145206, 0.0464969324, 0.0894982383, 0.1779220349, 0.3595814599, 1.4994656852", \
                        "0.0117471967, 0.0163304148, 0.0260234586, 0.0466139262, 0.0895053212, 0.1779236318, 0.3595835183, 1.4994571583", \
                        "0.0130821758, 0.0172835111, 0.0265900946, 0.0469730075, 0.0897273726, 0.1779990583, 0.3595900141, 1.4994669701", \
                        "0.0156554149, 0.0194975816, 0.0279849103, 0.0474735512, 0.0899454263, 0.1782483479, 0.3597292096, 1.4994567704", \
                        "0.0195809626, 0.0235451935, 0.0312637230, 0.0491155688, 0.0903506846, 0.1784164419, 0.3599965877, 1.4994676396", \
                        "0.0220734838, 0.0263419991, 0.0339834307, 0.0508572683, 0.0909118408, 0.1785205243, 0.3601375294, 1.4995423491", \
                        "0.0250340603, 0.0296713020, 0.0376078824, 0.0535990141, 0.0920334578, 0.1787585392, 0.3602012615, 1.4996902945", \
                        "0.0285296785, 0.0336595639, 0.0421739155, 0.0576815136, 0.0941633295, 0.1792945945, 0.3603899101, 1.4998336705", \
                        "0.0326683652, 0.0384056221, 0.0477225021, 0.0634622964, 0.0978401596, 0.1804884044, 0.3608023047, 1.4999935699");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0176296435, 0.0204721245, 0.0252035041, 0.0330502073, 0.0469684504, 0.0733236615, 0.1266389268, 0.4804860878", \
                        "0.0176290272, 0.0204733906, 0.0252056181, 0.0330527986, 0.0469760777, 0.0733276780, 0.1266343529, 0.4804805132", \
                        "0.0176284857, 0.0204744960, 0.0252091596, 0.0330679121, 0.0469880943, 0.0733266273, 0.1266539417, 0.4804866155", \
                        "0.0176494706, 0.0205013842, 0.0252531159, 0.0331236460, 0.0470349567, 0.0733594995, 0.1266605248, 0.4804776902", \
                        "0.0194611753, 0.0223326718, 0.0271289287, 0.0349066910, 0.0484138045, 0.0741728943, 0.1270443483, 0.4804785543", \
                        "0.0226761842, 0.0256486616, 0.0306975932, 0.0388437726, 0.0526095574, 0.0782397025, 0.1302558189, 0.4807688064", \
                        "0.0251245003, 0.0281506768, 0.0333669749, 0.0417550920, 0.0556142700, 0.0810238168, 0.1324921970, 0.4815381235", \
                        "0.0281129723, 0.0312084685, 0.0366343565, 0.0453733210, 0.0594384962, 0.0846268760, 0.1352641412, 0.4825439135", \
                        "0.0315870724, 0.0347526884, 0.0404171074, 0.0496427510, 0.0641141709, 0.0891351947, 0.1388914919, 0.4837459062", \
                        "0.0356649203, 0.0388901659, 0.0447829970, 0.0545656364, 0.0697075750, 0.0947660758, 0.1435153374, 0.4846795688");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0012962977, 0.0013656738, 0.0013806336, 0.0014464782, 0.0017668867, 0.0025484290, 0.0044195058, 0.0187737797", \
                        "0.0021356068, 0.0021663119, 0.0022106819, 0.0022565277, 0.0024494767, 0.0030670465, 0.0046859527, 0.0181464966", \
                        "0.0037721031, 0.0037951764, 0.0038997848, 0.0039350001, 0.0039532953, 0.0043692020, 0.0057110555, 0.0180022620", \
                        "0.0067481245, 0.0067684109, 0.0068014548, 0.0069809862, 0.0070882582, 0.0070211146, 0.0080619986, 0.0183863276", \
                        "0.0120875789, 0.0121083300, 0.0121435598, 0.0121814336, 0.0125074085, 0.0125180551, 0.0127479231, 0.0210382806", \
                        "0.0216117860, 0.0216331788, 0.0216693985, 0.0217124325, 0.0217619373, 0.0223738063, 0.0224765976, 0.0277203661", \
                        "0.0288889579, 0.0289047018, 0.0289388421, 0.0289840445, 0.0290190853, 0.0291545225, 0.0296096175, 0.0340214730", \
                        "0.0386323994, 0.0386344219, 0.0386554461, 0.0386973358, 0.0387150954, 0.0387903416, 0.0399393967, 0.0423040605", \
                        "0.0516729494, 0.0516497873, 0.0516479469, 0.0516710421, 0.0516739608, 0.0516672728, 0.0519315552, 0.0548457051", \
                        "0.0704997718, 0.0690709662, 0.0690313345, 0.0690179431, 0.0690021114, 0.0689022467, 0.0690007097, 0.0723464277");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0015360193, 0.0014968907, 0.0015832609, 0.0018289092, 0.0023318626, 0.0036911624, 0.0067897343, 0.0238242938", \
                        "0.0022159615, 0.0022554136, 0.0023106563, 0.0024861773, 0.0029185868, 0.0040877783, 0.0071566588, 0.0251439116", \
                        "0.0038575345, 0.0038884469, 0.0038301373, 0.0038909313, 0.0043104017, 0.0052201937, 0.0077118380, 0.0263016909", \
                        "0.0069070466, 0.0069314633, 0.0069670592, 0.0068772881, 0.0070034323, 0.0080006231, 0.0097411288, 0.0282285960", \
                        "0.0124212558, 0.0124459757, 0.0124829108, 0.0125243010, 0.0123639788, 0.0129368185, 0.0146472426, 0.0302650765", \
                        "0.0222953099, 0.0223283151, 0.0223764556, 0.0224292922, 0.0224861360, 0.0222211146, 0.0233648907, 0.0359925197", \
                        "0.0298590932, 0.0298944742, 0.0299501278, 0.0300150363, 0.0300618050, 0.0302041073, 0.0307365989, 0.0410315623", \
                        "0.0400007174, 0.0400353665, 0.0400903439, 0.0401659961, 0.0402061374, 0.0402914907, 0.0398760340, 0.0497348602", \
                        "0.0535894427, 0.0536190291, 0.0536683155, 0.0537432265, 0.0537864403, 0.0538019587, 0.0540846792, 0.0608402649", \
                        "0.0703485358, 0.0718203869, 0.0718575852, 0.0719183566, 0.0719701931, 0.0719100552, 0.0720384230, 0.0762871866");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0027121522, 0.0028106120, 0.0029344229, 0.0031026170, 0.0033383082, 0.0039236932, 0.0049833446, 0.0147587799", \
                        "0.0027938015, 0.0028326384, 0.0029522247, 0.0031150253, 0.0034113369, 0.0038433735, 0.0051432505, 0.0147974662", \
                        "0.0028544174, 0.0029465897, 0.0030631311, 0.0032214397, 0.0035081374, 0.0040725183, 0.0052839770, 0.0148717394", \
                        "0.0033002268, 0.0033265483, 0.0035081552, 0.0036654276, 0.0040313870, 0.0045088040, 0.0056007719, 0.0150462640", \
                        "0.0047002007, 0.0048717875, 0.0049584507, 0.0050580192, 0.0052250428, 0.0055743641, 0.0066719773, 0.0156965723", \
                        "0.0080294131, 0.0080822287, 0.0081406576, 0.0081887932, 0.0082858110, 0.0087571556, 0.0095412495, 0.0179580836", \
                        "0.0118875883, 0.0119224513, 0.0119550926, 0.0119616597, 0.0119827873, 0.0119173606, 0.0124915477, 0.0196317856", \
                        "0.0177451318, 0.0177505922, 0.0177368369, 0.0176717671, 0.0175737549, 0.0175929069, 0.0172312150, 0.0223072554", \
                        "0.0256898596, 0.0256604058, 0.0255911853, 0.0254407425, 0.0251951584, 0.0250004083, 0.0256528311, 0.0292320760", \
                        "0.0373043247, 0.0372451146, 0.0371252265, 0.0368958993, 0.0372599878, 0.0368099133, 0.0366197493, 0.0376944964");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0025211051, 0.0026155034, 0.0027317458, 0.0029011356, 0.0032932401, 0.0039633119, 0.0056196569, 0.0155203682", \
                        "0.0026154092, 0.0027623557, 0.0028793365, 0.0030508267, 0.0033819316, 0.0042161617, 0.0055657616, 0.0155531862", \
                        "0.0029174363, 0.0030114860, 0.0031289070, 0.0033010530, 0.0036310817, 0.0042898394, 0.0056958497, 0.0156225367", \
                        "0.0032967181, 0.0034540867, 0.0034947225, 0.0036572250, 0.0038860822, 0.0045690810, 0.0059995905, 0.0157632608", \
                        "0.0046622746, 0.0046378358, 0.0047155303, 0.0048149111, 0.0049993925, 0.0055946879, 0.0067592682, 0.0163022036", \
                        "0.0076649727, 0.0077313873, 0.0078061328, 0.0078839678, 0.0080418901, 0.0082700938, 0.0092067539, 0.0175470760", \
                        "0.0101533071, 0.0102054068, 0.0102578582, 0.0102921039, 0.0103706169, 0.0108626869, 0.0116595849, 0.0197169786", \
                        "0.0146134362, 0.0146365085, 0.0146413393, 0.0145940215, 0.0145344033, 0.0146437134, 0.0158284722, 0.0240530994", \
                        "0.0225563366, 0.0225499152, 0.0225016030, 0.0223568356, 0.0221112411, 0.0219696216, 0.0218818374, 0.0290515041", \
                        "0.0349965855, 0.0349727012, 0.0348871037, 0.0346683545, 0.0335854462, 0.0331683899, 0.0332213752, 0.0408415305");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0001800246, 0.0002332329, 0.0004046984, 0.0008148535, 0.0016063006, 0.0032270334, 0.0065574223, 0.0274534586", \
                        "0.0001543238, 0.0002245302, 0.0004102163, 0.0008143673, 0.0016062766, 0.0032272276, 0.0065570106, 0.0274534307", \
                        "0.0001297025, 0.0002098981, 0.0004155212, 0.0008116545, 0.0016055699, 0.0032274165, 0.0065572709, 0.0274541168", \
                        "0.0001034745, 0.0001832608, 0.0003769937, 0.0008058526, 0.0016052304, 0.0032252033, 0.0065574851, 0.0274536763", \
                        "0.0001056125, 0.0001614126, 0.0003273969, 0.0007771230, 0.0016035045, 0.0032278171, 0.0065555696, 0.0274529778", \
                        "0.0001426670, 0.0001721370, 0.0002730134, 0.0006698989, 0.0015770889, 0.0032307790, 0.0065574634, 0.0274517783", \
                        "0.0002064043, 0.0001941489, 0.0002725154, 0.0006071764, 0.0015456539, 0.0032270473, 0.0065608174, 0.0274486010", \
                        "0.0003696182, 0.0002660195, 0.0002763929, 0.0005497735, 0.0014637900, 0.0032197810, 0.0065624832, 0.0274513433", \
                        "0.0005339526, 0.0004303187, 0.0003274624, 0.0004886624, 0.0013831365, 0.0032050836, 0.0065633383, 0.0274511958", \
                        "0.0007575549, 0.0006562032, 0.0004755717, 0.0004891932, 0.0013076055, 0.0031672553, 0.0065730075, 0.0274518225");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0002427865, 0.0003576524, 0.0005882469, 0.0010265722, 0.0020116737, 0.0040343662, 0.0081904465, 0.0342709657", \
                        "0.0002172629, 0.0003459419, 0.0005709471, 0.0010261478, 0.0020115373, 0.0040345027, 0.0081899236, 0.0342706531", \
                        "0.0002036557, 0.0003199326, 0.0005233872, 0.0010112965, 0.0020096316, 0.0040342636, 0.0081900414, 0.0342692041", \
                        "0.0001502133, 0.0002865196, 0.0005509219, 0.0010149555, 0.0020011716, 0.0040222440, 0.0081902763, 0.0342703005", \
                        "0.0001278180, 0.0002253199, 0.0005091995, 0.0009885328, 0.0020087691, 0.0040258006, 0.0081790657, 0.0342680612", \
                        "0.0001812935, 0.0002124432, 0.0004414031, 0.0009780438, 0.0019780563, 0.0040348822, 0.0081813616, 0.0342677676", \
                        "0.0002256863, 0.0002383347, 0.0003775789, 0.0009301556, 0.0019375201, 0.0040232185, 0.0081853052, 0.0342544475", \
                        "0.0002704112, 0.0002657924, 0.0003533639, 0.0008384622, 0.0019028173, 0.0039967459, 0.0081827073, 0.0342571763", \
                        "0.0004078293, 0.0003238367, 0.0003473012, 0.0007550096, 0.0017813830, 0.0039407071, 0.0081564699, 0.0342581896", \
                        "0.0005750516, 0.0004783493, 0.0003875125, 0.0006184842, 0.0015876810, 0.0038330913, 0.0081012890, 0.0342577771");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0003223486, 0.0003460671, 0.0003955820, 0.0005210009, 0.0008778835, 0.0018995514, 0.0041385145, 0.0184719674", \
                        "0.0003223124, 0.0003459215, 0.0003951650, 0.0005208629, 0.0008779907, 0.0018996342, 0.0041375721, 0.0184716230", \
                        "0.0003222342, 0.0003457493, 0.0003947246, 0.0005197074, 0.0008773684, 0.0018991692, 0.0041404404, 0.0184737629", \
                        "0.0003054974, 0.0003276483, 0.0003830723, 0.0005096352, 0.0008710929, 0.0018964470, 0.0041379755, 0.0184769331", \
                        "0.0002309959, 0.0002364831, 0.0002577860, 0.0002945923, 0.0006823968, 0.0018015926, 0.0040745541, 0.0184649331", \
                        "0.0003653036, 0.0003223554, 0.0003093904, 0.0003340980, 0.0005372242, 0.0016045957, 0.0038860477, 0.0184161210", \
                        "0.0007300906, 0.0007003499, 0.0006656527, 0.0007156114, 0.0006686867, 0.0014497921, 0.0037103428, 0.0183549623", \
                        "0.0011938046, 0.0010907574, 0.0010437859, 0.0010763211, 0.0011100961, 0.0014311123, 0.0035335078, 0.0183199750", \
                        "0.0015820561, 0.0015019783, 0.0015177628, 0.0015927844, 0.0015690873, 0.0017273067, 0.0033799007, 0.0182795138", \
                        "0.0019291294, 0.0018733430, 0.0018890292, 0.0020111565, 0.0021425178, 0.0023053868, 0.0032369651, 0.0182373251");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.0654687000, 0.1224740000, 0.2291160000, 0.4286160000, 0.5862380000, 0.8018250000, 1.0966900000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010271800, 0.0021102100, 0.0043351500, 0.0089059800, 0.0182961000, 0.0375870000, 0.1586330000");
                    values ("0.0002669135, 0.0002905161, 0.0003299463, 0.0004914275, 0.0010410727, 0.0020309218, 0.0041826407, 0.0185502899", \
                        "0.0002668444, 0.0002905434, 0.0003297539, 0.0004913255, 0.0010415326, 0.0020309070, 0.0041819344, 0.0185482897", \
                        "0.0002668484, 0.0002904914, 0.0003293800, 0.0004902192, 0.0010409497, 0.0020300416, 0.0041822828, 0.0185502211", \
                        "0.0002658928, 0.0002886422, 0.0003212387, 0.0004833707, 0.0010361275, 0.0020285977, 0.0041816213, 0.0185494795", \
                        "0.0002313975, 0.0002167001, 0.0002204605, 0.0003297720, 0.0008460818, 0.0018697121, 0.0041257559, 0.0185410799", \
                        "0.0003171404, 0.0002685099, 0.0002422536, 0.0002622637, 0.0007679453, 0.0017599200, 0.0039567108, 0.0185039474", \
                        "0.0004565216, 0.0003954140, 0.0003771015, 0.0003563327, 0.0006242173, 0.0016651023, 0.0039508289, 0.0184412700", \
                        "0.0007709025, 0.0007547893, 0.0007791393, 0.0008088016, 0.0008122238, 0.0015849211, 0.0037738828, 0.0184073260", \
                        "0.0012504071, 0.0012381204, 0.0012582971, 0.0013859665, 0.0015145358, 0.0016968846, 0.0036065040, 0.0183622576", \
                        "0.0017707958, 0.0017341861, 0.0017697577, 0.0019829786, 0.0022459382, 0.0021168874, 0.0035816198, 0.0183280926");
                }
            }
        }
    }
