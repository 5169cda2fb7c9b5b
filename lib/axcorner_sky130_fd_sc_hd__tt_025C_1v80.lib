library ("axcorner_sky130_fd_sc_hd__tt_025C_1v80") {
    comment : "Written by axcorner validate --corner tt_025C_1v80. Every table comes from this run's own ngspice simulations.";
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_template_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__nand4b_2") {
        area : 15.0144;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.001725197;
            rise_capacitance : 0.001725139;
            fall_capacitance : 0.001725256;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.004889289;
            rise_capacitance : 0.004920044;
            fall_capacitance : 0.004858533;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : input;
            capacitance : 0.004767369;
            rise_capacitance : 0.004792394;
            fall_capacitance : 0.004742344;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.004726239;
            rise_capacitance : 0.004759339;
            fall_capacitance : 0.004693139;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!D | !C | !B | A_N";
            max_capacitance : 0.20051;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A_N";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "B&C&D";
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.1837007, 0.1896727, 0.2047307, 0.2413207, 0.3321657, 0.5724207, 1.222527", \
                            "0.1885782, 0.1945472, 0.2095882, 0.2461842, 0.3370462, 0.5773232, 1.227431", \
                            "0.2012076, 0.2071706, 0.2221956, 0.2587576, 0.3496056, 0.5898876, 1.240003", \
                            "0.232768, 0.238718, 0.253711, 0.290216, 0.381023, 0.62131, 1.271478", \
                            "0.307974, 0.313889, 0.328806, 0.365187, 0.455961, 0.696469, 1.346851", \
                            "0.462544, 0.468964, 0.484814, 0.522334, 0.613424, 0.853624, 1.504164", \
                            "0.7181, 0.72616, 0.74556, 0.78826, 0.88302, 1.12324, 1.77304");
                }
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0816667, 0.0856367, 0.0957777, 0.1211307, 0.1861537, 0.3593997, 0.8279737", \
                            "0.0864942, 0.0904612, 0.1006032, 0.1259662, 0.1909952, 0.3642412, 0.8328112", \
                            "0.0976886, 0.1016466, 0.1117676, 0.1371386, 0.2022326, 0.3755386, 0.8441376", \
                            "0.122614, 0.126529, 0.136588, 0.161981, 0.227304, 0.400851, 0.86959", \
                            "0.161637, 0.165713, 0.176039, 0.201724, 0.267383, 0.441161, 0.910201", \
                            "0.209228, 0.213871, 0.225172, 0.251738, 0.317459, 0.491654, 0.960864", \
                            "0.24702, 0.25314, 0.26755, 0.29823, 0.36547, 0.53894, 1.00833");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.058135, 0.063996, 0.079718, 0.121962, 0.238451, 0.561052, 1.438828", \
                            "0.058162, 0.064019, 0.079719, 0.12196, 0.238449, 0.561055, 1.438829", \
                            "0.058206, 0.064062, 0.079733, 0.121996, 0.238471, 0.561052, 1.438829", \
                            "0.058216, 0.064081, 0.079782, 0.122029, 0.238478, 0.561073, 1.438845", \
                            "0.058438, 0.064297, 0.080002, 0.122188, 0.238546, 0.561106, 1.438929", \
                            "0.067138, 0.072587, 0.087256, 0.12737, 0.24055, 0.5612, 1.43889", \
                            "0.08982, 0.09515, 0.10896, 0.14553, 0.25109, 0.56447, 1.43946");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0343497, 0.0386043, 0.0503137, 0.08279, 0.172711, 0.418465, 1.086067", \
                            "0.034367, 0.038624, 0.050331, 0.082801, 0.172713, 0.418465, 1.086074", \
                            "0.034387, 0.038651, 0.050339, 0.082804, 0.172727, 0.418475, 1.08607", \
                            "0.034888, 0.039066, 0.050643, 0.082933, 0.17274, 0.418507, 1.086086", \
                            "0.038835, 0.042723, 0.053606, 0.0848, 0.173374, 0.418522, 1.086087", \
                            "0.048462, 0.051798, 0.061236, 0.089479, 0.175235, 0.419483, 1.08636", \
                            "0.06813, 0.07154, 0.08012, 0.10389, 0.18118, 0.42072, 1.08744");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A_N&C&D";
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0605302, 0.0656207, 0.0789061, 0.1131897, 0.2027107, 0.4425737, 1.092447", \
                            "0.0640849, 0.0692603, 0.0827342, 0.1172852, 0.2070402, 0.4470432, 1.096971", \
                            "0.0718556, 0.0770526, 0.0906376, 0.1254896, 0.2156356, 0.4559106, 1.105973", \
                            "0.087338, 0.093163, 0.107706, 0.142892, 0.233708, 0.474602, 1.124998", \
                            "0.111434, 0.119053, 0.137803, 0.180891, 0.27731, 0.519797, 1.171101", \
                            "0.133892, 0.145741, 0.174646, 0.238465, 0.365852, 0.625794, 1.279634", \
                            "0.12713, 0.14578, 0.19122, 0.29118, 0.48634, 0.8379, 1.52878");
                }
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.042836, 0.046464, 0.056003, 0.0808497, 0.1460197, 0.3199677, 0.7898377", \
                            "0.0482239, 0.0518982, 0.0615654, 0.0866362, 0.1520562, 0.3261512, 0.7960862", \
                            "0.0613916, 0.0650356, 0.0747066, 0.0999486, 0.1656846, 0.3400676, 0.8101526", \
                            "0.092975, 0.09696, 0.106594, 0.131421, 0.197297, 0.372017, 0.84236", \
                            "0.148091, 0.154212, 0.169288, 0.202807, 0.271291, 0.446074, 0.916651", \
                            "0.238718, 0.248353, 0.272142, 0.325182, 0.428949, 0.618174, 1.088594", \
                            "0.39033, 0.40507, 0.44192, 0.52556, 0.69142, 0.98214, 1.48687");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0483501, 0.0547764, 0.0718823, 0.1170449, 0.237135, 0.561097, 1.438829", \
                            "0.0483648, 0.0547997, 0.0719149, 0.1170637, 0.237137, 0.561099, 1.438834", \
                            "0.048206, 0.05462, 0.071778, 0.116993, 0.237116, 0.561102, 1.438838", \
                            "0.053561, 0.059201, 0.074873, 0.117817, 0.237002, 0.561133, 1.438851", \
                            "0.071268, 0.077542, 0.093728, 0.133968, 0.242901, 0.561133, 1.438861", \
                            "0.113561, 0.121369, 0.140828, 0.186377, 0.292042, 0.576761, 1.43898", \
                            "0.19582, 0.20654, 0.23315, 0.29369, 0.42072, 0.69726, 1.46797");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0423431, 0.0468563, 0.0590997, 0.0923598, 0.1828136, 0.429214, 1.099408", \
                            "0.0423525, 0.04687, 0.059149, 0.0923857, 0.1828241, 0.429214, 1.099414", \
                            "0.0419538, 0.0463365, 0.058855, 0.092339, 0.182832, 0.429223, 1.099409", \
                            "0.051229, 0.054617, 0.064356, 0.093744, 0.182713, 0.429238, 1.099436", \
                            "0.08122, 0.085311, 0.095322, 0.118635, 0.191419, 0.429166, 1.099445", \
                            "0.133353, 0.139933, 0.155485, 0.189775, 0.258826, 0.451453, 1.09942", \
                            "0.21889, 0.22987, 0.25609, 0.31261, 0.41884, 0.60867, 1.14156");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A_N&B&D";
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0693918, 0.0745756, 0.0880737, 0.1226917, 0.2124967, 0.4524017, 1.102267", \
                            "0.0730362, 0.0783162, 0.0920202, 0.1269212, 0.2169512, 0.4569902, 1.106911", \
                            "0.0804556, 0.0857756, 0.0996346, 0.1348896, 0.2253256, 0.4656276, 1.115673", \
                            "0.095353, 0.101005, 0.114996, 0.150414, 0.241376, 0.482195, 1.132508", \
                            "0.117662, 0.124261, 0.140912, 0.181072, 0.275913, 0.517812, 1.168791", \
                            "0.141271, 0.1511, 0.175276, 0.229687, 0.344723, 0.600674, 1.253424", \
                            "0.13401, 0.14997, 0.18907, 0.27562, 0.44586, 0.76479, 1.44885");
                }
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0505244, 0.0541855, 0.0638608, 0.0890937, 0.1550277, 0.3300457, 0.8016227", \
                            "0.0559879, 0.0596813, 0.0694326, 0.0947972, 0.1608652, 0.3359622, 0.8075752", \
                            "0.0692376, 0.0729476, 0.0827546, 0.1082606, 0.1745246, 0.3497976, 0.8215016", \
                            "0.101714, 0.105177, 0.114621, 0.139969, 0.206351, 0.381823, 0.853688", \
                            "0.163543, 0.168933, 0.18247, 0.213463, 0.280592, 0.456088, 0.928021", \
                            "0.265602, 0.274022, 0.295147, 0.343623, 0.442003, 0.628394, 1.100144", \
                            "0.43528, 0.44815, 0.4809, 0.55712, 0.71368, 0.99638, 1.49853");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0499404, 0.0563551, 0.0733901, 0.1182416, 0.237696, 0.561174, 1.438838", \
                            "0.0500054, 0.0564209, 0.0734527, 0.118281, 0.237706, 0.561176, 1.438837", \
                            "0.049928, 0.056354, 0.073425, 0.118287, 0.237717, 0.561177, 1.438835", \
                            "0.052935, 0.058918, 0.075124, 0.118588, 0.237719, 0.561212, 1.438852", \
                            "0.065293, 0.071462, 0.087669, 0.129457, 0.2423, 0.561346, 1.438878", \
                            "0.100759, 0.107576, 0.125049, 0.168286, 0.276802, 0.574409, 1.43893", \
                            "0.1796, 0.18849, 0.21093, 0.26359, 0.38048, 0.66229, 1.46495");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0522389, 0.0567598, 0.0690286, 0.1023632, 0.1931798, 0.440911, 1.11532", \
                            "0.0522342, 0.0567557, 0.0690338, 0.1023616, 0.193177, 0.44091, 1.115322", \
                            "0.0514081, 0.056098, 0.068685, 0.102269, 0.193167, 0.440912, 1.115326", \
                            "0.057674, 0.061446, 0.072038, 0.102724, 0.192967, 0.440916, 1.115347", \
                            "0.086622, 0.090554, 0.10034, 0.124167, 0.199982, 0.440755, 1.115399", \
                            "0.140101, 0.146272, 0.161236, 0.19456, 0.263272, 0.461164, 1.11536", \
                            "0.22869, 0.23906, 0.26396, 0.31836, 0.42319, 0.614, 1.15545");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A_N&B&C";
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0755298, 0.0808233, 0.0945697, 0.1295567, 0.2196687, 0.4596457, 1.109517", \
                            "0.0793492, 0.0847462, 0.0986882, 0.1339612, 0.2242892, 0.4643902, 1.114311", \
                            "0.0869376, 0.0923966, 0.1065176, 0.1421526, 0.2328656, 0.4732086, 1.123253", \
                            "0.102199, 0.107612, 0.121663, 0.157453, 0.248638, 0.489465, 1.139748", \
                            "0.124981, 0.131112, 0.146769, 0.185292, 0.278719, 0.520305, 1.171161", \
                            "0.150417, 0.158516, 0.178588, 0.225339, 0.332077, 0.584194, 1.236204", \
                            "0.14671, 0.1598, 0.19193, 0.26377, 0.40856, 0.70406, 1.38283");
                }
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0552228, 0.0590679, 0.0692312, 0.0956047, 0.1635157, 0.3409017, 0.8153017", \
                            "0.0607872, 0.0646509, 0.0748522, 0.1012812, 0.1692492, 0.3466702, 0.8210892", \
                            "0.0743636, 0.0782326, 0.0884496, 0.1149186, 0.1829606, 0.3604686, 0.8349336", \
                            "0.107226, 0.110885, 0.120815, 0.147036, 0.215011, 0.392559, 0.867111", \
                            "0.174885, 0.179946, 0.192715, 0.222351, 0.28963, 0.467031, 0.941511", \
                            "0.287334, 0.295045, 0.314585, 0.360149, 0.454714, 0.639574, 1.113764", \
                            "0.47437, 0.48602, 0.5161, 0.58699, 0.73603, 1.01176, 1.51218");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0516412, 0.0580255, 0.0749365, 0.1194231, 0.238232, 0.561247, 1.438834", \
                            "0.0517466, 0.0581392, 0.0750348, 0.119476, 0.238243, 0.561248, 1.438833", \
                            "0.051761, 0.058157, 0.075076, 0.119519, 0.238247, 0.561254, 1.438841", \
                            "0.053012, 0.059172, 0.075644, 0.119451, 0.238275, 0.561265, 1.43884", \
                            "0.061283, 0.067477, 0.083901, 0.126357, 0.24119, 0.561393, 1.438869", \
                            "0.08557, 0.091833, 0.108422, 0.151856, 0.26543, 0.571827, 1.43904", \
                            "0.15212, 0.15962, 0.17887, 0.22623, 0.34017, 0.63687, 1.46264");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00135779, 0.00368716, 0.0100128, 0.0271903, 0.0738373, 0.20051");
                    values ("0.0612634, 0.0659929, 0.0787592, 0.1130339, 0.2050217, 0.454202, 1.132725", \
                            "0.0611947, 0.065934, 0.0787163, 0.1129957, 0.204996, 0.454194, 1.132732", \
                            "0.0602388, 0.06516, 0.078283, 0.112819, 0.204933, 0.454183, 1.132728", \
                            "0.064843, 0.06897, 0.080393, 0.112585, 0.204538, 0.454176, 1.132748", \
                            "0.092739, 0.09664, 0.106242, 0.131202, 0.209925, 0.453876, 1.13282", \
                            "0.147758, 0.153696, 0.168061, 0.200497, 0.269206, 0.472086, 1.13277", \
                            "0.23963, 0.24946, 0.27303, 0.32556, 0.42858, 0.62006, 1.17092");
                }
            }
        }
    }
}
