    /* Written by igrav liberty (make lib) from its own ngspice runs of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 at the ss corner.
       Its NLDM tables hold the nominal sample and its LVF tables the spread of the Monte Carlo.
       inputs sha256:586ea7039833509d4ed04c4845aaa44ac574a9075b34e01085119b446866a3db */
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0027737201;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "A";
            value : 0.0027737188;
        }
        leakage_power () {
            when : "!A";
            value : 0.0027737215;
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
            capacitance : 0.0014973653;
            rise_capacitance : 0.0015755699;
            fall_capacitance : 0.0014191606;
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.0810852000;
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0521129451, 0.0714537947, 0.1329909206, 0.3465617248, 1.1077167022", \
                        "0.0620542449, 0.0811132453, 0.1428150098, 0.3566957901, 1.1176488360", \
                        "0.0926058222, 0.1117450274, 0.1735501055, 0.3880860300, 1.1492216233", \
                        "0.1172778431, 0.1366575704, 0.1990488569, 0.4137543423, 1.1752001365", \
                        "0.1492049437, 0.1693914841, 0.2316468540, 0.4471455968, 1.2088073955", \
                        "0.1868723421, 0.2093374645, 0.2720309451, 0.4874797792, 1.2497554039", \
                        "0.2235002427, 0.2514761345, 0.3166772462, 0.5316170877, 1.2945883214");
                }
                cell_fall ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0654547421, 0.0781958270, 0.1113636422, 0.2177083668, 0.5942293975", \
                        "0.0763032425, 0.0889685852, 0.1221500888, 0.2285152670, 0.6054396473", \
                        "0.1183756099, 0.1309347489, 0.1643384734, 0.2709311603, 0.6477151794", \
                        "0.1625587728, 0.1761441507, 0.2109128815, 0.3178132839, 0.6946308749", \
                        "0.2260468208, 0.2414410243, 0.2782403601, 0.3872021062, 0.7640006997", \
                        "0.3155440135, 0.3345588065, 0.3749205727, 0.4852361964, 0.8635339539", \
                        "0.4411287141, 0.4654539655, 0.5130905546, 0.6264815228, 1.0051441762");
                }
                rise_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0196133697, 0.0427458784, 0.1267537744, 0.4270034049, 1.4983763259", \
                        "0.0196310146, 0.0427569980, 0.1267507527, 0.4270083966, 1.4983870874", \
                        "0.0208373428, 0.0434128838, 0.1267719090, 0.4270007424, 1.4984039644", \
                        "0.0223491165, 0.0444899097, 0.1275432135, 0.4270085301, 1.4983863851", \
                        "0.0255892177, 0.0464159835, 0.1282971427, 0.4277215329, 1.4983929427", \
                        "0.0323529738, 0.0510164474, 0.1294395481, 0.4287119756, 1.4986693839", \
                        "0.0440441394, 0.0615521827, 0.1330302058, 0.4293008477, 1.4997563167");
                }
                fall_transition ("igrav_delay") {
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0139110089, 0.0248657588, 0.0624592644, 0.2012188078, 0.7026705037", \
                        "0.0139213131, 0.0248842550, 0.0624647790, 0.2012235268, 0.7026287093", \
                        "0.0142205443, 0.0251561309, 0.0625548707, 0.2012374337, 0.7026691193", \
                        "0.0168610832, 0.0276274453, 0.0640214605, 0.2013263285, 0.7026561183", \
                        "0.0217220853, 0.0318630161, 0.0675127926, 0.2031269175, 0.7026519348", \
                        "0.0297550968, 0.0400468191, 0.0730472703, 0.2057549004, 0.7040265872", \
                        "0.0414553112, 0.0533844348, 0.0841136315, 0.2094400695, 0.7065183027");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0020354283, 0.0023667650, 0.0036072779, 0.0092434318, 0.0301142494", \
                        "0.0025560660, 0.0027948019, 0.0039303167, 0.0095866626, 0.0301431495", \
                        "0.0063974832, 0.0063463052, 0.0068461171, 0.0109353348, 0.0319081442", \
                        "0.0114306511, 0.0115230365, 0.0118859067, 0.0144427590, 0.0334224021", \
                        "0.0201474613, 0.0206416690, 0.0205096997, 0.0221375482, 0.0366133918", \
                        "0.0353768257, 0.0355337781, 0.0364313097, 0.0383360072, 0.0466873700", \
                        "0.0626625901, 0.0630303839, 0.0633164699, 0.0652254045, 0.0727751927");
                }
                ocv_sigma_cell_rise ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0026628881, 0.0027289371, 0.0037519115, 0.0089295557, 0.0300807999", \
                        "0.0031218497, 0.0033135155, 0.0040909227, 0.0088837795, 0.0301680791", \
                        "0.0067359335, 0.0068544870, 0.0072552649, 0.0108323424, 0.0297351009", \
                        "0.0120832948, 0.0121194700, 0.0122224658, 0.0146733047, 0.0311015722", \
                        "0.0222830219, 0.0218802539, 0.0223603457, 0.0235190798, 0.0364602755", \
                        "0.0410231144, 0.0411638834, 0.0402808813, 0.0398698302, 0.0497388344", \
                        "0.0732368887, 0.0736480926, 0.0737880354, 0.0720399642, 0.0749979205");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0018157633, 0.0022718804, 0.0036963151, 0.0096495435, 0.0324375706", \
                        "0.0018959648, 0.0023095050, 0.0037193469, 0.0098306943, 0.0324719096", \
                        "0.0023368975, 0.0025903644, 0.0040307671, 0.0099056793, 0.0325193984", \
                        "0.0035303886, 0.0038662950, 0.0047706729, 0.0099723320, 0.0327355802", \
                        "0.0060409309, 0.0062791316, 0.0071022249, 0.0113603403, 0.0320857496", \
                        "0.0114818647, 0.0117413484, 0.0117681823, 0.0147983338, 0.0334540535", \
                        "0.0220804274, 0.0219839783, 0.0220526525, 0.0230426100, 0.0385005976");
                }
                ocv_sigma_cell_fall ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0024379788, 0.0031174805, 0.0053980034, 0.0134102769, 0.0409398019", \
                        "0.0024129146, 0.0031395244, 0.0054101317, 0.0131037398, 0.0409556551", \
                        "0.0026175154, 0.0034095385, 0.0053641301, 0.0132732742, 0.0411579038", \
                        "0.0040575523, 0.0044126635, 0.0063863604, 0.0146096256, 0.0417239194", \
                        "0.0067901003, 0.0068589439, 0.0082442130, 0.0158505003, 0.0449342883", \
                        "0.0115715700, 0.0113519951, 0.0126128867, 0.0191730136, 0.0476140464", \
                        "0.0222762778, 0.0220758169, 0.0221222589, 0.0276634539, 0.0532450545");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0004470525, 0.0010337678, 0.0032020586, 0.0107518947, 0.0379340887", \
                        "0.0004437079, 0.0010328175, 0.0032025185, 0.0107524047, 0.0379332705", \
                        "0.0003910453, 0.0009724666, 0.0031338512, 0.0107536399, 0.0379359865", \
                        "0.0003304747, 0.0009648276, 0.0031346356, 0.0107536796, 0.0379340104", \
                        "0.0002777103, 0.0008936274, 0.0031290061, 0.0107480635, 0.0379339785", \
                        "0.0005017368, 0.0007533939, 0.0031097408, 0.0107656393, 0.0379132421", \
                        "0.0009368992, 0.0009184059, 0.0028720379, 0.0107672435, 0.0379284882");
                }
                ocv_sigma_rise_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0004115992, 0.0009964095, 0.0031754300, 0.0110685447, 0.0390219728", \
                        "0.0004090535, 0.0009954106, 0.0031753613, 0.0110691801, 0.0390174726", \
                        "0.0003883619, 0.0009967666, 0.0032307016, 0.0110701228, 0.0390244374", \
                        "0.0003393671, 0.0009728034, 0.0032142334, 0.0110697638, 0.0390189707", \
                        "0.0002584877, 0.0008759326, 0.0032322518, 0.0110433249, 0.0390206489", \
                        "0.0003054227, 0.0007032869, 0.0030967387, 0.0110658751, 0.0389770644", \
                        "0.0007813165, 0.0008369843, 0.0028871198, 0.0110735311, 0.0389936829");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "early";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0004518636, 0.0010035978, 0.0033042280, 0.0117338701, 0.0412924678", \
                        "0.0004512318, 0.0010036316, 0.0033041114, 0.0117341197, 0.0412962916", \
                        "0.0003949791, 0.0009743014, 0.0032904892, 0.0117320352, 0.0412968006", \
                        "0.0001904213, 0.0009018765, 0.0031523127, 0.0117021009, 0.0412906399", \
                        "0.0001271353, 0.0005093429, 0.0030444645, 0.0115898680, 0.0412896322", \
                        "0.0006363466, 0.0004256183, 0.0025125568, 0.0115595882, 0.0412045015", \
                        "0.0015288932, 0.0015869168, 0.0017483711, 0.0110324623, 0.0413205999");
                }
                ocv_sigma_fall_transition ("igrav_delay") {
                    sigma_type : "late";
                    index_1 ("0.0100000000, 0.0349964000, 0.1224740000, 0.2291160000, 0.4286160000, 0.8018250000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017842800, 0.0063673100, 0.0227221000, 0.0810852000");
                    values ("0.0006504520, 0.0014073816, 0.0041866050, 0.0147100509, 0.0517098778", \
                        "0.0006497452, 0.0014070697, 0.0041864671, 0.0147109781, 0.0517055266", \
                        "0.0005847474, 0.0013694812, 0.0041707315, 0.0147072373, 0.0517099972", \
                        "0.0003931031, 0.0011837285, 0.0039691905, 0.0146766102, 0.0517084104", \
                        "0.0001293575, 0.0008425118, 0.0038830473, 0.0145131014, 0.0517063819", \
                        "0.0003858653, 0.0003073622, 0.0032858881, 0.0145384126, 0.0515612912", \
                        "0.0009294811, 0.0009935507, 0.0021654269, 0.0139349348, 0.0516744848");
                }
            }
        }
    }
